# Half adder (sa13_ha)

Circuit (12 devices, CDL in `cdl/sa13rings.cdl`): S = A^B as in
sa13_xor2_gdi (inverter B -> BN, GDI-style XNOR with gate A, restoring
inverter), CO = A&B as a NAND2 (CON) and an inverter.

Layout: `layout/gen.rb` from the rows in `cells/cells.json`, 15 sites
(7.20 x 3.36 um): NAND2 + inverter on the left, a free column, the XOR part,
free columns at both ends. Pins are gap-track pads under a free block
Metal2 track (see cells/gdi/README.md, `tests/test_pin_access.py`).
Checked: kit DRC between taps and in the array, kit LVS, template deck, pin
access. The slow-corner release bench has not judged it yet; its S path is
the GDI XNOR that fails the slow corner in sa13_xor2_gdi, so expect it to be
withheld from LEF/Liberty/blocks until that circuit is changed.

Sizing (2026-12-16): `python -m sa13.sizing sa13_ha`, 24 sizes: all pass at typ, none at slow
(the S path of the GDI XNOR, 4 failing samples at every size):
[reports/sizing_sa13_ha.md](../../reports/sizing_sa13_ha.md). The bench withholds it (reports/adders.md).
