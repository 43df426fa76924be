* =============================================================================
* inductor.spice  Lumped differential tank inductor model
* =============================================================================
*
* The kit has no inductor model, so the tank inductor is this lumped network.
* Series and substrate resistors carry the top metal's 3.8e-3 /K so that Q
* falls from 10 at 27 C to about 8.2 at 85 C.

.subckt raglo_ind p n vss
* two half windings, 0.7 nH each
l_half_p  p      wind_p   0.7n
r_half_p  wind_p mid      1.84 tc1=3.8e-3
r_half_n  mid    wind_n   1.84 tc1=3.8e-3
l_half_n  wind_n n        0.7n

* winding-to-winding capacitance
c_wind    p      n        10f

* oxide and substrate, each end
c_ox_p    p      sub_p    45f
r_sub_p   sub_p  vss      300 tc1=3.8e-3
c_ox_n    n      sub_n    45f
r_sub_n   sub_n  vss      300 tc1=3.8e-3
.ends raglo_ind
