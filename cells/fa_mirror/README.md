# Static mirror full adder (sa13_fa_mirror_x1, sa13_fa_mirror_x2)

Circuit (hand CDL in `cdl/sa13rings.cdl`): the 28-transistor mirror adder.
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

Sizing: every device at the two-track maxima of the template (Wn 0.74,
Wp 1.12), the sizes of the kit inv_1. No sweep yet: with the short bars the
nMOS have one contact each (more source/drain resistance than the row cells).
Measured after extraction in the adder test bed: see `reports/adders.md`.
