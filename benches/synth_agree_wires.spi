* =============================================================================
* synth_agree_wires.spi  Estimated wire loads of the loop, instance xdut
* =============================================================================

* The macro's own, as in spice/wires.spice, at its place in the loop
c_wire_clk_p ind_p          0 10f
c_wire_clk_n ind_n          0 10f
c_wire_i_p   xdut.xlo.i_p   0 8f
c_wire_i_n   xdut.xlo.i_n   0 8f
c_wire_q_p   xdut.xlo.q_p   0 8f
c_wire_q_n   xdut.xlo.q_n   0 8f
c_wire_lo_ip lo_i_p         0 5f
c_wire_lo_in lo_i_n         0 5f
c_wire_lo_qp lo_q_p         0 5f
c_wire_lo_qn lo_q_n         0 5f
c_wire_vbn   xdut.xlo.vbn   0 30f
c_wire_enb   xdut.xlo.enb   0 30f

* fb_p/fb_n to the front end, about 50 um a side
c_wire_fb_p  xdut.fb_p      0 5f
c_wire_fb_n  xdut.fb_n      0 5f

* tuning lines from the filter to the tank, about 150 um each
c_wire_fine  xdut.vfine     0 15f
c_wire_tune  xdut.vtune     0 15f

* clk_out to retime and the logic's clock tree root, 15 fF of wire and a
* 4 fF buffer pin
c_wire_clk   clk_out        0 19f

* fb_div to the detector and the modulator's clock tree root
c_wire_fb    fb_div         0 14f

* logic outputs to the front end and retime, about 100 um each
c_wire_p0    p0             0 10f
c_wire_p1    p1             0 10f
c_wire_mod   mod_to_front   0 10f
c_wire_div   div_out        0 10f
