# sa13_block_dense: the generated netlist (every released cell, a few of each in chains) in
# crowded rows (>= 70 % utilisation), to show that every pin is reachable when neighbours abut.
# (A second block of the same netlist at 45 % utilisation was dropped in issue 20: it signed off
# nothing the crowded one does not.)
export DESIGN_NAME = sa13_block_dense
export BLOCK_CHAINS = 8
export BLOCK_COPIES = 4
export BLOCK_TIE_COPIES = 3
export CORE_UTILIZATION = 75
export PLACE_DENSITY = 0.90
