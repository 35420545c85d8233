# Static mirror full adder (sa13_fa_mirror_x1, sa13_fa_mirror_x2)

Circuit (CDL in `cdl/sa13rings.cdl`): the 28-transistor mirror adder.
Carry gate CON = !(A.B + CI.(A+B)) (10 devices), sum gate
SN = !(A.B.CI + CON.(A+B+CI)) (14 devices); the pull-up network is the
mirror image of the pull-down (same series/parallel structure), so every
stack is at most three high. Output inverters give S = !SN and CO = !CON.
X2 keeps the core and doubles the output inverters (two fingers each, 32
gate fingers).

Layout: `layout/gen.rb` from the device rows in `cells/cells.json`
(`"bars": "short"`: contact bars only on the outer track of each row, so the
two inner tracks carry horizontal Metal1; internal Metal2 for the rest).
Rows are Euler paths of the carry gate, the three-high sum stack and the
parallel sum group, separated by free columns that give the gate nets
vertical Metal1 passages. X1 25 sites (12.00 x 3.36 um = 40.3 um2), X2 27 sites.

Sizing: target the least power-delay product in the adder test bed (four inv_x1 loads an
output) with correct levels at typ and slow, inside the layout bound of the device rows
(Wn <= 0.74, Wp <= 1.12). Sweep (`python -m sa13.sizing sa13_fa_mirror_x1`, schematic level,
24 sizes: core Wn 0.42-0.74, core Wp 0.74-1.12, output inverter 1 or 2 fingers):
[reports/sizing_sa13_fa_mirror_x1.md](../../reports/sizing_sa13_fa_mirror_x1.md). Result: PDP is
flat across the core sizes (3.50-3.79 fJ with one output finger); the least is core (0.50, 0.74)
at 3.50 fJ and 283 ps, the committed (0.74, 1.12) is 3.6 % above it and the fastest (262 ps).
The layout keeps the committed size (fastest, PDP within 4 %). The extracted cell is 341 ps and
5.47 fJ: its wiring, which the schematic lacks, weighs more than the size choice; a smaller
layout was not drawn and extracted, so the 3.6 % is not confirmed after extraction. Two output
fingers (X2) cost 13-45 % PDP and are slower into this load (a heavier SN/CON node); X2 is for
larger loads.

Measured after extraction in the adder test bed: see `reports/adders.md`.
