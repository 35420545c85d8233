# ha: drawn by the data-driven generator in layout/gen.rb from the device
# rows in cells/cells.json (params "n", "p"); circuit and notes in cells/ha/README.md.
require_relative '../../layout/gen'

module SA13
  def self.draw_ha(c, p)
    Gen.draw(c, p)
  end
end
