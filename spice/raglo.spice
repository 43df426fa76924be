* =============================================================================
* raglo.spice  RAGLO quadrature LO macro
* =============================================================================

.include vco.spice

* Kit devices only, so that an assembled layout can be compared with it. The
* estimated wire loads are in wires.spice, which the schematic benches
* include, and the inductor is attached at ind_p and ind_n.
.subckt raglo vdd vss vtune vfine band3 band2 band1 band0 en ibias
+ lo_i_p lo_i_n lo_q_p lo_q_n fb_p fb_n ind_p ind_n

* bias and VCO
xbias vdd vss ibias en enb vbn ib_vco ib_div bias
xvco  vdd vss ind_p ind_n vtune vfine band0 band1 band2 band3 ib_vco enb en vco

* divide-by-two
xdiv  vdd vss ind_p ind_n i_p i_n q_p q_n ib_div divider

* buffers: I drives the feedback tap, Q the matched dummy
xlo_i vdd vss i_p i_n lo_i_p lo_i_n vbn lo_buffer
xlo_q vdd vss q_p q_n lo_q_p lo_q_n vbn lo_buffer
xfb   vdd vss i_p i_n fb_p fb_n vbn fb_buffer
xfb_d vdd vss q_p q_n dummy_p dummy_n vbn fb_buffer

* dummy load, a copy of the feedback divider input on fb_p/fb_n
xc_dummy_p dummy_p vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc_dummy_n dummy_n vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
.ends raglo
