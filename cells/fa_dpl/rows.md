# sa13_fa_dpl: device rows tried with layout/gen.rb

Each pair is the N row and the P row for `cells/cells.json` ("bars": "short"); the router ended with grid points still shared.

```
sa13_fa_dpl 32 
 - || - || AN |A| VSS |B| BN || - || BN |A| X |AN| B |A| XN |AN| BN || - || - || - || - || - || - || - || CIN |CI| VSS || - || XN |CI| S |CIN| X || - || CI |X| CO |XN| A || - 
 - || - || AN |A| VDD |B| BN || - || - || - || - || - || - || - || A |B| X |BN| AN |B| XN |BN| A || - || CIN |CI| VDD || - || X |CI| S |CIN| XN || - || A |X| CO |XN| CI || -
```

```
sa13_fa_dpl 38 
 - || - || AN |A| VSS || - || VSS |B| BN || - || BN |A| X |AN| B || - || B |A| XN |AN| BN || - || - || - || - || - || - || - || - || - || CIN |CI| VSS || - || XN |CI| S |CIN| X || - || CI |X| CO |XN| A || - 
 - || - || AN |A| VDD || - || VDD |B| BN || - || - || - || - || - || - || - || - || - || A |B| X |BN| AN || - || AN |B| XN |BN| A || - || CIN |CI| VDD || - || X |CI| S |CIN| XN || - || A |X| CO |XN| CI || -
```

2026-12-16 (third session): the 38-site rows with 30 restarts x 120 rounds did not route in 40 min
(timeout). The same rows with a second free column at every group break (54 sites) did not route in
40 min either; the best round still shared 15 grid points. Pin access is no longer a factor: the
pins now take Metal2 landings, and the other adders route in seconds. The one-row gates are the
limit (each needs its own poly pad on a gap track).

2026-12-16 (fourth session, ~40 min, 2 processes): three more arrangements, none routed
(GEN_RESTARTS=4, GEN_PIN_TRIES=1 or 2, default 60 rounds; "shared" = grid points still
shared at the end of each restart, best of the restarts).

Interleaved XOR/XNOR + sum as one unbroken diffusion chain (11 columns; an N-only gate sits where
the P diffusion continues on one net, and the other way round, so the one-row pads of the N row all
take the lower gap track and those of the P row the upper one without touching):

```
sa13_fa_dpl 26 (v2, 24 columns): best 32 shared
 - || AN |A| VSS |B| BN || - || CI |X| CO |XN| A || - || VSS |CI| CIN || - || X |CIN| S |CI| XN |AN| BN || BN |A| X || X |AN| B || B |A| XN || XN || -
 - || AN |A| VDD |B| BN || - || A |X| CO |XN| CI || - || VDD |CI| CIN || - || XN |CIN| S |CI| X || X |BN| AN || AN |B| XN || XN |BN| A || A |B| X || -
```
Same with two free columns between groups: 29 sites (27 columns) best 32; three free columns:
34 sites (31 columns) best 25.

Interleaved XOR/XNOR only (sum and carry separate), 28 sites (26 columns): best 20.
```
 - || AN |A| VSS |B| BN || - || BN |A| X || X |AN| B || B |A| XN || XN |AN| BN || - || - || CIN |CI| VSS || - || XN |CI| S |CIN| X || - || CI |X| CO |XN| A || -
 - || AN |A| VDD |B| BN || - || - || A |B| X || X |BN| AN || AN |B| XN || XN |BN| A || - || CIN |CI| VDD || - || X |CI| S |CIN| XN || - || A |X| CO |XN| CI || -
```
The same with two or three free columns between groups, 33 sites (30 columns): best 18
(the best of this session; the third session's best was 15 at 54 sites).

Findings: interleaving removes the pad collisions on the gap tracks, but the shared points move
to Metal2 and the inner Metal1 tracks (1, 4) over the XOR columns: every diffusion column there
is a different one of A, AN, B, BN, X, XN, each going to several far terminals, and with short bars
a row terminal leaves its column only by Via1 at track 0/5 or along the thin track. Packing the
XOR denser (v2) made it worse; spreading the groups helps only a little. What is not tried:
split gates (an N and a P one-row gate in one gate column) do not fit (two poly contact pads on
the gap tracks 0.42 apart leave 0.12 of poly spacing, Gat.b 0.18); a router that grows the
cell by inserting columns where the shared points sit (GEN_SEARCH inserts at group breaks only,
about 30 s a trial here); a third horizontal Metal2 level is not available (Metal2 is the
internal limit, "metal2": "internal").

Slower negotiation on the 33-site interleaved rows (no code change; GEN_PRES/GEN_ROUNDS/GEN_SEED,
GEN_PIN_TRIES=1): PRES 1.05 x 250 rounds best 15; PRES 1.02 x 500 rounds (seed 3) and 1.03 x 400
(seed 11) best 14, about 1 min a restart. The 28-site interleaved rows with PRES 1.05 x 250: best 19.
The shared count stops near 14 whatever the negotiation speed: the rows, not the router's schedule,
are the limit.

2026-12-16 (fifth session, ~40 min, 2 processes): routed, 41 sites (the rows now in
`cells/cells.json`). New opt-in generator params (see README.md): `far_pads` (a one-row gate's
poly contact on the empty other row's outer track, so the XOR halves stop using the gap
tracks), `merge_diff`, `inner_vias`, `outer_m1`, `via_pairs: spacing`. Split gates (idea a)
were not drawn: with Wn 0.74 / Wp 1.12 the two poly pads fit one gate column only if offset
0.40 in x, which then leaves 0.095 to the neighbouring gate's poly (Gat.b 0.18); they would fit
at the same x with Wn 0.71 (contact at 1.23, pads 0.18 apart), i.e. only by changing the CDL sizes.

Shared grid points at the end (best of the restarts; GEN_PIN_TRIES 1-2, GEN_RESTARTS 2-3).
Group names: CAR carry mux, INVC/INVA/INVB inverters, SUM sum mux, NX the XOR/XNOR nMOS with
the P row empty (NXs: a stretched XN column in front), PX the XOR/XNOR pMOS with the N row empty,
C a free column; "stretched" = every XOR gate beside a same-net diffusion column ("BN || BN").
```
INVC SUM NX(5 cols, not stretched) C INVBA PX CAR, 27 sites: far_pads 16, without 19
same with a free column at each break, 31 sites: 14
INVC SUM NX(stretched) C INVBA PX(stretched) C CAR, 34 sites: 12; PRES 1.05 x 250: 7
  + inner_vias: 9; without pins ("pins": []): 5 (the pins are not the limit)
  more free columns, 37 and 39 sites: 10, 7
order variants with all options (C,INVC,SUM,C,INVA,NX,PX,INVB,C,CAR,C and four more), 35-39 sites: 7-14
  + via_pairs spacing: 7-14
CAR,C,INVC,SUM,NX,C,INVBA,C,PX (35 sites), PRES 1.03 x 400: 4
CAR,C,C,INVC,C,SUM,NX,C,C,INVBA,C,PX (38 sites), PRES 1.03 x 400: 2
CAR,C,C,INVC,C,SUM,NXs,C,C,INVBA,C,C,PX (40 sites): 1 (also with 1200 rounds: the same point)
CAR,C,C,INVC,C,SUM,NXs,C,C,C,INVBA,C,C,PX (41 sites), PRES 1.03 x 400: routed (first restart)
carry between the XOR halves: 18; INVB and INVA apart: 2; INVA|INVB swapped: 3
```
The hot spots were always the inverter pair (A, AN, B, BN, X, XN all cross it) and the sum
mux's right end (A from the carry mux on Metal2 track 5 against the sum's X).
