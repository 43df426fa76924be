* =============================================================================
* raglo_synth.spice  Synthesizer loop around the RAGLO macro
* =============================================================================

.include raglo.spice

* Kit devices only. The loop logic sits beside this level and meets it on
* band, hold, gear, p0, p1, mod_to_front, div_out, clk_out and fb_div; ref_clk is
* the reference after its input buffer. The macro has its own supply, so
* that the loop's current can be read apart from it.
.subckt raglo_synth vdd vdd_lo vss ibias en ref_clk
+ band3 band2 band1 band0 hold gear mod_to_front p0 p1 div_out clk_out fb_div
+ lo_i_p lo_i_n lo_q_p lo_q_n ind_p ind_n

* bias
xbias   vdd vss ibias ib_macro ib_cp ib_lf ib_coarse ib_mmd synth_bias

* macro
xlo     vdd_lo vss vtune vfine band3 band2 band1 band0 en ib_macro
+ lo_i_p lo_i_n lo_q_p lo_q_n fb_p fb_n ind_p ind_n raglo

* Phase detector and pump. Both KVCOs fall as their voltage rises, so a
* leading reference must lower vfine: the detector's up drives the pump's
* dn, and its dn the pump's up.
xpfd    vdd vss ref_clk fb_div hold up upb dn dnb pfd
xcp     vdd vss ib_cp dn dnb up upb cp gear charge_pump

* filter and slow path
xlf     vdd vss ib_lf hold cp vfine vtune vset gear loop_filter
xcoarse vdd vss ib_coarse vfine vset vtune gear coarse

* divider front end and retime
xfront  vdd vss fb_p fb_n p0 p1 mod_to_front clk_out ib_mmd mmd_front
xretime vdd vss div_out clk_out fb_div fb_divb retime
.ends raglo_synth
