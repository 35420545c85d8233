# Two-input NAND / NOR (sa13_nand2_x1, sa13_nor2_x1)

A family added through the table alone (issue 12): each cell is one entry in `cells/cells.json`
(kind logic, supplies VDD / VSS, no release gate, device rows for the generator), a directly written
`.SUBCKT` in `cdl/sa13rings.cdl` and a model in `verilog/sa13rings.v`. No Python module and no
layout code names the family.

Circuit (4 devices each, static CMOS):
* NAND2: two pMOS in parallel from VDD to Y; two nMOS in series, A next to Y (`MN0 Y A n1`),
  B next to VSS (`MN1 n1 B VSS`).
* NOR2: two nMOS in parallel from Y to VSS; two pMOS in series, A next to Y (`MP0 Y A p1`),
  B next to VDD (`MP1 p1 B VDD`).

A drives the series device next to the output in both (the faster input). The kit LVS checks the
stack order: the same layout against a CDL with A and B swapped in the NAND2's nMOS stack is a
mismatch.

Sizing: as the kit's `sg13g2_nand2_1` / `sg13g2_nor2_1` (their CDL: every device one finger,
Wn 0.74, Wp 1.12, L 0.13), which are the template's per-finger limits for cells that use both gap
tracks, so one finger each and no wider device. The series stack is not widened (the kit does not
either); its drive and the other figures beside the kit's Liberty are in
[reports/row_cells.md](../../reports/row_cells.md).

Layout: drawn by `layout/gen.rb` from the rows
```
NAND2  n: VSS |B| n1 |A| Y || - || -      p: VDD |B| Y |A| VDD || - || -
NOR2   n: VSS |B| Y |A| VSS || - || -     p: VDD |B| p1 |A| Y || - || -
```
with internal Metal2 (`"metal2": "internal"`). The devices need three diffusion columns (about
3.5 sites); the cells are **6 sites** (2.88 x 3.36 um) because of the generator's pin landings:
each of the three signal pins needs its own block Metal2 track whose 0.76 um landing stub stays
0.105 um inside the cell sides, and two pins on one gap track need their tracks at least
0.76 + 0.21 = 0.97 um apart. The pads sit over 0.51 um diffusion columns, so two pads on one gap
track with one column between them are 0.96 um apart (two 0.48 um tracks): at 4 sites the
generator stops with "pin Y has no place for an accessible pad" (only tracks 0.72 and 1.20 take a
landing), at 5 sites with "router failed" (no compatible pin placement; six arrangements tried:
either stack order, the free column before or after the devices, either poly-contact track). With two free columns after the devices the output
gets a pad of its own on track 2.16, three tracks from the B pad on the same gap track.
