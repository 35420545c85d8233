# 8-transistor XOR/mux adder (sa13_fa_8t) and its full-swing variant (sa13_fa_8t_tg)

Two cells of family `fa_8t`:
- `sa13_fa_8t`: the topology as the issue and reference 001 give it, the 8-transistor core with
  restoring inverters (16 devices, 24 sites). Kept as drawn so that the test bed measures it: its
  extracted netlist fails the levels at typ and slow, so the release gate withholds it and
  `reports/adders.md` records the failing vectors.
- `sa13_fa_8t_tg`: the same core and inverters with a transmission gate completing each GDI
  stage (22 devices, 38 sites); passes at typ and slow and is released.

## sa13_fa_8t (16 devices)

Circuit (reference 001, CDL in `cdl/sa13rings.cdl`, 16 devices): the
8-transistor core is a B inverter, a GDI-style XNOR (gate A) giving XN, a
GDI sum mux (gate CI) and a GDI carry mux (gate X). Restoring inverters make
X from XN, S from SN and CO from the carry node through two inverters, so the
cell drives a real load. Bodies stay on the rails (tapless template), so the
GDI nodes lose a threshold.

Layout: `layout/gen.rb` rows in `cells/cells.json`, short contact bars, a
free column between the groups (24 sites, 11.52 x 3.36 um = 38.7 um2). The
first version without free columns (19 sites) did not route. The pin-pad walk routes at its 12th
combination (`GEN_DEBUG=1`); `pin_skip: 11` in the params starts there (the same geometry, checked
against the stored layout digest; 10 CPU s instead of 242 on one core, 2026-12-17).

Sizing: every device Wn 0.74 / Wp 1.12. Sweep (`python -m sa13.sizing sa13_fa_8t`, 24 sizes,
schematic): [reports/sizing_sa13_fa_8t.md](../../reports/sizing_sa13_fa_8t.md).

## sa13_fa_8t_tg (22 devices)

Circuit (CDL in `cdl/sa13rings.cdl`):
- the 8-transistor core of the reference: a B inverter, a GDI-style XNOR (gate A,
  nMOS source B, pMOS source BN) giving XN, a GDI sum mux (gate CI, nMOS source X,
  pMOS source XN) giving SN and a GDI carry mux (gate X, nMOS source CI, pMOS
  source A) giving C1;
- restoring inverters: X from XN, S from SN, CO from C1 through C1N (8 devices);
- full swing (6 devices): each GDI stage gets a transmission gate beside it.
  The XNOR is an inverter of A powered by BN (pMOS) / B (nMOS), full swing when
  B = 0; for B = 1 a gate on B/BN passes A (MN8/MP8). The sum mux is an inverter
  of CI powered by XN / X; a gate on X/XN passes CI (MN9/MP9). The carry mux gets
  the complement pair on XN (MN10 passes A, MP10 passes CI), so it is a
  transmission-gate mux. The gates need no new inverter: BN, X and XN exist.

Why: with the bodies on the rails (tapless template) every GDI node lost a
threshold in both directions. Schematic, adder bench (two sa13_inv_x1 drivers,
four sa13_inv_x1 loads, 56 transitions), 16-device version (sa13_fa_8t): typ 2 failing samples,
slow (mos_ss 1.08 V 125 C) 18. Node levels at the end of 2 ns vectors, slow:
a 1 through an nMOS 0.59-0.64 V, a 0 through a pMOS 0.42-0.47 V; the inverters
fed by them sit in their transition region (C1 0.585 V -> C1N 0.40 V -> CO 0.27 V;
SN passes the already degraded XN: S 0.41-0.54 V for a 1; the extracted
bench saw 0.39 V).

Tried first (schematic, same bench, typ / slow, failing samples of 114):
- XN re-inverted (XR = !X) so that the sum mux passes no degraded level (18 devices):
  typ pass, slow 14 fail; with a second inverter on the sum (20 devices) slow 6 fail;
  restorer pMOS 0.50 slow 5 fail. tpd 1.2-1.9 ns: a node driven through its weak
  device crawls towards the inverter threshold.
- full keepers (cross-coupled, 0.30/0.30 and 0.42/0.42) on XN, SN, C1: 56 / 43 and
  56 / 56 fail: a keeper of any drawable size (L fixed at 0.13 by the column pitch)
  holds the node against the weak direction of the pass device.
- conditional keepers (feedback inverter enabled by the complement select, 4 devices
  per node, 0.30/0.30, 0.50/0.74): typ pass, slow 7-10 fail (the level is restored,
  the crossing of the inverter threshold stays slow); at 0.74/1.12 typ 24 / slow 26 fail.
- transmission-gate muxes with AN and CIN inverters (26 devices): pass at typ and
  slow (313 / 495 ps), but the layout did not route at 32, 34 and 38 sites (runs stopped after
  12, 4 and 2 minutes, 4-10 shared grid points per attempt). The 22-device version above
  needs neither AN nor CIN.

Sizing (schematic, bench at the nominal point, core = the 16 devices of the 8T adder
with its inverters, gates = the 6 added devices; all pass at typ and slow):

| core Wn/Wp | gates Wn/Wp | typ tpd | typ PDP | slow tpd | slow PDP |
|---|---|---|---|---|---|
| 0.74/1.12 | 0.74/1.12 | 313 ps | 5.64 fJ | 495 ps | 6.96 fJ |
| 0.74/1.12 | 0.50/0.74 | 308 ps | 5.32 fJ | 489 ps | 6.58 fJ |
| 0.50/0.74 | 0.50/0.74 | 333 ps | 4.91 fJ | 524 ps | 6.01 fJ |
| 0.50/0.74 | 0.74/1.12 | 376 ps | 5.84 fJ | 593 ps | 7.16 fJ |

All 0.50/0.74 saves 13 % PDP at 6 % more delay in the schematic, but not after
extraction: drawn (same route) and benched it gave tpd 510 / 805 ps, P_fa 19.8 / 15.5 uW,
PDP 10.08 / 12.51 fJ, VDDmin 0.54 V (typ / slow) against 429 / 673 ps, 22.6 / 17.8 uW,
9.71 / 11.96 fJ, 0.52 V at 0.74/1.12 (the wiring of the 38-site cell dominates). The
layout keeps 0.74/1.12 everywhere (first row).

Layout: `layout/gen.rb` rows in `cells/cells.json`, short contact bars, two free
columns between the groups (38 sites, 18.24 x 3.36 um = 61.3 um2). Group order
chosen for the least nets across any column gap (4): BN inverter (mirrored), XNOR
with its gate (B on the nMOS only, BN on the pMOS only, two single-row poly lines),
C1N/CO buffer, carry mux (mirrored), X inverter, sum mux with its gate, S inverter.
The order of the 16-device cell (5 nets across) did not route at 32 sites.

Extracted (Magic RC, `python -m sa13.adderbench run -j1 sa13_fa_8t_tg`): passes at typ
and slow, tpd 429 ps typ / 673 ps slow, PDP 9.71 / 11.96 fJ, VDDmin 0.52 V at both, 16-bit ripple
208 / 334 ps a stage; released (`build/release/sa13_fa_8t_tg.json`); table in `reports/adders.md`.
