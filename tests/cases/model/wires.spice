* wire loads for the capacitance reader
c_wire_p p vss 15f
c_wire_clk_p vco_p vss 10f
