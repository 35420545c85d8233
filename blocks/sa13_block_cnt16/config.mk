# sa13_block_cnt16: a real block (issue 13). The netlist comes from synthesis: Yosys maps
# tests/cases/blocks/cnt16.v (16-bit counter with enable and asynchronous reset, registered
# compare) onto the released cells of the typ Liberty; a real clock on port clk at the period of
# docs/spec.json (block_sdc_clocked); the routed netlist is simulated against the RTL with
# tests/cases/blocks/cnt16_tb.v.
export DESIGN_NAME = sa13_block_cnt16
export BLOCK_RTL = tests/cases/blocks/cnt16.v
export BLOCK_TOP = cnt16
export BLOCK_CLOCK_PORT = clk
export BLOCK_BENCH = tests/cases/blocks/cnt16_tb.v
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70
