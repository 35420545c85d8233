# D flip-flops (sa13_dff_x1, sa13_dffr_x1)

Issue 13. Two cells of kind `sequential` in `cells/cells.json` (their `ff` entry: clocked_on CLK,
next_state D, and for the reset flop clear !RN), schematics written from the circuits in `cdl/sa13rings.cdl`, Verilog
models in `verilog/sa13rings.v`, drawn by `layout/gen.rb` from device rows. No Python module and no
layout code names the family. The post-layout sequence check (`sa13/sequence.py`) and the Liberty
(`sa13/seqchar.py`) run on the extracted layouts.

## Circuit (CDL at the end of `cdl/sa13rings.cdl`, models at the end of `verilog/sa13rings.v`)

Static master-slave flip-flop, positive edge, Q and QN:

* **Transmission gates pass the data, clocked inverters keep it.** The master's TG (MN2/MP2) is
  on while CLK is low, its keeper (MN4-MN5 / MP4-MP5, a clocked inverter fed by MB) while CLK is
  high; the slave's TG (MN6/MP6) and keeper (MN8-MN9 / MP8-MP9) the other way round. A keeper is
  off while its TG writes, so there is no fight between writer and keeper and no ratio to size;
  every internal device can stay small (Wn 0.50 / Wp 0.74).
* **Local clock pair** CLK -> CN -> CP (MN0/MP0, MN1/MP1) inside the cell: the cell's timing does
  not depend on how the block buffers the clock, and the CLK pin load is one small inverter.
* **Separate output inverters** Q = !S, QN = !SB (MN10/MP10, MN11/MP11, 0.74 / 1.12 as the kit's
  inv_1), so a load on Q or QN never reaches a storage node.
* `sa13_dffr_x1` adds an active-low asynchronous clear RN (28 devices): the master's inverter
  becomes a NAND (MB = !(M & RN), MN3-MN12 / MP3 || MP12) and the slave keeper a clocked NAND
  (S = !(SB & RN) while CLK is low, MN8-MN9-MN13 / MP8-(MP9 || MP13)), so RN = 0 forces S = 1,
  Q = 0 at either clock level.

## Layout

Both cells are drawn by `layout/gen.rb` from the device rows in `cells/cells.json`
(`"bars": "short"`, internal Metal2, every signal pin a gap-track pad with its Metal2 landing).
Internal devices Wn 0.50 / Wp 0.74 (`wn`/`wp`), the output inverters' two gates 0.74 / 1.12
(`wn_gate`/`wp_gate`): they sit on a diffusion island of their own, since the generator draws an
island at its widest gate.

| cell | devices | columns | sites | size (um) | area (um2) | vs sg13g2_dfrbp_1 (13.92 x 3.78 = 52.62 um2, 34 devices) |
|---|---|---|---|---|---|---|
| sa13_dff_x1 | 24 | 22 | 24 | 11.52 x 3.36 | 38.71 | 0.74 (no reset; the kit has no flip-flop without one) |
| sa13_dffr_x1 | 28 | 26 | 28 | 13.44 x 3.36 | 45.16 | 0.86 (the same function: reset, Q and QN) |

### The rows

The trick that makes a TG master-slave share diffusion: each TG is paired on one poly line with
the *other* row's keeper device of the same clock phase. In the master, the nMOS TG (D -CN- M)
sits under the pMOS keeper device (M -CN- p4) and the nMOS keeper device (M -CP- n4) under the
pMOS TG (M -CP- D): the M column is common, every gate is shared, and D ends up on opposite
sides in the two rows:

```
N:        D |CN| M |CP| n4 |MB| VSS
P: VDD |MB| p4 |CN| M |CP| D
```
The slave is the same with MB / S / n8 / p8. The keepers' MB (SB) gates are one-row gates at the
two ends.

`sa13_dff_x1` (22 columns; `-` no diffusion, `||` no gate), groups separated by one free column:
clock pair | master TG + keeper + master inverter | slave TG + keeper + slave inverter | outputs
```
N: CP |CN| VSS |CLK| CN || - || - || D |CN| M |CP| n4 |MB| VSS |M| MB || - || - || MB |CP| S |CN| n8 |SB| VSS |S| SB || - || QN |SB| VSS |S| Q || -
P: CP |CN| VDD |CLK| CN || - || VDD |MB| p4 |CN| M |CP| D || VDD |M| MB || - || VDD |SB| p8 |CP| S |CN| MB || VDD |S| SB || - || QN |SB| VDD |S| Q || -
```

`sa13_dffr_x1` (26 columns): clock pair | master TG + keeper | the master NAND and the slave
keeper's SB/RN stack in one group | slave TG + keeper | slave inverter | outputs. The two RN
gates of that group stand side by side on both rows (N: n3 -RN- VSS -RN- n9, P: MB -RN- VDD -RN-
p8), so RN is one poly-contact strip on one gap track (it also carries the RN pin) and the other
gap track stays free there. The slave keeper's n8 continues by diffusion into the slave TG group
(`n8 || n8`, `"merge_diff": true`: the router need not wire them).
```
N: - || CP |CN| VSS |CLK| CN || - || - || D |CN| M |CP| n4 |MB| VSS || - || MB |M| n3 |RN| VSS |RN| n9 |SB| n8 || n8 |CN| S |CP| MB || SB |S| VSS || - || QN |SB| VSS |S| Q || -
P: - || CP |CN| VDD |CLK| CN || - || VDD |MB| p4 |CN| M |CP| D || - || - || VDD |M| MB |RN| VDD |RN| p8 |SB| VDD || MB |CN| S |CP| p8 || SB |S| VDD || - || QN |SB| VDD |S| Q || -
```

Pin order in the params (`pins`): the generator walks the pin-pad combinations with the last pin
varying fastest; `["QN", "Q", "CLK", "D"]` (dff) and `["D", "CLK", "Q", "QN", "RN"]` (dffr) make
the second combination route. Default router schedule (60 rounds, pres 1.6, 8 restarts); drawing
took about 14 s (dff) and 23 s (dffr) on one core. `pin_skip: 1` starts the walk at that second
combination (the same geometry: the stored layout digests; 6 and 10 CPU s, 2026-12-17).

### What routed and what did not (the generator's "shared grid points" left at the end)

Tried with `GEN_PIN_TRIES` 2-40, `GEN_RESTARTS` 1-16, also `GEN_PRES=1.03` with 300-400 rounds.

* dff, the groups above:
  - 25 sites (23 columns, a free column at each end as well): routes at the first pin combination.
  - **24 sites** (22 columns): with the pins in the order `CLK, D, Q, QN` it routes only at the
    19th pin combination (pres 1.03, 300 rounds: 255 s); with `QN, Q, CLK, D` at the second
    (default schedule, 7 s). This is the table's entry.
  - 23 sites (21 columns, any one of the free columns removed): best 1 (the slave and master
    groups adjacent), 2-6 otherwise, pres 1.03 / 300 rounds / 8 pin combinations included.
  - 17 columns (master and slave sharing the P row's VDD): at 19 sites no compatible pin
    placement at all; with a free column at each end (21 sites) 10; with the two group breaks
    widened as well (23 sites) 3-4.
  - One unbroken row (outputs | slave | master | clock, 20-21 columns): 5-15. Every column then
    sits between two poly pads, so every terminal leaves by Via1 to Metal2 and the Metal2 tracks
    jam.
* dffr:
  - master and slave as separate groups (the dff's rows plus one column each: the NAND in the
    master, the n9/RN device in the slave, whose p8 then needs two P columns): 26-34 sites, best
    1 shared point, also with two free columns between all groups (34 sites). A long pin walk
    (150 combinations x 4 restarts, 27 min) on the best of them (28 sites) ended at 1.
  - 96 orders and orientations of these groups (clock, master, three slave variants, outputs)
    without any pin: only two routed (clock | master | slave with its p8 columns two apart |
    outputs); with the pins, 64 orders and orientations with that slave: 2-13.
  - `far_pads`, `via_pairs: spacing`, `inner_vias`, `outer_m1`, changed router weights (tried in a
    scratch copy of the generator, not kept), forcing the RN pin onto each of its 11 possible pads:
    no better.
  - the grouping above (master NAND beside the slave keeper's RN stack): 1-2 without
    `merge_diff` (the router was also wiring the two joined n8 columns as separate terminals);
    **with `merge_diff` it routes at 28 sites** (second pin combination, 16 s), and
    at 29 and 31 sites; 27 sites (25 columns, six arrangements, also pres 1.03 / 300 rounds): 1-6.

## Checks (2026-12-17)

| check | sa13_dff_x1 | sa13_dffr_x1 |
|---|---|---|
| `python -m sa13 drc` (kit full deck, between taps, `--no_density`) | 0 | 0 |
| `python -m sa13 lvs` (kit LVS against the CDL, log verdict) | match | match |
| `python -m sa13 tdrc` (template deck) | 0 | 0 |
| `python -m sa13.magic_lvs` (Magic + netgen against the CDL) | match uniquely | match uniquely |
| `python -m sa13 pex` (Magic RC; every pin bound by name) | 24 devices, 6 pins | 28 devices, 7 pins |
| abutment array `python -m sa13 drc-array` (every ordered pair, 4 rows; both cells in one array) | 0 (909 cells a row) | 0 (same array) |
| tests/test_pin_access.py, test_kit_xor.py, test_layout_ref.py, test_lef.py | pass | pass |

Not done here (other issues): the post-layout check (`sa13/postlayout.py` stops with "sequential
cells need a sequence bench"), sequential Liberty, `sa13/logic.py` reading the `IQ`/`IQN`
functions (tests/test_postlayout.py::test_function_field_matches_verilog fails on both cells until
it does).
