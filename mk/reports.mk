# Measurement reports (issue 20): made here, not by CI.  Included from the top Makefile (which
# defines PY, NPROC, CHAR_JOBS and the build rules).  Each rule runs its report's command, then
# writes the report's record, reports/records/<report>.json (the run: commit, date, cores, tool
# versions; the digests of its inputs: sa13/currency.py).  CI recomputes the digests from the fresh
# build and fails on a stale report, naming it and the input that changed (tests/test_currency.py).
#   make reports                   every report below, one after another (each parallel inside, -j2)
#   make reports-stale             only the reports whose record no longer matches the build
#   make reports-adders            the whole adder bench (typ and slow nominal, VDDmin sweeps, the
#                                  16-bit ripple, the kit adder): reports/adders.md, reports/adders.json
#   make reports-characterisation  like-for-like characterisation: reports/characterisation.{md,json}
#   make reports-fo4               FO4 beside the kit cells, both extracted: reports/fo4_extracted.md
#   make reports-crosscheck        the second route: reports/crosscheck.md (reads lib/, adders.json and
#                                  characterisation.json, so it comes after them)
#   make reports-rows              reports/row_cells.md (reads characterisation.json)
#   make reports-lib-regen         the whole Liberty again (every released cell, three corners, nothing
#                                  cached) against lib/: reports/lib_regen.json (issue 35)
# Made elsewhere: reports/block.md (make block-report), reports/sizing_<cell>.md (python -m sa13.sizing
# CELL), reports/lib_bench.json (make lib-bench), reports/ci_time.json (a 2-core .ci/run).
RECORD := $(PY) -m sa13.currency record

.PHONY: reports reports-stale reports-adders reports-characterisation reports-fo4 reports-crosscheck reports-rows \
	reports-lib-regen
reports:
	$(MAKE) reports-lib-regen
	$(MAKE) reports-adders
	$(MAKE) reports-characterisation
	$(MAKE) reports-fo4
	$(MAKE) reports-crosscheck
	$(MAKE) reports-rows

# in the order of `reports` (a report that reads another comes after it)
reports-stale: all
	@stale=$$($(PY) -m sa13.currency stale); \
	if [ -z "$$stale" ]; then echo "sa13: every report is current"; fi; \
	for r in $$stale; do $(MAKE) $$r || exit 1; done

# the whole bench again, every cell (a result kept from another build would be recorded as made
# from this one's netlists)
reports-adders: all pex
	rm -f $(AB)/*/result.json
	$(MAKE) adders-bench
	$(PY) -m sa13.adderbench report
	$(RECORD) adders

reports-characterisation: all pex
	$(PY) -m sa13 char-report -j$(CHAR_JOBS)
	$(RECORD) characterisation

reports-fo4: all pex
	$(PY) -m sa13.fo4kit
	$(RECORD) fo4_extracted

reports-crosscheck: all pex
	$(PY) -m sa13.crossreport
	$(RECORD) crosscheck

reports-rows: all
	$(PY) -m sa13.report_rows
	$(RECORD) row_cells

# the Liberty against a whole regeneration (sa13/libregen.py): NPROC jobs (make reports-lib-regen NPROC=8)
reports-lib-regen: all pex
	$(MAKE) lib-regen
	$(PY) -m sa13.libregen report build/lib-regen
	$(RECORD) lib_regen
