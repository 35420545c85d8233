# sa13_block: every released cell, a few of each in chains, roomy floorplan.
export DESIGN_NAME = sa13_block
export BLOCK_CHAINS = 8
export BLOCK_COPIES = 4
export BLOCK_TIE_COPIES = 3
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
