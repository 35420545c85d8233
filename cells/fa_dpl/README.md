# DPL full adder (sa13_fa_dpl): circuit and schematic only

Circuit (hand CDL in `cdl/sa13rings.cdl`, 22 devices): inverters make AN, BN
and CIN; every pass branch is an nMOS and a pMOS with different gates and
different data, so each output is driven by one nMOS and one pMOS at once
(full swing):
X = A^B (nMOS: A passes BN, AN passes B; pMOS: B passes A, BN passes AN),
XN likewise, S = CI ? XN : X, CO = X ? CI : A. Outputs are not buffered.

Status: no layout yet. The XOR/XNOR halves have gates only in one row (A/AN
on the nMOS, B/BN on the pMOS), so the rows need separate column ranges and
every gate a contact pad; with the rows tried (32 and 38 sites, `rows.md`) the generator's router ended with 5-15 grid points
still shared. The cell is therefore not in `cells/cells.json`.
