# GDI-style XOR2 / XNOR2 (sa13_xor2_gdi, sa13_xnor2_gdi)

Circuit (6 devices, CDL in `cdl/sa13rings.cdl`, section `---- full adders ----`):
an inverter makes !B; a GDI cell (common gate A, pMOS source and nMOS source
driven by B / !B) makes the complement of the wanted function; a restoring
inverter drives Y. XOR2: GDI XNOR (pMOS source !B, nMOS source B) + inverter.
XNOR2: GDI XOR (pMOS source B, nMOS source !B) + inverter.

**GDI-style, not true GDI**: the template is tapless with bodies on the rails
(nMOS body VSS, pMOS body VDD through the tap cells), so the GDI devices do not
have their bodies on their sources; their outputs lose a threshold (pMOS passing
0, nMOS passing 1), which the output inverter restores.

Layout: drawn by `layout/gen.rb` from the rows in `cells/cells.json`, internal
Metal2 (`"metal2": "internal"`). 9 sites (4.32 x 3.36 um = 14.52 um2): a free
column at each end and a diffusion break between the GDI pair and the
inverters, so that the internal router still finds a wiring once the pin
windows below are kept free (at 6 and 7 sites it did not). The pin-pad walk routes at its second
(XOR2) and fourth (XNOR2) combination; `pin_skip` 1 and 3 in the params start there (the same
geometry: the stored layout digests).

Pin access (block router): every signal pin is a Metal1 pad on a gap track
(a gate net's poly-contact pad, or a pad of its own for a drain net such as Y)
crossed by a block Metal2 track (x = 0.24 + 0.48 k) where a Via1_XX fits on the
pad; the generator keeps its own Metal2 out of M2.b + the via's Metal2 around
that point (x +-0.355, y +-0.31), pins on different block tracks, and pins on
the same gap track at least two tracks apart. `tests/test_pin_access.py`
checks the drawn GDS (and fails on damaged copies).

Sizing: every device at the two-gap-track maxima of the template, Wn 0.74 /
Wp 1.12 um (the kit inv_1 widths). Sweep (`python -m sa13.sizing sa13_xor2_gdi`, same for
xnor2; 24 sizes, core Wn 0.42-0.74, Wp 0.74-1.12, output x1/x2, schematic on the adder test bed):
every size passes at typ and **none at slow** (4 failing samples for xor2, 2 for xnor2 at every
size): [reports/sizing_sa13_xor2_gdi.md](../../reports/sizing_sa13_xor2_gdi.md),
[reports/sizing_sa13_xnor2_gdi.md](../../reports/sizing_sa13_xnor2_gdi.md). The lost threshold of
the rail-biased GDI pair is not a sizing matter, so the committed size stays and the release gate
withholds both cells. The
schematic truth table at tt 1.2 V, 5 fF load (tests/test_adders.py) gives
outputs within 0.7 % of the rails on all four vectors (xor2: Y = 0 V, 1.192 V,
1.200 V, 6.8 mV).
