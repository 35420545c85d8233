# sa13_block_dense: the same generated netlist, crowded rows (>= 70 % utilisation)
# to show that every pin is reachable when neighbours abut.
export DESIGN_NAME = sa13_block_dense
export BLOCK_CHAINS = 8
export BLOCK_COPIES = 4
export BLOCK_TIE_COPIES = 3
export CORE_UTILIZATION = 75
export CORE_ASPECT_RATIO = 1.0
# bottom top left right: whole rows and sites, so nothing snaps
export CORE_MARGIN = 3.36 3.36 2.40 2.40
export PLACE_DENSITY = 0.90
export PDN_M4_PITCH = 20.16
export PDN_M5_PITCH = 20.16
export THREADS = 2
