# sa13_block_small: one copy of each cell in two chains; the damaged-LEF test routes it
# with a LEF whose pin was moved off its shape (tests/test_block.py).
export DESIGN_NAME = sa13_block_small
export BLOCK_CHAINS = 2
export BLOCK_COPIES = 1
export BLOCK_TIE_COPIES = 1
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70
