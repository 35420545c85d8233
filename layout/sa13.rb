# sa13rings layout kernel: template constants and drawing primitives shared by
# every cell macro in cells/*/layout.rb. Coordinates are integer database units
# (nm). All template numbers come from template/sa13_template.json.
require 'fileutils'
require 'json'

module SA13
  class CellError < StandardError; end

  ROOT = File.expand_path('..', __dir__)
  # SA13_TEMPLATE / SA13_CELLS point at other tables (used by the bad-input tests)
  T = JSON.parse(File.read(ENV['SA13_TEMPLATE'] || File.join(ROOT, 'template', 'sa13_template.json')))
  CELLS = JSON.parse(File.read(ENV['SA13_CELLS'] || File.join(ROOT, 'cells', 'cells.json')))

  def self.nm(um)
    (um / T['dbu']).round
  end

  # The kit's rule values, read in place from its DRC deck's table (PDK_ROOT as in sa13/tools.py).
  KIT_RULES_FILE = File.join(ENV['PDK_ROOT'] || '/opt/pdk', 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech',
                             'drc', 'rule_decks', 'sg13g2_tech_default.json')
  raise CellError, "kit rule table #{KIT_RULES_FILE} missing (PDK_ROOT)" unless File.exist?(KIT_RULES_FILE)
  KIT_RULES = JSON.parse(File.read(KIT_RULES_FILE))['drc_rules']

  # A kit length rule in nm by its name in the layout rules ("M1.b", "V1.c1"). The table keeps
  # one entry for Metal2..5 (Mn_*) and one for Via2..4 (Vn_*).
  def self.rule(name)
    key = name.tr('.', '_')
    v = KIT_RULES[key] || KIT_RULES[key.sub(/\A([MV])[2-5]_/) { "#{Regexp.last_match(1)}n_" }]
    raise CellError, "kit rule #{name} not in #{KIT_RULES_FILE}" unless v
    nm(v)
  end

  # Layer numbers of the kit (sg13g2.lyp)
  LAYERS = {
    activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], metal1: [8, 0],
    metal1_pin: [8, 2], metal1_text: [8, 25], psd: [14, 0], via1: [19, 0],
    metal2: [10, 0], metal2_pin: [10, 2], metal2_text: [10, 25],
    nwell: [31, 0], boundary: [189, 4]
  }

  # template rules: a kit rule by name, or a number of the template's own
  R = T['rules'].transform_values { |v| v.is_a?(String) ? rule(v) : nm(v) }
  H = nm(T['site']['height'])
  SITE = nm(T['site']['width'])
  RAIL_W = nm(T['rail']['width'])
  NW_Y = nm(T['nwell_y'])
  PSD_Y = nm(T['psd_y'])
  NBOT = nm(T['ndiff_bottom'])
  PTOP = nm(T['pdiff_top'])
  LT = nm(T['gap_tracks']['lower'])
  UT = nm(T['gap_tracks']['upper'])
  GAPW = nm(T['gap_wire_height'])
  L = nm(T['device']['l'])
  # centre-to-centre distance of a contact column and the next gate
  C2G = R['cont'] / 2 + R['cont_to_gate'] + L / 2
  # contact column pitch across one gate
  CPITCH = 2 * C2G
  # activ beyond the centre of an end contact column
  AEXT = R['cont'] / 2 + R['activ_enc_cont']
  ACT_SIDE = nm(T['side_clearance']['Activ'])
  M1_SIDE = nm(T['side_clearance']['Metal1'])

  # One cell under construction.
  class Cell
    attr_reader :cell, :width, :layout, :name

    def initialize(layout, name, sites)
      @layout = layout
      @name = name
      @width = sites * SITE
      @cell = layout.create_cell(name)
      @li = {}
      LAYERS.each { |k, (l, d)| @li[k] = layout.layer(l, d) }
    end

    def box(layer, x0, y0, x1, y1)
      x0, x1 = [x0, x1].minmax
      y0, y1 = [y0, y1].minmax
      @cell.shapes(@li[layer]).insert(RBA::Box.new(x0, y0, x1, y1))
    end

    def text(layer, s, x, y)
      @cell.shapes(@li[layer]).insert(RBA::Text.new(s, RBA::Trans.new(x, y)))
    end

    # Pin on a metal (Metal1 unless a generated cell's Metal2 landing): drawing, pin
    # purpose and a label the kit LVS reads.
    def pin(name, x0, y0, x1, y1, layer = :metal1)
      box(layer, x0, y0, x1, y1)
      box(:"#{layer}_pin", x0, y0, x1, y1)
      text(:"#{layer}_text", name, (x0 + x1) / 2, (y0 + y1) / 2)
    end

    # Pin purpose over the whole Metal1 polygon that holds the pin box, so the
    # LEF pin carries the net's Metal1 there and no OBS of the same net sits
    # beside it (the block router finds no access point next to an OBS).
    def pin_extent(x0, y0, x1, y1)
      m1 = RBA::Region.new(@cell.begin_shapes_rec(@li[:metal1])).merged
      m1.interacting(RBA::Region.new(RBA::Box.new(x0, y0, x1, y1))).each do |poly|
        @cell.shapes(@li[:metal1_pin]).insert(poly)
      end
    end

    # Rails, wells, pSD and outline: the row frame every cell shares.
    def frame(psd: true, nwell: true)
      hw = RAIL_W / 2
      pin('VSS', 0, -hw, @width, hw)
      pin('VDD', 0, H - hw, @width, H + hw)
      box(:nwell, 0, NW_Y, @width, H) if nwell
      box(:psd, 0, PSD_Y, @width, H) if psd
      box(:boundary, 0, 0, @width, H)
    end

    # A column of contacts centred on x filling [y0, y1] (contact edges).
    def contacts(x, y0, y1)
      c = R['cont']
      n = ((y1 - y0 + R['cont_space']) / (c + R['cont_space'])).floor
      raise CellError, "#{@name}: no room for a contact at x=#{x}" if n < 1
      ys = (0...n).map { |i| y0 + i * (c + R['cont_space']) }
      ys.each { |y| box(:cont, x - c / 2, y, x + c / 2, y + c) }
      [ys.first, ys.last + c]
    end

    # Contact on GatPoly with its poly pad, centred at (x, y).
    def poly_contact(x, y)
      c = R['cont'] / 2
      e = c + R['gatpoly_enc_cont']
      box(:gatpoly, x - e, y - e, x + e, y + e)
      box(:cont, x - c, y - c, x + c, y + c)
    end

    def check_fits(x_right)
      need = x_right + ACT_SIDE
      return if need <= @width
      raise CellError, "#{@name}: needs #{need} nm but is #{@width} nm wide"
    end
  end

  # Contact columns of a device row: the N row sits on the VSS rail side,
  # the P row on the VDD side; contacts keep a larger margin toward the rail.
  def self.n_row(wn)
    [NBOT, NBOT + nm(wn)]
  end

  def self.p_row(wp)
    [PTOP - nm(wp), PTOP]
  end
end
