# sa13rings

A standard-cell library for the IHP SG13G2 130 nm open process kit (`$PDK_ROOT/ihp-sg13g2`) in a
denser row: 3.36 um rows (8 Metal1 tracks of 0.42) on a 0.48 um site of its own (`sa13_site`), tapless
cells with a separate tap cell, 1.2 V `sg13_lv` devices. It is built for a shuttle tile that
characterises low-power full-adder topologies beside power-gated domains.

Every layout is drawn here by KLayout Ruby macros; schematics (CDL) are written directly from the circuits, not derived from layout; the kit's
own DRC and LVS decks sign the cells off. See [docs/template.md](docs/template.md) for the row
template and [reports/row_cells.md](reports/row_cells.md) for the cells against the kit's.

## Two commands on a fresh machine
```
make          # builds the library: venv, every cell's GDS, build/sa13rings.gds, build/lef/
make test     # signs every cell off and runs the tests (what .ci/run calls, with CI=true)
make unmet    # the one list of what is not built or not met yet
```
Both install what they need: `make` creates `.venv` (klayout, numpy, pytest, matplotlib from PyPI)
and needs the tools below on PATH and the kit under `$PDK_ROOT` (default `/opt/pdk`).

## Make targets
| target | what it does |
|---|---|
| `all` (default) | venv, `build/gds/<cell>.gds` per cell, the release gate of the adder family (`adders-gate`), `build/sa13rings.gds` (the released cells, each a top cell; the cells the release gate withholds go to `build/sa13rings_withheld.gds`), `build/lef/sa13rings.lef` |
| `drc` | kit `run_drc.py`, full rule set with `--no_density`, on every cell placed between two tap cells: all cells in one run of the deck, 10 um apart (its start-up paid once), each marker counted for the cell whose window holds it (a marker in no window or in two stops the run) into `build/drc/<cell>/result.json` |
| `drc-array` | the same deck on a four-row abutment array: an Euler walk through every ordered pair of cells, rows R0 / MX / MY / R180 sharing rails, taps at the template's pitch |
| `lvs` | kit `run_lvs.py` against `cdl/sa13rings.cdl` for every cell (flattened between taps, under a top that instantiates the cell by position in the cell table's port order: README "LVS and the port order"); the verdict is read from the log, since `run_lvs.py` exits 0 on a mismatch. Tap and fill cells are checked joining the rails of two inverters |
| `tdrc` | our template deck (`decks/sa13_template.drc`) on every cell, all in one KLayout run (`decks/sa13_template_many.rb`) |
| `signoff` | all four, and the steps of `mk/*.mk`: extraction, post-layout checks, the blocks, the fixed list's Liberty regeneration (`lib-ci`) |
| `test` | `all`, then `signoff`, both in parallel across cells (`-j$(nproc)`), then `pytest tests` (JUnit report `build/test/junit.xml`) |
| `unmet` | the one list of what is unmet (below) |
| `release` | copy the regenerated LEF over `lef/sa13rings.lef` (review the diff) |
| `pex`, `postlayout` | Magic RC extraction of every cell; its ngspice check against the Verilog model at typ and slow (`mk/characterise.mk`) |
| `lib`, `lib-check`, `char-report` | characterise the released cells into `lib/` (3 corners, 7x7 NLDM; flip-flops: README "Flip-flops in the Liberty"); OpenSTA/Yosys read checks, re-simulation, and for the flip-flops a register-to-register STA path and `dfflibmap`; `reports/characterisation.md` |
| `lib-ci` | a fixed list of cells characterised again at three corners, nothing cached, into `build/lib-ci/` (the other groups from `lib/`); CI compares each file with `lib/` (below, "The Liberty against its regeneration") |
| `lib-regen`, `reports-lib-regen`, `lib-bench` | the whole Liberty again, nothing cached, into `build/lib-regen/`; the same compared with `lib/` into `reports/lib_regen.json` with its record; the whole again on `taskset -c 0,1` as the characteriser's speed benchmark (`reports/lib_bench.json`) |
| `block-dense`, `block-drc`, `block-lvs`, `block-sta`, `block-gatesim`, `block-report` | OpenROAD blocks of the released cells, merged GDS, kit DRC/LVS, STA (`mk/block.mk`); the synthesised block's gate-level simulation against its RTL (README "A synthesised block") |
| `adders-gate`, `adders-bench` | the release gate alone (the build runs it: each gated cell's extracted netlist at slow in the bench's test bed, `build/release/<cell>.json`); the whole full-adder test bed (`mk/adders.mk`; `make reports-adders` runs it) |
| `reports`, `reports-stale`, `reports-<name>` | the measurement reports and their records (`mk/reports.mk`, below "Measurement reports and their currency"); not run by `make test` |
| `clean` | remove `build/` |

Single steps: `.venv/bin/python -m sa13 {gds|lib|drc|drc-array|lvs|tdrc|lef} [cells]` (exit 0 clean,
1 violations, 2 bad input or missing tool, with one message). Pictures: `python -m sa13.pictures`;
row report: `python -m sa13.report_rows` (`make reports-rows`); sizing sweep of an adder on the test bed:
`python -m sa13.sizing CELL` (`reports/sizing_<cell>.md`, about 5 minutes on 3 cores; not run by `make test`).

## Layout of the repository
| path | content |
|---|---|
| `template/sa13_template.json` | the one template source: site, tracks, rail width, NWell/pSD edges, device rows, gap tracks, tap distance, always-on Metal2 band |
| `cells/cells.json` | the cell table: per cell its family (the layout macro or generator rows that draw it), **kind** (logic, tie, tap, fill, decap; later switch, isolation, retention, sequential), **supplies by role** (power, ground; later switched, always-on), **release gate** (`adder_bench` or none), width in sites, pins, function, nearest kit cell. Every view, check and report reads kind, supplies and gate through `sa13/template.py`, never the family |
| `cells/<family>/layout.rb` | the layout macro of a cell family (inv: inverters and buffers; tie; tap; fill; decap) |
| `layout/gen.rb` | the generator for cells given as device rows in `cells/cells.json` (adders, GDI XOR/XNOR, half adder): Euler-path rows, a grid router on Metal1/Metal2 with block pin access; `cells/<family>/README.md` holds the circuit, sizing and layout notes |
| `layout/sa13.rb`, `layout/build_cells.rb` | the Ruby layout kernel (template constants, drawing primitives) and its entry point |
| `cdl/sa13rings.cdl` | the schematics, written directly from the circuits (not generated) |
| `verilog/sa13rings.v` | behavioural models (no UDPs; Icarus and Verilator) |
| `lef/sa13rings.lef` | SITE plus one MACRO per cell, generated from the layout (committed, regenerated by the tests) |
| `decks/sa13_template.drc` | our template rules as a KLayout Ruby DRC deck |
| `sa13/` | thin Python drivers over KLayout and the kit decks; `release.py` is the one place that knows which cells are released; `liberty.py` writes the Liberty text apart from the sweeps of `charlib.py`; `testbench.py` holds the pieces of an ngspice bench (named supplies, driver chain, fan-out load, PWL stimulus, cells bound to their supplies by role) the adder bench builds on; `tests/test_modules.py` keeps the modules free of import cycles and of family-name tests |
| `docs/spec.json`, `docs/gates.md` | the spec's values in one place; every pass/fail gate with its limit and its test at the limit |
| `tests/` | pytest: sign-off results, LEF, damaged copies, bad input, kit-copy check; `tests/cases/` inputs we write, `tests/fixtures/` files from elsewhere |
| `docs/brief.json` | the brief as a table: every requirement of the mission with the check that decides it (read by `make unmet`) |
| `reports/`, `docs/` | short reports and the template description |

## What is unmet
`make unmet` (`python -m sa13.unmet`) prints one list, one line a row: every row of the brief
(`docs/brief.json`) that is not built or not met, every cell the release gate withholds with its
failing figure, and every check that cannot run yet (the swapped-inputs test until a two-input
cell with an asymmetric function or behaviour exists; the flip-flops' D and CLK are the first). Each line gives the row, the target, what was measured
or "not built", and where the evidence is. Nothing is ticked in a file: a cell row leaves the list
when the cell is released, in `lef/` and every `lib/` corner, and clean in kit DRC, kit LVS, the
template deck and the post-layout check; a test or fault row when its named tests ran and passed
in the last pytest run (`build/test/junit.xml`); a figure row when its measured value meets its
target. It prints only its heading when all is met. `.ci/run` prints it at its end (it does not
fail CI). **No release is cut while the list holds a row** (`python -m sa13.unmet --strict` exits 1).

No test is skipped or marked xfail: `pytest.ini` loads `sa13/pytest_strict.py`, which fails a
skipped or xfailed test, and an empty parametrisation fails at collection. A test that cannot run
yet is a row of the list and is defined as soon as it can run.

## The spec's values in one place
`docs/spec.json` holds the values the brief and the issues state: the corners (typ mos_tt 1.2 V
25 C, slow mos_ss 1.08 V 125 C, fast mos_ff 1.32 V -40 C) and the parasitics paired with each
(cells: one Magic RC extraction at every corner; blocks: the placement estimate of
`platform/sa13/setRC.tcl` at typ and slow), the output levels (10 %/90 % of VDD) and the corners
they are judged at, the VDDmin search step, the Liberty thresholds (50 %; 20 %/80 %), indexes and
max_transition, the tolerances (re-simulation 10 %, FO4 10 %, the characterisation guard 2 %/5 %)
and the block SDC (virtual clock, delays, driving cell, load; no derates). `sa13/spec.py` hands
them to every consumer; `python -m sa13.specdiff` reads what the consumers actually wrote (the
benches' decks, the Liberty headers and tables, the release verdicts and post-layout rows, the
block SDC and STA records, setRC.tcl) and lists each difference; `tests/test_spec.py` requires
none and catches a changed value of each kind.

## Release gate
Adder-family cells (full adders, half adder, GDI XOR/XNOR) are released only when their extracted
netlist passes the slow corner (mos_ss, 1.08 V, 125 C) against the Verilog model with outputs
inside 10 %/90 % of VDD (`sa13/adderbench.py` writes `build/release/<cell>.json`). The LEF, the
Liberty and the blocks take `sa13.template.released_cells()`; `make` prints every withheld cell
and why. No list written into a file decides it. `python -m sa13.release` lists the verdicts.
The build runs the gate alone (issue 20): `python -m sa13.adderbench gate CELL` simulates the
extracted cell in the adder test bed (the drivers, loads, supplies and the 56-transition stimulus of
`reports/adders.md`) at the slow corner's nominal point only, with the deck of the whole bench's
slow sweep cut after that point (`tests/test_adderbench.py` compares the two decks), and writes the
verdict with the same writer. Its result and samples are in `build/gate/<cell>/result.json`; the
whole bench (`make reports-adders`) writes the same verdict again. Measured (taskset -c 2,3, other
jobs on the machine): for all ten gated cells the gate's verdict file equals the whole bench's
(released / withheld, reason, failing samples; the absolute netlist path aside), and the whole slow
nominal record (every sample, delay and power) is equal bit for bit, against the bench of the
branch point's build and against a fresh one. The gate takes 1.9-3.2 CPU s a GDI / half-adder cell
and 9.7-22.0 a full adder, 101 CPU s for the ten (the whole bench: 990 CPU s for the eleven benches,
the kit adder included); `make -j2 all` with build/adders, build/gate and build/release removed
(the cells' GDS and extractions kept) took 54 s wall.

Other views: `lib/*.lib` are committed and regenerated by `make lib` (every released cell; a full
adder takes about 50 min of ngspice, split over its three corners as separate jobs); `make` itself
does not rewrite them. `python -m sa13 liberty CELL...` characterises only the named cells and keeps
every other released cell's group from `lib/` (a new or changed cell without a full run; the test
suite checks that this reproduces the committed files). `reports/fo4_extracted.md` (`python -m sa13.fo4kit`) compares
FO4 with the kit cells extracted by the same Magic flow: sa13_inv_x1 is within 1 % of sg13g2_inv_1.

## NAND2 and NOR2 (issue 12)
`sa13_nand2_x1` and `sa13_nor2_x1` were added as a family through the table alone: their entries in
`cells/cells.json` (kind, supplies, device rows for the generator), their CDL (written from the circuits) and Verilog
models, and the generated views (Liberty groups, LEF macros, layout digests); every check of the
other cells then took them (kit DRC alone and in the abutment array, LVS, template deck, pin
access, kit-copy check, extraction and post-layout check at typ and slow, three-corner Liberty,
the blocks). One finger each, Wn 0.74 / Wp 1.12 as the kit's nand2_1 / nor2_1; the generator
needs 6 sites for them (its Metal2 landing per pin), 1.33x the kit's area: see
`cells/nandnor/README.md` and the kit comparison in `reports/row_cells.md`. Beside the kit cells
extracted by the same Magic flow and run in the same benches (`python -m sa13 char-report`,
`reports/characterisation.md` "Like for like", figures in `reports/characterisation.json`, made
by `make reports-characterisation` at fe995e2), at typ: NAND2 FO4 110.6 ps against 90.1 (1.23x),
Cin 1.21x, internal energy 1.26x, leakage equal; NOR2 FO4 1.15x, Cin 1.16x, energy 0.92x. The
inverters are within 3 % of the kit's on FO4, Cin and leakage, and within 4 % on internal energy
(sa13_inv_x1 1.04x, sa13_inv_x4 0.96x at slow). The extra
wiring of the 6-site generated layout (pin landings) is what the NAND2/NOR2 pay for. With them Yosys maps
general logic onto the library: `tests/test_synth.py` maps a 16-bit comparator
(`tests/cases/cmp16.v`) with `abc -liberty` onto our cells only and simulates it against the RTL.

## A synthesised block (issue 13)
`sa13_block_cnt16` is a block whose netlist comes from synthesis: `tests/cases/blocks/cnt16.v`, a
16-bit up-counter with enable and an active-low asynchronous reset (16 x `sa13_dffr_x1`) and a
registered compare output without reset (`hit <= (count == cmp)`, 1 x `sa13_dff_x1`).
- **Block kind**: a `blocks/<name>/config.mk` that names `BLOCK_RTL` and `BLOCK_TOP` is synthesised
  by `python -m sa13.block verilog NAME` (`sa13/blocksynth.py`) instead of generated: Yosys
  `read_liberty -lib`, `synth -top -flatten`, `dfflibmap -liberty`, `abc -liberty` onto the typ
  Liberty, `hilomap` onto our tie cells, `splitnets -ports` (single-bit ports `cmp_3`), `insbuf`
  for port-to-port nets, `check -assert`. The Liberty must list only released sa13 cells and every
  instance of the result must be one of its cells (else one message and no netlist). `BLOCK_CLOCK_PORT`
  makes it a clocked block, `BLOCK_BENCH` names its gate-level bench.
- **SDC** (`docs/spec.json` `block_sdc_clocked`, beside the virtual-clock `block_sdc`; `sa13/specdiff.py`
  compares every written SDC with the entry its block's config selects): `create_clock -name clk
  -period 5.0 [get_ports clk]`, `set_propagated_clock`, input delay 0 on the inputs but the clock,
  output delay 0, `sa13_buf_x2` drive, 5 fF load, no derates.
- **No clock tree**: the clock is one routed net from the pin to the 17 flops, timed as a propagated
  clock from the placement estimate (setRC.tcl's clock wire RC). Reason, measured on the counter over
  `sa13_dff_x1` (below): the net has 0.10 pF and reaches the flops 0.13-0.15 ns after the pin with
  0.023 ns setup skew at typ; OpenROAD's `clock_tree_synthesis` with `sa13_buf_x4` root and
  `sa13_buf_x2/x4` works with our cells (3 buffers, one dummy load, skew 0.008 ns) but raises the
  insertion delay to 0.22 ns, which only makes the input hold paths worse. The test checks that every
  flop's CLK is the port's net.
- **Timing repair** (clocked blocks, `flow/place.tcl`): after detailed placement, `repair_timing
  -setup -hold` with the typ and slow Liberty as two corners, then detailed placement again. With
  input delay 0 an input changes at the clock edge while the clock reaches the flops 0.15 ns later
  and the flop holds D 0.14 ns after its edge: en -> D missed hold by 0.14 ns typ, 0.20 ns slow
  until two hold buffers went in. What repair changed is in `metrics.json` (`repair`).
- **STA** (`flow/sta.tcl`, `block.parse_checks`): worst setup and hold slack of all paths, the
  register-to-register paths of both checks, the clock skew, slew/capacitance/fanout violators and
  `check_setup` findings at typ and slow; `block.timing_met` wants both slacks >= 0, a timed
  register-to-register path each way and nothing untimed.
- **Gate-level simulation** (`python -m sa13.block gatesim NAME`, `sa13/gatesim.py`): Icarus runs
  OpenROAD's routed netlist (`<name>_final_sim.v`, written beside the powered one) over
  `verilog/sa13rings.v` against the RTL with `tests/cases/blocks/cnt16_tb.v` (fixed seed, 3,000
  cycles of random enable, resets asserted and released mid-cycle and checked before the next edge,
  cmp near the count half the time; then 65,600 cycles of counting through a wrap), comparing count
  and hit every cycle. Two damaged copies of the routed netlist (two flops' D inputs swapped; one
  NAND2 made a NOR2) must each show mismatches.
- **Tests**: `tests/test_seq_block.py` (DRC 0, LVS match, setup and hold met at typ and slow, 0
  mismatches, both damaged copies caught, the gates at their limits); `make block-gatesim`.
- **Measured so far** on the same counter with a synchronous reset over `sa13_dff_x1` alone (the
  reset flop `sa13_dffr_x1` was not drawn yet; Liberty of `sa13_dff_x1` from `python -m sa13 liberty
  --out build/seqlib sa13_dff_x1`, 184 s on 2 cores): 172 cells (17 flops, 71 NAND2, 57 NOR2, 27 INV)
  + 8 setup and 2 hold buffers, core 3832 um2, 0 DRT violations, kit DRC 0, LVS match; setup slack
  1.869 ns typ / 0.026 ns slow, hold 0.011 / 0.039 ns at 5 ns (the 16-stage ripple of the
  incrementer, 3.26 / 5.16 ns); gate-level 0 mismatches in 68,600 cycles (8,749 hits, 1,001 cycles
  with enable off, 19 resets, 1 wrap), damaged copies 18,551 and 8,751 mismatches. On 2 cores
  (`taskset -c 0,1`): flow 7.8 s, DRC 32 s, LVS 7 s, STA 0.2 s a corner, gate-level simulation 4.2 s (the routed
  netlist and two damaged copies); 54 s for the whole block (`make` with its sub-steps).
- **Measured with both flip-flops** (the 28-site `sa13_dffr_x1`, the committed three-corner Liberty
  with every edge from the settled state, issue 29; `reports/block.md` from `make block-report` on
  the sources of fe995e2 and the lib/ of 4e46388): 174 cells
  (16 `sa13_dffr_x1`, 1 `sa13_dff_x1`; 2092 um2), core 4106 um2, 0 DRT violations, kit DRC 0, LVS
  match; the critical path is the register-to-register path through 21 cells of the incrementer
  (arrival 3.244 ns typ / 5.135 ns slow; with the tables before issue 29, 3.230 / 5.118): setup
  slack 1.870 / 0.019 ns, hold 0.028 / 0.047 ns at
  5 ns; 0 mismatches in 68,600 cycles, damaged copies 18,551 and 8,751 mismatches. Block STA names
  as critical the least-slack path over all path groups (with asynchronous clears the recovery
  group is reported first and was read as the critical path before).

## LVS and the port order (issue 30)
- **What LVS compares.** A cell's LVS (`sa13.lvs.cell_lvs`, `make lvs`) flattens the cell between two
  taps under a top `<cell>_lvs` and compares it with a schematic whose top instantiates the cell **by
  position** in the cell table's port order (`template.port_order`: inputs, outputs, then supplies by
  role; the Verilog models list their ports in the same order). A block's LVS netlist
  (`block.lvs_netlist`) writes every instance the same way. So the `.SUBCKT` line of
  `cdl/sa13rings.cdl` is checked against the table: before, the cell LVS bound the line's pins by
  name and the block netlist wrote each instance in the line's own order, and a line with two ports
  exchanged passed both.
- **Device sizes.** The kit deck compares W and L exactly: one 5 nm grid step fails.
- **Damaged copies in CI** (`tests/test_lvs_damage.py`): the five subcircuits of
  `../shared/cases/c-lvs-damage` (A/X of `sa13_buf_x2`, A/B of `sa13_nand2_x1` and S/CO of
  `sa13_fa_mirror_x1` exchanged on the line; `sa13_nand2_x1` MN1 w 740 -> 745 nm; `sa13_inv_x1` MP0 l
  130 -> 135 nm) each fail the cell's LVS and the LVS of the smallest routed block that places the
  cell; six more of our own fail the cell's LVS (S/CO of `sa13_ha`, Q/QN of `sa13_dffr_x1`, HI/VDD
  of `sa13_tiehi`, VDD/VSS of `sa13_decap_x4`, a 5 nm W step on `sa13_fa_hybrid`, a 5 nm L step on
  `sa13_dff_x1`); the intact CDL matches through the same route.
- **What LVS cannot see.** A cell without devices (`sa13_tap`, the fill cells) connects nothing, so
  its port order is invisible to LVS; `tests/test_cdl.py` holds every `.SUBCKT` line and every
  Verilog module to the table's order instead.

## Every released cell in a routed block (issue 31)
The filler (`filler_placement` with `FILL_CELLS`) never picks `sa13_fill_x4`: it is as wide as
`sa13_decap_x4`, which comes first. The generated netlist (`block.generate`) therefore holds one
instance of every released physical cell (tap, fill, decap) besides every logic and tie cell;
the flow's taps and fillers add the rest. `block.unplaced` names the MACROs of the regenerated LEF
that no routed block places whose merged GDS is clean in the kit DRC and matches in the kit LVS;
`tests/test_every_cell_routed.py` runs `../shared/cases/c-every-cell-routed` (none missing) and
planted copies of the blocks' files (one cell dropped from every block, a cell only in a block with a
DRC marker, an LVS mismatch, a garbled or missing DEF, LEF or result), each of which must fail.

## Full adders (issue 5)
| cell | devices | layout | kit DRC / LVS / template deck | release (slow-corner bench) |
|---|---|---|---|---|
| `sa13_fa_mirror_x1`, `_x2` | 28 / 32 | generator, 25 / 27 sites | clean | see `reports/adders.md` |
| `sa13_fa_8t` | 16 | generator, 24 sites | clean | withheld: not settled within the gate's 2 ns period, at typ and slow (below) |
| `sa13_fa_8t_tg` | 22 | generator, 38 sites | clean | see `reports/adders.md` (the 8T core with a transmission gate beside each GDI stage) |
| `sa13_fa_hybrid` | 26 | generator, 36 sites | clean | see `reports/adders.md` |
| `sa13_fa_dpl` | 22 | generator, 41 sites | clean | see `reports/adders.md` |
| `sa13_fa_srcpl` | 28 | generator, 60 sites | clean | see `reports/adders.md` |
| `sa13_xor2_gdi`, `sa13_xnor2_gdi`, `sa13_ha` | 6 / 6 / 12 | generator | clean | withheld: not settled within the gate's 2 ns period at slow (below) |

**What the gate decides on.** The release gate (above, "Release gate") applies one vector of the
56-transition walk every period T = 2 ns (500 MHz) and samples every output at 99 % of the period,
1.98 ns after the vector, against 10 %/90 % of VDD (at slow: <= 0.108 V, >= 0.972 V). The four
withheld cells fail it by settling time, not by a level never reached (figures from
`reports/adders.md`, `make reports-adders`):
- `sa13_xor2_gdi`, `sa13_xnor2_gdi`, `sa13_ha` at slow: 4, 2 and 4 of 13, 13 and 26 samples short;
  the worst high output at 0.690, 0.795, 0.772 V and the worst low one at 0.398, 0.355, 0.327 V at
  the sample. Their worst 50 % delay there is 1.30, 1.24 and 1.20 ns; at typ they pass.
- `sa13_fa_8t`: 5 of 114 samples short at typ (worst 0.866 V where >= 1.08 V is needed, 0.549 V
  where <= 0.12 V) and 22 at slow (one CO had not left 0 V by the sample; worst low 0.757 V).
- The same gate bench with a longer period (a one-off run of `adderbench.run_points` with its
  period replaced, at fe995e2's sources; not a make target): at 3 ns all three GDI cells pass at slow
  and typ, and `sa13_fa_8t` passes at typ but still fails 10 samples at slow; at 5 ns (the paper's
  200 MHz: Kushwaha and Bhandarkar, "Design of Area Efficient Low Power CMOS Adder Cell", section V) and at 6 ns all four pass at slow, `sa13_fa_8t` with
  a worst 50 % delay of 3.31 ns there.

The gate's rate is not the paper's: 2 ns is the test bed's period at nominal VDD since issue 5, which
asked for "a stated rate"; the six released adders settle within it at slow (worst 50 % delay
0.97 ns, `sa13_fa_hybrid`), and a cell released beside them is held to the same rate. At the
paper's 200 MHz the four withheld cells would be released; the rate is kept, and the withheld
cells stay in `build/sa13rings_withheld.gds` with these figures.

`reports/adders.md` and its figures `reports/adders.json` are written by `make reports-adders` from
the extracted benches; nothing in them is
written in directly. Generator notes: "short" contact bars (`"bars": "short"`) free the inner Metal1
track of each device row for routing; pin pads are tried nearest their net first.

Pins of generated cells (they have Metal2 of their own): each signal pin is a Metal1 pin shape
with a **Metal2 landing** on a block Metal2 track, a Via1 and a 0.76 x 0.20 stub (0.152 um2, M2.d
0.144), also a pin shape with its label. Reason, measured in the block: the router reaches a bare
Metal1 pin with a Via1/Via2 stack and meets M2.d with a 0.20 x 0.57 patch along its vertical
track, which crossed the cell's internal Metal2 (Short/Metal Spacing in every adder, the route did
not converge within 3600 s in CI). With the landing the block routes in 3 iterations, 0 violations.
The row cells (inverters, buffers, ties, ...) keep Metal1-only pins; the template deck allows Metal2
pin shapes only in cells that declare internal Metal2, and only over a Metal1 pin of the same name.
`flow/route.tcl` sets Via1_XX/Via2_XX as the router's default vias (its own choice, Via2_YX,
reaches 0.145 along the track); the generator's Metal2 tracks (0.435-2.505, 0.41-0.42 apart) keep
M2.b to such a via on a landing.

## Tools used (versions on the build machine)
KLayout 0.30.8 (the `klayout` PyPI module 0.30.x in the venv), the kit's `run_drc.py`/`run_lvs.py`
(ihp-sg13g2 0.3.0), Python 3.11, ngspice 45, Magic 8.3.629, Netgen 1.5, OpenROAD 26Q2 / OpenSTA 3.1,
Yosys 0.69, Icarus Verilog 13, Verilator 5.046.

## CI and test time
`.ci/run` is what CI runs on a clean clone (with `../shared` beside it): it installs the Debian
packages a fresh machine of this kind may lack (`apt-get`; make, git, util-linux, python3-venv),
checks that the EDA tools (klayout, magic, netgen, ngspice, openroad, sta, yosys, iverilog,
verilator) and the kit are there and stops with one line naming a missing one, then runs
`make test` with an **empty HOME of its own** and fails if anything was written there (the
Makefile points KLayout, matplotlib, pip and Yosys at `build/.home/`). It records its wall time,
core count and test counts in `build/ci/run.json`, prints the unmet list, and ends with the
counts. `make test` runs the build, the sign-off and pytest (pytest-xdist, one test file a
worker) in parallel with `-j$(nproc)`; one ngspice thread a run; every run bounded by counts
(steps, router rounds, sweep points), no wall-clock timeout; fixed seeds (the generator's router).

The budget is 60 minutes on 2 cores (issue 20 asks for 35 with every item of the sign-off list:
row CI.time35 of the unmet list). The last clean-clone run restricted to 2 cores (`taskset -c 0,1`,
empty HOME) is recorded in `reports/ci_time.json` with its CPU profile and read by the unmet list;
`reports/ci_profile.md` shows the same profile as tables.

**What issue 35 changed.** Issue 35's run of a clean clone of 34e4ea1 on 2 cores, nothing else on
the machine, took 3852 s (build 153, sign-off 2696, pytest 1003): over the 60 minutes. Its
whole-Liberty regeneration was 4606 CPU s, and the steps that had not changed took 1.3-1.4x the CPU
of the a17e03e record below: the machine's speed moved, not the code, and the 47-minute record had
been made on a fast day. So the budget has to hold with room for that spread, and 2 cores cannot
regenerate 26,545 transients and do the rest of the sign-off in it:
- *The characteriser is at its floor per transient*, measured again (one 7x7 sweep of
  sa13_fa_mirror_x1 at typ, 98 transients, alone on one core, 2026-12-18): 10.96 CPU s; the same
  deck's 100 DC operating points alone 1.5 s; `vntol=1e-6 abstol=1e-12` 10.66 s (time points
  unchanged); Gear integration 13.55 s (28 % more time points). Each transient holds about 130
  time points, 3 Newton iterations a point, 85 % of the transient time in the matrix load (the
  device evaluation, PSP for the most part; ngspice `rusage`). The settings tried for issue 20 (below) gave more but moved transitions past
  the 2 % guard.
- *So CI simulates less of the Liberty*: a fixed list, 17 of the 23 released cells (7,852 of the
  26,545 transients), is characterised again in every run; the whole library is the report
  `lib_regen`, whose currency CI checks (README "The Liberty against its regeneration"). The unmet
  list keeps issue 10's CI.liberty as not run in CI, and CI.time35 with it.
- *The accuracy guard* (`tests/test_char_accuracy.py`) reads each family's load index from `lib/`
  instead of searching it again with `charlib.index_loads` (about half of its adders' time).

**The CPU profile of every run** (issue 20). `make`'s SHELL is `mk/step-shell`: it runs each
recipe line with bash and appends its target, make level, wall seconds and CPU seconds (user +
system of the line and of every process it waited for) to `build/ci/steps.jsonl`;
`sa13/pytest_profile.py` (loaded by `pytest.ini`) appends each test's wall and CPU seconds to
`build/ci/pytest/<worker>.jsonl`. `.ci/run` then writes `build/ci/profile.json` (`python -m
sa13.ciprofile`: per step kind, the 25 costliest targets, per pytest file, largest CPU first; a
missing or unreadable record fails the run); after a 2-core run `python -m sa13.ciprofile
--report` writes `reports/ci_profile.md` and `reports/ci_time.json` from `build/ci/`.

**What issue 20 changed in CI** (each item keeps its check, nothing sampled or cached):
- the adder test bed left the build: CI runs only the release gate, the slow corner's nominal point
  of the same bench (README "Release gate"); the reports carry records of their inputs and CI
  fails a stale one (below, "Measurement reports and their currency");
- the combinational characterisation measures every output an input edge switches in one
  transient (a full adder: 12 sweeps a corner instead of 18; "Characterisation speed" below);
- the flip-flops' constraint search ends at the same resolution in 5.4-5.9 runs after each
  reference instead of 10 (README "Flip-flops in the Liberty");
- the kit DRC of the cells is one run of the deck over every cell between its taps (markers
  counted per cell window), the five Metal2-spacing damaged adders one run as well;
- one generated block (`sa13_block_dense`; the 45 % copy of the same netlist signed off nothing
  the crowded one does not), and the damaged-LEF block checked by LVS first, the kit DRC only when
  LVS does not catch it;
- the cell generator starts its pin-pad walk at the combination an earlier walk routed (`pin_skip`
  in the cell's params; each attempt has its own blockages and seeded restarts, so the wiring is
  the same, which the stored layout digests check): sa13_fa_8t draws in 10 CPU s instead of 242,
  sa13_fa_srcpl in 11 instead of 114 (one core, 2026-12-17);
- the template deck runs on every cell in one KLayout process (`decks/sa13_template_many.rb`; each
  cell's deck is its own macro run with its own variables): KLayout's start-up, about 3 CPU s and
  most of a small cell's run, is paid once. All 27 cells took 10 s on one core (2026-12-17),
  where 27 runs took 76-120 CPU s in the two CI records.

Measured on clean clones with `taskset -c 0,1` and an empty HOME (nothing was written to it):
- at e2c94e2 (issue 35; the record in `reports/ci_time.json`, `reports/ci_profile.md`), nothing
  else heavy on the machine: **30 min 36 s** (1836 s: build 154, sign-off 870, pytest 811),
  **849 passed, 0 failed**. CPU 3490 s: the fixed list's Liberty regeneration 1027, post-layout
  199, cell LVS 132, cell GDS 132, the release gate 122; pytest 1503 (the second route 386 and
  228, the flip-flops' Liberty checks 164, the accuracy guard 164). The unchanged steps took
  1.24-1.47x the CPU of the a17e03e run (post-layout 199 against 151, cell LVS 132 against 107,
  cell GDS 132 against 90): a day as slow as issue 35's.
- at 355a826 (the same code and that record), with the machine's other six cores busy for the
  whole run (a clean-clone `.ci/run` on cores 2-7, 826 s, then `make lib-regen` on them, 1021 s):
  **32 min 15 s** (1935 s: build 165, sign-off 931, pytest 838), **849 passed, 0 failed**, CPU 3651 s.
- at a17e03e (issues 29-32; its record was in `reports/ci_time.json` until e2c94e2's):
  **47 min 23 s** (2843 s: build 114, sign-off 1963, pytest 764), **836 passed, 0 failed**. CPU 5365 s:
  the whole-Liberty regeneration 3310 (26,545 transients, two a table point), post-layout 151, cell
  LVS 107; pytest 1306, of which the LVS damages 78 (`tests/test_lvs_damage.py`) and the held-input
  case 7. `make lib-bench` and a characterisation report ran on cores 2-7 meanwhile. Unchanged steps
  took about half the CPU of the b68fdfd run below (cell LVS 107 against 251): the machine was
  faster that day, so this run's margin under 60 minutes is not a stable figure either.
- at b68fdfd (pin_skip): **58 min 24 s** (3504 s: build 247,
  sign-off 2414, pytest 842), **768 passed, 0 failed**. CPU 6750 s: the whole-Liberty regeneration
  3536 (3523 s of ngspice for 14,638 transients), post-layout 304, cell LVS 251, cell GDS 225,
  the release gate 174; pytest 1589. Steps that did not change since 990657d took 26-90 % more CPU
  than in that run (cell LVS 251 against 132, post-layout 304 against 185): the machine's speed
  varied that much between the two runs, so one run's wall time is not a stable figure here. Single
  ngspice runs, one at a time, used cores 6-7 meanwhile.
- at 990657d (issue 20's changes): **46 min 22 s** (2782 s: build 265, sign-off 1851, pytest 666),
  **768 passed, 0 failed**: within the 60-minute budget, over issue 20's 35 minutes (rows CI.time35
  and CI.lib_bench of the unmet list). CPU 5361 s (`reports/ci_profile.md`): the whole-Liberty
  regeneration 2896 (54 %), cell GDS 372 (sa13_fa_8t's router 149), post-layout 185, cell LVS 132,
  block DRC 112, the release gate 95, the abutment array 85, template deck 76; pytest 1242
  (test_crosscheck 265, test_char_accuracy 251, test_crossadder 210, test_seq_liberty 163). A
  6-core clean-clone run of the same commit (cores 2-7, 768 passed, 1484 s) shared the machine for
  the run's first 27 minutes.
- at 2012be7 (issue 14 landed; the profile, the one-run cell DRC and one generated block, before
  the characterisation and report changes): **78 min 41 s**, 716 passed, 8 failed (the 28-site
  `sa13_dffr_x1` had no Liberty yet); CPU: whole-Liberty regeneration 5112 s, adder benches
  1186 s, cell GDS 398 s, post-layout 245 s, cell LVS 145 s, pytest 1575 s (test_char_accuracy 341,
  test_crosscheck 291, test_crossadder 285, test_seq_liberty 182, test_adders 152). Other jobs ran
  on the machine's other cores.
- at d9fb467 (issue 13): over 60 minutes (still in the Liberty regeneration at 3648 s); at a688016:
  48 min 8 s, 505 passed; at 17d30a3 (before the Liberty regeneration joined CI): 35 min 14 s.

Tried for issue 20 and not landed. Each was measured on sa13_fa_mirror_x1 with one 7x7 sweep at typ,
alone on one core, 2026-12-17:
- trtol 0.3 / 1.0 gave 17 / 22 % less CPU, but the worst transition (slowest input, lightest load)
  moved 1.7 / 7.0 %.
- reltol 1e-3 gave 32-39 % less CPU, and the worst transition moved 6.9 %. Both are against the
  2 % guard.
- Sweeping only a dominating side vector does not apply: no side vector dominated another on
  every quantity.
- Merging resistors up to 50 Ohm gave no gain.
- A `.nodeset` from the leakage operating point cut the initial operating point of a transient
  from about 52 to 14 ms. The whole-cell gain was within run-to-run noise.
- The largest saving left is the initial operating point of each transient: putting the seven
  slews of a load into one transient would save at most 14-20 % of a sweep. Not tried: it changes
  every value a little.

Issue 20 is marked blocked on its 35 minutes; the unmet row CI.time35 stays. Since issue 35 a CI
run is within 35 minutes on 2 cores, but without the whole-Liberty regeneration, which issue 20's
sign-off list holds: the unmet list shows CI.time35 as requiring CI.liberty.

## Measurement reports and their currency (issue 20)
The measurements leave CI; their currency does not. `make reports` (`mk/reports.mk`) makes the
measurement reports, one after another, each parallel inside (`make -j2 reports`):

| target | command | writes |
|---|---|---|
| `reports-adders` | the whole adder test bed again (`make adders-bench`: typ and slow nominal, VDDmin sweeps, the 16-bit ripple, the kit adder), then `python -m sa13.adderbench report` | `reports/adders.md`, its figures `reports/adders.json`, `reports/img/adder_*.png` |
| `reports-characterisation` | `python -m sa13 char-report` (like for like with the kit cells) | `reports/characterisation.md`, `reports/characterisation.json` |
| `reports-fo4` | `python -m sa13.fo4kit` | `reports/fo4_extracted.md` |
| `reports-crosscheck` | `python -m sa13.crossreport` (reads `lib/`, `adders.json`, `characterisation.json`) | `reports/crosscheck.md` |
| `reports-rows` | `python -m sa13.report_rows` (reads `characterisation.json`) | `reports/row_cells.md` |
| `reports-lib-regen` | `make lib-regen` (every released cell at three corners again, nothing cached, `NPROC` jobs), then `python -m sa13.libregen report build/lib-regen` (issue 35; first in `make reports`) | `reports/lib_regen.json`: each `lib/` file equal or the cells that differ |

`make reports-stale` runs only those whose record no longer matches the build. Made elsewhere, with
no record: `reports/block.md` (`make block-report`; the blocks are built and checked by CI),
`reports/sizing_<cell>.md` (`python -m sa13.sizing CELL`), `reports/lib_bench.json` (`make lib-bench`),
`reports/ci_time.json` (a 2-core `.ci/run`), `reports/char_energy.md` (`python -m sa13.energycheck`);
`reports/block_notes.md` and `reports/crosscheck_notes.md` are written directly, not generated.

- **The record.** After its command each rule writes `reports/records/<report>.json`
  (`python -m sa13.currency record REPORT`): `outputs` (digest of each file the run wrote),
  `run` (commit, the tracked files changed beside it, date, cores and CPU list, Python, the versions
  of the tools the report uses: ngspice, Magic, KLayout, Yosys) and `inputs`, one digest a named
  input: `netlist:<cell>` (the extracted netlists it simulated, `build/pex/<cell>/<cell>.spice`, and
  `netlist:kit_fa`, the Yosys-mapped kit adder), `kit-netlist:<kit cell>` (kit cells through the same
  Magic flow), `kit-schematic:`, `kit:` (the kit's model files, LEF, Liberty the report reads),
  `source:sa13/<bench>.py` (the bench's own modules: for the adders adderbench, testbench, spice,
  kitadder, logic), `cell:` (its entry in `cells/cells.json`), `cdl:` and `verilog:` (its subcircuit
  and its model, for transistor counts and truth tables), `spec:<key>` (each value of
  `docs/spec.json` it uses: the corners, the levels, the VDDmin step, the Liberty indexes, a
  tolerance), `liberty:lib/...` (a Liberty it reads), `figures:` (another report's committed
  figures it reads: `reports/adders.json`, `reports/characterisation.json`), `file:` (another committed
  file it reads, such as `reports/lib_bench.json` or the LEF), `release:gated cells` (which gated cells
  the build's gate released) and `tool:ngspice`.
- **Digests** are sha256 (16 hex digits) of a normalised text: SPICE with every `.include` replaced
  by the normalised text it includes (the includes are absolute paths of the run folder), comment
  lines (Magic's header) and blank runs dropped; Liberty without its `/* */` comments; the one
  subcircuit of a CDL or kit spice file; the one Verilog module without `//` comments; JSON values
  with sorted keys; a figures file without its run times (`wall_s`, `walls`, `cpu_s`: a rerun with
  the same figures leaves its readers current); sources and other committed files as their bytes. Magic's own jitter (coupling
  capacitors in another order, values a last digit apart) is removed where the netlist is written
  (`sa13.spice.canonical`, since issue 20 for the kit cells too), so the extraction of one layout is
  byte-equal in any folder: checked by extracting each of the 27 cells and the eleven kit cells the
  reports use twice into two folders (one nested deeper), all equal, and our cells equal to the
  `build/pex/` made in another clone; the kit adder's digest the same from two folders;
  `tests/test_currency.py` repeats it for `sa13_fa_mirror_x1` and `sg13g2_xor2_1`.
- **CI** (`tests/test_currency.py`) computes every input again from the fresh build (the kit cells
  extracted again into `build/currency/`, once a process) and fails a report whose record differs,
  naming the report, each input that changed, is new or is gone, a committed output that is not the
  file the run wrote, and the target to run. A missing, unreadable or malformed record, or an input
  that cannot be computed, fails. The gate's edges run on copies (a tree of links with one file
  changed, or a changed spec table, against records written into a temporary folder): blanks added
  to a netlist pass and one digit fails naming `netlist:<cell>` (only the reports that simulated it);
  `levels.high` 0.91 fails the adder and cross-check reports naming `spec:levels.high`; one line of
  `sa13/fo4kit.py` or `sa13/adderbench.py` fails only its report. The unmet list gives each stale
  report a row with its first changed input (brief row `CI.reports`).
- **Who reads the committed figures**: the unmet list (a withheld cell's failing figure from
  `reports/adders.json` when the build has no gate verdict), `tests/test_adderbench.py` (every gated
  cell and the kit adder benched from the extracted netlist; the gate's verdict equal to the whole
  bench's), `tests/test_crossadder.py` (its second simulation on the fresh netlists against
  `reports/adders.json`), `sa13/crossadder.py` and `sa13/crossreport.py`, `sa13/sizing.py`,
  `adderbench.techmap_cell` (lowest PDP among the cells the build's gate released) and
  `sa13/specdiff.py` (the corners, supplies and levels the whole bench ran at; the deck CI still
  writes is the gate's, `build/gate/sa13_fa_mirror_x1/gate.sp`, and the gate's samples).

## Extraction, post-layout checks and Liberty (issue 3)

- **Extractor: Magic RC** (`sa13/extract.py`): `extract style ngspice()` with capacitance, coupling,
  resistance and `extresist`, on the cell flattened between two tap cells (the layout the kit LVS
  checks; tap/fill alone). Chosen because it is installed here, takes under 1 s a cell, gives
  X-prefixed `sg13_lv_*` devices ngspice runs directly, and needs no second Python. klayout-pex
  (2.5D) needs a Python 3.12 venv, runs its own LVS, takes 4-5 s a cell, and its Magic engine
  refuses Magic 8.3.629. Pitfall (KIT_NOTES): Magic before 8.3.679 is reported to double sidewall
  capacitance, so our extracted delays are likely pessimistic. Pins are bound by name from the
  `.subckt` line; a lost pin label is an error.
- `make pex postlayout` (per cell), `make lib` (characterise all cells, 3 corners, one process
  pool, `CHAR_JOBS=2`), `make lib-check` (OpenSTA, Yosys, accuracy re-simulation),
  `make char-report` (reports/characterisation.md). Tests: tests/test_postlayout.py, tests/test_liberty.py.
- Liberty: lib/sa13rings_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib; slew index
  0.01..1.5 ns (20-80 %), load index per cell = Cmax x (0.005..1), Cmax the 1-2-5 value giving
  about 1.5 ns output transition at typ.
- **The Liberty against its regeneration** (issues 10 and 35; `sa13/libregen.py`). Extraction is
  made deterministic for both checks below: `sa13.spice.canonical` writes Magic's resistors and
  capacitors in one order, parallel capacitors merged and every value to 3 significant digits
  (Magic reorders its coupling capacitors on a rerun of the same layout, and once wrote 1.09098f
  where another run wrote 1.09099f: that moved sa13_fa_srcpl's Liberty in CI), tested by extracting
  twice and on the recorded jitter.
  - *In every CI run* (`make lib-ci`, part of `make test`): a fixed list, every released cell that
    is neither an adder-family cell nor a flip-flop, plus sa13_fa_hybrid (the cell whose tables
    depend most on the input history, issue 29) and sa13_dffr_x1 (every path of seqchar: clear
    arcs, recovery, removal), is characterised again at three corners, nothing cached, into
    `build/lib-ci/` with every other group copied from `lib/`;
    `tests/test_liberty.py::test_fixed_list_regenerates_equal_to_committed` requires each file
    to equal `lib/` byte for byte. 17 cells, 7,852 transients (30 % of the whole).
  - *The whole library* (every released cell, three corners, nothing cached: 26,545 transients) is
    the report `lib_regen` (`make reports-lib-regen`, part of `make reports`):
    `reports/lib_regen.json` says for each file whether it equals `lib/` and which cells differ,
    and its record (`reports/records/lib_regen.json`) holds the digests of what that run read:
    every released cell's extracted netlist and table entry, the release verdicts, the
    characteriser's sources (`sa13/charlib.py` and every sa13 module it imports), the spec's
    corners, liberty and sequential values, the template, the three `lib/` files byte for byte,
    the kit's models and the ngspice version. CI holds the report to "every released cell, every
    file equal" and its record to the fresh build (`tests/test_currency.py`): a changed layout,
    extraction, characteriser, spec value, model or `lib/` file makes the report stale, and CI
    fails naming it until `make reports-lib-regen` runs again.
  - *What that leaves out of CI* (issue 35): the adder-family cells other than sa13_fa_hybrid and
    the plain flip-flop are not simulated again in a CI run. A fault that reproduces on no cell of
    the fixed list and leaves every digest of the record unchanged (a different ngspice result on
    another machine with the same ngspice version and models, say) is seen only by the next
    `make reports-lib-regen`. The unmet list keeps issue 10's row CI.liberty ("CI regenerates the
    whole Liberty") as not run in CI, with this reason, and with it issue 20's CI.time35.

### Sequential cells: the post-layout sequence check (issue 13)
`python -m sa13 postlayout CELL` runs a sequence on a flip-flop's extracted netlist at typ and slow
(`sa13/postlayout.py` `sequential`), with the combinational check's drivers (kit `sg13g2_buf_1`
from a 50 ps ramp) and loads (four kit `sg13g2_inv_1` per output), one input changing a step,
steps of 2 ns (typ) / 3 ns (slow).
- **The sequence** (`sa13/sequence.py`) is derived from the table's `ff` description
  (`clocked_on`, `next_state`, `clear`, `preset`), never from the family: capture of 1 and 0 on the
  active edge, the data changing at the active and at the inactive clock level with the state
  held, the inactive edge with the data against the state, and for each asynchronous control:
  asserted at either clock level, released one step before an active edge (then a capture) and
  one step after one (held), an active edge while asserted. Four of the data changes are **static
  holds of 1 ms** (data against the state, at each clock level, with state 1 and 0): without them
  a flip-flop whose keeper is missing passes, since its dynamic nodes hold for 15-200 us.
  sa13_dff_x1: 14 steps; sa13_dffr_x1: 24 (the same 14 and 10 for RN).
- **Expected outputs** come from the Verilog model simulated with Icarus on the same sequence
  (`sequence.verilog_trace`); the table's `ff` and `function` evaluated in Python
  (`sequence.ff_trace`) must agree (`tests/test_postlayout.py::test_function_field_matches_verilog`).
- **Judged**: every output at the end of each step, and over each step where the model holds it
  its extreme (the minimum of a 1, the maximum of a 0), against `spec.level_ok` (10 %/90 %); the
  state before the first capture is not judged. Transient: largest step 10 us, `trtol=1`
  (samples within 0.04 mV of a 10 ps-step run), about 1.1 s a corner for sa13_dff_x1.
- **Faults** (`tests/test_seq_postlayout.py`): the schematic (the CDL) passes; the schematic without its
  master keeper, without its slave keeper, or with D and CLK swapped fails at both corners. On the
  layout, the master-slave link (MB to the slave transmission gate) is found by net through the
  kit LVS's cross-reference and cut (the smallest set of Metal1/Via1/Metal2 shapes parting the slave
  gate's terminals from the master's; the kit LVS confirms the copy is the schematic with exactly
  that link open): the extracted copy fails the sequence check, and the kit LVS fails it. The D
  and CLK pin texts swapped: the extracted copy fails the sequence check, and the kit LVS fails it.
  The generic swapped-inputs test (`tests/test_postlayout.py::test_swapped_inputs_are_caught`) runs
  for the first time on the flip-flops (D and CLK: the first asymmetric input pair in the table);
  it now exchanges the nets inside the extracted subcircuit (exchanging the two names on the
  `.subckt` line alone, as before, changes nothing, the benches binding pins by name).

### Flip-flops in the Liberty (issue 13)
Cells of kind `sequential` (their `ff` entry read through `template.ff()`: a rising-edge clock, a
data pin, an optional single-pin clear; anything else is refused) are characterised by
`sa13/seqchar.py` and written by `liberty.liberty_seq_cell`; `charlib.write_libs` routes them there,
so `python -m sa13 liberty` and `make lib-regen` write every released cell, flops included.
`python -m sa13 liberty --out DIR sa13_dff_x1 sa13_dffr_x1` characterises the two and keeps every
other group from `lib/` (written to DIR); `SA13_LIB=DIR` points the checks and tests at it.
- **What each group holds** (values from `docs/spec.json` "sequential"): `ff (IQ, IQN)` with
  clocked_on / next_state / clear; the clock pin with `clock : true`; `rising_edge` clock -> Q and
  QN (7x7: clock slew index x the cell's load index, both outputs loaded alike: on the schematic at
  typ Q's delay moves < 0.1 % when QN's load goes from 1 fF to 0.2 pF, QN's up to 5 % with Q's, QN
  then faster); `clear` (Q) and `preset` (QN) from RN, 7x7, the worse of the two clock levels;
  `setup_rising` / `hold_rising` on D and `recovery_rising` / `removal_rising` on RN, rise and fall
  constraint 3x3 over (constrained pin slew, clock slew) = 0.01, 0.2, 1.5 ns; `min_pulse_width` on
  CLK (high: rise_constraint, low: fall_constraint) and RN (low), over the same three slews; input
  capacitance (charge of the input source over its ramp / VDD, the larger of the cases' means);
  leakage per state (8 states, 12 with the clear); internal power.
- **Criterion** (also stated in each Liberty header): a capture passes when every output crosses
  50 % toward its new level no later than 1.10 x its reference clk->Q (the same deck with the data,
  or the clear, settled 0.5 ns before the clock's ramp; a pulse 0.5 ns wider than its ramp) and ends
  at its 10 %/90 % level. Setup, hold and recovery are the data-to-clock (clear-to-clock) offset,
  50 % to 50 %, at that limit; removal is the clear released after the clock with no output leaving
  its level; a pulse width is the narrowest pulse that still captures (clears). Each is found inside
  one ngspice run per table (`.control` loop, each check's reference first) over +-(half of both
  ramps + 0.5 ns), [0, ramp + 0.5 ns] for widths, by a **search that ends when a passing and a
  failing offset lie within the bracket / 2^10** (spec `resolution_halvings`: the final interval
  of 10 bisection steps, 1 ps at the sharpest slews, 6 ps at the slowest); the passing end is
  reported. The outputs carry 0.05 x the cell's largest load meanwhile.
- **The search** (issue 20, `seqchar.search_lines`): every run is judged by the criterion alone,
  so the resolution holds whatever the search guesses; the guesses only choose where to run. The
  first run of a table point is at a value guessed from the points already found (inside the 3x3
  table the two neighbours less their common corner; along its edge the neighbour plus the last
  change at half its rate per ns of ramp; the first point the bracket's middle). The deck also
  measures the criterion's margin q (the largest pushout over 10 %, or a removal's excursion over
  its 10 % level; 1 at the limit, not part of the verdict), whose logarithm is close to linear in
  the offset near the limit (a latch's regeneration): with usable q (0.5-5) on both sides the
  next run is the Illinois regula falsi of ln q, else the secant of the last two (at most 4x their
  distance on), else one point over the slope the previous point ended with; with no usable q a
  step from the end the run moved, 4 or 32 x the resolution and doubling, at most half the bracket
  (a gallop from the guess, a bisection once bracketed). Every run stays at least the resolution
  inside the bracket, so a landing next to the limit is closed by the run beside it. At most 40
  runs; a search that does not close, or finds no failing offset, stops the characterisation.
- **Energy**: charlib's charge meters (`spice.charge_meter`, at 1 GOhm here: at 1 TOhm the meter node
  turned Newton noise of a pA into volts and a flop's operating point failed at slow). A clock edge
  that switches the outputs: supply charge x VDD over its window, minus the leakage of the state it
  settles to (the per-state table), minus C x VDD^2 of the rising output, booked half to Q's and half
  to QN's `internal_power` (both switch; the tools add the two). The inputs' own internal power with
  no output switching (`passive_7` tables, 7 slews): the clock with D held at Q in both states
  (`when "!D&!Q"` / `"D&Q"`), D at each clock level, RN with Q = 0.
- **Leakage per state**: a latch's operating point is not unique, and a DC sweep along a path through
  the states jumped between a latch's two solutions (the master flipping while the slave holds); one
  transient walks through every state instead (a clock pulse with D = Q writes the value, D then
  moves with the clock still), each held 100 us with backward-Euler steps growing to 1 us so even the
  nodes between two off devices settle; equal to the DC solutions where those held.
- **Checks** (`sa13/libcheck.py`, `tests/test_seq_liberty.py`, `make lib-check`): an independent deck
  (its own stimuli, a fixed 5 ps step) re-simulates rising_edge and clear arcs at a grid and an
  off-grid point (10 %) and every constraint table at two index points (the edge 10 % of the value,
  at least 10 ps, beyond it passes, the same inside fails); OpenSTA times a register-to-register path
  (flop -> NAND2 -> flop) and its setup, hold, recovery, removal and pulse-width checks, and the clk->Q
  and library setup/hold times it prints equal the tables at the path's slews and loads; Yosys
  `dfflibmap -liberty` maps `$dff` and `$adff` onto the two flops and Icarus simulates the mapped
  netlist beside the RTL (200 cycles, clears between and across edges). Damaged copies (setup and
  hold swapped, Q's clk->Q cell_rise halved, CLK's min_pulse_width doubled) are each caught; the
  clk->Q sweep's fast settings agree with the 1 ps reference (delay 0.06 %, transition 1.2 %, energy
  0.3 %, 39x fewer time points). Two runs write byte-identical files.
- **Cost** (one ngspice thread a run, CPU seconds of the ngspice runs a corner,
  `build/.../work/<cell>/<corner>/seconds.json`; issue 20: `python -m sa13 liberty -j1 --out DIR
  sa13_dff_x1 sa13_dffr_x1` of this search on one core and of the bisection it replaced (c0079a9)
  on another at the same time, both cells extracted, other jobs on the machine's other cores):
  sa13_dff_x1 80-107 s a corner, 346-360 transients (the bisection 114-149 s, 540); sa13_dffr_x1
  177-184 s, 546-569 transients (220-291 s, 860). Three corners: 272 + 539 = 811 CPU s (bisection
  379 + 771 = 1150, -29 %), of which the constraint and pulse-width decks ran 529 s (857, -38 %).
  The searches run 5.4-5.9 times after each reference (the bisection 10): 43-70 transients a 3x3
  table (99), 20-32 a pulse-width row (33); a point inside a table, guessed from its neighbours,
  2-4 runs in 85 of 120 (at most 9), one along its edge 3-11. The CPU seconds of the same deck
  varied by up to 30 % between runs on this loaded machine; the transient counts do not. Against
  the tables the bisection wrote, every one of the 315 constraint and pulse-width entries moved by
  less than its final interval (at most 0.98 of it, 5.7 ps at the slowest slews); every other
  group of the three files is unchanged.

### Characterisation speed and energies (issue 10)
- **Energy**: the leakage taken out of each edge window is the cell's DC supply current in the
  state the window settles to (two operating points in the same deck), no longer the mean of two
  current samples one of which fell on the next input edge. Charges are integrated by the
  simulator itself (a charge meter: a current-controlled source into 0.1 pF, offset by the DC
  current), so the integral is under its truncation-error control. `reports/char_energy.md`
  (`python -m sa13.energycheck OLD.lib`, run in issue 10) shows the old entries, the new ones and an
  independent integration (own deck, 1 ps step, `wrdata`, numpy) at two window lengths. It is that
  run's record and is not made again: since issue 20 a full adder's CO arcs book a share of each edge
  (below, "Energy booked once"), so its A->CO rows run today would compare a share with the whole
  edge. The test (`tests/test_char_accuracy.py`) holds the committed typ entry of A->S, the keeper at
  the table's first point (the whole edge), to that integration within 5 %, each edge from the
  settled state (issue 29).
- **Speed** (`charlib.FAST`): windows of 6 x R x C after each edge (plus 3 x the arc's intrinsic
  delay), ngspice's truncation control at `trtol=0.1` choosing the step up to one estimated output
  edge (small on the edges, large while settling; the PULSE corners are breakpoints), KLU, only
  the measured vectors saved, resistors under 1 ohm merged. One ngspice thread a run, one run
  folder a job, a pool across cells and corners (largest cells first).
- **Accuracy guard** (`tests/test_char_accuracy.py`): one arc of one cell per family at the
  table's four corners against the 1 ps reference (`charlib.REFERENCE`, same windows): every
  delay and transition within 2 %, every energy within 5 % (of the entry, or of 5 % of the arc's
  largest energy for entries near zero). The window belongs to the definition of an entry:
  `sa13_fa_hybrid` draws about 0.5 uA for tens of ns after an S edge (a degraded internal level
  restoring), so its energy grows with the window (0.034 pJ at 6 R C, 0.041 at 12 R C at its
  largest load).
- **Benchmark**: `make lib-bench` (the whole library, nothing cached, `taskset -c 0,1`) writes
  `reports/lib_bench.json`, read by the unmet list.
  - *Latest run,* 2026-12-18 at a17e03e (every edge a transient from the settled state, issue 29),
    `taskset -c 2,3` while a 2-core CI run used cores 0 and 1: 23 cells, 60 arcs x 3 corners,
    26,545 transients (two a table point), 3.43 million time points: **1662 s on 2 cores, 3287 CPU
    s of ngspice, over the 20-minute target**.
  - *Before it,* started 2026-12-17 at e59a7da (the file named the head at its end, 22e824d; no
    characterisation source changed between them), one transient a point with the input up and
    down: 14,638 transients, 3.29 million time points, 2023 s on 2 cores, 3922 CPU s. The time
    points, which the cost follows, are 4 % more now; the CPU seconds are not like for like (the
    machine's speed varied, below).
  - *Earlier, at a99924c:* 21 cells, 17,199 transients, 1344 s. That run had 4 fewer cells; its
    transients were cut by merging each input edge's outputs into one sweep (issue 20).
  - *Per transient.* The two runs are not like for like:
    - the characteriser changed in between: a merged sweep loads and settles every output its
      edge switches, so its transients are longer;
    - the machine's speed varied by 26-90 % between CI runs the same day (README, CI time).
  - *Where the time goes.* The full adders are most of it (each 1,764 transients: 12 sweeps of 49
    points a corner, 3 corners). Inside ngspice, 82 % is the PSP device evaluation (`rusage` of a
    mirror-adder sweep: 9.4 s, matrix load 7.6 s, about 870 Newton iterations a transient).
  - *Sweeping only the worst sensitising vector:* measured, and it does not apply. On
    sa13_fa_mirror_x1 no side vector dominates another on every quantity (README, CI time,
    "Tried for issue 20").

### Every figure seen twice (issue 14)
- **Second route.** `sa13/crosscheck.py` (Liberty entries, and the per-cell figures of
  `reports/characterisation.json`) and `sa13/crossadder.py` (the figures of `reports/adders.md`)
  simulate one sample of each again with decks of their own: every input a PWL source, `wrdata` to a
  file, crossings, slews, charges and energies in numpy, the truth table and the timing senses from
  operating points, the adder bench's stimulus as another Euler walk. They import only the extracted
  netlist, the corners, the cell table, the Liberty reader and the run folders
  (`tests/test_modules.py::test_the_second_route_imports_no_bench`).
- **Samples.** One per released logic/tie cell and entry type (cell_rise/fall, rise/fall_transition,
  internal_power rise/fall, timing_sense, pin capacitance and its range, leakage_power per `when`,
  cell_leakage_power, max_transition, max_capacitance, function), the corners and the arcs taken in
  turn down the cell table, at a mid-table point interpolated as STA does; one per adder (P t-bed,
  P fa, tpd, PDP, VDDmin, ripple per stage), typ and slow in turn. Tolerances and their reasons:
  `crosscheck.TOL`, `crossadder.TOL`, `docs/gates.md`. Sequential, tap, fill and decap cells are not
  covered (`crosscheck.NOT_COVERED`). `python -m sa13.crossreport [LIBDIR]` writes every sample to
  `reports/crosscheck.md`; the findings and what they changed are in `reports/crosscheck_notes.md`.
- **Pass-transistor inputs** (`sa13/pins.py`: an input reaching a source or drain): their Liberty
  gives the mean input charge over the table (rise/fall_capacitance) and no capacitance range, since
  a max-delay STA times every such pin at the range's upper end (the table's largest load charged
  through the pass transistor); `sa13/passpin.py` rebuilds the block's critical path in ngspice beside
  OpenSTA on the same circuit.
- **Multi-output energy**: each input edge's energy is booked once (since issue 20 by
  `charlib.book_energy`, next section).
- **max_capacitance** (`charlib.cmax_by_transition`): the largest 1-2-5 load at which no arc's output
  transition (fastest slew, typ) exceeds the target, searched from the drive estimate.
- **Time.** `tests/test_crosscheck.py` 260 s and `tests/test_crossadder.py` 242 s of CPU (measured
  one after the other on one core each; xdist gives each file one worker): the full adders' pin
  capacitance (a mean over 42 transients a pin) and the adder test beds (nominal, VDDmin and a step
  below, the 16-bit chain) are most of it.

### Input history (issue 29)
- **What the tables hold.** Every input edge of a combinational cell is a transient of its own that
  starts from the DC operating point of the inputs before it: the inputs held, the cell settled
  (`charlib.sweep`: two transients a table point, the input's rise and its fall). The second route
  (`crosscheck`) and the energy check (`energycheck`) start each edge the same way with decks of
  their own. Delays run to the output's last 50 % crossing, transitions between its last 20 % and
  80 % crossings in the edge's transient (as the cross-check measures them). The Liberty header
  says so.
- **Why.** Before, each point was one transient with the input up and then down a window later, so
  every falling input edge came a few ns after the rising one. On `sa13_fa_hybrid` with A = B = 0 the
  GDI XOR node is pushed below ground when CI rises and creeps to its DC level over tens of us
  (../shared/cases/c-hybrid-held-input, measured by the issue's filer), and CI -> S `cell_fall` at
  slow, 0.2 ns and 0.02 pF held 0.3781 ns where the settled cell takes 0.4239 ns (our deck in
  `tests/test_held_input.py`): -10.8 %. The table made again holds 0.4238 ns.
- **What changed in lib/** (the three files of f67528f against those `make lib` wrote from the sources of 4e46388,
  entry by entry, every combinational cell; the flip-flops' groups are unchanged): delays of a
  falling input edge a few ns after the rising one were at most 0.41 % above the settled tables and
  up to 14.7 % below them (`cell_rise` of sa13_fa_hybrid; `cell_fall` up to 12.7 %). So a recent
  edge is never slower than the table by more than 0.41 % in delay, and can be faster by up to
  14.7 %: a hold (min-delay) check with these tables is optimistic by up to that much on the
  hybrid; the library has no min tables. Output transitions moved by -30 % .. +23 %; the +23 %
  (sa13_fa_dpl CI -> S `fall_transition`, 0.01 ns, 0.5 fF, slow) is the change of crossings, not
  of history: the same settled edge at typ gives 0.0662 ns from the first 80 % and 20 % crossings
  and 0.0576 ns from the last (a bump on the way down).
- **Not covered.** The flip-flops (`seqchar`) are characterised inside clocked sequences (an init
  clock edge a few ns before the measured one, as their header says), not from a settled state. One
  probe (a deck of its own, 2026-12-18; sa13_dff_x1 at slow, 0.2 ns, 0.02 pF on Q and QN; the data
  edge 1 ns after the init capture, the measured clock edge 5 ns or 1 us after the start): Q rise
  0.5558 / 0.5551 ns and Q fall 0.5354 / 0.5319 ns against the table's 0.5557 / 0.5352 ns, so a
  1 us hold moves clk->Q by at most -0.7 %. A 50 us hold did not finish within 15 minutes of
  ngspice and was not run further. The pin capacitances' and energies' history was not compared
  apart from the delays above.
- **Cost.** `make lib` from the sources of 4e46388 (8 jobs, other jobs on the machine): 26,545
  transients (two a point), 682 s wall, 3595 CPU s of ngspice. The benchmark on 2 cores
  (`reports/lib_bench.json`, below): 1662 s, 3287 CPU s, 3.43 million time points against 3.29
  million for the one-transient form.

### One transient for every output an edge switches (issue 20)
- **Sweeps.** `charlib.Netlist.edges`: one ngspice run for each input and side vector an arc keeps,
  measuring every output that edge switches (a full adder: 12 sweeps a corner, 588 transients, not 18
  and 882). Every output the edge switches is loaded with the table's load; an output it does not
  switch is left open, as every output but the arc's own was before. Single-output cells run the same
  decks as before (their groups are byte-equal); a full adder's S-only edges too.
- **Energy booked once** (`charlib.book_energy`, per side vector before the worst is taken): an edge
  that switches one output books the whole edge there; an edge that switches S and CO books the edge
  at the smallest load of the index on S (the output that switches on every edge of the input) and
  what the loads add on the output that rises (a pass output charged from an input, the DPL's CO:
  -C x VDD^2); the falling output books 0 for it. The Liberty header states it.
- **Unequal loads.** On the edges that switch both outputs, with S and CO at 10/50 and 50/10 fF (typ
  and slow, 0.1 and 0.8 ns, 192 edges, `crosscheck.unequal_table`), the rule's shares sum to the
  simulated edge within 1.1 fJ, and the Liberty's sums moved by at most 1.5 fJ against the old
  booking; a keeper-takes-all or halved split misses the DPL's edges by 58 or 29 fJ. What the old
  and the new Liberty both book too much (up to 60 fJ on an edge where S falls and CO rises) is the
  worst-vector table, not the booking. An output left loaded on edges that do not switch it (tried
  first) put the SR-CPL CO's glitch energy into S's entry at S's load (up to +77 fJ at 0.2 pF).
  Figures, the changes to lib/ and the CPU: `reports/multi_output.md`.
- **Meaning that changed.** The DPL's CO now slows with S loaded alike (its pass gates are driven
  by X/XN, on which S's load hangs): CO delay +16 % at 20 fF, +152 % at the largest load (0.1 pF).
  The other adders' timing moved by at most 4.7 % (mirror_x2 S), pin capacitances by at most 1.1 %
  (the DPL's pass pins 6 %).
- **CPU.** The six released adders at three corners: 3529 -> 2736 CPU s of ngspice in this session's
  two regenerations (cores 6-7, other jobs on the machine), time points 4,028,255 -> 2,721,586 (-32 %);
  side by side on one core each (typ corner, both trees started together): 1063 -> 706 CPU s (-34 %;
  the DPL -18 %, the hybrid -42 %).
