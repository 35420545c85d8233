# CI profile

Written by `python -m sa13.ciprofile --report` from the CI record of commit b68fdfd (2026-12-17): `.ci/run` on 2 cores, exit 0, 3504 s wall (768 passed, 0 failed). taskset -c 0,1 .ci/run on a clean clone of b68fdfd with ../shared beside it, empty HOME (nothing was written to it). Single ngspice runs, one at a time, ran on cores 6-7 during it. Steps unchanged since the 990657d run (2782 s) took 26-90 % more CPU here (lvs 251 against 132 CPU s, postlayout 304 against 185, tdrc 120 against 76): the machine's speed varied by that much between the two runs. Over issue 20's 2100 s (35 min), within the 3600 s budget.

CPU s: user + system seconds of a step's processes and everything they waited for (mk/step-shell per make recipe line, sa13/pytest_profile.py per test). Job wall s: the sum of the lines' (tests') wall times, which parallel jobs overlap; span s: first start to last end of the kind's lines.

Totals: make steps 5167 CPU s, pytest 1589 CPU s; 0 recipe lines exited non-zero (steps whose checks the tests judge carry on with `|| true`).

## make test phases

| phase (recipe line of `make test`) | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| test | 6762 | 3503 | 3502.8 | 7 |

## Make steps (targets grouped by kind), largest CPU first

| step | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| lib-regen | 3536 | 1885 | 1887.5 | 4 |
| postlayout | 304 | 311 | 170.6 | 27 |
| lvs | 251 | 257 | 190.0 | 27 |
| gds | 225 | 226 | 114.1 | 27 |
| release | 174 | 174 | 95.9 | 10 |
| block flow | 164 | 155 | 100.2 | 4 |
| drc-array | 159 | 160 | 159.8 | 1 |
| tdrc | 120 | 120 | 61.5 | 27 |
| block drc | 102 | 143 | 143.1 | 2 |
| drc | 37 | 38 | 37.9 | 2 |
| .venv/stamp | 31 | 32 | 32.5 | 4 |
| block lvs | 28 | 47 | 47.2 | 2 |
| pex | 22 | 29 | 468.4 | 27 |
| block gatesim | 6 | 12 | 11.6 | 1 |
| unmet | 6 | 6 | 5.8 | 1 |
| block sta | 2 | 5 | 4.9 | 2 |
| lef | 1 | 1 | 0.6 | 1 |
| library sa13rings.gds | 0 | 0 | 0.5 | 1 |

## The 25 costliest targets

| target | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| build/lib-regen/done | 3536 | 1885 | 1887.5 | 4 |
| build/drc/array/result.json | 159 | 160 | 159.8 | 1 |
| build/blocks/sa13_block_dense/flow.done | 109 | 100 | 100.2 | 2 |
| build/blocks/sa13_block_dense/drc/result.json | 67 | 84 | 83.9 | 1 |
| build/blocks/sa13_block_cnt16/flow.done | 54 | 55 | 55.0 | 2 |
| build/postlayout/sa13_fa_mirror_x2/result.json | 42 | 43 | 42.6 | 1 |
| build/drc/cells/done | 37 | 38 | 37.9 | 2 |
| build/postlayout/sa13_fa_mirror_x1/result.json | 37 | 37 | 37.4 | 1 |
| build/blocks/sa13_block_cnt16/drc/result.json | 35 | 59 | 59.2 | 1 |
| build/postlayout/sa13_fa_hybrid/result.json | 32 | 32 | 32.2 | 1 |
| .venv/stamp | 31 | 32 | 32.5 | 4 |
| build/release/sa13_fa_hybrid.json | 30 | 30 | 30.3 | 1 |
| build/postlayout/sa13_fa_8t_tg/result.json | 29 | 29 | 29.4 | 1 |
| build/postlayout/sa13_fa_srcpl/result.json | 29 | 29 | 29.3 | 1 |
| build/postlayout/sa13_fa_8t/result.json | 28 | 28 | 28.5 | 1 |
| build/release/sa13_fa_mirror_x2.json | 26 | 26 | 26.1 | 1 |
| build/release/sa13_fa_srcpl.json | 25 | 25 | 24.8 | 1 |
| build/gds/sa13_fa_mirror_x1.gds | 24 | 24 | 23.9 | 1 |
| build/release/sa13_fa_8t_tg.json | 23 | 23 | 22.8 | 1 |
| build/postlayout/sa13_fa_dpl/result.json | 23 | 23 | 22.6 | 1 |
| build/release/sa13_fa_dpl.json | 22 | 22 | 21.8 | 1 |
| build/release/sa13_fa_8t.json | 21 | 21 | 20.7 | 1 |
| build/release/sa13_fa_mirror_x1.json | 20 | 20 | 20.3 | 1 |
| build/blocks/sa13_block_dense/lvs/result.json | 18 | 28 | 28.0 | 1 |
| build/gds/sa13_fa_dpl.gds | 17 | 17 | 16.9 | 1 |

## pytest files, largest CPU first

| file | CPU s | job wall s | span s | lines/tests |
|---|---|---|---|---|
| tests/test_crosscheck.py | 333 | 335 | - | 35 |
| tests/test_crossadder.py | 290 | 290 | - | 12 |
| tests/test_char_accuracy.py | 281 | 282 | - | 9 |
| tests/test_seq_liberty.py | 197 | 199 | - | 40 |
| tests/test_block.py | 98 | 97 | - | 12 |
| tests/test_adders.py | 97 | 99 | - | 68 |
| tests/test_seq_postlayout.py | 89 | 90 | - | 19 |
| tests/test_liberty.py | 70 | 69 | - | 37 |
| tests/test_damage.py | 49 | 50 | - | 7 |
| tests/test_postlayout.py | 14 | 14 | - | 55 |
| tests/test_kit_xor.py | 14 | 14 | - | 7 |
| tests/test_currency.py | 11 | 11 | - | 25 |
| tests/test_unmet.py | 10 | 10 | - | 21 |
| tests/test_adderbench.py | 7 | 7 | - | 48 |
| tests/test_inputs.py | 7 | 7 | - | 8 |
| tests/test_aon_band.py | 6 | 6 | - | 17 |
| tests/test_fo4.py | 6 | 6 | - | 2 |
| tests/test_spec.py | 3 | 3 | - | 30 |
| tests/test_modules.py | 3 | 3 | - | 35 |
| tests/test_sizing.py | 1 | 2 | - | 4 |
| tests/test_seq_block.py | 1 | 1 | - | 25 |
| tests/test_ciprofile.py | 1 | 1 | - | 9 |
| tests/test_synth.py | 0 | 0 | - | 4 |
| tests/test_gates.py | 0 | 0 | - | 98 |
| tests/test_layout_ref.py | 0 | 0 | - | 31 |
| tests/test_lef.py | 0 | 0 | - | 6 |
| tests/test_signoff.py | 0 | 0 | - | 82 |
| tests/test_reports.py | 0 | 0 | - | 3 |
| tests/test_pin_access.py | 0 | 0 | - | 19 |
