# Full-adder test bed (issue 5).  Included from the top Makefile (mk/*.mk); also runs alone
# from the repository root:   make -f mk/adders.mk adders-bench adders-report [-j2]
# One target per topology (parallel across cells with -jN): build/adders/<cell>/result.json,
# which also writes the release verdict build/release/<cell>.json.  Outputs stay in build/.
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

.PHONY: adders-bench adders-report adders-clean
adders-bench: $(AB)/kit_fa/result.json $(ADDER_CELLS:%=$(AB)/%/result.json)

# a tool failure leaves no result.json; tests/test_adderbench.py reports it
$(AB)/kit_fa/result.json: $(ADDERS_DEP) sa13/kitadder.py
	$(ADDERS_PY) -m sa13.adderbench run -j1 kit_fa || true

$(AB)/%/result.json: build/gds/%.gds $(ADDERS_DEP)
	$(ADDERS_PY) -m sa13.adderbench run -j1 $* || true

adders-report: adders-bench
	$(ADDERS_PY) -m sa13.adderbench report

adders-clean:
	rm -rf $(AB) build/release

# alone (without the top Makefile): the cell GDS through the sa13 driver
ifeq ($(origin CELLS),undefined)
build/gds/%.gds: template/sa13_template.json cells/cells.json layout/sa13.rb layout/build_cells.rb $(wildcard cells/*/layout.rb)
	$(ADDERS_PY) -m sa13 gds $*
endif

SIGNOFF += adders-bench
