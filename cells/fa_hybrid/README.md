# Hybrid full adder of the reference paper (sa13_fa_hybrid)

Circuit (reference 000, Figs. 2-5, CDL in `cdl/sa13rings.cdl`, 26 devices):
- SUM: GDI-style XOR and XNOR of A and B (common gate A, sources B / BN),
  a DPL multiplexer selected by X / XN that passes CI or CIN (each data input
  through an nMOS and a pMOS with different gates), and one restoring
  inverter: SN = X ? CI : CIN, S = !SN = X ^ CI. The XOR and XNOR positions
  are exchanged against the plain mux so that the inverted mux output is the
  true sum.
- CARRY: the pMOS/nMOS networks with the two Cin transistors merged into one
  (eqs. 6-7): CON = !(A.B + CI.(A+B)), then an inverter for CO.
- Two inverters make BN and CIN (the paper's test bed gives no complements).
Bodies on the rails: the GDI X/XN lose a threshold and drive the mux gates.

Layout: `layout/gen.rb`, short bars, a free column between every group
(36 sites, 17.28 x 3.36 um = 58.1 um2); tighter arrangements (25 and 30 sites)
did not route.

Sizing: the layout has Wn 0.74 / Wp 1.12 everywhere. Target: least PDP in the adder test bed
with correct levels at typ and slow. Sweep (`python -m sa13.sizing sa13_fa_hybrid`, schematic
level, 24 sizes): [reports/sizing_sa13_fa_hybrid.md](../../reports/sizing_sa13_fa_hybrid.md).
Result: unlike the mirror adder the hybrid is sensitive to the N/P ratio of its pass and GDI
devices (PDP 6.08-8.67 fJ with one output finger, delay not monotonic in width); the least PDP is
core (0.50, 0.74) at 6.08 fJ, 11 % below the committed size (6.76 fJ), at 431 against 413 ps.
All 24 sizes pass at slow.

Applied and measured after extraction (2026-12-16, fifth session): the cell drawn at core
(0.50, 0.74) with the output inverters kept at (0.74, 1.12) (`wn_gate`/`wp_gate` on gates 2 and
27) routed, passed the kit DRC, LVS and template deck, and gave on the extracted test bed:
tpd 616.4 ps (committed 551.9), P fa 18.15 uW (20.39), PDP 11.19 fJ (11.25), VDDmin typ 1.04 V
(1.00), slow 1.06 V (1.02), slow tpd 1137 ps (974). The schematic's 11 % PDP gain shrinks to
0.5 % once wired: the wiring capacitance, unchanged, dominates the smaller devices' nodes, so
the delay grows about as much as the power falls, and the slow-corner margin drops from 60 to
20 mV below 1.08 V. **The committed size (0.74, 1.12) stays**: same PDP, 12 % faster, more
margin. The sweep ranks sizes at schematic level only; for this cell its optimum does not
survive extraction.
Result and release verdict of the committed size in `reports/adders.md`.

Status (2026-12-16, third session): back in `cells/cells.json`. It had been taken out because
OpenROAD found no access point for its A pin (DRT-0073). The signal pins of generated cells now
carry a Metal2 landing (top README, "Pins of generated cells"). It routes in the block, and the
bench and release verdict are in `reports/adders.md`. Rows used:
N `- || - || CO |CON| VSS || - || VSS |A| n2 |B| CON || - || CON |CI| n1 |A| VSS |B| n1 || - || BN |B| VSS || - || X |A| BN || - || B |A| XN || - || CI |X| SN |XN| CIN || - || VSS |SN| S || - || CIN |CI| VSS || -`
(P row: VSS->VDD, n->p, GDI/mux sources as in the CDL).
