# 8-transistor XOR/mux adder with restoring inverters (sa13_fa_8t)

Circuit (reference 001, hand CDL in `cdl/sa13rings.cdl`, 16 devices): the
8-transistor core is a B inverter, a GDI-style XNOR (gate A) giving XN, a
GDI sum mux (gate CI) and a GDI carry mux (gate X). Restoring inverters make
X from XN, S from SN and CO from the carry node through two inverters, so the
cell drives a real load. Bodies stay on the rails (tapless template), so the
GDI nodes lose a threshold.

Layout: `layout/gen.rb` rows in `cells/cells.json`, short contact bars, a
free column between the groups (24 sites, 11.52 x 3.36 um = 38.7 um2). The
first version without free columns (19 sites) did not route.

Sizing: every device Wn 0.74 / Wp 1.12 (no sweep). Result in
`reports/adders.md`: the release gate decides from the extracted netlist.
