# Inverter chains: sa13_inv_x* (one stage) and sa13_buf_x* (two stages).
# Each stage is a row of f gates between f+1 contact columns, sources on the
# even columns, drains on the odd ones. In the N/P gap the lower track carries
# the stage input (poly bar + contact on the first source column) and the upper
# track the drain strap. Stages sit on separate Activ islands so that the link
# from one stage's drain to the next stage's input never crosses an output bar.
module SA13
  BAR = 260 # Metal1 width over a contact column

  def self.draw_inv(c, p)
    c.frame
    x = ACT_SIDE + AEXT
    prev_drain = nil
    stages = p['stages']
    stages.each_with_index do |st, si|
      f = st['fingers']
      nb, nt = n_row(st['wn'])
      pb, pt = p_row(st['wp'])
      if nt > LT - R['cont'] / 2 - R['cont_poly_to_activ'] || pb < UT + R['cont'] / 2 + R['cont_poly_to_activ']
        raise CellError, "#{c.name}: stage #{si} device too wide for the two gap tracks"
      end
      cols = (0..f).map { |k| x + k * CPITCH }
      gates = (0...f).map { |k| x + C2G + k * CPITCH }
      c.check_fits(cols.last + AEXT)
      c.box(:activ, x - AEXT, nb, cols.last + AEXT, nt)
      c.box(:activ, x - AEXT, pb, cols.last + AEXT, pt)
      gates.each { |g| c.box(:gatpoly, g - L / 2, nb - R['gate_endcap'], g + L / 2, pt + R['gate_endcap']) }
      pe = R['cont'] / 2 + R['gatpoly_enc_cont']
      c.box(:gatpoly, x - pe, LT - pe, gates.last + L / 2, LT + pe)
      c.poly_contact(x, LT)
      hw = GAPW / 2
      # contact limits: clear of the rails, and of the gap wires for sources
      n_lo = nb + R['activ_enc_cont_rail']
      p_hi = pt - R['activ_enc_cont_rail']
      s_n_hi = [nt - R['activ_enc_cont'], LT - hw - R['metal1_space'] - R['metal1_endcap']].min
      s_p_lo = [pb + R['activ_enc_cont'], UT + hw + R['metal1_space'] + R['metal1_endcap']].max
      drains = []
      out_shapes = []
      cols.each_with_index do |cx, k|
        if k.even? # source
          _, top = c.contacts(cx, n_lo, s_n_hi)
          c.box(:metal1, cx - BAR / 2, 0, cx + BAR / 2, top + R['metal1_endcap'])
          bot, = c.contacts(cx, s_p_lo, p_hi)
          c.box(:metal1, cx - BAR / 2, bot - R['metal1_endcap'], cx + BAR / 2, H)
        else # drain
          nb0, = c.contacts(cx, n_lo, nt - R['activ_enc_cont'])
          _, pt1 = c.contacts(cx, pb + R['activ_enc_cont'], p_hi)
          out_shapes << [cx - BAR / 2, nb0 - R['metal1_endcap'], cx + BAR / 2, pt1 + R['metal1_endcap']]
          drains << cx
        end
      end
      out_shapes << [drains.first - BAR / 2, UT - hw, drains.last + BAR / 2, UT + hw] if drains.size > 1
      if si.zero?
        # input pad on the lower track only: Via1 room under the Metal2 track at x = 0.24,
        # and a third less input capacitance than a pad spanning both tracks (FO4 measured)
        c.pin('A', M1_SIDE, LT - hw, x + 140, LT + hw)
      else
        c.box(:metal1, prev_drain - BAR / 2, LT - hw, x + 190, LT + hw)
      end
      last = si == stages.size - 1
      out_shapes.each { |b| last ? c.pin(p['out'], *b) : c.box(:metal1, *b) }
      prev_drain = drains.last
      x = cols.last + 2 * AEXT + R['activ_space']
    end
  end
end
