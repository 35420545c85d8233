# Routed blocks of sa13rings cells (issue 4).  Included from the top Makefile; also runs alone:
#   make -f mk/block.mk block-dense block-drc block-lvs block-sta block-gatesim block-report
# Each block is a folder blocks/<name>/config.mk; the platform is platform/sa13/config.mk.
# A block whose config.mk names BLOCK_RTL is synthesised (sa13/blocksynth.py) instead of
# generated, and its routed netlist is simulated against the RTL (block-gatesim).
# Outputs go to build/blocks/<name>/ (never committed).
ifeq ($(SA13_ROOT),)
SA13_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
BLOCK_PY  ?= $(SA13_ROOT)/.venv/bin/python
BLOCKS    ?= sa13_block_dense sa13_block_cnt16
BLOCK_MK  := $(abspath $(lastword $(MAKEFILE_LIST)))
BB        := $(SA13_ROOT)/build/blocks
include $(SA13_ROOT)/platform/sa13/config.mk
# inputs of every block: the cell table, our LEF/GDS/CDL, the platform, the flow and the driver
ifeq ($(origin CELLS),undefined)
BLOCK_VIEWS := $(SA13_ROOT)/build/lef/sa13rings.lef $(SA13_ROOT)/build/sa13rings.gds
else
# included from the top Makefile (run in the repository root), whose rules make these
BLOCK_VIEWS := build/lef/sa13rings.lef build/sa13rings.gds
endif
BLOCK_SRC := $(SA13_ROOT)/cells/cells.json $(BLOCK_VIEWS) $(SA13_ROOT)/cdl/sa13rings.cdl \
             $(wildcard $(SA13_ROOT)/platform/sa13/*) $(wildcard $(SA13_ROOT)/flow/*.tcl) \
             $(SA13_ROOT)/sa13/block.py $(SA13_ROOT)/sa13/blocksynth.py $(SA13_ROOT)/sa13/netlist.py
# a variable of a block's config.mk, read outside the block's sub-make
block_var = $(shell sed -n 's/^export $(2) *?*= *//p' $(SA13_ROOT)/blocks/$(1)/config.mk)
# the synthesised blocks among BLOCKS: their RTL, their bench and the Liberty they map onto
SYNTH_BLOCKS := $(foreach b,$(BLOCKS),$(if $(call block_var,$(b),BLOCK_RTL),$(b)))
$(foreach b,$(SYNTH_BLOCKS),$(eval $(BB)/$(b)/flow.done: $(SA13_ROOT)/$(call block_var,$(b),BLOCK_RTL) $(TYP_LIB) $(SLOW_LIB)))
$(foreach b,$(SYNTH_BLOCKS),$(eval $(BB)/$(b)/gatesim/result.json: $(SA13_ROOT)/$(call block_var,$(b),BLOCK_BENCH)))
# one step for one block: a sub-make with that block's config in the environment
BLOCK_RUN  = $(MAKE) --no-print-directory -f $(BLOCK_MK) SA13_ROOT=$(SA13_ROOT) BLOCK=$(1) $(2)

.PHONY: block-dense block-drc block-lvs block-sta block-gatesim block-report blocks-all block-clean
block-dense: $(BB)/sa13_block_dense/flow.done
block-drc:   $(BLOCKS:%=$(BB)/%/drc/result.json)
block-lvs:   $(BLOCKS:%=$(BB)/%/lvs/result.json)
block-sta:   $(BLOCKS:%=$(BB)/%/sta.json)
block-gatesim: $(SYNTH_BLOCKS:%=$(BB)/%/gatesim/result.json)
blocks-all:  $(BLOCKS:%=$(BB)/%/flow.done) block-drc block-lvs block-sta block-gatesim
block-report: blocks-all
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block_report $(BLOCKS)
block-clean:
	rm -rf $(BB)

# the top Makefile's sign-off runs every block step; the tests judge the results
SIGNOFF += blocks-all
ifeq ($(origin CELLS),undefined)
# run alone (make -f mk/block.mk): build the cell views through the top Makefile
# (always asked: the top Makefile knows what the views depend on and is incremental)
$(SA13_ROOT)/build/lef/sa13rings.lef $(SA13_ROOT)/build/sa13rings.gds: _block_views
.PHONY: _block_views
_block_views:
	$(MAKE) --no-print-directory -C $(SA13_ROOT) -f Makefile all
endif

# A failed flow (a synthesis onto a Liberty without the cells it needs, a route that fails) stops no
# other block and no other step, as a failed check does not: its outputs go first, so the steps
# after it find nothing stale and write no result, and the tests report what is missing.
FLOW_OUT = flow.done $(1).v $(1).sdc $(1).def $(1).gds $(1)_final.v $(1)_final_sim.v 7_final.odb metrics.json \
           drc/result.json lvs/result.json sta.json gatesim/result.json
$(BB)/%/flow.done: $(BLOCK_SRC) $(SA13_ROOT)/blocks/%/config.mk
	rm -f $(addprefix $(BB)/$*/,$(call FLOW_OUT,$*))
	$(call BLOCK_RUN,$*,_flow) && touch $@ || echo "sa13: flow of block $* failed"
$(BB)/%/drc/result.json: $(BB)/%/flow.done
	$(call BLOCK_RUN,$*,_drc)
# the flow's inputs (BLOCK_SRC) hold block.py and the CDL; the LVS top is also lvs.py's
$(BB)/%/lvs/result.json: $(BB)/%/flow.done $(SA13_ROOT)/sa13/lvs.py
	$(call BLOCK_RUN,$*,_lvs)
# a missing Liberty is no make error: sta.py reports it and writes no sta.json
$(BB)/%/sta.json: $(BB)/%/flow.done $(wildcard $(TYP_LIB) $(SLOW_LIB))
	$(call BLOCK_RUN,$*,_sta)
$(BB)/%/gatesim/result.json: $(BB)/%/flow.done $(SA13_ROOT)/sa13/gatesim.py $(SA13_ROOT)/verilog/sa13rings.v
	$(call BLOCK_RUN,$*,_gatesim)

ifneq ($(BLOCK),)
include $(SA13_ROOT)/blocks/$(BLOCK)/config.mk
export SA13_ROOT
export TMPDIR := /tmp
# BLOCK_OUT moves a run elsewhere (the damaged-LEF test), SC_LEF=... swaps the LEF
export RESULTS_DIR := $(or $(BLOCK_OUT),$(BB)/$(BLOCK))
export VERILOG_FILE := $(RESULTS_DIR)/$(BLOCK).v
export SDC_FILE := $(RESULTS_DIR)/$(BLOCK).sdc
# the flow reads the typ Liberty so that every LEF master has its timing view (no ORD-2011)
# and the global router sees the critical nets; until lib/ holds it the flow runs without
# timing (tests/test_block.py fails on the missing Liberty and on the warnings)
export LIB_FILES := $(wildcard $(TYP_LIB))
.PHONY: _flow _drc _lvs _sta _gatesim
_flow:
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block verilog $(BLOCK)
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block flow $(BLOCK)
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block gds $(BLOCK)
# drc/lvs write result.json with the verdict and sta writes sta.json only when it found a
# path; as for the cells, make carries on and tests/test_block.py judges the results
_drc:
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block drc $(BLOCK) || echo "sa13: block DRC of $(BLOCK) found violations"
_lvs:
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block lvs $(BLOCK) || echo "sa13: block LVS of $(BLOCK) failed"
_sta:
	rm -f $(RESULTS_DIR)/sta.json
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block sta $(BLOCK) || echo "sa13: STA of $(BLOCK) failed"
_gatesim:
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block gatesim $(BLOCK) || echo "sa13: gate-level simulation of $(BLOCK) failed"
endif
