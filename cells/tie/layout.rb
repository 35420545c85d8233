# Tie cells: a cross-coupled pair. The nMOS (gate HI) pulls LO to VSS, the
# pMOS (gate LO) pulls HI to VDD; each output sees only a drain, never a gate
# straight from a rail. The nMOS sits left and the pMOS right so that the two
# gate connections use different gap tracks and never cross:
#   N row: VSS | gate HI | LO        P row:   HI | gate LO | VDD
# sa13_tiehi exports HI, sa13_tielo exports LO; the circuit is the same.
module SA13
  def self.draw_tie(c, p)
    c.frame
    hw = GAPW / 2
    nb, nt = n_row(p['wn'])
    pb, pt = p_row(p['wp'])
    x0 = ACT_SIDE + AEXT            # N source (VSS)
    gn = x0 + C2G                   # N gate, net HI
    xm = x0 + CPITCH                # shared column: LO below, HI above
    gp = xm + C2G                   # P gate, net LO
    x3 = xm + CPITCH                # P source (VDD)
    c.check_fits(x3 + AEXT)
    if nt > LT - R['cont'] / 2 - R['cont_poly_to_activ'] || pb < UT + R['cont'] / 2 + R['cont_poly_to_activ']
      raise CellError, "#{c.name}: devices too wide for the gap tracks"
    end
    c.box(:activ, x0 - AEXT, nb, xm + AEXT, nt)
    c.box(:activ, xm - AEXT, pb, x3 + AEXT, pt)
    pe = R['cont'] / 2 + R['gatpoly_enc_cont']
    # N gate runs up to its contact on the upper track, P gate down to the lower
    c.box(:gatpoly, gn - L / 2, nb - R['gate_endcap'], gn + L / 2, UT)
    c.poly_contact(gn, UT)
    c.box(:gatpoly, gp - L / 2, LT, gp + L / 2, pt + R['gate_endcap'])
    c.poly_contact(gp, LT)
    n_lo = nb + R['activ_enc_cont_rail']
    p_hi = pt - R['activ_enc_cont_rail']
    # VSS source
    _, top = c.contacts(x0, n_lo, [nt - R['activ_enc_cont'], LT - hw - R['metal1_space'] - R['metal1_endcap']].min)
    c.box(:metal1, x0 - BAR / 2, 0, x0 + BAR / 2, top + R['metal1_endcap'])
    # VDD source
    bot, = c.contacts(x3, [pb + R['activ_enc_cont'], UT + hw + R['metal1_space'] + R['metal1_endcap']].max, p_hi)
    c.box(:metal1, x3 - BAR / 2, bot - R['metal1_endcap'], x3 + BAR / 2, H)
    # LO: N drain up to the P gate contact on the lower track
    lo_bot, = c.contacts(xm, n_lo, nt - R['activ_enc_cont'])
    lo = [[xm - BAR / 2, lo_bot - R['metal1_endcap'], xm + BAR / 2, LT + hw],
          [xm - BAR / 2, LT - hw, gp + 190, LT + hw]]
    # HI: P drain down to the N gate contact on the upper track
    _, hi_top = c.contacts(xm, pb + R['activ_enc_cont'], p_hi)
    hi = [[xm - BAR / 2, UT - hw, xm + BAR / 2, hi_top + R['metal1_endcap']],
          [gn - 190, UT - hw, xm + BAR / 2, UT + hw]]
    pins = { 'HI' => hi, 'LO' => lo }
    pins.each do |net, shapes|
      shapes.each { |b| net == p['out'] ? c.pin(net, *b) : c.box(:metal1, *b) }
    end
  end
end
