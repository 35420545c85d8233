# Decoupling capacitor: an nMOS with its gate on VDD and its channel on VSS,
# a pMOS with its gate on VSS and its channel on VDD (as the kit's decap).
# The two gates are offset: the nMOS gate leaves through a finger on the left
# to the upper gap track (VDD), the pMOS gate through a finger on the right to
# the lower track (VSS), so the fingers never meet.
module SA13
  def self.draw_decap(c, p)
    c.frame
    hw = GAPW / 2
    nb, nt = n_row(p['wn'])
    pb, pt = p_row(p['wp'])
    x0 = ACT_SIDE + AEXT
    x1 = c.width - ACT_SIDE - AEXT
    gl = x0 + R['cont'] / 2 + R['cont_to_gate']
    gr = x1 - R['cont'] / 2 - R['cont_to_gate']
    fw = R['cont'] + 2 * R['gatpoly_enc_cont'] # finger width
    off = fw + R['gatpoly_space']               # other gate stops this far from a finger
    raise CellError, "#{c.name}: too narrow for a decap" if gr - gl < off + fw
    c.box(:activ, x0 - AEXT, nb, x1 + AEXT, nt)
    c.box(:activ, x0 - AEXT, pb, x1 + AEXT, pt)
    # nMOS gate (VDD) and its finger up to the upper track
    c.box(:gatpoly, gl, nb - R['gate_endcap'], gr - off, nt + R['gate_endcap'])
    c.box(:gatpoly, gl, nt, gl + fw, UT)
    c.poly_contact(gl + fw / 2, UT)
    # pMOS gate (VSS) and its finger down to the lower track
    c.box(:gatpoly, gl + off, pb - R['gate_endcap'], gr, pt + R['gate_endcap'])
    c.box(:gatpoly, gr - fw, LT, gr, pb)
    c.poly_contact(gr - fw / 2, LT)
    n_lo = nb + R['activ_enc_cont_rail']
    p_hi = pt - R['activ_enc_cont_rail']
    [x0, x1].each do |x|
      _, top = c.contacts(x, n_lo, nt - R['activ_enc_cont'])
      bot, = c.contacts(x, pb + R['activ_enc_cont'], p_hi)
      # the left column reaches down to the VDD finger, the right one up to VSS
      c.box(:metal1, x - BAR / 2, x == x0 ? UT - hw : bot - R['metal1_endcap'], x + BAR / 2, H)
      c.box(:metal1, x - BAR / 2, 0, x + BAR / 2, x == x1 ? LT + hw : top + R['metal1_endcap'])
    end
    c.box(:metal1, x0 - BAR / 2, UT - hw, gl + fw / 2 + 190, UT + hw)
    c.box(:metal1, gr - fw / 2 - 190, LT - hw, x1 + BAR / 2, LT + hw)
  end
end
