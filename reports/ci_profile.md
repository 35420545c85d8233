# CI profile

Written by `python -m sa13.ciprofile --report` from the CI record of commit e2c94e2 (2026-12-18): `.ci/run` on 2 cores, exit 0, 1836 s wall (849 passed, 0 failed). taskset -c 0,1 .ci/run on a clean clone of e2c94e2 with ../shared beside it, empty HOME (nothing was written to it). Nothing else heavy ran on the machine during it (its other six cores idle).

CPU s: user + system seconds of a step's processes and everything they waited for (mk/step-shell per make recipe line, sa13/pytest_profile.py per test). Job wall s: the sum of the lines' (tests') wall times, which parallel jobs overlap; span s: first start to last end of the kind's lines.

Totals: make steps 1984 CPU s, pytest 1503 CPU s; 0 recipe lines exited non-zero (steps whose checks the tests judge carry on with `|| true`).

## make test phases

| phase (recipe line of `make test`) | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| test | 3490 | 1835 | 1834.9 | 7 |

## Make steps (targets grouped by kind), largest CPU first

| step | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| lib-ci | 1027 | 584 | 590.4 | 5 |
| postlayout | 199 | 202 | 110.3 | 27 |
| lvs | 132 | 137 | 106.8 | 27 |
| gds | 132 | 132 | 66.6 | 27 |
| release | 122 | 122 | 65.9 | 10 |
| block flow | 110 | 99 | 70.6 | 4 |
| drc-array | 91 | 91 | 91.4 | 1 |
| block drc | 82 | 121 | 120.9 | 2 |
| block lvs | 20 | 31 | 31.2 | 2 |
| .venv/stamp | 18 | 18 | 18.2 | 4 |
| pex | 16 | 24 | 245.0 | 27 |
| drc | 15 | 16 | 16.3 | 2 |
| tdrc | 6 | 6 | 6.3 | 2 |
| block gatesim | 6 | 12 | 12.5 | 1 |
| unmet | 5 | 5 | 5.2 | 1 |
| block sta | 1 | 5 | 4.6 | 2 |
| lef | 0 | 0 | 0.2 | 1 |
| library sa13rings.gds | 0 | 0 | 0.2 | 1 |

## The 25 costliest targets

| target | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| build/lib-ci/done | 1027 | 584 | 590.4 | 5 |
| build/drc/array/result.json | 91 | 91 | 91.4 | 1 |
| build/blocks/sa13_block_dense/flow.done | 87 | 71 | 70.6 | 2 |
| build/blocks/sa13_block_dense/drc/result.json | 57 | 84 | 84.3 | 1 |
| build/blocks/sa13_block_cnt16/drc/result.json | 25 | 37 | 36.6 | 1 |
| build/postlayout/sa13_fa_mirror_x2/result.json | 25 | 25 | 25.0 | 1 |
| build/blocks/sa13_block_cnt16/flow.done | 23 | 29 | 28.8 | 2 |
| build/postlayout/sa13_fa_mirror_x1/result.json | 22 | 22 | 22.4 | 1 |
| build/postlayout/sa13_fa_hybrid/result.json | 22 | 22 | 22.3 | 1 |
| build/release/sa13_fa_mirror_x2.json | 22 | 22 | 21.5 | 1 |
| build/postlayout/sa13_fa_srcpl/result.json | 21 | 21 | 21.2 | 1 |
| build/postlayout/sa13_fa_dpl/result.json | 19 | 19 | 19.3 | 1 |
| build/release/sa13_fa_mirror_x1.json | 19 | 19 | 18.9 | 1 |
| build/postlayout/sa13_fa_8t/result.json | 19 | 19 | 18.6 | 1 |
| build/postlayout/sa13_fa_8t_tg/result.json | 18 | 18 | 18.4 | 1 |
| .venv/stamp | 18 | 18 | 18.2 | 4 |
| build/release/sa13_fa_hybrid.json | 17 | 17 | 17.1 | 1 |
| build/release/sa13_fa_srcpl.json | 16 | 16 | 15.7 | 1 |
| build/gds/sa13_fa_mirror_x1.gds | 16 | 16 | 15.6 | 1 |
| build/drc/cells/done | 15 | 16 | 16.3 | 2 |
| build/release/sa13_fa_8t_tg.json | 15 | 15 | 15.1 | 1 |
| build/gds/sa13_fa_dpl.gds | 14 | 14 | 13.9 | 1 |
| build/release/sa13_fa_8t.json | 14 | 14 | 13.8 | 1 |
| build/gds/sa13_fa_hybrid.gds | 14 | 14 | 13.6 | 1 |
| build/release/sa13_fa_dpl.json | 13 | 13 | 13.3 | 1 |

## pytest files, largest CPU first

| file | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| tests/test_crosscheck.py | 386 | 391 | - | 35 |
| tests/test_crossadder.py | 228 | 228 | - | 12 |
| tests/test_char_accuracy.py | 164 | 164 | - | 9 |
| tests/test_seq_liberty.py | 164 | 164 | - | 40 |
| tests/test_lvs_damage.py | 105 | 107 | - | 12 |
| tests/test_block.py | 94 | 89 | - | 12 |
| tests/test_seq_postlayout.py | 88 | 90 | - | 19 |
| tests/test_adders.py | 71 | 74 | - | 68 |
| tests/test_liberty.py | 60 | 60 | - | 43 |
| tests/test_damage.py | 50 | 50 | - | 10 |
| tests/test_postlayout.py | 12 | 12 | - | 55 |
| tests/test_currency.py | 11 | 11 | - | 29 |
| tests/test_kit_xor.py | 11 | 11 | - | 7 |
| tests/test_inputs.py | 10 | 10 | - | 12 |
| tests/test_unmet.py | 9 | 9 | - | 24 |
| tests/test_held_input.py | 8 | 8 | - | 18 |
| tests/test_adderbench.py | 6 | 6 | - | 48 |
| tests/test_power_cells.py | 6 | 6 | - | 11 |
| tests/test_aon_band.py | 5 | 5 | - | 17 |
| tests/test_fo4.py | 5 | 5 | - | 2 |
| tests/test_spec.py | 3 | 3 | - | 30 |
| tests/test_modules.py | 3 | 3 | - | 35 |
| tests/test_sizing.py | 1 | 1 | - | 4 |
| tests/test_ciprofile.py | 1 | 1 | - | 9 |
| tests/test_seq_block.py | 0 | 1 | - | 25 |
| tests/test_synth.py | 0 | 0 | - | 4 |
| tests/test_gates.py | 0 | 0 | - | 98 |
| tests/test_every_cell_routed.py | 0 | 0 | - | 9 |
| tests/test_layout_ref.py | 0 | 0 | - | 31 |
| tests/test_lef.py | 0 | 0 | - | 6 |
| tests/test_reports.py | 0 | 0 | - | 3 |
| tests/test_signoff.py | 0 | 0 | - | 82 |
| tests/test_pin_access.py | 0 | 0 | - | 19 |
| tests/test_cdl.py | 0 | 0 | - | 4 |
| tests/test_supplies.py | 0 | 0 | - | 7 |
