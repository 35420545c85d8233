# DPL full adder (sa13_fa_dpl)

Circuit (CDL in `cdl/sa13rings.cdl`, 22 devices): inverters make AN, BN
and CIN; every pass branch is an nMOS and a pMOS with different gates and
different data, so each output is driven by one nMOS and one pMOS at once
(full swing):
X = A^B (nMOS: A passes BN, AN passes B; pMOS: B passes A, BN passes AN),
XN likewise, S = CI ? XN : X, CO = X ? CI : A. Outputs are not buffered.

Layout (2026-12-16, fifth session): `layout/gen.rb`, 41 sites (19.68 x 3.36 um = 66.1 um2),
short bars, Wn 0.74 / Wp 1.12 everywhere (the CDL sizes). The rows, left to right: carry mux,
CI inverter, sum mux, the XOR/XNOR nMOS (A/AN gates) with the P row empty above them, the
B and A inverters, the XOR/XNOR pMOS (B/BN gates) with the N row empty below them, free
columns between the groups (`cells/cells.json` holds the rows; `rows.md` the history).
What made it route, all opt-in params of the generator (the other generated cells do not set
them and come out XOR-identical):
- `far_pads`: a one-row gate whose other row has no diffusion on either side takes its poly
  contact on that row's outer track (N-only gate on track 5, P-only on track 0); the poly runs
  across the gap and the empty row, so the gap tracks stay free for routing. The XOR halves
  have each gate column next to a stretched diffusion column ("BN || BN"), so all eight pads
  take the far track.
- `merge_diff`: neighbouring columns of one net joined by diffusion without a gate are one
  router terminal.
- `inner_vias`: a thin inner track (1 or 4) may take a Via1 in a column where that row has no
  diffusion (0.21 Metal1 patch around it).
- `outer_m1`: horizontal Metal1 on track 0 or 5 between columns where that row has no diffusion.
- `via_pairs: spacing`: the Magic via-merge claim only between tracks whose vias would be
  0.22 or closer (0/1, 4/5); vias on tracks 1/2, 2/3, 3/4 are 0.225-0.23 apart.
- router schedule `rounds` 400, `pres` 1.03 (the first restart of the first pin choice routes).

Checks run on this layout (2026-12-16): kit DRC between taps 0, kit LVS match against the
CDL, template deck 0, abutment array DRC 0 (521 cells a row, 4 rows), tests/test_pin_access.py
and tests/test_adders.py (all 50 pass; Magic extraction matches the CDL). Adder bench
(`python -m sa13.adderbench run -j1 sa13_fa_dpl`, extracted netlist, 166 s): typ (mos_tt 1.2 V
25 C) pass, tpd 415.8 ps, adder power 21.07 uW, PDP 8.76 fJ, VDDmin 0.54 V; slow (mos_ss 1.08 V
125 C) pass, tpd 653.5 ps, PDP 11.0 fJ, VDDmin 0.54 V; release verdict: released (114 samples of
56 transitions inside 10 %/90 %). The cell is in lef/ and in
every lib/ corner since (its current figures: reports/adders.md).
