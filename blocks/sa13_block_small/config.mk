# sa13_block_small: one copy of each cell in two chains; the damaged-LEF test routes it
# with a LEF whose pin was moved off its shape (tests/test_block.py).
export DESIGN_NAME = sa13_block_small
export BLOCK_CHAINS = 2
export BLOCK_COPIES = 1
export BLOCK_TIE_COPIES = 1
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1.0
export CORE_MARGIN = 3.36 3.36 2.40 2.40
export PLACE_DENSITY = 0.70
export PDN_M4_PITCH = 20.16
export PDN_M5_PITCH = 20.16
export THREADS = 2
