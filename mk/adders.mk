# Full-adder test bed (issue 5) and the release gate.  Included from the top Makefile (mk/*.mk);
# also runs alone from the repository root:   make -f mk/adders.mk adders-gate adders-bench [-j2]
#   adders-gate   the release gate alone (the build needs it): the bench's slow-corner nominal
#                 point of each extracted gated cell -> build/release/<cell>.json
#   adders-bench  the whole bench (a measurement, made by `make reports`, not by CI): one target
#                 per topology, build/adders/<cell>/result.json; it writes the same verdict again
# Outputs stay in build/; the report (reports/adders.md, .json) is made by mk/reports.mk.
ADDERS_PY    ?= .venv/bin/python
AB           := build/adders
# the cells whose release gate is this bench ("gate": "adder_bench" in the cell table; plain
# python3 here because the venv may not exist yet when make reads this file)
ADDER_CELLS  := $(shell python3 -c "import json;c=json.load(open('cells/cells.json'));print(' '.join(k for k,v in c.items() if not k.startswith('_') and v.get('gate') == 'adder_bench'))")
ADDERS_DEP   := sa13/adderbench.py sa13/extract.py sa13/spice.py verilog/sa13rings.v \
                build/gds/sa13_inv_x1.gds build/gds/sa13_tap.gds
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export TMPDIR := /tmp

.PHONY: adders-gate adders-bench adders-clean
adders-gate: $(ADDER_CELLS:%=build/release/%.json)
adders-bench: $(AB)/kit_fa/result.json $(ADDER_CELLS:%=$(AB)/%/result.json)

# A cell's gate and bench: included from the top Makefile they wait for the extractions (two runs
# in parallel must not both extract the shared inverter into one folder); alone they extract
# themselves. A tool failure leaves no verdict (the cell is withheld: "no verdict") and no
# result.json; the tests say why.
ifeq ($(origin CELLS),undefined)
INV_NET   :=
ADDER_NET  = build/gds/$(1).gds
else
INV_NET   := build/pex/sa13_inv_x1/sa13_inv_x1.spice
ADDER_NET  = build/pex/$(1)/$(1).spice $(INV_NET)
endif
define SA13_ADDER_RULES
build/release/$(1).json: $(call ADDER_NET,$(1)) $(ADDERS_DEP)
	$$(ADDERS_PY) -m sa13.adderbench gate $(1) || true
$(AB)/$(1)/result.json: $(call ADDER_NET,$(1)) $(ADDERS_DEP)
	$$(ADDERS_PY) -m sa13.adderbench run -j1 $(1) || true
endef
$(foreach c,$(ADDER_CELLS),$(eval $(call SA13_ADDER_RULES,$(c))))

$(AB)/kit_fa/result.json: $(INV_NET) $(ADDERS_DEP) sa13/kitadder.py
	$(ADDERS_PY) -m sa13.adderbench run -j1 kit_fa || true

adders-clean:
	rm -rf $(AB) build/gate build/release

# alone (without the top Makefile): the cell GDS through the sa13 driver
ifeq ($(origin CELLS),undefined)
build/gds/%.gds: template/sa13_template.json cells/cells.json layout/sa13.rb layout/build_cells.rb $(wildcard cells/*/layout.rb)
	$(ADDERS_PY) -m sa13 gds $*
endif

# CI runs the gate (through the build), not the bench: the bench's figures are committed in
# reports/adders.json and tests/test_currency.py holds them to the fresh build
