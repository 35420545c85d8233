# Swing-restored CPL full adder (sa13_fa_srcpl): circuit and schematic only

Circuit (hand CDL in `cdl/sa13rings.cdl`, 28 devices): inverters make AN, BN,
CIN; nMOS-only pass networks give each function and its complement (X/XN,
SP/SPN for the sum, CP/CPN for the carry); a cross-coupled pMOS pair on each
complementary pair restores the high level; output inverters drive S and CO
from SPN and CPN.

Schematic sweep of the cross-coupled pMOS width (tests/cases/adders/adder_sim.py,
ideal sources, 5 fF): 0.15, 0.30, 0.60 and 1.12 um all give correct levels on
all 8 vectors at typ and slow (outputs within 0.01 V of the rails). No delay
sweep yet.

Status: no layout yet. With the rows tried (39 and 49 sites, `rows.md`) the generator's
router still ended with shared grid points, so the cell is not in
`cells/cells.json`.
