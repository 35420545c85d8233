# gdi: drawn by the data-driven generator in layout/gen.rb from the device
# rows in cells/cells.json (params "n", "p"); see cells/gdi/README.md.
require_relative '../../layout/gen'

module SA13
  def self.draw_gdi(c, p)
    Gen.draw(c, p)
  end
end
