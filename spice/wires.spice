* =============================================================================
* wires.spice  Estimated wire loads of the RAGLO macro
* =============================================================================

* Loads on the nets between cells of the instance xdut, for the benches that
* simulate the macro's schematic levels. The tank nodes are the macro's ports
* ind_p and ind_n. The drawn tank and core carry their own rails, which abut,
* so only the clock route to the divider is estimated there.

* VCO to divider clock inputs, about 100 um each side
c_wire_clk_p ind_p      0 10f
c_wire_clk_n ind_n      0 10f

* divider to buffers, about 80 um each of I and Q, both sides
c_wire_i_p   xdut.i_p   0 8f
c_wire_i_n   xdut.i_n   0 8f
c_wire_q_p   xdut.q_p   0 8f
c_wire_q_n   xdut.q_n   0 8f

* buffer outputs to the macro edge, about 50 um each
c_wire_lo_ip lo_i_p     0 5f
c_wire_lo_in lo_i_n     0 5f
c_wire_lo_qp lo_q_p     0 5f
c_wire_lo_qn lo_q_n     0 5f

* bias lines across the macro, about 300 um
c_wire_vbn   xdut.vbn   0 30f
c_wire_enb   xdut.enb   0 30f
