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
