# Routed blocks of sa13rings cells (issue 4).  Included from the top Makefile; also runs alone:
#   make -f mk/block.mk block block-dense block-drc block-lvs block-sta block-report
# Each block is a folder blocks/<name>/config.mk; the platform is platform/sa13/config.mk.
# Outputs go to build/blocks/<name>/ (never committed).
ifeq ($(SA13_ROOT),)
SA13_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
BLOCK_PY  ?= $(SA13_ROOT)/.venv/bin/python
BLOCKS    ?= sa13_block sa13_block_dense
BLOCK_MK  := $(abspath $(lastword $(MAKEFILE_LIST)))
BB        := $(SA13_ROOT)/build/blocks
include $(SA13_ROOT)/platform/sa13/config.mk
# inputs of every block: the cell table, our LEF/GDS/CDL, the platform, the flow and the driver
BLOCK_SRC := $(SA13_ROOT)/cells/cells.json $(SA13_ROOT)/build/lef/sa13rings.lef \
             $(SA13_ROOT)/build/sa13rings.gds $(SA13_ROOT)/cdl/sa13rings.cdl \
             $(wildcard $(SA13_ROOT)/platform/sa13/*) $(wildcard $(SA13_ROOT)/flow/*.tcl) \
             $(SA13_ROOT)/sa13/block.py
# one step for one block: a sub-make with that block's config in the environment
BLOCK_RUN  = $(MAKE) --no-print-directory -f $(BLOCK_MK) SA13_ROOT=$(SA13_ROOT) BLOCK=$(1) $(2)

.PHONY: block block-dense block-drc block-lvs block-sta block-report blocks-all block-clean
block:       $(BB)/sa13_block/flow.done
block-dense: $(BB)/sa13_block_dense/flow.done
block-drc:   $(BLOCKS:%=$(BB)/%/drc/result.json)
block-lvs:   $(BLOCKS:%=$(BB)/%/lvs/result.json)
block-sta:   $(BLOCKS:%=$(BB)/%/sta.json)
blocks-all:  block block-dense block-drc block-lvs block-sta
block-report: blocks-all
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block report $(BLOCKS)
block-clean:
	rm -rf $(BB)

$(SA13_ROOT)/build/lef/sa13rings.lef $(SA13_ROOT)/build/sa13rings.gds:
	$(MAKE) -C $(SA13_ROOT) -f Makefile all

$(BB)/%/flow.done: $(BLOCK_SRC) $(SA13_ROOT)/blocks/%/config.mk
	$(call BLOCK_RUN,$*,_flow)
	touch $@
$(BB)/%/drc/result.json: $(BB)/%/flow.done
	$(call BLOCK_RUN,$*,_drc)
$(BB)/%/lvs/result.json: $(BB)/%/flow.done
	$(call BLOCK_RUN,$*,_lvs)
$(BB)/%/sta.json: $(BB)/%/flow.done $(TYP_LIB) $(SLOW_LIB)
	$(call BLOCK_RUN,$*,_sta)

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
.PHONY: _flow _drc _lvs _sta
_flow:
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block verilog $(BLOCK)
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block flow $(BLOCK)
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block gds $(BLOCK)
# drc/lvs write result.json and exit 1 on a finding: make stops, the tests read the json
_drc:
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block drc $(BLOCK)
_lvs:
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block lvs $(BLOCK)
_sta:
	cd $(SA13_ROOT) && $(BLOCK_PY) -m sa13.block sta $(BLOCK)
endif
