# sa13_fa_srcpl: device rows tried with layout/gen.rb (none routed)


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
