* a wire load without its unit
c_wire_p p vss 15
