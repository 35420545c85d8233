# GDI-style XOR2 / XNOR2 (sa13_xor2_gdi, sa13_xnor2_gdi)

Circuit (6 devices, hand CDL in `cdl/sa13rings.cdl`, section `---- full adders ----`):
an inverter makes !B; a GDI cell (common gate A, pMOS source and nMOS source
driven by B / !B) makes the complement of the wanted function; a restoring
inverter drives Y. XOR2: GDI XNOR (pMOS source !B, nMOS source B) + inverter.
XNOR2: GDI XOR (pMOS source B, nMOS source !B) + inverter.

**GDI-style, not true GDI**: the template is tapless with bodies on the rails
(nMOS body VSS, pMOS body VDD through the tap cells), so the GDI devices do not
have their bodies on their sources; their outputs lose a threshold (pMOS passing
0, nMOS passing 1), which the output inverter restores.

Layout: drawn by `layout/gen.rb` from the rows in `cells/cells.json`, internal
Metal2 (`"metal2": "internal"`). 6 sites (2.88 x 3.36 um = 9.68 um2).

Sizing: every device at the two-gap-track maxima of the template, Wn 0.74 /
Wp 1.12 um (the kit inv_1 widths). **No sizing sweep has been run yet.** The
schematic truth table at tt 1.2 V, 5 fF load (tests/test_adders.py) gives
outputs within 0.7 % of the rails on all four vectors (xor2: Y = 0 V, 1.192 V,
1.200 V, 6.8 mV).
