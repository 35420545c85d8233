# sa13_fa_dpl: device rows tried with layout/gen.rb (none routed)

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
