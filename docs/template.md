# The sa13rings row template

All numbers live in `template/sa13_template.json`. The Ruby layout kernel (`layout/sa13.rb`) and
the generator (`layout/gen.rb`), the template deck (`decks/sa13_template.drc`), the LEF writer
(`sa13/lef.py`), the Python drivers (`sa13/template.py`) and the block platform
(`platform/sa13/template.tcl`, read by `make_tracks.tcl`, `pdn.tcl`, `tapcell.tcl` and
`flow/floorplan.tcl`) read that file; `sa13/template.py: validate()` refuses values that
break a kit rule before anything is drawn (tested in `tests/test_inputs.py`). Lengths in um.

Kit rule values are not typed here: they are read in place from the kit's rule table
(`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`) by their names in the layout
rules, `SA13.rule('M2.b')` (nm) in Ruby and `template.rule("M2.b")` (um) in Python (the table keeps
one entry for Metal2..5 and one for Via2..4). The template's `rules` give a kit rule by name
(`"cont": "Cnt.a"`) or, for the template's own choices, a number (`activ_enc_cont_rail` 0.08).

Every drawn cell has a stored digest (`tests/cases/layout_ref/<cell>.json`: per layer the merged
polygons' count, area, bounding box and hash, and the labels), so a change of the kernel, the
macros or the generator that moves a shape fails `tests/test_layout_ref.py`. A deliberate change
rewrites them with `python -m sa13.layout_ref --update CELL...` after a review of the drawing.

![sa13_inv_x1](img/sa13_inv_x1.png) ![abutment sample](img/sample_array.png)

*Left: `sa13_inv_x1`. Right: two rows sharing VDD (the upper row flipped about x), tap cells
at the ends; rendered by `python -m sa13.pictures` with the kit's layer colours.*

## Row and site
| item | value | why |
|---|---|---|
| site `sa13_site` | 0.48 x 3.36, CLASS CORE, SYMMETRY Y | 8 Metal1 tracks of 0.42; same 0.48 column as the kit so Metal2 tracks line up |
| Metal1 tracks | horizontal, pitch 0.42, offset 0 | rails sit on tracks 0 and 8; 7 tracks inside the cell |
| Metal2 tracks | vertical, pitch 0.48, offset 0.24 | one per site, through the site centre |
| rails | Metal1, **0.30 wide**, centred on y = 0 (VSS) and y = 3.36 (VDD), full cell width, pin shapes | 0.30 is the widest rail that M1.e (0.22 beside lines wider than 0.30) does not touch, and leaves 0.19 (>= M1.b) to a 0.16 wire on track 1 |
| NWell | y = 1.45 to the top edge, full width, in every cell | 0.31 (NW.d) above the tallest nMOS row, 0.31 (NW.c) below the tallest pMOS row |
| pSD | y = 1.45 to the top edge, full width (tap: only a 0.31 band at the VDD edge) | pSD.j / pSD.i 0.30 to nMOS / pMOS gates; the tap's band stops diagonal taps in rows that share VDD from touching corner to corner (pSD.a/b) |
| nMOS row | Activ from y = 0.30 up | gate end caps (Gat.c 0.18) of two rows flipped about VSS stay 0.24 apart (Gat.b) |
| pMOS row | Activ up to y = 3.05 | NWell enclosure 0.31 (NW.c) inside the cell; pSD encloses the gate by 0.31 (pSD.i) |
| side clearances | Activ 0.18, GatPoly 0.09, Metal1 0.09 (rails excepted) | any two cells abut: Act.b, Gat.b, M1.b across the edge; Activ 0.18 keeps pSD.c beside a tap, whose upper half has no pSD |
| grid | 0.005 | |

## Device rows and the gap
* Largest single-finger devices: **Wn 0.84, Wp 1.29** (NWell edge fixed at 1.45). Cells that use
  both gap tracks (below) are limited to **Wn 0.74, Wp 1.12** (the kit inv_1's widths). What
  `cdl/sa13rings.cdl` holds per finger: Wn 0.74 / Wp 1.12 in the inverters, NAND2/NOR2, the decaps,
  the GDI cells, half and full adders, the buffers' output stages and the flip-flops' output
  inverters; Wn 0.50 / Wp 0.74 in the buffers' first stages, the tie cells and every other device
  of the flip-flops (clock inverters, transmission gates, latches, the clear gates). No device is
  wider per finger than the limit (`tests/test_cdl.py` reads every device and holds this list).
  More drive means more fingers, not wider ones.
* The N/P gap holds two Metal1 tracks, `lower` y = 1.26 and `upper` y = 1.68 (Metal1 tracks 3 and
  4), for wires 0.24 high. Convention in the inverter chains: the lower track carries the stage input
  (a poly bar with a contact on the first source column), the upper track the drain strap. Poly pads
  on the two tracks may not share an x position (Gat.b).
* Contacts keep 0.08 of Activ toward the rails so a drain bar ends 0.18 from the rail (M1.b).
* Several fingers share diffusion; separate stages sit on separate Activ islands 0.21 apart
  (diffusion break), so a link from one stage's drain to the next stage's input never crosses an
  output bar. Stacked devices (adders, flip-flops) use the same rows with uncontacted diffusion
  between gates (gate pitch 0.51 contacted, 0.31 uncontacted).

## Tap policy
Cells have **no ties**. `sa13_tap` (2 sites, 0.96) carries a substrate tie (P+ in pSD, to VSS) and an
NWell tie (N+, to VDD), and **a row starts and ends with one** (it is the row's end cap:
`tapcell -endcap_master sa13_tap` in the platform). This is required, not only convenient: a cell's
pMOS Activ is 0.18 from its side and the NWell stops at the cell edge, so a logic cell at a bare row
end would break NW.c (0.31); the tap's own ties sit 0.33 inside its edges. The block flow measured
exactly this (15 NW.c markers on decaps at row ends without end caps). Taps are placed **every 36.48 um**
(76 sites, `tap_distance`), so no diffusion is farther than about 18.5 um from a tie, under LU.a /
LU.b (20 um). The tests show both directions: the four-row abutment array with taps at this pitch is
clean, and a 50 um run of cells without a tap fails LU.a and LU.b (`tests/test_damage.py`).

Why tapless, by device width: with a tie strip under each rail (the kit's style) a 3.36 um row
keeps about Wn + Wp <= 1.78 (0.72 / 1.06, measured on this machine by a feasibility drawing, see
`../shared/KIT_NOTES.md`), less than the kit inv_1's 0.74 / 1.12; tapless rows give 2.13 (0.84 /
1.29) and keep the kit inv_1's widths in every finger, for a tap share of 0.96 / 36.48 = 2.6 % of row.

A tapless cell alone fails LU.a/LU.b by construction, so every cell is checked between two taps
(`make drc`) and LVS'd flattened between two taps (its bodies reach the rails only through them).

## Pins and router access
* Pins are Metal1 pin shapes (8/2) covered by drawing (8/0) with a label on 8/25, inside the cell.
* Inputs: a pad on the lower gap track (y 1.14 - 1.38, Metal1 track 3) over the first source
  column, x 0.09 - 0.47 in the inverters: the Metal2 track at x = 0.24 crosses it with room for a
  Via1 and its enclosures. A first version spanned both gap tracks; measured after extraction it
  cost inv_x1 10 % of FO4 (63.1 ps against 57.9 ps), so the pad was cut back to one track.
* Outputs: vertical drain bars 0.26 wide (room for a Via1 with its Metal1 end cap) from the nMOS to
  the pMOS contacts, joined by the upper-track strap in multi-finger cells.
* Rails are pins with SHAPE ABUTMENT in the LEF; the PDN puts Metal1 followpins on them.
* Cells with internal Metal2 (`layout/gen.rb`) add to each signal pin a Metal2 landing: Via1 and a
  0.76 x 0.20 stub on a block Metal2 track, a Metal2 pin shape (10/2, label 10/25) over the Metal1
  pin. A bare Metal1 pin there needs the router's M2.d patch (0.20 x 0.57 along its track), which
  crossed the internal Metal2 (README, "Pins of generated cells").

## Supplies of a power-gated domain (issue 15)
A measured domain is switched on its supply side only (pMOS headers); ground is never switched.
Its nets:
* **VSS**: the shared ground, the Metal1 rail at the bottom of every row.
* **The switched supply**: the Metal1 rail at the top of every row of the domain. Every cell's
  `VDD` pin joins it; the headers drive it.
* **The domain's unswitched supply**: the pad supply of the domain. It comes down from straps on
  Metal3 and above to each header's own supply pins, never through the rows' rails or the
  always-on band: it carries the whole domain's current.
* **The always-on supply (AON, net `VDDAON`)**: the Metal2 band below (y 2.93, 0.22 wide). It feeds only
  control and retention: the headers' enable buffers, the retention latches and the isolation
  clamps. It never touches a Metal1 rail.

The band's figures, from the kit tech LEF (`sg13g2_tech.lef`, Metal2) and the template; `python
-m sa13.supplies` prints this table and `tests/test_supplies.py` holds this copy to it:

| figure | value |
|---|---|
| sheet resistance of Metal2 (kit tech LEF, RPERSQ) | 0.103 Ohm/sq |
| band resistance (0.22 um wide) | 0.468 Ohm/um |
| average-current limit (kit tech LEF, DCCURRENTDENSITY AVERAGE 2 mA/um x width) | 0.44 mA |
| IR drop, 10 uA over 100 um | 0.47 mV |
| IR drop, 10 uA over 500 um | 2.34 mV |
| IR drop, 100 uA over 100 um | 4.68 mV |
| IR drop, 100 uA over 500 um | 23.41 mV |
| IR drop, 440 uA over 100 um | 20.60 mV |
| IR drop, 440 uA over 500 um | 103.00 mV |
| NWell of a switch to a gated row's NWell (template switch_nwell_margin: NW.b1, NWells on different nets) | 1.8 um |

The drops are the whole current taken over the whole length, the worst case. At the retention and
control currents (tens of uA) a 500 um row loses a few mV. At the limit a 100 um band loses 21 mV.
The domain's supply current therefore never goes through the band.

**NWell.**
* *Cells in gated rows.* They keep their NWell on the rail, tied by the ordinary tap to the
  switched supply. When the domain is off, the wells and the pMOS sources fall together, so no
  junction forward-biases. No cell needs a bulk pin, and no tap variant is needed.
* *Headers.* A header's pMOS body cannot sit on the switched rail. Its source is on the
  unswitched supply, and that junction would forward-bias into a well at 0 V. So a header draws
  its own NWell island on the unswitched supply and ties it inside the cell.
* *Spacing.* The island keeps NW.b1 (1.8 um; NWells on different nets) from every other NWell.
  The neighbours' NWell reaches the shared cell edge, so a header leaves 1.8 um of its width free
  of NWell at each side. It then abuts any gated-row cell and needs no domain edge beside it.
* *Enable buffers.* The pMOS of a header's enable buffers sit in the same island. Their sources
  are on AON, their bodies on the unswitched supply. Both are 1.2 V. AON must not rise more than
  0.5 V above the unswitched supply, or those source junctions conduct.

**Template-deck rules for power cells** (`decks/sa13_template.drc`; the band's in section 7 for
cells with `"aon": true`, the switch's in section 4):
* `T.aon_net`: every Metal2 shape on the band carries the always-on net's label (`VDDAON`,
  `aon_metal2.net` in the template), so no other net shares the band.
* `T.aon_rail`: no path of Metal1, Via1 and Metal2 joins the band to either Metal1 rail. The deck
  grows the rails' nets layer by layer until they stop growing.
* `T.switch_nwell_edge` (kind `switch`, section 4): a switch's NWell keeps the template's
  `switch_nwell_margin` (`rules`: the kit's NW.b1; the template check refuses less) from both side
  edges and stays in the pMOS half. `T.nwell`, the full-width
  NWell, holds for every other kind.

`tests/test_power_cells.py` runs these rules on stand-ins.
* *The band.* The stand-in is `sa13_inv_x1` as drawn, with the band added, declared a power cell
  for the run. The undamaged stand-in passes the whole deck. Three damaged copies fail their rule:
  * a Via1 and a Metal1 strip from the band to the VDD rail (`T.aon_rail`);
  * the same path through a Metal1 island and a Metal2 jog off the band (`T.aon_rail`);
  * another net's Metal2 on the band (`T.aon_net`).
* *The switch.* The stand-in is a 12-site outline drawn in the test, with rails, pSD and an NWell
  island.
  * At NW.b1 from both edges it passes.
  * One grid step closer on the left side alone fails `T.switch_nwell_edge`, and so does the right
    side alone. So does a full-width NWell.
  * As any other kind, the island fails `T.nwell`.

Not drawn yet: the headers themselves. They, and the LVS half of the always-on short, are the rest
of issue 15.

## Reserved for later cells
* **Always-on supply**: a horizontal Metal2 band centred at y = 2.93 (over Metal1 track 7),
  0.22 wide (`aon_metal2`, 2.82-3.04): M2.b (0.21) from the generated cells' top internal Metal2
  track (up to 2.605) and 0.22 from the power grid's rail-via Metal2 on the VDD rail (from 3.26);
  the earlier 0.24 band ended 0.20 from it (`tests/test_aon_band.py`). Only power cells (`"aon": true` in `cells/cells.json`) may draw there;
  no other cell draws there (template deck rule `T.aon_reserved`); simple cells draw no Metal2 at
  all (`T.metal2`), and complex cells that need it declare `"metal2": "internal"` and keep it as
  LEF OBS; their only Metal2 pin shapes are the pin landings above (`T.metal2_pin*`), so the
  always-on net never touches the shared Metal1 rails. In power-gated rows the flow lays the AON
  strap on this band and blocks Metal2 routing across it.
* **Power-domain edge**: a domain boundary is a column of 6 sites (2.88 um) without NWell except
  0.31 strips at its sides (which complete the neighbours' NW.c enclosure), leaving 2.26 um of
  PWell between the two domains' wells (NW.b1 needs 1.8 between NWells on different nets), with the
  VDD rail cut in its middle and VSS continuous. It separates two domains' rows; the headers do
  not need it (they keep their own NWell margins: "Supplies of a power-gated domain" above). Its
  numbers are reserved here; it is not drawn yet.
