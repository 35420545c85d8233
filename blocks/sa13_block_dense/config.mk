# sa13_block_dense: the same generated netlist, crowded rows (>= 70 % utilisation)
# to show that every pin is reachable when neighbours abut.
export DESIGN_NAME = sa13_block_dense
export BLOCK_CHAINS = 8
export BLOCK_COPIES = 4
export BLOCK_TIE_COPIES = 3
export CORE_UTILIZATION = 75
export PLACE_DENSITY = 0.90
