# Well tap: a substrate tie (P+ Activ in pSD) to VSS and an NWell tie (N+ Activ,
# no pSD) to VDD. The row's pSD stops at the tap's edges (the neighbours keep
# their pMOS gates at least pSD.i from their own edges) except for a pSD.a-wide
# band along the VDD edge: without it two taps placed diagonally in rows that
# share VDD would leave pSD touching corner to corner (pSD.a/pSD.b).
module SA13
  def self.draw_tap(c, _p)
    c.frame(psd: false)
    xc = c.width / 2
    hw = AEXT
    # substrate tie (its ends 0.45 below and the NWell tie's 0.55 above the NWell edge: choices)
    nb = NBOT
    nt = NW_Y - nm(0.45)
    c.box(:activ, xc - hw, nb, xc + hw, nt)
    e = rule('pSD.c1') # pSD around P+ Activ in PWell
    c.box(:psd, xc - hw - e, nb - e, xc + hw + e, nt + e)
    _, top = c.contacts(xc, nb + R['activ_enc_cont_rail'], nt - R['activ_enc_cont'])
    c.box(:metal1, xc - BAR / 2, 0, xc + BAR / 2, top + R['metal1_endcap'])
    # NWell tie
    band = nm(T['tap_psd_band'])
    c.box(:psd, 0, H - band, c.width, H)
    pb = NW_Y + nm(0.55)
    pt = H - band - rule('pSD.d1')
    c.box(:activ, xc - hw, pb, xc + hw, pt)
    bot, = c.contacts(xc, pb + R['activ_enc_cont'], pt - R['activ_enc_cont_rail'])
    c.box(:metal1, xc - BAR / 2, bot - R['metal1_endcap'], xc + BAR / 2, H)
  end
end
