* =============================================================================
* raglo.spice  RAGLO quadrature LO macro
* =============================================================================

.include vco.spice

.subckt raglo vdd vss vtune band3 band2 band1 band0 en ibias
+ lo_i_p lo_i_n lo_q_p lo_q_n fb_p fb_n

* bias and VCO
xbias vdd vss ibias en enb vbn ib_vco ib_div bias
xvco  vdd vss vco_p vco_n vtune band0 band1 band2 band3 ib_vco enb vco

* divide-by-two
xdiv  vdd vss vco_p vco_n i_p i_n q_p q_n ib_div divider

* buffers: I drives the feedback tap, Q the matched dummy
xlo_i vdd vss i_p i_n lo_i_p lo_i_n vbn lo_buffer
xlo_q vdd vss q_p q_n lo_q_p lo_q_n vbn lo_buffer
xfb   vdd vss i_p i_n fb_p fb_n vbn fb_buffer
xfb_d vdd vss q_p q_n dummy_p dummy_n vbn fb_buffer

* dummy load, a copy of the feedback divider input on fb_p/fb_n
xc_dummy_p dummy_p vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc_dummy_n dummy_n vss cap_cmim w=3.6e-6 l=3.6e-6 m=1

* wire loads
* VCO to divider clock inputs, about 100 um each side
c_wire_clk_p vco_p vss 10f
c_wire_clk_n vco_n vss 10f
* divider to buffers, about 80 um each of I and Q, both sides
c_wire_i_p   i_p   vss 8f
c_wire_i_n   i_n   vss 8f
c_wire_q_p   q_p   vss 8f
c_wire_q_n   q_n   vss 8f
* buffer outputs to the macro edge, about 50 um each
c_wire_lo_ip lo_i_p vss 5f
c_wire_lo_in lo_i_n vss 5f
c_wire_lo_qp lo_q_p vss 5f
c_wire_lo_qn lo_q_n vss 5f
* bias lines across the macro, about 300 um
c_wire_vbn   vbn    vss 30f
c_wire_enb   enb    vss 30f
.ends raglo
