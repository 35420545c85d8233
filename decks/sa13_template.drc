# sa13rings template deck: the row rules the kit deck cannot know.
#   klayout -b -r decks/sa13_template.drc -rd input=X.gds -rd topcell=X \
#           -rd report=X.lyrdb -rd template=template/sa13_template.json -rd kind=logic [-rd aon=1]
#           -rd kitrules=<the kit's drc/rule_decks/sg13g2_tech_default.json>
# Every number comes from the template file (its kit rules by name from the kit's rule table), so a
# template change moves the deck too.
require 'json'
T = JSON.parse(File.read($template))

source($input, $topcell)
report("sa13 template deck: #{$topcell}", $report)
flat
verbose(false)

h = T['site']['height']
site = T['site']['width']
hw = T['rail']['width'] / 2.0
tap = $kind == 'tap'

bnd = input(189, 4)
bb = bnd.bbox
w = bb.width # DBox, um

# 1. outline: one box at the origin, row height, a whole number of sites
bad_outline = bnd.count != 1 || bb.left.abs > 1e-6 || bb.bottom.abs > 1e-6 ||
              (bb.height - h).abs > 1e-6 || ((w / site) - (w / site).round).abs > 1e-6
bnd.output('T.outline', "outline must be one box at 0,0, #{h} um high, a multiple of #{site} um wide") if bad_outline

def band(x0, y0, x1, y1)
  polygon_layer.tap { |l| l.insert(RBA::DBox.new(x0, y0, x1, y1)) }
end

m1 = input(8, 0)
m1pin = input(8, 2)
m1txt = labels(8, 25)
vss_rail = band(0, -hw, w, hw)
vdd_rail = band(0, h - hw, w, h + hw)
rails = vss_rail + vdd_rail
inside = band(0, 0, w, h) + rails

# 2. rails: full width, fixed width, nothing of Metal1 beyond them
(vss_rail - m1).output('T.rail.VSS', "VSS rail must cover 0..#{w} x #{-hw}..#{hw} on Metal1")
(vdd_rail - m1).output('T.rail.VDD', "VDD rail must cover 0..#{w} x #{h - hw}..#{h + hw} on Metal1")
(vss_rail - m1pin).output('T.rail.VSS_pin', 'VSS rail must be a Metal1 pin shape')
(vdd_rail - m1pin).output('T.rail.VDD_pin', 'VDD rail must be a Metal1 pin shape')
(m1 - inside).output('T.m1_outside', 'Metal1 outside the cell and its rails')

# 3. pins: on Metal1, inside the cell, covered by drawing, each with a label
(m1pin - inside).output('T.pin_outside', 'pin shape outside the cell')
(m1pin - m1).output('T.pin_uncovered', 'pin shape not covered by Metal1 drawing')
m1pin.not_interacting(m1txt).output('T.pin_unlabelled', 'pin shape without a label')
m1txt.not_interacting(m1pin).output('T.label_off_pin', 'label outside every pin shape')

# 4. wells and implants at the template edges
nw_want = band(0, T['nwell_y'], w, h)
nwell = input(31, 0)
if $kind == 'switch'
  # A switch's NWell is an island on the domain's unswitched supply (docs/template.md, "Supplies
  # of a power-gated domain"): a neighbour's NWell, on the switched rail, reaches the shared side
  # edge, so the island keeps the template's switch_nwell_margin (the kit's NW.b1, NWells on
  # different nets) from both side edges. It stays in the pMOS half of the row like every NWell.
  rname = T['rules']['switch_nwell_margin']
  margin = rname.is_a?(String) ? JSON.parse(File.read($kitrules))['drc_rules'][rname.tr('.', '_')] : rname
  raise "kit rule #{rname} not in #{$kitrules}" unless margin
  (nwell - band(margin, T['nwell_y'], w - margin, h)).output('T.switch_nwell_edge',
    "a switch's NWell must keep #{rname} (#{margin} um) from both side edges and stay in #{T['nwell_y']}..#{h}")
else
  (nwell ^ nw_want).output('T.nwell', "NWell must be exactly 0..#{w} x #{T['nwell_y']}..#{h}")
end
psd = input(14, 0)
upper = band(0, T['psd_y'], w, h)
psd_want = tap ? band(0, h - T['tap_psd_band'], w, h) : upper
((psd & upper) ^ psd_want).output('T.psd', "pSD above #{T['psd_y']} must be #{tap ? 'the VDD band only' : 'the full width'}")
(psd - upper).output('T.psd_low', 'pSD below the edge is for substrate ties only') unless tap

# 5. clearances to the cell sides so any neighbour abuts legally
sc = T['side_clearance']
{ 'Activ' => [1, 0], 'GatPoly' => [5, 0] }.each do |name, (l, d)|
  (input(l, d) - band(sc[name], -1, w - sc[name], h + 1)).output("T.side.#{name}", "#{name} closer than #{sc[name]} um to a side edge")
end
((m1 - rails) - band(sc['Metal1'], -1, w - sc['Metal1'], h + 1)).output('T.side.Metal1', "Metal1 closer than #{sc['Metal1']} um to a side edge")

# 6. device rows: Activ between the rail-side limits (keeps poly clear across rows)
(input(1, 0) - band(0, T['ndiff_bottom'], w, T['pdiff_top'])).output('T.activ_rows', "Activ outside #{T['ndiff_bottom']}..#{T['pdiff_top']}")

# 7. the always-on Metal2 track: reserved for power cells. Other Metal2 only in
#    cells that declare internal Metal2 ("metal2": "internal"), never as pins.
aon = band(0, T['aon_metal2']['y'] - T['aon_metal2']['width'] / 2.0, w, T['aon_metal2']['y'] + T['aon_metal2']['width'] / 2.0)
m2 = input(10, 0) + input(19, 0)
(m2 - aon).output('T.metal2', 'Metal2/Via1 outside the always-on track in a cell without internal Metal2') unless $metal2 == 'internal'
(m2 - inside).output('T.metal2_outside', 'Metal2/Via1 outside the cell')
# Signal pins are on Metal1. A cell with internal Metal2 adds to each a Metal2
# landing for the block router (Via1 + a stub of M2.d, layout/gen.rb): labelled,
# covered by Metal2 and over a Metal1 pin shape of the same name.
m2pin = input(10, 2)
if $metal2 == 'internal'
  m2txt = labels(10, 25)
  (m2pin - input(10, 0)).output('T.metal2_pin_uncovered', 'Metal2 pin shape not covered by Metal2 drawing')
  m2pin.not_interacting(m2txt).output('T.metal2_pin_unlabelled', 'Metal2 pin shape without a label')
  m2pin.not_interacting(m1pin).output('T.metal2_pin_alone', 'Metal2 landing without a Metal1 pin under it')
elsif $aon != '1'
  m2pin.output('T.metal2_pin', 'signal pins are on Metal1 only')
end
(m2 & aon).output('T.aon_reserved', 'always-on track used by a cell that is not a power cell') unless $aon == '1'
# A power cell's band holds the always-on net alone and never reaches a rail (issue 15): every
# Metal2 shape on the band carries the net's label, and no path of Metal1, Via1 and Metal2 joins
# the band to either Metal1 rail (a path is grown from the rails, one layer step a round, until it
# stops growing; a cell holds few shapes, so the round count is bounded by the cell's own vias).
if $aon == '1'
  net = T['aon_metal2']['net']
  m2d = input(10, 0)
  m2d.interacting(aon).not_interacting(labels(10, 25).texts(net))
     .output('T.aon_net', "Metal2 on the always-on band without the label #{net}: only the always-on net may use the band")
  v1 = input(19, 0)
  # reach1/reach2: the merged Metal1/Metal2 polygons reached so far; a polygon reached again does
  # not change a merged count, a new one (disjoint: shapes come whole from the merged layers) does
  reach1 = m1.interacting(rails).merged
  reach2 = m2d.interacting(v1.interacting(reach1)).merged
  (v1.count + 1).times do
    more1 = (reach1 + m1.interacting(v1.interacting(reach2))).merged
    more2 = m2d.interacting(v1.interacting(more1)).merged
    break if more1.count == reach1.count && more2.count == reach2.count
    reach1, reach2 = more1, more2
  end
  reach2.interacting(aon).output('T.aon_rail', 'the always-on band is joined to a Metal1 rail through Metal1, Via1 and Metal2')
end

# 8. manufacturing grid
g = T['grid']
[[1, 0], [5, 0], [6, 0], [8, 0], [14, 0], [31, 0], [10, 0]].each do |l, d|
  input(l, d).ongrid(g).output("T.grid.#{l}_#{d}", "off the #{g} um grid")
end
