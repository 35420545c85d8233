# sa13_fa_srcpl: device rows tried with layout/gen.rb (routed in the third round)


```
sa13_fa_srcpl 39 
 - || - || AN |A| VSS |B| BN || CIN |CI| VSS || BN |A| X |AN| B |A| XN |AN| BN || - || - || - || XN |CI| SP |CIN| X |CI| SPN |CIN| XN || - || - || - || CI |X| CP |XN| A || CIN |X| CPN |XN| AN || - || - || - || S |SPN| VSS |CPN| CO || - 
 - || - || AN |A| VDD |B| BN || CIN |CI| VDD || - || - || - || - || - || XN |X| VDD |XN| X || - || - || - || - || - || SPN |SP| VDD |SPN| SP || - || - || - || - || - || - || CPN |CP| VDD |CPN| CP || S |SPN| VDD |CPN| CO || -
```

```
sa13_fa_srcpl 49 
 - || - || AN |A| VSS |B| BN || - || CIN |CI| VSS || - || BN |A| X |AN| B |A| XN |AN| BN || - || - || - || - || - || XN |CI| SP |CIN| X |CI| SPN |CIN| XN || - || - || - || - || - || CI |X| CP |XN| A || - || CIN |X| CPN |XN| AN || - || - || - || - || - || S |SPN| VSS |CPN| CO || - 
 - || - || AN |A| VDD |B| BN || - || CIN |CI| VDD || - || - || - || - || - || - || - || XN |X| VDD |XN| X || - || - || - || - || - || - || - || SPN |SP| VDD |SPN| SP || - || - || - || - || - || - || - || - || - || CPN |CP| VDD |CPN| CP || - || S |SPN| VDD |CPN| CO || -
```

## Second round (branch srcpl): still not routed; best 3 shared grid points at 50 sites

Counts are the router's result ("N shared grid points", the smallest over the
attempts made). Quick runs: one or a few pin-pad combinations
(GEN_PIN_TRIES) and 1-4 restarts, not the default 400 x 8, so a full run may do
better; at 300 rounds one attempt takes about 40-80 s. Rows ("n" first, then "p"):

- Gates of the cross-coupled pMOS pairs sit at positions where the N row has no
  gate ("X || X" splits inside a pass chain), so one pad is on each gap track
  and the N-only pads do not fight the P-only ones. Same 14 nets; channel
  density (nets crossing a column) drops from 9 to 7 against the 39-site rows.
- Default router (pres growth 1.6/round, 60 rounds): 46 (33 sites, no free
  columns), 37 (B, 34 sites), 25 (free column at every diffusion break, 39
  sites), 17-18 (two free columns, 41-44 sites).
- Slower congestion growth helps: GEN_PRES=1.03, GEN_ROUNDS=300 took the 44-site
  rows from 16 to 11; GEN_PRES=1.0 (history only) 30; full contact bars (no
  "bars": "short") 28 against 12.
- J (46 sites) 7; L (J with the SP pair's pMOS drains above the N columns of the
  same net, 47 sites) 7; K (same idea also for the CP pair, MP3/MP4 shared
  with the CG chain's free slot, 39 sites) 16, 12 with doubled free columns.
- M (L plus a third free column around the carry chain, 47 columns, 50 sites):
  6 with one pin combination, 4 with 3, **3 with 8** (GEN_PIN_TRIES=8,
  GEN_RESTARTS=1, GEN_PRES=1.03, GEN_ROUNDS=300). What was left over is spread
  (X/BN at the X/XN chain, A/CP and AN/CI at the carry chain, CIN/CI at the
  sum chain), not one blocked spot.
- Where the conflicts gather: a column whose N and P diffusion carry the same
  net between two gated positions (both gap spots taken by pads) can only be
  joined by a vertical Metal2 run, which then cuts every Metal2 track there.

```
sa13_fa_srcpl M (47 columns, 50 sites), best 3 shared
- || AN |A| VSS |B| BN |A| X |AN| B || - || - || B |A| XN |AN| BN || - || - || CO |CPN| VSS || - || - || - || CI |X| CP |XN| A || - || - || - || AN |XN| CPN |X| CIN || - || - || - || VSS |CI| CIN || - || - || X |CIN| SP || SP |CI| XN || XN |CIN| SPN || SPN |CI| X || - || - || S |SPN| VSS || -
- || AN |A| VDD |B| BN || - || - || - || - || - || - || - || - || - || CO |CPN| VDD || - || - || - || XN |X| VDD |XN| X || CPN |CP| VDD || VDD |CPN| CP || - || - || - || - || - || VDD |CI| CIN || - || - || - || SP |SPN| VDD || VDD || VDD || VDD |SP| SPN || - || - || - || S |SPN| VDD || -
```

```
sa13_fa_srcpl J (43 columns, 46 sites), 7 shared
- || AN |A| VSS |B| BN |A| X |AN| B || - || - || B |A| XN |AN| BN || - || - || CO |CPN| VSS || - || - || CI |X| CP |XN| A || - || - || AN |XN| CPN |X| CIN || - || - || VSS |CI| CIN || - || - || XN |CI| SP || SP |CIN| X || X |CI| SPN |CIN| XN || - || - || S |SPN| VSS || -
- || AN |A| VDD |B| BN || - || - || - || - || - || - || - || - || - || CO |CPN| VDD || - || - || XN |X| VDD |XN| X || CPN |CP| VDD |CPN| CP || - || - || - || - || VDD |CI| CIN || - || - || - || SPN |SP| VDD || VDD |SPN| SP || - || - || - || - || S |SPN| VDD || -
```

```
sa13_fa_srcpl K (36 columns, 39 sites), 16 shared (12 with a second free column at each break)
- || AN |A| VSS |B| BN |A| X |AN| B || - || B |A| XN |AN| BN || - || A |XN| CP || CP |X| CI || CIN |X| CPN || CPN |XN| AN || - || CO |CPN| VSS |CI| CIN || - || X |CIN| SP || SP |CI| XN || XN |CIN| SPN || SPN |CI| X || - || S |SPN| VSS || -
- || AN |A| VDD |B| BN || - || - || - || - || - || - || - || - || CP |CPN| VDD || X |XN| VDD || VDD |CP| CPN || - || - || CO |CPN| VDD |CI| CIN || - || - || SP |SPN| VDD || XN |X| VDD || VDD |SP| SPN || - || - || S |SPN| VDD || -
```

Since commit ad0776a gen.rb also takes "rounds", "pres", "restarts", "seed"
and "pin_tries" from a cell's params (environment first), so a setting that
routes can be recorded in cells/cells.json.

Further runs on M, none better than 3: GEN_PIN_TRIES=6 with pres 1.02 / 400 rounds: 6;
pin tries 4, 2 restarts (seed 5): 4; pin tries 8 with pres 1.04: 5; pin tries 6 with
pres 1.03 / 400 rounds: 4. Next step worth trying: a full default pin walk on M (400
pin combinations, about 40-80 s each, so hours), or a different router (this one ends
each attempt at a few shared points that move around).

2026-12-16, fourth session: M again with GEN_PIN_TRIES=8, GEN_RESTARTS=2, GEN_PRES=1.03,
GEN_ROUNDS=300 and seeds 21, 31, 41, 51 (four runs, about 10 min each): every run ended at the
same 3 shared points, `[:m2, 10, 0]:X/BN [:m2, 18, 0]:A/CI [:m2, 19, 2]:X/AN` (Metal2 on the
lowest track at columns 10 and 18-19). The seed does not move them, so more restarts of this
router on M will not help; the Metal2 at the bottom of the X/XN and carry chains needs room
(a free column at 10 and at 18/19, or the pin walk that frees the lowest track there).
Then M with one more free column before column 18 (V1, 52 sites) and also before column 11
(V2, 53 sites), same settings: both ended at 4 shared points, now spread over the X/XN and sum
chains (columns 20-39). Freeing one spot moves the congestion; the X net (eight terminals across
the cell) is in almost every conflict, so the next try should give X a dedicated Metal2 track
or split the X/XN pass chain nearer the sum chain.

## Third round (branch wip-srcpl, 2026-12-16): routed at 60 sites

Observation: in an unbroken pass chain every inner column lies between two gates whose poly
contacts alternate lower/upper (neighbouring gates of different nets must differ), so both gap
spots of that column are taken and its N terminal can only leave on Metal2 track 0 or on the thin
Metal1 track 1; with every chain column doing that, tracks 0-1 are full over the chains (the
shared points of M were all there). Change: split each pass chain into two-device pieces sharing
the output column pair ("BN |A| X || X |AN| B": a column is next to one gate only) and force those
isolated N-only gates' contacts onto the upper gap track (`"tracks"` param), so each N terminal
climbs in Metal1 to the free lower gap spot. Result counts are the router's "shared grid points"
per pin combination (GEN_PRES=1.03, GEN_ROUNDS=300, GEN_RESTARTS=1 unless noted):

- Regrouped rows without the split (order by consumers, 38 columns): 10-12; same with 3 free
  columns (50 columns): 7-9. M with one more free column at every free run (62 columns): 8.
- Split chains, contacts left to the generator (s1n, 48 columns): 4-6.
- Split chains + upper contacts (s1, order inverters A/B | X net | CP pair + X restorers | CPN pair |
  CP restorers + CO | CI inverter | sum | SP restorers + S, 48 columns): 1, 1, 2, 4...; with 4
  restarts or pres 1.02/450 rounds: best 1 (left over: X/B at the X net, AN/CP or AN/CI near the
  carry pairs).
- CP pair mirrored so A faces the X net and CI the CI inverter, CP restorers + CO between the two
  carry pairs (s7, 48 columns): 1, 2, 2, 1, 2, 2, 1 (AN/CI where AN crosses to the CPN pair).
- Same with two free columns between groups (s10, 55 columns, 60 sites): 1, 1, then **0 at the
  third pin combination** (about 100 s). This is the row now in `cells/cells.json`.

```
sa13_fa_srcpl s10 (55 columns, 60 sites), routed
- || AN |A| VSS |B| BN || - || - || BN |A| X || X |AN| B || B |A| XN || XN |AN| BN || - || - || A |XN| CP || CP |X| CI || - || - || - || - || - || VSS |CPN| CO || - || - || AN |XN| CPN || CPN |X| CIN || - || - || VSS |CI| CIN || - || - || X |CIN| SP || SP |CI| XN || XN |CIN| SPN || SPN |CI| X || - || - || - || - || - || VSS |SPN| S || -
- || AN |A| VDD |B| BN || - || - || - || - || - || - || - || - || - || - || - || - || X |XN| VDD || VDD |X| XN || - || - || CP |CPN| VDD |CP| CPN || VDD |CPN| CO || - || - || - || - || - || - || - || - || VDD |CI| CIN || - || - || - || - || - || - || - || - || - || - || - || - || SP |SPN| VDD |SP| SPN || VDD |SPN| S || -
tracks: {"6": "upper", "8": "upper", "10": "upper", "12": "upper", "29": "upper", "31": "upper", "39": "upper", "41": "upper", "43": "upper", "45": "upper"}
```
