# Gates

Every pass/fail decision of the project, where it is made, the limit it uses, and the test
that shows it closes just past that limit (issue 11). A gate is trusted when it has been seen to
close as well as to open: `tests/test_gates.py` feeds each decision a constructed measurement (a
results dict, or a small file under `tests/cases/gates/`) just inside and just past its limit, on
every side the gate has. Spec values come from `docs/spec.json` through `sa13/spec.py`
(`spec.LEVEL_LOW`/`LEVEL_HIGH`, `spec.level_ok(volts, want, vdd)`, `spec.TOL[...]`,
`spec.VDDMIN_STEP`); the gate tests write the stated limits out (10 %/90 %, 1.20 V/1.08 V, 10 %, ...)
rather than reading them back, so a wrong value in the spec module fails there as well as in
`tests/test_spec.py`.

| gate | decided in | limit (as the code uses it) | sign-off test that applies it | at the limit (`tests/test_gates.py`): passes / fails |
|---|---|---|---|---|
| kit DRC markers (cells, abutment array) | `sa13/drc.py` `run_kit_drc` → `count(lyrdb)` (items per category, summed over the deck's reports; a crashed deck raises `ToolError`, never clean) → `drc.clean(found)` | `found == {}`: zero markers | `tests/test_signoff.py::test_kit_drc_between_taps`, `::test_kit_drc_abutment_array` | `test_marker_count[kit_drc]`: a report with every rule's category and 0 items / the same with 1 `M1.b` item |
| kit LVS verdict (cells) | `sa13/lvs.py` `cell_lvs` (the cell between taps against a top that instantiates it by position in `template.port_order`, issue 30) → `verdict(log text)` (`run_kit_lvs` raises `ToolError` on a crash without a verdict) | "Congratulations! Netlists match." in the log; "Netlists don't match" or neither → fail; W and L compared exactly by the kit deck | `tests/test_signoff.py::test_kit_lvs`; damaged CDL copies `tests/test_lvs_damage.py` (ports exchanged on the `.SUBCKT` line; W or L one 5 nm step off) | `test_lvs_verdict`: `lvs_match.log` passes; `lvs_mismatch.log` ("ERROR : Netlists don't match") and `lvs_no_verdict.log` (run ended before the comparison) fail |
| template deck markers | `sa13/template_deck.py` `run_template_deck` → `drc.count` on `<cell>_template.lyrdb` → `drc.clean` | zero markers | `tests/test_signoff.py::test_template_deck` | `test_marker_count[template_deck]`: 0 items / 1 `T.rail.VSS` item |
| release gate: output levels at slow | `sa13/adderbench.py` `analyse` (the bench's verdict, `spec.level_ok` on each sample at 99 % of the period) → `write_release`; in the build `gate_cell` alone (`python -m sa13.adderbench gate CELL`: the slow sweep deck cut after its nominal point, `tests/test_adderbench.py::test_gate_deck_is_the_bench_deck_cut_after_its_first_point`); `compare(samples, table, vdd)` recomputes it from the recorded samples | a 1 at or above `LEVEL_HIGH` x VDD, a 0 at or below `LEVEL_LOW` x VDD; slow corner 1.08 V: >= 0.972 V, <= 0.108 V | `tests/test_adderbench.py::test_release_verdict_follows_the_slow_check` | `test_release_gate_levels_at_slow[high]`: 0.973 V passes, 0.971 V fails; `[low]`: 0.107 V passes, 0.109 V fails (kit full-adder truth table, the one sample past the limit is the only mismatch) |
| report currency (issue 20) | `sa13/currency.py` `check(report)` against `reports/records/<report>.json` | every input digest (netlists, kit cells extracted again, bench sources, spec values, Liberty, committed reports read) equal to the record's, no input new or gone, every output the file the run wrote; a missing, unreadable or malformed record, or an input that cannot be computed, fails | `tests/test_currency.py::test_committed_report_is_current[<report>]` | `tests/test_currency.py`: blanks added to a netlist pass, one digit changed fails naming `netlist:<cell>`; `levels.high` 0.90 -> 0.91 fails naming `spec:levels.high`; one source line fails only its report; an edited report, a dropped netlist, a missing, garbled, foreign or empty record each fail |
| post-layout levels at typ and slow | `sa13/postlayout.py` `level_rows(seq, outs, expect, measured, vdd)` (combinational cells); `tie` (tie cells, the same `spec.level_ok`) | as above at typ 1.20 V (>= 1.080 V, <= 0.120 V) and slow 1.08 V; a missing measurement fails | `tests/test_postlayout.py::test_postlayout` | `test_postlayout_levels[high/low - typ/slow]`: 1 mV inside passes; 1 mV past the limit fails that row only; a missing sample (`None`) fails |
| post-layout sequence levels at typ and slow (sequential cells) | `sa13/postlayout.py` `sequential` → `sequence_rows(seq, outs, expect, measured, vdd)`: the outputs at the end of each step of `sa13/sequence.py`'s sequence, and over every step where the Verilog model holds an output its extreme (minimum of a 1, maximum of a 0), each against `spec.level_ok` | as above at typ 1.20 V and slow 1.08 V; a missing measurement fails; steps where the model's output is unknown (before the first capture) are not judged, and a sequence with no judged sample fails | `tests/test_postlayout.py::test_postlayout` | `test_postlayout_sequence_levels[end_of_step/extreme_over_held_step - typ/slow - high/low]`: 1 mV inside passes; 1 mV past the limit fails that row only; a missing sample (`None`) fails; nothing judged fails |
| Liberty re-simulation | `sa13/libcheck.py` `resimulate` → `resim_error(lib, sim)` | err = (lib - sim) / sim, pass when abs(err) <= `TOL` = `spec.TOL["liberty_resim"]` (0.10) | `tests/test_liberty.py::test_accuracy_resimulation`, `::test_halved_delay_is_caught` | `test_liberty_resimulation_tolerance`: too slow +9.9 % passes, +10.5 % fails; too fast -9.9 % passes, -10.5 % fails |
| flip-flop capture / removal in the constraint search (issue 13) | `sa13/seqchar.py` `capture_lines` (deck text: `ok` = every output crosses 50 % toward its level after the edge, delay <= `lim` = (1 + `spec.SEQ["pushout"]`) x the reference run's, ends at 90 %/10 %; the margin `q` = the largest pushout / `pushout`, 1 at the limit, steers the search and is not part of `ok`), `stay_lines` (removal: no output leaves 10 %/90 %; `q` = the largest excursion / its 10 % level) → `search_lines` keeps the passing end | pushout 0.10 (1.10 x the reference delay), levels 10 %/90 % of VDD | `tests/test_seq_liberty.py::test_constraints_resimulate` (the tabled values re-simulated) | `test_search_criterion_in_ngspice_at_its_limit` (ngspice on PWL outputs): a limit 0.1 % above the delay passes, 0.1 % below fails (each output); an end level 1 mV inside 90 %/10 % passes, 1 mV past fails; a removal bump 1 mV under 10 % passes, 1 mV over fails; `q` <= 1 exactly where the delay (excursion) part passes |
| flip-flop constraint search resolution (issue 20) | `sa13/seqchar.py` `search_lines` (deck: runs until a passing offset b and a failing one a lie within dl = (hi - lo) / 2^`spec.SEQ["resolution_halvings"]`, every run at least dl inside (a, b), the low end itself run when the bracket closes on it, at most 4 x 10 runs) → `search_result` (refuses a search with no failing run, one that reached the low end passing, or b - a > dl to the printed digits) | b - a <= (hi - lo) / 1024 | every constraint and pulse-width table (`tests/test_seq_liberty.py::test_constraints_resimulate`) | `test_search_closes_within_the_resolution` (ngspice, a verdict x >= X0: limits across the bracket, 0.3 dl above its low end and 1.5 dl under its top, with a helpful, a useless and a misleading margin, guesses near and far: each ends with X0 in (a, b], b - a <= dl); `test_search_refuses_a_limit_below_its_bracket` (0.1 dl below the low end refused, 0.1 dl above found); `test_search_result_at_its_limit`: b - a = 1.00009 dl passes, 1.001 dl fails; no failing run, the low end passing, a missing value fail |
| flip-flop clk->Q and clear re-simulation | `sa13/libcheck.py` `edge_rows` → `resim_error(lib, sim)` | as the Liberty re-simulation, 10 % | `tests/test_seq_liberty.py::test_clock_and_clear_arcs_resimulate`, `::test_halved_clk_to_q_is_caught` | `test_edge_resimulation_tolerance`: +-9.9 % passes, +-10.5 % fails |
| flip-flop constraint re-simulation | `sa13/libcheck.py` `constraint_rows`: the edge `constraint_margin(v)` = max(`spec.TOL["constraint_resim"]` 0.10 x abs(v), `constraint_resim_floor_ns` 0.01 ns) beyond the tabled value (safe side) must pass, the same inside must fail (`capture_passes`, `stays`, `constraint_judgement`) | pushout 0.10, levels 10 %/90 %, margin 10 % (10 ps floor) | `tests/test_seq_liberty.py::test_constraints_resimulate`, `::test_swapped_setup_and_hold_are_caught`, `::test_doubled_min_pulse_width_is_caught` | `test_capture_criterion_at_its_limit` (1.10 x ref x 0.999 passes, x 1.001 fails; 90 %/10 % +-1 mV; no crossing fails), `test_removal_criterion_at_its_limit` (+-1 mV), `test_constraint_margin_and_judgement` (0.101 ns vs 0.099 ns across the floor; the four safe/unsafe outcomes) |
| flip-flop register-to-register STA | `sa13/libcheck.py` `sta_regreg_check`: setup and hold checks on the path, recovery/removal at the clear, the clock's pulse width; the clk->Q delay and library setup/hold times OpenSTA shows against the Liberty (`report_agrees`) | 1.5e-4 ns + 0.1 % of the value (4-digit report) | `tests/test_seq_liberty.py::test_opensta_times_a_register_to_register_path` | `test_sta_report_agreement_at_its_limit`: 0.99 x the allowance passes, 1.01 x fails, both signs |
| flip-flop mapping | `sa13/libcheck.py` `yosys_dff_check`: no generic flip-flop left, every flop of the Liberty used, Icarus over the models beside the RTL (200 cycles, seed 13) | 0 mismatching cycles | `tests/test_seq_liberty.py::test_yosys_maps_dff_and_adff` | `test_yosys_check_sees_a_lost_clear`: the mapped flops' clears tied off → mismatches, not ok |
| FO4 against the kit | `sa13/fo4kit.py` `within_target(ours, kit)` | abs(ours / kit - 1) <= `TARGET` = `spec.TOL["fo4_vs_kit"]` (0.10) | `tests/test_fo4.py` | `test_fo4_target`: kit x 1.099 and x 0.901 pass, x 1.105 and x 0.895 fail |
| LEF equals the committed one | `tests/test_lef.py::test_lef_regenerates_equal`: `sa13/tools.py` `first_difference(lef.lef_text(gds), committed)` | `None`: byte-equal texts | `tests/test_lef.py::test_lef_regenerates_equal` | `test_lef_equality`: the committed text against itself passes; one digit of a `RECT` of `sa13_inv_x1` changed fails at that line; the last newline removed fails |
| Liberty equals the committed one: the fixed list CI characterises again (issue 35) | `sa13/libcheck.py` `regeneration_differences(new, committed, libregen.ci_cells())` on `build/lib-ci/` | `[]`: every listed cell's group and the rest byte-equal | `tests/test_liberty.py::test_fixed_list_regenerates_equal_to_committed`, `test_fixed_list_is_the_one_ci_characterised` | `test_liberty_equality[cell]`: one digit of `sa13_inv_x1`'s values changed → `["sa13_inv_x1"]`; `[header]`: one digit of `nom_voltage` → "outside the cell groups, line N" with its line; `test_fixed_list_refuses_a_withheld_cell` |
| Liberty equals the last whole regeneration (issue 35) | `sa13/libregen.py` `findings(reports/lib_regen.json, released cells)`; its record by `sa13/currency.py` `check("lib_regen")` | `[]`: the report names every released cell and no other, each of the three files `equal` with no differing cell; the record's digests equal the fresh build's | `tests/test_liberty.py::test_whole_regeneration_report_shows_lib_equal`, `tests/test_currency.py::test_committed_report_is_current[lib_regen]` | `test_regeneration_report_gate_at_each_fault`: the intact report passes; a released cell missing, a cell not released, the typ file missing, fast marked not equal, one cell differing in slow, a file not the library's, not a report, no files each fail; `test_regeneration_report_missing_or_garbled_fails`; `test_regeneration_compare_names_the_damaged_cell_and_file`: one digit in sa13_fa_mirror_x2's slow group → that cell in that file only, a missing file → not equal |
| block routing violations | `sa13/block.py` `metrics` → `route_violations(route.log)` (the last "sa13: detailed route violations N" that `flow/route.tcl` prints from `detailed_route_num_drvs`) → `route_clean(n)`; also `cmd_flow`'s exit status | `n == 0`; a log without the count (`None`) is not clean | `tests/test_block.py::test_route_clean_and_metrics` | `test_route_violations`: `route_0.log` passes, `route_1.log` fails; `test_route_log_without_the_count_is_not_clean` |
| block DRC | `sa13/block.py` `cmd_drc` → `drc.run_kit_drc` → `drc.clean` | zero markers | `tests/test_block.py::test_block_drc_clean` | as kit DRC (`test_marker_count[kit_drc]`) |
| block LVS | `sa13/block.py` `block_lvs` (`lvs_netlist`: each instance by position in `template.port_order`) → `lvs.run_kit_lvs` → `lvs.verdict` | "Congratulations! Netlists match." | `tests/test_block.py::test_block_lvs_match`; `tests/test_lvs_damage.py::test_case_damage_fails_lvs` | as kit LVS (`test_lvs_verdict`) |
| every released cell routed (issue 31) | `sa13/block.py` `unplaced(macros, blocks)`: `lef_macros` of build/lef/sa13rings.lef, `def_components` of each block's DEF, counted only when `signed_off` (its DRC result clean and its LVS matched); a missing or garbled DEF, LEF or result raises `ToolError` | no MACRO left unplaced | `tests/test_every_cell_routed.py::test_case_every_released_cell_is_routed` | `test_planted_all_present_passes`; `test_planted_one_cell_dropped_fails[4 cells]` (that cell alone named); `test_planted_cell_only_in_a_block_that_fails_drc`; `test_planted_lvs_mismatch_counts_nothing`; `test_garbled_inputs_stop` |
| Liberty delay against the settled cell (issue 29) | `tests/test_held_input.py` `held_input_verdict(entry, settled, tol)` and `within_verdict` (the worst over the side vectors); the settled delay from a deck of the test's own, started from the DC operating point | entry >= settled x (1 - 0.10); the entry within 10 % of the largest settled delay over the vectors, both sides; the case's own tolerance (`expected.json`) | `::test_liberty_entry_not_below_the_settled_cell`, `::test_liberty_entry_is_the_worst_settled_vector` | `::test_verdict_at_its_limit` (0.9 x settled x (1 -/+ 1e-6) fails / passes, a doubled entry passes, a halved one fails), `::test_worst_verdict_both_sides` (0.9 and 1.1 x (1 -/+ 1e-6)), `::test_the_found_fault_fails` (0.3781 ns against 0.424 ns) |
| block STA | `sa13/block.py` `parse_sta(report)` (raises `ToolError` without a path and its slack line) → `sta_ok(record)` | at least 2 of our cells on the path, arrival > 0, "data arrival time" in the path; the test also wants slow arrival > typ arrival and the committed Liberty. Slack is recorded, **not judged** | `tests/test_block.py::test_sta_with_committed_liberty`, `::test_sta_parser_rejects_an_empty_report` | `test_sta_slack_at_the_limit_is_accepted` (`sta_slack_zero.rpt`: slack 0.000 MET, 2 cells); `test_sta_slack_just_past_the_limit_is_read_as_violated` (-0.001 VIOLATED read with its sign); `test_sta_path_with_one_cell_fails`; `test_sta_zero_arrival_fails`; `test_sta_parser_rejects[empty, cut_before_slack]` |
| clocked block timing (issue 13) | `sa13/block.py` `parse_checks(report)` (the parts of `flow/sta.tcl` after its `sa13:` lines; a missing part raises `ToolError`) → `timing_met(record)`, per STA corner | worst setup slack >= 0 and worst hold slack >= 0 over every path; registers present, a register-to-register path of each check timed through at least 2 of our cells with slack >= 0; no slew, capacitance or fanout violator; no `check_setup` finding (unclocked, unconstrained, loops) | `tests/test_seq_block.py::test_setup_and_hold_met[typ/slow]` | `tests/test_seq_block.py::test_timing_gate_at_zero_slack[setup/hold/r2r_setup/r2r_hold]`: 0.000 passes, -0.001 fails; `::test_timing_gate_wants_registers_and_nothing_untimed`; `tests/test_gates.py::test_block_slack_limit` (a report of the counter block with its slacks set to 0.000 / -0.001) |
| gate-level simulation (issue 13) | `sa13/gatesim.py` `parse_result` (the bench's `@@` line; none raises) → `sa13/block.py` `gatesim_ok(result)` | routed netlist: cycles > 0 and 0 mismatches; every damaged copy (two flip-flops' D swapped, a NAND2 made a NOR2) at least 1 mismatch | `tests/test_seq_block.py::test_gate_level_simulation_equals_the_rtl` | `tests/test_seq_block.py::test_gatesim_gate_at_its_limits`: 0 passes, 1 fails; a damaged copy with 1 passes, with 0 fails; no copy or no cycle fails |
| synthesis onto our cells (issue 13) | `sa13/blocksynth.py` `liberty_cells(lib)` before Yosys, and the mapped netlist's instances after it | every cell of the Liberty a released sa13 cell; every instance a cell of that Liberty; no `assign` | `tests/test_seq_block.py::test_synthesis_maps_onto_the_liberty_cells_only` | `::test_liberty_of_released_sa13_cells_is_accepted`; `::test_liberty_with_a_foreign_or_withheld_cell_is_refused[kit_cell/withheld_cell]` (one cell renamed to a kit cell or to a withheld adder: refused, no netlist written) |
| pin access | `tests/test_pin_access.py` `free_crossings` (row cells), `landing_problems` (cells with internal Metal2) | router's Via1_XX + Via2_XX on a Metal2 track: its Metal2 M2.b (0.21) from the cell's Metal2, its cut V1.b (0.22) from the cell's Via1, room for the 0.57 minimum-area patch + M2.b on one side; a landing of at least M2.d (0.144 um2) with M2.b around the Via2_XX | `tests/test_pin_access.py` (every test) | `test_row_cell_pin_metal2_spacing`, `test_row_cell_pin_via1_spacing`, `test_landing_metal2_spacing`: at the spacing passes, 1 nm closer fails; `test_row_cell_pin_patch_room`: 1.095 um between Metal2 above and below passes, 1.094 fails; `test_landing_area`: 0.720 x 0.200 passes, 0.715 x 0.200 fails |
| VDDmin search | `sa13/adderbench.py` `fine_points(lo, results)`, `vdd_min(results)`; `bench_deck` stops after the first failing point | fine points lo - k x `spec.VDDMIN_STEP` (0.02 V) down to the highest failing coarse point (or 0.2 V), exclusive; VDDmin = lowest VDD with every point from nominal down passing | `tests/test_spec.py::test_the_modules_read_the_spec` (one `fine_points` example) | `test_vddmin_step_and_the_point_below` (points 20 mV apart; VDDmin 0.56 V, 0.54 V tried and failing); `test_vddmin_needs_every_point_above_to_pass`; `test_vddmin_search_down_to_the_floor` |
| characterisation accuracy guard | `sa13/charlib.py` `guard_differences(fast, ref)` | delay and transition: abs(fast - ref) <= 0.02 x abs(ref) (`spec.TOL["char_guard_delay"]`); energy: abs(fast - ref) <= 0.05 x max(abs(ref), 0.05 x the arc's largest energy) (`char_guard_energy`, `char_guard_energy_floor`) | `tests/test_char_accuracy.py::test_fast_settings_match_the_fine_reference`, `::test_guard_catches_a_two_percent_delay_error` | `test_char_guard[slower/faster - delay_rise/tran_fall/energy_rise]`: 1.9 % passes, 2.1 % fails; 4.9 % passes, 5.1 % fails; `test_char_guard_energy_floor`: an entry at 1 % of the largest, 0.98 / 1.02 x the floor's allowance |
| post-layout DC limits (tie, decap, tap, fill) | `sa13/postlayout.py` `current_ok(i, limit)`, `decap_cap_ok(cap, schematic)` in `tie` and `rails` | supply current below `IDD_MAX_CELL` 1 uA (tie, decap) or `IDD_MAX_NO_DEVICES` 1 nA (tap, fill), either sign; decap C(VDD, VSS) >= `DECAP_CAP_SHARE` 0.9 x the schematic's | `tests/test_postlayout.py::test_postlayout` | `test_postlayout_rail_and_tie_limits[1uA, 1nA]`: 0.999 x passes, 1.001 x fails, both signs, `None` fails; `test_decap_capacitance_limit`: 0.9 x passes, 0.899 x fails |
| kit-copy check | `sa13/kitcopy.py` `copies(rows)` | a copy when XOR / union of the device regions < `FRACTION` = 0.05 (in `kitcopy.py`, not in `docs/spec.json`) | `tests/test_kit_xor.py::test_no_cell_is_a_kit_copy` | already at the limit in `tests/test_kit_xor.py::test_limit_of_the_copy_check`: 4.5 % flagged, 5.5 % not |
| second route: Liberty entries (issue 14) | `sa13/crosscheck.py` `compare(record, libdir)` → `row(...)` → `within(lib, sim, tol, floor)` (`TOL` in `crosscheck.py`, not in `docs/spec.json`: each with its reason there) | abs(lib - sim) <= tol x max(abs(sim), floor): cell_rise/fall and max_transition's delays 5 %, rise/fall_transition 5 %, internal_power 10 % (floor 5 % of the arc's largest entry), leakage_power and cell_leakage_power 2 %, pin capacitance and its range 3 %; timing_sense, function, max_capacitance, a pass-transistor pin's missing range, max_transition within the index: equal | `tests/test_crosscheck.py::test_liberty_entries_against_a_second_simulation` (and the damaged copies there) | `test_crosscheck_tolerance[delay/transition/energy/leakage/fo4/cin_mean - lib_above/lib_below]`: 0.99 x the limit passes, 1.01 x fails; `test_crosscheck_energy_floor`; `test_crosscheck_exact_entries`; `test_max_capacitance_rule`: a transition of 1.500 ns at the load passes, 1.501 fails |
| second route: report figures (characterisation) | `sa13/crosscheck.py` `report_rows(sample)` → `row` | FO4 3 %, Cin 3 %, leakage 2 %, internal energy 10 % | `tests/test_crosscheck.py::test_report_figures_against_a_second_simulation` | as above (`fo4`, `cin_mean`, `leakage`, `energy`) |
| second route: adder figures (issue 14) | `sa13/crossadder.py` `compare(measure, result)` → `row` → `within(res, sim, tol)` (`TOL` in `crossadder.py`) | P t-bed and P fa 3 %, tpd 5 %, PDP 6 %, ripple per stage 3 %; VDDmin: the levels pass at the result's VDDmin and fail one `spec.VDDMIN_STEP` below; the level verdict at nominal equal | `tests/test_crossadder.py::test_adder_figures_against_a_second_simulation`, `::test_tpd_taken_as_the_minimum_over_transitions_is_caught` | `test_crossadder_tolerance[power/tpd/pdp/ripple - result_above/result_below]`: 0.99 x passes, 1.01 x fails; `test_crossadder_vddmin[passes_at_fails_below/fails_at/passes_below]` |

## Not (yet) shown at their limits

* **Block slack of the generated blocks.** The STA gate of `sa13_block` and `sa13_block_dense`
  checks that a real path was timed; it does not judge slack. They miss the 5 ns virtual clock of
  `docs/spec.json` by far (long chains of cells: slack about -60 ns at typ, -98 ns at slow). The
  synthesised, clocked block `sa13_block_cnt16` (issue 13) is judged: setup and hold at its
  clock (`block_sdc_clocked`), `timing_met` above.
