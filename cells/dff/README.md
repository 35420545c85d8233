# D flip-flops (sa13_dff_x1, sa13_dffr_x1)

Issue 13. Two cells of kind `sequential` in `cells/cells.json` (their `ff` entry: clocked_on CLK,
next_state D, and for the reset flop clear !RN), hand schematics in `cdl/sa13rings.cdl`, Verilog
models in `verilog/sa13rings.v`, drawn by `layout/gen.rb` from device rows. No Python module and no
layout code names the family.

## Circuit and why
Static master-slave flip-flop, positive edge:
* **Transmission gates pass the data, clocked inverters keep it.** A keeper is off while its gate
  writes, so there is no fight and no keeper-to-driver ratio to size; every storage node is
  restored to the rail (the post-layout sequence holds each state for 1 ms to prove it).
* **A local clock pair** (CLK -> CN -> CP inside the cell): the cell's timing does not depend on how
  a block buffers its clock, CLK loads one small inverter (2-4 fF), and no complementary clock is
  routed.
* Q and QN come from **separate output inverters** (Q = !S, QN = !SB), so a load on an output never
  reaches a storage node.
* Reset (`sa13_dffr_x1`, RN active low): the master's inverter becomes a NAND (MB = 1 whenever
  RN = 0) and the slave keeper a clocked NAND (S = 1 while CLK is low), so Q = 0 at either clock
  level while RN = 0; 4 more devices (28 against 24).
* Sizes: internal devices Wn 0.50 / Wp 0.74 (one finger), output inverters 0.74 / 1.12 as the kit's
  inv_1. D drives the master transmission gate's source/drain directly: its input capacitance
  (about 9 fF extracted, against 1.5 fF for the kit's dfrbp_1, which buffers D) is the price of the
  short D-to-master path.

The schematic was simulated before any layout (capture, hold, reset at typ and slow); the
post-layout sequence check (`sa13/sequence.py`, README "Sequential cells") and the Liberty
(`sa13/seqchar.py`) run on the extracted layouts.

## Rows
```
sa13_dff_x1 (24 sites, 22 columns): clock pair | master TG + keeper + inverter | slave TG + keeper + inverter | output inverters
  n: CP |CN| VSS |CLK| CN || - || - || D |CN| M |CP| n4 |MB| VSS |M| MB || - || - || MB |CP| S |CN| n8 |SB| VSS |S| SB || - || QN |SB| VSS |S| Q || -
  p: CP |CN| VDD |CLK| CN || - || VDD |MB| p4 |CN| M |CP| D || VDD |M| MB || - || VDD |SB| p8 |CP| S |CN| MB || VDD |S| SB || - || QN |SB| VDD |S| Q || -
sa13_dffr_x1 (34 sites): the same groups with the NAND devices in the master and the slave keeper, three free columns between groups
  n: CP |CN| VSS |CLK| CN || (4 free) || D |CN| M |CP| n4 |MB| VSS |RN| n3 |M| MB || (5 free) || MB |CP| S |CN| n8 |SB| n9 |RN| VSS |S| SB || (3 free) || QN |SB| VSS |S| Q || -
  p: CP |CN| VDD |CLK| CN || (3 free) || VDD |MB| p4 |CN| M |CP| D || VDD |RN| MB |M| VDD || (3 free) || p8 |SB| VDD |RN| p8 |CP| S |CN| MB || - || VDD |S| SB || (3 free) || QN |SB| VDD |S| Q || -
```
The P row of each storage group sits one column off the N row (a gate in one row only takes its
poly contact on that row's gap track), which lets the TG and keeper share diffusion in both rows.

## Area against the kit
| cell | sites | size (um) | area (um2) | sg13g2_dfrbp_1 (um2) | ratio |
|---|---|---|---|---|---|
| sa13_dff_x1 | 24 | 11.52 x 3.36 | 38.71 | 52.62 | 0.74 |
| sa13_dffr_x1 | 34 | 16.32 x 3.36 | 54.84 | 52.62 | 1.04 |

The kit's dfrbp_1 carries its own ties; ours share a tap cell every 36.48 um of row.

## Layout notes
* `sa13_dff_x1` routed with one free column between the four groups.
* `sa13_dffr_x1`: RN adds a fifth pin and two more poly lines through both storage groups. With one
  or two free columns between the groups (26-28 sites), across every order and mirror of the groups
  that was tried, the router ended with 1-16 shared grid points or no accessible pad for RN; with
  three free columns between groups (34 sites) it routes in one pin combination in 25 s. A denser
  arrangement (a reordering that shares the VSS/VDD columns of master and slave) is left for later.
* Both: kit DRC 0 (full deck, between taps and in the abutment array), kit LVS match against the
  hand CDL, template deck 0, Magic extraction binding every pin by name; layout digests in
  `tests/cases/layout_ref/`.
