# Issue 14: what the second route found, and what changed

Every sample of the second route is in [crosscheck.md](crosscheck.md) (`python -m sa13.crossreport`).
This note gives the disagreements it found, which side was right, and the changes made. Figures
are from runs on this machine (ngspice 45, OpenSTA 3.1, the Magic RC extractions of `build/pex/`);
the commands that give them are named with each.

## 1. Pass-transistor inputs: the pin model, and the block's critical path

*Suspect: the input capacitance of pass-transistor inputs (38-53 fF a pin) makes the block's
critical path 61 ns.*

**What STA actually used.** The Liberty gave each pin `capacitance`, `rise/fall_capacitance` (the
mean input charge over the 7x7 table, the largest over the pin's arcs) and
`rise/fall_capacitance_range` (the smallest and largest point of the table). OpenSTA times a
max-delay path with the **upper end of the range** when there is one (`report_net` of a DPL A pin:
"Pin capacitance: 0.0232-0.1243"). For a pin that reaches a source or drain (`sa13/pins.py`:
sa13_fa_8t_tg A, B, CI; sa13_fa_hybrid B, CI; sa13_fa_srcpl A, B, CI; sa13_fa_dpl A, B, CI) that
end is the charge of the table's largest load (0.1-0.2 pF) charged through the pass transistor
during the slowest ramp: 0.11-0.12 pF for a DPL input at typ, 2.5-3x its mean (0.043 pF). Every
DPL input on the path was timed as a 0.1 pF load.

**What a driver sees** (`/tmp` experiments, then `sa13/passpin.py`). An sa13_inv_x1 driving DPL A:
the capacitance that reproduces the driver's delay is 20-58 fF for the pin rising and 28-72 fF
falling, growing with the DPL's own output load (0-100 fF) and depending on the side inputs: no single
number is right. So the model is judged where it matters, on the path: `python -m sa13.passpin BLOCK
CORNER N LIB...` rebuilds the first N cells of the block's STA critical path from its final Verilog
(every cell each path net drives, side inputs tied as in the block, the placement's wire capacitance
of each path net from the STA record), simulates it in ngspice (a buf_x2 driver, as the SDC's
driving cell) and times the same circuit with OpenSTA for each Liberty.

| path | start edge | ngspice | STA, committed lib (ranges) | STA, new lib (pass pins: mean, no range) | STA, mean x 0.6 (a mid-table point) |
|---|---|---|---|---|---|
| sa13_block typ, 6 cells | rise / fall | 4.696 / 4.971 ns | 5.690 / 6.679 (+21 / +34 %) | 4.290 / 5.418 (-9 / +9 %) | 3.794 / 4.760 (-19 / -4 %) |
| sa13_block typ, 12 cells | rise / fall | 9.194 / 9.025 ns | 11.567 / 13.226 (+26 / +47 %) | 8.541 / 10.522 (-7 / +17 %) | - |
| sa13_block slow, 8 cells | rise / fall | 8.922 / 9.015 ns | 10.255 / 12.010 (+15 / +33 %) | 8.480 / 10.192 (-5 / +13 %) | - |

Worst against worst (what the STA report shows): committed +44 % (typ, 12 cells), +33 % (slow);
new +14 %, +13 %. The per-edge spread of the new model (-9 % to +17 %) is what NLDM with one number
per pin and worst-vector tables gives on a chain of pass gates; a smaller pin value (a mid-table
point, last column) turns the other edge 19 % optimistic.

**Model chosen.** A pass-transistor input keeps `rise/fall_capacitance` = the mean input charge over
the table (unchanged) and gets **no capacitance range** (`liberty.pass_inputs`, 4 lines in
`liberty_cell`); gate-only pins keep their ranges (as the kit's Liberty does: there the range is a
few per cent wide). The cross-check measures that mean again at every table point (3 %) and
requires the range to be absent on pass inputs.

**Block STA with it** (`make -f mk/block.mk BLOCK=... _sta TYP_LIB=build/xcheck/lib-new/...`):

| block | corner | committed lib | new lib |
|---|---|---|---|
| sa13_block | typ | 65.641 ns (in3 -> out5, 52 cells) | **51.999 ns** (same path) |
| sa13_block | slow | 103.219 ns | **83.808 ns** |
| sa13_block_dense | typ | 65.680 ns | **52.051 ns** |
| sa13_block_dense | slow | 103.290 ns | **83.896 ns** |

The path stays in3 -> out5 through 52 adders (DPL, hybrid, mirror, SR-CPL, 8T-TG in turn): the
blocks are long chains of full adders; on the first 12 cells of it the new STA is 14 % above ngspice.

## 2. Multi-output energy booked once

*Suspect: each arc of a multi-output cell is charged the whole cell's supply energy.*

Confirmed: every arc's sweep integrates the whole cell's supply current with only its own output
loaded, so an input edge that switches S and CO is booked by both A->S and A->CO. The second route's
"sum over arcs" sample simulates such an edge with both outputs loaded (mid-table point) and compares
it with what a tool sums from the Liberty:

| cell (sample) | edge | sum over arcs, committed | sum, new | simulated (expected) |
|---|---|---|---|---|
| sa13_fa_mirror_x1 typ | A fall, B=0 CI=1 (S rise, CO fall) | 0.07799 pJ (+100 %) | 0.03932 pJ | 0.03928 pJ |
| sa13_fa_mirror_x2 slow | B fall, A=0 CI=1 | 0.07924 (+101 %) | 0.04042 | 0.04033 |
| sa13_fa_8t_tg fast | CI fall, A=0 B=1 | 0.07206 (+104 %) | 0.03542 | 0.03528 |
| sa13_fa_hybrid typ | A fall, B=0 CI=1 | 0.08667 (+98 %) | 0.04371 | 0.04375 |
| sa13_fa_srcpl slow | B fall, A=0 CI=1 | 0.15441 (+109 %) | 0.07744 | 0.07743 |
| sa13_fa_dpl fast | CI fall, A=0 B=1 | 0.05792 (+102 %) | 0.02879 | 0.02867 |

**Booking** (`liberty.booked_energy`): for each input, the output that switches on every edge of that
input that switches any output (a full adder's S: parity) keeps its arc's energy; every other
output's arc keeps only what its own load adds: its table less the table's value at the smallest
load of the same row. A restoring output (mirror CO) keeps its short-circuit growth with load
(0.2-0.5 fJ at the sample), a pass output charged from the input (DPL CO rising) keeps its
-C x VDD^2. The sum over the switching arcs is then the edge once; where the keeper's table is set
by another side vector (its worst), the expected sum is that worst plus what the other load adds
(mirror_x1 A rise: edge 0.01626 pJ, S's worst vector 0.0301 pJ, sum 0.03025). Issue 20 replaced this
booking when one transient came to measure S and CO together (`charlib.book_energy`: the keeper books
the edge at the smallest load, the rising output what the loads add; `reports/multi_output.md`).

End to end (`crosscheck.cycle_energy`: an sa13_inv_x1 driving pin A, both outputs 10 fF, one input
cycle; simulated supply energy against the driver's internal + pin net + the cell's internal over
the switching arcs + the output nets, as a power tool adds them):

| cell, corner, side inputs | simulated | committed lib | new lib |
|---|---|---|---|
| sa13_fa_mirror_x1 typ, B=0 CI=1 | 117.75 fJ | 185.61 (+57.6 %) | 130.11 (+10.5 %) |
| sa13_fa_mirror_x1 slow, B=0 CI=1 | 94.09 | 147.57 (+56.8 %) | 103.29 (+9.8 %) |
| sa13_fa_dpl typ, B=0 CI=1 | 146.69 | 247.23 (+68.5 %) | 188.69 (+28.6 %) |
| sa13_fa_dpl slow, B=0 CI=1 | 118.38 | 194.55 (+64.3 %) | 147.34 (+24.5 %) |
| sa13_fa_dpl slow, B=0 CI=0 (S only) | 116.63 | 146.67 (+25.8 %) | 146.67 (+25.8 %) |
| sa13_fa_dpl slow, B=0 CI=1, 50 fF | 177.41 | 241.40 (+36.1 %) | 194.18 (+9.5 %) |

What remains is the worst-vector tables (mirror, +10 %) and, for the DPL, the pin net: its
capacitance is the table's mean (38.5 fF at slow), more than an edge with 10 fF outputs draws
through the pass gate (with 50 fF outputs: +9.5 %).

## 3. The negative internal power of the DPL

*Suspect: the negative internal-power entries of the DPL adder at the slow corner.*

They are not slow-specific: A->CO, B->CO and CI->CO rise_power are negative at all three corners
(down to -0.143 pJ typ, -0.116 slow, -0.173 fast at 0.1 pF), and equal -C_load x VDD^2 within a few
per cent. The DPL's CO is a pass output: its load is charged from an input pin through the pass
transistor, not from the cell's VDD, and the entry is VDD's energy less the load's C x VDD^2 (the
convention that lets a tool book the load as switching power). The second route measures the same
entries (internal_power samples of the DPL within 0.4 %). **Right as they are**: in the cycle above
(DPL slow, both outputs switching) the tool's sum is +24.5 % with them and would be +33.7 % if the
CO rise entry (-0.011 pJ there) were clamped to zero. Unchanged; with the booking of section 2 the CO
arcs keep exactly this load-dependent part. The small negative fall_power of the inverters, NAND2
and NOR2 (down to -7.7 fJ, sa13_inv_x4 fast; at most 20 % of the arc's largest rise entry, at the
fastest input and smallest load) is the input's coupling charge returned to VDD; the second route
measures those entries too (within 10 % or the floor of 5 % of the arc's largest entry).

## 4. max_capacitance below its own definition

The Liberty states max_capacitance as "the 1-2-5 value that gives about 1.5 ns output transition at
typ". The second route found two cells far below it: sa13_buf_x4 0.5 pF (its output transition
there 0.516 ns, at 1 pF 1.019 ns) and sa13_fa_mirror_x2 0.2 pF (0.428 ns; at 0.5 pF 1.033 ns). The
rule took a linear output resistance from the transition at 20 fF, which an output stage with a
transition of its own (a buffer, the mirror's output inverters) makes twice too large.
**Bench fixed** (`charlib.cmax_by_transition`, one line in `index_loads`): from that estimate, the
largest 1-2-5 load at which no arc's output transition (every kept vector, the fastest slew, typ)
exceeds the target, at most 6 steps. Whole library regenerated: only sa13_buf_x4 (1.0 pF) and
sa13_fa_mirror_x2 (0.5 pF) change their load index; every other cell's index is unchanged.

## 5. Smaller findings

* **sa13_fa_hybrid's energy depends on the window.** After an S edge its supply current decays as
  about 1/t: 0.98 uA at 9 ns, 0.27 uA at 50 ns, 0.067 uA at 300 ns (DC: 1.4-4.8 nA), so the energy
  of an edge grows by 10-15 fJ a decade of time (typ, A rise, 28 fF: 76 fJ within 9 ns, 134 fJ
  within 300 ns). The Liberty's energy is defined over its window (6 R C + 3 x the arc's delay + 3
  ramps + 0.3 ns); the second route integrates over that window, restated from the README's
  definition with R and the delay read from the Liberty's own tables (`crosscheck.energy_window`),
  and agrees within 2.1 %. A power figure of the hybrid therefore depends on how often it switches:
  the adder bench (one edge every 2 ns) sees the part within 2 ns.
* **tpd depends on the order of the transitions.** The second route's Euler walk (highest successor
  first) orders the 56 pairs otherwise than the bench; sa13_fa_mirror_x1 110->100 takes 349.2 ps
  after its predecessor there against at most 341.2 ps in the bench's order (the internal nodes of
  the stacks keep charge from the vector before). The tpd tolerance is 5 % for it; every sample
  agrees within 3.7 % (sa13_fa_mirror_x2 typ).
* **sa13_fa_8t (withheld)**: its outputs never reach a level, so its power and ripple depend on the
  order too (P t-bed -5.3 %, ripple -3.6 % at slow in the other order): only its level verdict is
  compared; the report shows its other figures "for the record".
* **Step size for the pin capacitance.** The range's smallest entry (fastest slew, smallest load)
  needs a resolved 17 ps ramp: with a 50 ps step the second route read 4 % low; with ramp points as
  breakpoints (10 along each ramp) or a 1 ps step it agrees with the committed value within 0.2 %:
  the committed values were right.

## What must be regenerated after the merge

* `lib/sa13rings_typ_1p20V_25C.lib`, `lib/sa13rings_slow_1p08V_125C.lib`,
  `lib/sa13rings_fast_1p32V_m40C.lib` (`make lib`, or `python -m sa13 liberty sa13_buf_x4
  sa13_fa_mirror_x1 sa13_fa_mirror_x2 sa13_fa_8t_tg sa13_fa_hybrid sa13_fa_srcpl sa13_fa_dpl`):
  sa13_buf_x4 and sa13_fa_mirror_x2 (load index), the four pass-transistor adders (no range on their
  pass inputs), every full adder (CO arcs' energy booked once). Every other cell group and the header
  are byte-equal to the committed files (checked on a full regeneration into `build/xcheck/lib-new`,
  2181 s on 2 cores).
* `reports/row_cells.md` (`python -m sa13.report_rows`: sa13_buf_x4's row moves in its last digit)
  and `reports/characterisation.{md,json}` (`python -m sa13 char-report`: sa13_buf_x4 is
  characterised over its new load index), then the blocks' STA (`make block-sta`) and
  `reports/block.md`.
