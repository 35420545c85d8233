# CI profile

Written by `python -m sa13.ciprofile --report` from the CI record of commit a17e03e (2026-12-18): `.ci/run` on 2 cores, exit 0, 2843 s wall (836 passed, 0 failed). taskset -c 0,1 .ci/run on a clean clone of a17e03e with ../shared beside it, empty HOME (nothing was written to it). During it, make lib-bench (taskset -c 2,3) and make reports-characterisation (cores 2-7) ran on the machine's other cores.

CPU s: user + system seconds of a step's processes and everything they waited for (mk/step-shell per make recipe line, sa13/pytest_profile.py per test). Job wall s: the sum of the lines' (tests') wall times, which parallel jobs overlap; span s: first start to last end of the kind's lines.

Totals: make steps 4055 CPU s, pytest 1306 CPU s; 0 recipe lines exited non-zero (steps whose checks the tests judge carry on with `|| true`).

## make test phases

| phase (recipe line of `make test`) | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| test | 5365 | 2842 | 2841.7 | 7 |

## Make steps (targets grouped by kind), largest CPU first

| step | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| lib-regen | 3310 | 1735 | 1739.5 | 4 |
| postlayout | 151 | 151 | 76.6 | 27 |
| lvs | 107 | 110 | 84.3 | 27 |
| block flow | 96 | 96 | 50.5 | 4 |
| release | 94 | 94 | 50.3 | 10 |
| gds | 90 | 90 | 46.1 | 27 |
| block drc | 71 | 86 | 85.8 | 2 |
| drc-array | 68 | 70 | 70.2 | 1 |
| .venv/stamp | 14 | 15 | 14.8 | 4 |
| block lvs | 14 | 16 | 15.8 | 2 |
| pex | 13 | 13 | 206.3 | 27 |
| drc | 12 | 13 | 12.8 | 2 |
| tdrc | 5 | 5 | 5.1 | 2 |
| unmet | 4 | 4 | 4.3 | 1 |
| block gatesim | 3 | 4 | 3.5 | 1 |
| block sta | 1 | 2 | 2.0 | 2 |
| library sa13rings.gds | 0 | 0 | 0.2 | 1 |
| lef | 0 | 0 | 0.2 | 1 |

## The 25 costliest targets

| target | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| build/lib-regen/done | 3310 | 1735 | 1739.5 | 4 |
| build/drc/array/result.json | 68 | 70 | 70.2 | 1 |
| build/blocks/sa13_block_dense/flow.done | 50 | 50 | 50.4 | 2 |
| build/blocks/sa13_block_dense/drc/result.json | 50 | 60 | 60.0 | 1 |
| build/blocks/sa13_block_cnt16/flow.done | 46 | 46 | 45.8 | 2 |
| build/blocks/sa13_block_cnt16/drc/result.json | 20 | 26 | 25.7 | 1 |
| build/postlayout/sa13_fa_mirror_x2/result.json | 19 | 19 | 19.2 | 1 |
| build/release/sa13_fa_mirror_x2.json | 19 | 19 | 19.1 | 1 |
| build/postlayout/sa13_fa_mirror_x1/result.json | 17 | 17 | 17.2 | 1 |
| build/postlayout/sa13_fa_srcpl/result.json | 16 | 16 | 16.4 | 1 |
| build/postlayout/sa13_fa_hybrid/result.json | 16 | 16 | 16.1 | 1 |
| build/postlayout/sa13_fa_8t/result.json | 15 | 15 | 15.1 | 1 |
| .venv/stamp | 14 | 15 | 14.8 | 4 |
| build/postlayout/sa13_fa_dpl/result.json | 14 | 14 | 13.8 | 1 |
| build/postlayout/sa13_fa_8t_tg/result.json | 14 | 14 | 13.5 | 1 |
| build/release/sa13_fa_mirror_x1.json | 13 | 13 | 13.3 | 1 |
| build/release/sa13_fa_hybrid.json | 13 | 13 | 12.8 | 1 |
| build/drc/cells/done | 12 | 13 | 12.8 | 2 |
| build/release/sa13_fa_8t.json | 12 | 12 | 11.8 | 1 |
| build/release/sa13_fa_srcpl.json | 11 | 11 | 11.1 | 1 |
| build/release/sa13_fa_dpl.json | 11 | 11 | 10.5 | 1 |
| build/release/sa13_fa_8t_tg.json | 10 | 10 | 10.2 | 1 |
| build/blocks/sa13_block_dense/lvs/result.json | 9 | 10 | 10.5 | 1 |
| build/gds/sa13_fa_mirror_x1.gds | 9 | 9 | 9.3 | 1 |
| build/gds/sa13_fa_hybrid.gds | 9 | 9 | 8.7 | 1 |

## pytest files, largest CPU first

| file | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| tests/test_crosscheck.py | 319 | 320 | - | 35 |
| tests/test_char_accuracy.py | 233 | 233 | - | 9 |
| tests/test_crossadder.py | 189 | 189 | - | 12 |
| tests/test_seq_liberty.py | 124 | 124 | - | 40 |
| tests/test_lvs_damage.py | 78 | 78 | - | 12 |
| tests/test_block.py | 75 | 76 | - | 12 |
| tests/test_seq_postlayout.py | 72 | 72 | - | 19 |
| tests/test_adders.py | 57 | 58 | - | 68 |
| tests/test_liberty.py | 49 | 49 | - | 37 |
| tests/test_damage.py | 38 | 39 | - | 10 |
| tests/test_currency.py | 9 | 9 | - | 25 |
| tests/test_inputs.py | 9 | 9 | - | 12 |
| tests/test_postlayout.py | 8 | 9 | - | 55 |
| tests/test_held_input.py | 7 | 7 | - | 18 |
| tests/test_unmet.py | 6 | 6 | - | 21 |
| tests/test_kit_xor.py | 6 | 6 | - | 7 |
| tests/test_aon_band.py | 6 | 6 | - | 17 |
| tests/test_adderbench.py | 5 | 5 | - | 48 |
| tests/test_power_cells.py | 5 | 5 | - | 11 |
| tests/test_fo4.py | 4 | 4 | - | 2 |
| tests/test_spec.py | 2 | 2 | - | 30 |
| tests/test_modules.py | 2 | 2 | - | 35 |
| tests/test_sizing.py | 1 | 1 | - | 4 |
| tests/test_ciprofile.py | 0 | 0 | - | 9 |
| tests/test_seq_block.py | 0 | 0 | - | 25 |
| tests/test_synth.py | 0 | 0 | - | 4 |
| tests/test_gates.py | 0 | 0 | - | 98 |
| tests/test_every_cell_routed.py | 0 | 0 | - | 9 |
| tests/test_layout_ref.py | 0 | 0 | - | 31 |
| tests/test_signoff.py | 0 | 0 | - | 82 |
| tests/test_lef.py | 0 | 0 | - | 6 |
| tests/test_reports.py | 0 | 0 | - | 3 |
| tests/test_pin_access.py | 0 | 0 | - | 19 |
| tests/test_cdl.py | 0 | 0 | - | 4 |
| tests/test_supplies.py | 0 | 0 | - | 7 |
