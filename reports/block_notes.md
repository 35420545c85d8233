## Notes (written directly, not generated)

### How to run
`make block` and `make block-dense` run the flow. `make block-drc`, `make block-lvs` and `make block-sta` run the checks on both blocks. `make block-report` writes this file, and `make blocks-all` runs every step. These targets come from mk/block.mk, which the top Makefile includes, and the block steps are part of `make signoff`. tests/test_block.py judges the results. Outputs go to build/blocks/<name>/: DEF, ODB, final Verilog, GDS, logs, drc/, lvs/, sta_*.log and metrics.json.

### Choices
- The flow inserts fillers and decaps after detailed placement and before routing, so the router sees the decaps' Metal1. ORFS inserts them after routing. The block DRC with decap_x4 and decap_x8 in place is clean, including M1.b.
- Tap cells: `tapcell -distance` puts cells 2*d apart in a row, checkerboarded (measured). So the flow uses d = tap_distance / 2, which gives a tap-to-tap pitch of tap_distance in each row. The test reads the DEF and checks that the gap between taps in a row is no larger than tap_distance. Every row also starts and ends with sa13_tap, used as the endcap (see below). LU.a and LU.b pass in the block DRC.
- Block LVS runs the kit's run_lvs.py (flat mode) on the merged GDS. The netlist is OpenROAD's final `write_verilog -include_pwr_gnd` (taps, endcaps, fillers and decaps included) plus cdl/sa13rings.cdl. Nothing in it is taken from the layout. The merge removes the cells' own pin texts (A, Y, ...) from the copies inside the block. No geometry is removed. Reason: in flat mode those texts name internal nets and turn them into extra top ports, and the deck's strict port check (`flag_missing_ports`) then fails although the circuits compare equal. Only the block's own pins (from the DEF) stay labelled.
- STA: OpenROAD/OpenSTA with lib/sa13rings_{typ_1p20V_25C,slow_1p08V_125C}.lib. The constraint is a 5 ns virtual clock with zero input and output delay, a sa13_buf_x2 drive and a 5 fF load. Parasitics come from `estimate_parasitics -placement` with platform/sa13/setRC.tcl, i.e. the RC values of the kit's ORFS platform, not our own extraction.

### Problems found in our cells
1. **NW.c at row ends (all cells whose P+Activ sits at the template side clearance of 0.18 um).** The flow was run without endcaps (`make -f mk/block.mk BLOCK=sa13_block ENDCAP_CELL_NAME= BLOCK_OUT=...`). The kit DRC then reported 15 NW.c markers, all on decaps that filler placement had pushed to a row end. Examples: sa13_decap_x8 at (2.40, 23.52) N, marker edge pair (2.58, 25.45–26.57)/(2.40, ...); sa13_decap_x4 at (58.56, 20.16) FS, edge (60.30, 20.47–21.59)/(60.48, ...). NWell ends at the cell side, and P+Activ starts 0.18 um inside it, which is less than NW.c = 0.31. Between neighbours the next cell's NWell covers the gap. A logic cell placed at a row end has the same geometry. Workaround (own files only): platform/sa13/tapcell.tcl puts sa13_tap as the endcap at both ends of every row. With the endcaps both blocks are DRC clean. Fix needed from the cell owner: either document that an endcap is required (and maybe add a dedicated endcap cell), or enlarge the NWell enclosure at the cell sides.
2. **Pins that OpenROAD could not reach in the generated cells (resolved).** Earlier versions of sa13_xor2_gdi, sa13_xnor2_gdi, sa13_ha and sa13_fa_8t boxed their input pins in with their own Metal2 (`[ERROR DRT-0073] No access point`, e.g. sa13_fa_8t/A). Since then every signal pin of a generated cell carries a Metal2 landing on a block track (README, "Pins of generated cells"; `tests/test_pin_access.py`), and every released adder routes in the blocks below.
3. LEF: with the committed Liberty read, OpenROAD prints no warning about our cells or our LEF in any step. The only warnings are DRT-0349 on the kit's tech LEF (LEF58_ENCLOSURE). Before the Liberty existed, ORD-2011 ("LEF master has no liberty cell") appeared once for each logic cell.

### Yosys (beyond)
Earlier, with only inverters and buffers, `synth; abc -liberty` could map nothing but inverters (a full adder stopped in abc with `Nf_ManCutMatch: pDp->D < SCL_INFINITY`). Since issue 12 the library has NAND2 and NOR2: `abc -liberty` maps general combinational logic onto our cells (tests/test_synth.py: a 16-bit comparator, 121 cells, simulated against the RTL). The generated blocks above stay structural netlists so that every released cell, the adders included, is placed and routed.

### Run time (2 cores)
With the adders and NAND2/NOR2 in the blocks (422 logic cells each), on 2 cores (`taskset -c 2,3`, other jobs on the machine): each flow took about 150 s (placement 55-59 s, routing 89-97 s), the kit DRC 122 s and 81 s, LVS 20-22 s. Earlier, with inverters and buffers only (172 cells), `make -f mk/block.mk block-report` took 2 min 07 s in all.
