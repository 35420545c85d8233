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
