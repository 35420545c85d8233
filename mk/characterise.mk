# Issue 3: extraction, post-layout checks, Liberty.  Included from the top Makefile
# (which defines PY and CELLS); per-cell targets so make -j parallelises across cells.
#   make pex          Magic RC extraction      -> build/pex/<cell>/<cell>.spice
#   make postlayout   function/DC checks, typ+slow -> build/postlayout/<cell>/result.json
#   make lib          characterise, write lib/sa13rings_{typ,slow,fast}_*.lib (one pool, -j2)
#   make lib-check    OpenSTA + Yosys read the libs, accuracy re-simulation
#   make char-report  reports/characterisation.md
PY    ?= .venv/bin/python
CELLS ?= $(shell python3 -c "import json;print(' '.join(k for k in json.load(open('cells/cells.json')) if not k.startswith('_')))")
CHAR_JOBS ?= 2
CHAR_SRC := sa13/extract.py sa13/spice.py
SIGNOFF += pex postlayout

.PHONY: pex postlayout lib lib-check char-report lib-regen lib-ci lib-bench
# CI characterises a fixed list again (sa13/libregen.py ci_cells: every released cell but the
# adder-family cells and the flip-flops, plus sa13_fa_hybrid and sa13_dffr_x1; three corners,
# nothing cached; the other groups from lib/) and tests/test_liberty.py compares each file with
# lib/ byte for byte. The whole library again is the report lib_regen (make reports-lib-regen,
# mk/reports.mk), whose currency CI checks: 26,545 transients do not fit in CI's 60 minutes on
# 2 cores beside the rest of the sign-off (issue 35, README "CI time").
SIGNOFF += lib-ci
lib-ci: build/lib-ci/done
build/lib-ci/done: build/lef/sa13rings.lef $(foreach c,$(CELLS),build/pex/$(c)/$(c).spice) $(wildcard sa13/*.py) $(wildcard lib/*.lib)
	rm -rf build/lib-ci && mkdir -p build/lib-ci
	$(PY) -m sa13.libregen cells > build/lib-ci/cells.txt
	$(PY) -m sa13 liberty -j$(NPROC) --out build/lib-ci $$(cat build/lib-ci/cells.txt) || true
	touch $@
# the whole library again, every released cell at three corners, nothing cached (the report
# lib_regen compares it with lib/: make reports-lib-regen)
lib-regen: pex
	rm -rf build/lib-regen
	$(PY) -m sa13 liberty -j$(NPROC) --out build/lib-regen || true
# the speed figure of the characteriser: the whole library on 2 cores (README, reports/lib_bench.json)
lib-bench: pex
	taskset -c 0,1 $(PY) -m sa13 lib-bench
define SA13_PEX_RULE
build/pex/$(1)/$(1).spice: build/gds/$(1).gds build/gds/sa13_tap.gds $(CHAR_SRC)
	$(PY) -m sa13 pex $(1)
build/postlayout/$(1)/result.json: build/pex/$(1)/$(1).spice sa13/postlayout.py sa13/sequence.py verilog/sa13rings.v
	$(PY) -m sa13 postlayout $(1) || true
endef
$(foreach c,$(CELLS),$(eval $(call SA13_PEX_RULE,$(c))))

pex: $(foreach c,$(CELLS),build/pex/$(c)/$(c).spice)
postlayout: $(CELLS:%=build/postlayout/%/result.json)

lib: pex
	$(PY) -m sa13 liberty -j$(CHAR_JOBS)

lib-check:
	$(PY) -m sa13 lib-check

char-report:
	$(PY) -m sa13 char-report -j$(CHAR_JOBS)
