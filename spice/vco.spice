* =============================================================================
* vco.spice  LC VCO: core and tank
* =============================================================================

* The tank inductor lies outside the macro and is attached at p and n.
.subckt vco vdd vss p n vtune vfine band0 band1 band2 band3 ib enb en
xcore vdd vss p n ib enb vco_core
xtank vdd vss p n vtune vfine band0 band1 band2 band3 ib en tank
.ends vco
