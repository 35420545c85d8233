# Filler: rails, NWell and pSD only, so that rows stay continuous.
module SA13
  def self.draw_fill(c, _p)
    c.frame
  end
end
