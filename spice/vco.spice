* =============================================================================
* vco.spice  LC VCO: core, tank and inductor
* =============================================================================

.subckt vco vdd vss p n vtune band0 band1 band2 band3 ib enb
xcore vdd vss p n ib enb vco_core
xtank vdd vss p n vtune band0 band1 band2 band3 ib tank
xind  p n vss raglo_ind

* wire loads, tank rails between core, tank and inductor
* (about 150 um of TopMetal1 pair each side, 0.1 fF/um)
c_wire_p p vss 15f
c_wire_n n vss 15f
.ends vco
