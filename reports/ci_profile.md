# CI profile

Written by `python -m sa13.ciprofile --report` from the CI record of commit 990657d (2026-12-17): `.ci/run` on 2 cores, exit 0, 2782 s wall (768 passed, 0 failed). taskset -c 0,1 .ci/run on a clean clone of 990657d with ../shared beside it, empty HOME (nothing was written to it). A 6-core clean-clone run of the same commit (taskset -c 2-7, 768 passed, 1484 s) ran on the other cores for its first 27 minutes. Over issue 20's 2100 s (35 min), within the 3600 s budget.

CPU s: user + system seconds of a step's processes and everything they waited for (mk/step-shell per make recipe line, sa13/pytest_profile.py per test). Job wall s: the sum of the lines' (tests') wall times, which parallel jobs overlap; span s: first start to last end of the kind's lines.

Totals: make steps 4112 CPU s, pytest 1242 CPU s; 0 recipe lines exited non-zero (steps whose checks the tests judge carry on with `|| true`).

## make test phases

| phase (recipe line of `make test`) | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| test | 5361 | 2782 | 2782.3 | 7 |

## Make steps (targets grouped by kind), largest CPU first

| step | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| lib-regen | 2896 | 1560 | 1566.2 | 4 |
| gds | 372 | 374 | 191.7 | 27 |
| postlayout | 185 | 189 | 103.0 | 27 |
| lvs | 132 | 135 | 104.1 | 27 |
| block drc | 112 | 157 | 157.0 | 2 |
| release | 95 | 95 | 51.3 | 10 |
| drc-array | 85 | 87 | 86.6 | 1 |
| tdrc | 76 | 76 | 39.2 | 27 |
| block flow | 73 | 66 | 47.2 | 4 |
| .venv/stamp | 22 | 23 | 22.8 | 4 |
| block lvs | 22 | 30 | 29.8 | 2 |
| pex | 18 | 24 | 253.9 | 27 |
| drc | 14 | 14 | 14.3 | 2 |
| unmet | 5 | 5 | 5.1 | 1 |
| block gatesim | 4 | 9 | 8.7 | 1 |
| block sta | 1 | 2 | 2.0 | 2 |
| lef | 0 | 0 | 0.3 | 1 |
| library sa13rings.gds | 0 | 0 | 0.2 | 1 |

## The 25 costliest targets

| target | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| build/lib-regen/done | 2896 | 1560 | 1566.2 | 4 |
| build/gds/sa13_fa_8t.gds | 149 | 149 | 149.1 | 1 |
| build/drc/array/result.json | 85 | 87 | 86.6 | 1 |
| /work/ci2/main/build/blocks/sa13_block_dense/drc/result.json | 71 | 94 | 94.1 | 1 |
| build/gds/sa13_fa_srcpl.gds | 71 | 71 | 70.6 | 1 |
| /work/ci2/main/build/blocks/sa13_block_dense/flow.done | 57 | 47 | 47.2 | 2 |
| /work/ci2/main/build/blocks/sa13_block_cnt16/drc/result.json | 41 | 63 | 62.8 | 1 |
| build/postlayout/sa13_fa_hybrid/result.json | 25 | 25 | 24.8 | 1 |
| build/postlayout/sa13_fa_srcpl/result.json | 23 | 23 | 23.0 | 1 |
| .venv/stamp | 22 | 23 | 22.8 | 4 |
| build/gds/sa13_dffr_x1.gds | 22 | 22 | 21.8 | 1 |
| build/postlayout/sa13_fa_dpl/result.json | 22 | 24 | 24.1 | 1 |
| build/release/sa13_fa_mirror_x2.json | 20 | 20 | 20.1 | 1 |
| build/postlayout/sa13_fa_mirror_x2/result.json | 20 | 20 | 19.8 | 1 |
| build/gds/sa13_dff_x1.gds | 18 | 18 | 17.8 | 1 |
| build/postlayout/sa13_fa_mirror_x1/result.json | 17 | 17 | 17.4 | 1 |
| /work/ci2/main/build/blocks/sa13_block_cnt16/flow.done | 16 | 19 | 19.3 | 2 |
| /work/ci2/main/build/blocks/sa13_block_dense/lvs/result.json | 15 | 21 | 21.2 | 1 |
| build/postlayout/sa13_fa_8t_tg/result.json | 15 | 15 | 14.7 | 1 |
| build/postlayout/sa13_fa_8t/result.json | 14 | 14 | 13.9 | 1 |
| build/release/sa13_fa_mirror_x1.json | 14 | 14 | 13.8 | 1 |
| build/drc/cells/done | 14 | 14 | 14.3 | 2 |
| build/gds/sa13_xnor2_gdi.gds | 13 | 13 | 13.2 | 1 |
| build/release/sa13_fa_8t_tg.json | 13 | 13 | 12.6 | 1 |
| build/gds/sa13_fa_hybrid.gds | 12 | 12 | 11.8 | 1 |

## pytest files, largest CPU first

| file | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| tests/test_char_accuracy.py | 252 | 253 | - | 9 |
| tests/test_crosscheck.py | 237 | 237 | - | 35 |
| tests/test_crossadder.py | 216 | 216 | - | 12 |
| tests/test_seq_liberty.py | 151 | 153 | - | 40 |
| tests/test_adders.py | 81 | 82 | - | 68 |
| tests/test_seq_postlayout.py | 77 | 77 | - | 19 |
| tests/test_block.py | 59 | 59 | - | 12 |
| tests/test_liberty.py | 52 | 52 | - | 37 |
| tests/test_damage.py | 44 | 45 | - | 7 |
| tests/test_postlayout.py | 12 | 12 | - | 55 |
| tests/test_currency.py | 10 | 10 | - | 25 |
| tests/test_unmet.py | 10 | 10 | - | 21 |
| tests/test_adderbench.py | 8 | 8 | - | 48 |
| tests/test_kit_xor.py | 8 | 8 | - | 7 |
| tests/test_inputs.py | 6 | 6 | - | 8 |
| tests/test_aon_band.py | 5 | 5 | - | 17 |
| tests/test_modules.py | 4 | 4 | - | 35 |
| tests/test_fo4.py | 4 | 4 | - | 2 |
| tests/test_spec.py | 3 | 3 | - | 30 |
| tests/test_sizing.py | 1 | 1 | - | 4 |
| tests/test_seq_block.py | 1 | 1 | - | 25 |
| tests/test_ciprofile.py | 1 | 1 | - | 9 |
| tests/test_synth.py | 0 | 0 | - | 4 |
| tests/test_gates.py | 0 | 0 | - | 98 |
| tests/test_layout_ref.py | 0 | 0 | - | 31 |
| tests/test_lef.py | 0 | 0 | - | 6 |
| tests/test_signoff.py | 0 | 0 | - | 82 |
| tests/test_reports.py | 0 | 0 | - | 3 |
| tests/test_pin_access.py | 0 | 0 | - | 19 |
