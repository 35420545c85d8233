# sa13rings: one command builds the library, one tests it.
#   make          venv + every cell's GDS, the library GDS and the LEF in build/
#   make test     sign-off (kit DRC, LVS, template deck, arrays) + pytest
# Per-cell targets parallelise across cells: make -j2 test.
SHELL := /bin/bash
PY    := .venv/bin/python
NPROC ?= $(shell nproc 2>/dev/null || echo 2)
CELLS := $(shell python3 -c "import json;print(' '.join(k for k in json.load(open('cells/cells.json')) if not k.startswith('_')))")
SRC   := template/sa13_template.json cells/cells.json $(wildcard layout/*.rb) $(wildcard cells/*/layout.rb)
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export TMPDIR := /tmp
# tools keep their state under build/, never in HOME (KLayout's ~/.klayout, matplotlib's font
# cache, pip's cache, Yosys' history, rustup): .ci/run runs with an empty HOME and checks it stays empty
HOMELESS := $(CURDIR)/build/.home
export KLAYOUT_HOME := $(HOMELESS)/klayout
export MPLCONFIGDIR := $(HOMELESS)/matplotlib
export XDG_CACHE_HOME := $(HOMELESS)/cache
export XDG_STATE_HOME := $(HOMELESS)/state
export XDG_CONFIG_HOME := $(HOMELESS)/config
# pip asks `rustc --version` for its user agent; the rustup proxy on this machine's PATH then
# writes ~/.rustup/settings.toml
export RUSTUP_HOME := $(HOMELESS)/rustup

.PHONY: all venv gds lef drc drc-array lvs tdrc signoff test clean release unmet
all: venv gds build/sa13rings.gds build/lef/sa13rings.lef

venv: .venv/stamp
.venv/stamp: requirements.txt
	@command -v klayout >/dev/null || { echo "sa13: klayout not on PATH"; exit 2; }
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

gds: $(CELLS:%=build/gds/%.gds)
# the venv is order-only: a new Python package does not redraw the cells
build/gds/%.gds: $(SRC) | .venv/stamp
	$(PY) -m sa13 gds $*


# copy regenerated views over the committed ones (review the diff!)
release: build/lef/sa13rings.lef
	cp build/lef/sa13rings.lef lef/sa13rings.lef

# one run of the kit deck holds every cell between its taps (python -m sa13 drc); it writes
# build/drc/<cell>/result.json for each
drc: build/drc/cells/done
build/drc/cells/done: $(CELLS:%=build/gds/%.gds)
	$(PY) -m sa13 drc || true
	touch $@

drc-array: build/drc/array/result.json
build/drc/array/result.json: gds
	$(PY) -m sa13 drc-array || true

lvs: $(CELLS:%=build/lvs/%/result.json)
build/lvs/%/result.json: build/gds/%.gds build/gds/sa13_tap.gds build/gds/sa13_inv_x1.gds cdl/sa13rings.cdl sa13/lvs.py cells/cells.json
	$(PY) -m sa13 lvs $* || true

# one KLayout run holds every cell's template deck (python -m sa13 tdrc); it writes
# build/tdrc/<cell>/result.json for each
tdrc: build/tdrc/done
build/tdrc/done: $(CELLS:%=build/gds/%.gds) decks/sa13_template.drc decks/sa13_template_many.rb
	$(PY) -m sa13 tdrc || true
	touch $@

# results are judged by the tests, which read every result.json
SIGNOFF := drc drc-array lvs tdrc
# mk/*.mk add their steps (extraction, characterisation, block, adders) to SIGNOFF
-include $(sort $(wildcard mk/*.mk))

signoff: $(SIGNOFF)

# the library GDS, LEF and Liberty hold the released cells: gated (adder-family) cells need the
# release gate's verdict first (mk/adders.mk); withheld cells go to build/sa13rings_withheld.gds
build/sa13rings.gds: $(CELLS:%=build/gds/%.gds) $(ADDER_CELLS:%=build/release/%.json)
	$(PY) -m sa13 lib

build/lef/sa13rings.lef: build/sa13rings.gds sa13/lef.py
	$(PY) -m sa13 lef $@

# every step in parallel across cells, the build too (GDS, extraction, adder benches); pytest
# across test files (pytest-xdist, one file a worker: a file's session fixtures run once)
# (each phase's end time goes to build/ci/phases for .ci/run's record)
test:
	@mkdir -p build/ci build/test && date +%s > build/ci/phases && rm -f build/ci/steps.jsonl
	$(MAKE) -j$(NPROC) all
	@echo "all $$(date +%s)" >> build/ci/phases
	$(MAKE) -j$(NPROC) signoff
	@echo "signoff $$(date +%s)" >> build/ci/phases
	$(PY) -m pytest -q -n $(NPROC) --dist loadfile --durations=15 --junitxml=build/test/junit.xml $(PYTEST_ARGS) tests
	@echo "pytest $$(date +%s)" >> build/ci/phases

# the one list of what is unmet (docs/brief.json); prints its heading alone when all is met
unmet:
	@$(if $(wildcard $(PY)),$(PY),python3) -m sa13.unmet

clean:
	rm -rf build

# Every recipe line runs through mk/step-shell, which appends its target, wall and CPU seconds to
# build/ci/steps.jsonl (the CI profile: python -m sa13.ciprofile). Set last, after every
# $(shell ...) the makefiles run while they are read.
SHELL := $(CURDIR)/mk/step-shell
export SA13_STEP = $@
