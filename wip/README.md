# Work in progress (not part of the build or the tests)

`issue14-xcheck.patch`: issue 14's second route (sa13/crosscheck.py, crossadder.py, passpin.py,
pins.py, crossreport.py, tests/test_crosscheck.py, tests/test_crossadder.py, the pass-transistor pin
capacitance without a range, each input edge's energy booked once, max_capacitance against its
stated transition), three commits of 2026-12-17 on top of ce0678e, kept as `git format-patch`
output because it was not integrated in its session. It changes how the Liberty is computed: after
`git am wip/issue14-xcheck.patch` (resolve against the flip-flop work), regenerate all three
`lib/*.lib` (buf_x4 and the six full adders change), then reports/row_cells.md,
reports/characterisation.{md,json}, the block STA and reports/block.md, and run `make test`. The
helper's report is summarised in the session note of issue 14. Delete this folder once applied.

`dffr-28sites.patch`: a denser `sa13_dffr_x1` (28 sites, 45.16 um2, 0.86x the kit's dfrbp_1,
against the committed 34 sites / 54.84 um2) that the layout helper found after the integration had
been verified: the master NAND beside the slave keeper's reset stack, the two RN gates sharing one
contact strip (generator option `merge_diff`); kit DRC 0, kit LVS match, template deck 0 and Magic
LVS match in the helper's runs, its LEF and README commits included. To adopt it: take its
cells/cells.json entry and layout digest, then redo the flop's Liberty (update mode), post-layout
check, LEF, the counter block and the reports, and run `make test`.

`seqblock-followups.patch`: two late commits of the block helper, not merged: 37f3372 (block STA
reports as its critical path the least-slack path over all path groups; with asynchronous clears
the recovery group came first) and d08a9a6 (README figures measured with the 28-site dffr). Apply
after `dffr-28sites.patch`, then `make block-report` and `make test`.
