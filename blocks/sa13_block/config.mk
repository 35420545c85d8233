# sa13_block: every released cell, a few of each in chains, roomy floorplan.
export DESIGN_NAME = sa13_block
export BLOCK_CHAINS = 8
export BLOCK_COPIES = 4
export BLOCK_TIE_COPIES = 3
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1.0
# bottom top left right: whole rows and sites, so nothing snaps
export CORE_MARGIN = 3.36 3.36 2.40 2.40
export PLACE_DENSITY = 0.60
export PDN_M4_PITCH = 20.16
export PDN_M5_PITCH = 20.16
export THREADS = 2
