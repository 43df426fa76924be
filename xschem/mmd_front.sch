v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
mmd_front.sch  MMD front end, two CML 2/3 cells
============================================================} -600 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -560 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -620 0 0 {name=p3 lab=fb_p}
C {ipin.sym} -560 -580 0 0 {name=p4 lab=fb_n}
C {ipin.sym} -560 -540 0 0 {name=p5 lab=p0}
C {ipin.sym} -560 -500 0 0 {name=p6 lab=p1}
C {ipin.sym} -560 -460 0 0 {name=p7 lab=mod_in}
C {opin.sym} -560 -420 0 0 {name=p8 lab=clk_out}
C {ipin.sym} -560 -380 0 0 {name=p9 lab=ib}
T {Bias: ib sinks 20 uA into the diode} -40 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ib diode, 2u/0.5 at 20 uA; tails are multiples} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
T {150 fF; holds ib against the tails' kicks} 240 50 0 0 0.2 0.2 {}
T {Cell 0 clock: fb amplified, then coupled onto the replica bias} -40 270 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=0.5e-6 l=4.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l8 lab=fb_amp_p}
T {load, 2.3 kohm, 690 mV at 300 uA; 15% above 2.0 kohm so that the clock reaches cell 0 with rppd at bcs} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R2 w=0.5e-6 l=4.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 300 430 0 0 {name=l10 lab=fb_amp_n}
T {load, 2.3 kohm, 690 mV at 300 uA; 15% above 2.0 kohm so that the clock reaches cell 0 with rppd at bcs} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l11 lab=fb_amp_tail}
C {lab_pin.sym} 580 400 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 620 430 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l14 lab=vss}
T {tail, 300 uA, 15 times the ib diode} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l15 lab=fb_amp_n}
C {lab_pin.sym} 880 400 0 0 {name=l16 lab=fb_p}
C {lab_pin.sym} 920 430 0 1 {name=l17 lab=fb_amp_tail}
C {lab_pin.sym} 920 400 0 1 {name=l18 lab=vss}
T {input half, 6u; gain near 2.5 on the fb swing} 840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l19 lab=fb_amp_p}
C {lab_pin.sym} 1180 400 0 0 {name=l20 lab=fb_n}
C {lab_pin.sym} 1220 430 0 1 {name=l21 lab=fb_amp_tail}
C {lab_pin.sym} 1220 400 0 1 {name=l22 lab=vss}
T {input half, 6u, as its pair} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l23 lab=fb_amp_p}
C {lab_pin.sym} 1500 430 0 0 {name=l24 lab=ck0_p}
T {101 fF, seven times the clock gates} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=C3 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l25 lab=fb_amp_n}
C {lab_pin.sym} 1800 430 0 0 {name=l26 lab=ck0_n}
T {101 fF, seven times the clock gates} 1740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=R3 w=0.5e-6 l=13.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=l27 lab=ck0_bias}
C {lab_pin.sym} 2100 430 0 0 {name=l28 lab=ck0_p}
T {7.0 kohm, corner near 230 MHz with the MIM; 10 kohm let the clock bias drift 2.1 mV with the higher ck0 level} 2040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=R4 w=0.5e-6 l=13.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l29 lab=ck0_bias}
C {lab_pin.sym} 2400 430 0 0 {name=l30 lab=ck0_n}
T {7.0 kohm, corner near 230 MHz with the MIM; 10 kohm let the clock bias drift 2.1 mV with the higher ck0 level} 2340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l31 lab=ck0_mirror}
C {lab_pin.sym} 2680 400 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 2720 430 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2720 400 0 1 {name=l34 lab=vss}
T {replica feed, 20 uA, as the ib diode} 2640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l36 lab=ck0_mirror}
C {lab_pin.sym} 3020 430 0 1 {name=l37 lab=ck0_mirror}
C {lab_pin.sym} 3020 400 0 1 {name=l38 lab=vdd}
T {replica feed diode, 2/0.5} 2940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 400 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 3280 400 0 0 {name=l40 lab=ck0_mirror}
C {lab_pin.sym} 3320 430 0 1 {name=l41 lab=ck0_bias}
C {lab_pin.sym} 3320 400 0 1 {name=l42 lab=vdd}
T {replica feed, 2/0.5, as its diode} 3240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l43 lab=ck0_bias}
C {lab_pin.sym} 3580 400 0 0 {name=l44 lab=ck0_bias}
C {lab_pin.sym} 3620 430 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 3620 400 0 1 {name=l46 lab=vss}
T {ck0 level, 0.8u/0.13 at 20 uA; 1.2u left ck0 50 mV too low for the switched tails at ss, 85 C and 1.08 V} 3540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 400 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 370 0 0 {name=l47 lab=ck0_bias}
C {lab_pin.sym} 3900 430 0 0 {name=l48 lab=vss}
T {96 fF; holds the clock bias} 3840 450 0 0 0.2 0.2 {}
T {Program and mod inputs at full CMOS swing} -40 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=p0}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=p0_bar}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=vdd}
T {p0 inverter, min size, pull-up} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l53 lab=p0_bar}
C {lab_pin.sym} 280 800 0 0 {name=l54 lab=p0}
C {lab_pin.sym} 320 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l56 lab=vss}
T {p0 inverter, min size, pull-down} 240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l58 lab=p1}
C {lab_pin.sym} 620 830 0 1 {name=l59 lab=p1_bar}
C {lab_pin.sym} 620 800 0 1 {name=l60 lab=vdd}
T {p1 inverter, min size, pull-up} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l61 lab=p1_bar}
C {lab_pin.sym} 880 800 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 920 830 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l64 lab=vss}
T {p1 inverter, min size, pull-down} 840 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l66 lab=mod_in}
C {lab_pin.sym} 1220 830 0 1 {name=l67 lab=mod_bar}
C {lab_pin.sym} 1220 800 0 1 {name=l68 lab=vdd}
T {mod_in inverter, drives a 5 um gate, pull-up} 1140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l69 lab=mod_bar}
C {lab_pin.sym} 1480 800 0 0 {name=l70 lab=mod_in}
C {lab_pin.sym} 1520 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=l72 lab=vss}
T {mod_in inverter, drives a 5 um gate, pull-down} 1440 850 0 0 0.2 0.2 {}
T {Cell 0: a0 = NOT (q0 OR s0), transparent while ck0 is low} -40 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R5 w=0.5e-6 l=6.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 0 1230 0 0 {name=l74 lab=a0_p}
T {load, 3.4 kohm; 0.3 V or more with the switched tail, also with rppd at bcs} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=R6 w=0.5e-6 l=6.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 300 1230 0 0 {name=l76 lab=a0_n}
T {load, 3.4 kohm; 0.3 V or more with the switched tail, also with rppd at bcs} 240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M15 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l77 lab=a0_track}
C {lab_pin.sym} 580 1200 0 0 {name=l78 lab=ck0_n}
C {lab_pin.sym} 620 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l80 lab=vss}
T {switched tail, 2.1u; about 120 uA when on} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M16 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l81 lab=a0_hold}
C {lab_pin.sym} 880 1200 0 0 {name=l82 lab=ck0_p}
C {lab_pin.sym} 920 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l84 lab=vss}
T {switched tail, 2.1u, as track} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M17 l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l85 lab=a0_n}
C {lab_pin.sym} 1180 1200 0 0 {name=l86 lab=q0_n}
C {lab_pin.sym} 1220 1230 0 1 {name=l87 lab=a0_track}
C {lab_pin.sym} 1220 1200 0 1 {name=l88 lab=vss}
T {data half, 4.2u; switches fully on 0.3 V} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=M18 l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l89 lab=a0_p}
C {lab_pin.sym} 1480 1200 0 0 {name=l90 lab=q0_p}
C {lab_pin.sym} 1520 1230 0 1 {name=l91 lab=a0_track}
C {lab_pin.sym} 1520 1200 0 1 {name=l92 lab=vss}
T {data half, 4.2u, as its pair} 1440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M19 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l93 lab=a0_n}
C {lab_pin.sym} 1780 1200 0 0 {name=l94 lab=a0_p}
C {lab_pin.sym} 1820 1230 0 1 {name=l95 lab=a0_hold}
C {lab_pin.sym} 1820 1200 0 1 {name=l96 lab=vss}
T {cross half, 2.8u; regenerates in a half period at slow_hot} 1740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=M20 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l97 lab=a0_p}
C {lab_pin.sym} 2080 1200 0 0 {name=l98 lab=a0_n}
C {lab_pin.sym} 2120 1230 0 1 {name=l99 lab=a0_hold}
C {lab_pin.sym} 2120 1200 0 1 {name=l100 lab=vss}
T {cross half, 2.8u, as its pair} 2040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M21 l=0.13u w=8.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l101 lab=a0_p}
C {lab_pin.sym} 2380 1200 0 0 {name=l102 lab=s0_p}
C {lab_pin.sym} 2420 1230 0 1 {name=l103 lab=a0_track}
C {lab_pin.sym} 2420 1200 0 1 {name=l104 lab=vss}
T {force to 0, 8.4u; twice the data half, takes two thirds of the track current while s0 swallows} 2340 1250 0 0 0.2 0.2 {}
T {Cell 0: q0 = a0, transparent while ck0 is high, the cell's output} -40 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R7 w=0.5e-6 l=4.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 0 1630 0 0 {name=l106 lab=q0_p}
T {load, 2.2 kohm; 0.3 V or more with the switched tail, also with rppd at bcs} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1600 0 0 {name=R8 w=0.5e-6 l=4.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 300 1630 0 0 {name=l108 lab=q0_n}
T {load, 2.2 kohm; 0.3 V or more with the switched tail, also with rppd at bcs} 240 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=M22 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l109 lab=q0_track}
C {lab_pin.sym} 580 1600 0 0 {name=l110 lab=ck0_p}
C {lab_pin.sym} 620 1630 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 1600 0 1 {name=l112 lab=vss}
T {switched tail, 3.6u; about 240 uA when on} 540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=M23 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l113 lab=q0_hold}
C {lab_pin.sym} 880 1600 0 0 {name=l114 lab=ck0_n}
C {lab_pin.sym} 920 1630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 920 1600 0 1 {name=l116 lab=vss}
T {switched tail, 3.6u, as track} 840 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M24 l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l117 lab=q0_n}
C {lab_pin.sym} 1180 1600 0 0 {name=l118 lab=a0_p}
C {lab_pin.sym} 1220 1630 0 1 {name=l119 lab=q0_track}
C {lab_pin.sym} 1220 1600 0 1 {name=l120 lab=vss}
T {data half, 7.2u; switches fully on 0.3 V} 1140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=M25 l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l121 lab=q0_p}
C {lab_pin.sym} 1480 1600 0 0 {name=l122 lab=a0_n}
C {lab_pin.sym} 1520 1630 0 1 {name=l123 lab=q0_track}
C {lab_pin.sym} 1520 1600 0 1 {name=l124 lab=vss}
T {data half, 7.2u, as its pair} 1440 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=M26 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l125 lab=q0_n}
C {lab_pin.sym} 1780 1600 0 0 {name=l126 lab=q0_p}
C {lab_pin.sym} 1820 1630 0 1 {name=l127 lab=q0_hold}
C {lab_pin.sym} 1820 1600 0 1 {name=l128 lab=vss}
T {cross half, 4.8u; regenerates in a half period at slow_hot} 1740 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=M27 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l129 lab=q0_p}
C {lab_pin.sym} 2080 1600 0 0 {name=l130 lab=q0_n}
C {lab_pin.sym} 2120 1630 0 1 {name=l131 lab=q0_hold}
C {lab_pin.sym} 2120 1600 0 1 {name=l132 lab=vss}
T {cross half, 4.8u, as its pair} 2040 1650 0 0 0.2 0.2 {}
T {Cell 0: x0 = q0 AND mod, transparent while ck0 is low, the mod output} -40 1870 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R9 w=0.5e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 0 2030 0 0 {name=l134 lab=x0_p}
T {load, 5.0 kohm; 0.3 V or more with the switched tail} -60 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2000 0 0 {name=R10 w=0.5e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1970 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 300 2030 0 0 {name=l136 lab=x0_n}
T {load, 5.0 kohm; 0.3 V or more with the switched tail} 240 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l137 lab=x0_track}
C {lab_pin.sym} 580 2000 0 0 {name=l138 lab=ck0_n}
C {lab_pin.sym} 620 2030 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 620 2000 0 1 {name=l140 lab=vss}
T {switched tail, 1.2u; about 65 uA when on} 540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=M29 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l141 lab=x0_hold}
C {lab_pin.sym} 880 2000 0 0 {name=l142 lab=ck0_p}
C {lab_pin.sym} 920 2030 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 920 2000 0 1 {name=l144 lab=vss}
T {switched tail, 1.2u, as track} 840 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M30 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l145 lab=x0_n}
C {lab_pin.sym} 1180 2000 0 0 {name=l146 lab=q0_p}
C {lab_pin.sym} 1220 2030 0 1 {name=l147 lab=x0_track}
C {lab_pin.sym} 1220 2000 0 1 {name=l148 lab=vss}
T {data half, 3u; switches fully on 0.3 V} 1140 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=M31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l149 lab=x0_p}
C {lab_pin.sym} 1480 2000 0 0 {name=l150 lab=q0_n}
C {lab_pin.sym} 1520 2030 0 1 {name=l151 lab=x0_track}
C {lab_pin.sym} 1520 2000 0 1 {name=l152 lab=vss}
T {data half, 3u, as its pair} 1440 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l153 lab=x0_n}
C {lab_pin.sym} 1780 2000 0 0 {name=l154 lab=x0_p}
C {lab_pin.sym} 1820 2030 0 1 {name=l155 lab=x0_hold}
C {lab_pin.sym} 1820 2000 0 1 {name=l156 lab=vss}
T {cross half, 2u; regenerates in a half period at slow_hot} 1740 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l157 lab=x0_p}
C {lab_pin.sym} 2080 2000 0 0 {name=l158 lab=x0_n}
C {lab_pin.sym} 2120 2030 0 1 {name=l159 lab=x0_hold}
C {lab_pin.sym} 2120 2000 0 1 {name=l160 lab=vss}
T {cross half, 2u, as its pair} 2040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=M34 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l161 lab=x0_p}
C {lab_pin.sym} 2380 2000 0 0 {name=l162 lab=x1_n}
C {lab_pin.sym} 2420 2030 0 1 {name=l163 lab=x0_track}
C {lab_pin.sym} 2420 2000 0 1 {name=l164 lab=vss}
T {force to 0, 6u; twice the data half, takes two thirds of the track current while mod is low} 2340 2050 0 0 0.2 0.2 {}
T {Cell 0: s0 = x0 AND p0, transparent while ck0 is high, the swallow} -40 2270 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R11 w=0.5e-6 l=7.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 0 2430 0 0 {name=l166 lab=s0_p}
T {load, 3.8 kohm; 0.3 V or more with the switched tail} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2400 0 0 {name=R12 w=0.5e-6 l=7.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2370 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 300 2430 0 0 {name=l168 lab=s0_n}
T {load, 3.8 kohm; 0.3 V or more with the switched tail} 240 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=M35 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l169 lab=s0_track}
C {lab_pin.sym} 580 2400 0 0 {name=l170 lab=ck0_p}
C {lab_pin.sym} 620 2430 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 620 2400 0 1 {name=l172 lab=vss}
T {switched tail, 1.6u; about 90 uA when on} 540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=M36 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l173 lab=s0_hold}
C {lab_pin.sym} 880 2400 0 0 {name=l174 lab=ck0_n}
C {lab_pin.sym} 920 2430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 920 2400 0 1 {name=l176 lab=vss}
T {switched tail, 1.6u, as track} 840 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M37 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l177 lab=s0_n}
C {lab_pin.sym} 1180 2400 0 0 {name=l178 lab=x0_p}
C {lab_pin.sym} 1220 2430 0 1 {name=l179 lab=s0_track}
C {lab_pin.sym} 1220 2400 0 1 {name=l180 lab=vss}
T {data half, 3.6u; switches fully on 0.3 V} 1140 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=M38 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l181 lab=s0_p}
C {lab_pin.sym} 1480 2400 0 0 {name=l182 lab=x0_n}
C {lab_pin.sym} 1520 2430 0 1 {name=l183 lab=s0_track}
C {lab_pin.sym} 1520 2400 0 1 {name=l184 lab=vss}
T {data half, 3.6u, as its pair} 1440 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=M39 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l185 lab=s0_n}
C {lab_pin.sym} 1780 2400 0 0 {name=l186 lab=s0_p}
C {lab_pin.sym} 1820 2430 0 1 {name=l187 lab=s0_hold}
C {lab_pin.sym} 1820 2400 0 1 {name=l188 lab=vss}
T {cross half, 2.4u; regenerates in a half period at slow_hot} 1740 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=M40 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l189 lab=s0_p}
C {lab_pin.sym} 2080 2400 0 0 {name=l190 lab=s0_n}
C {lab_pin.sym} 2120 2430 0 1 {name=l191 lab=s0_hold}
C {lab_pin.sym} 2120 2400 0 1 {name=l192 lab=vss}
T {cross half, 2.4u, as its pair} 2040 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=M41 l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l193 lab=s0_p}
C {lab_pin.sym} 2380 2400 0 0 {name=l194 lab=p0_bar}
C {lab_pin.sym} 2420 2430 0 1 {name=l195 lab=s0_track}
C {lab_pin.sym} 2420 2400 0 1 {name=l196 lab=vss}
T {force to 0, 7.2u; twice the data half, takes two thirds of the track current while p0 is low} 2340 2450 0 0 0.2 0.2 {}
T {Cell 1 clock: q0 shifted down to the clock level} -40 2670 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=R13 w=0.5e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 0 2830 0 0 {name=l198 lab=ck1_top}
T {1.88 kohm, drops the common mode 150 mV} -60 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2800 0 0 {name=R14 w=0.5e-6 l=7.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2770 0 0 {name=l199 lab=ck1_top}
C {lab_pin.sym} 300 2830 0 0 {name=l200 lab=ck1_p}
T {load, 3.8 kohm, 300 mV at 80 uA} 240 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2800 0 0 {name=R15 w=0.5e-6 l=7.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2770 0 0 {name=l201 lab=ck1_top}
C {lab_pin.sym} 600 2830 0 0 {name=l202 lab=ck1_n}
T {load, 3.8 kohm, 300 mV at 80 uA} 540 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2800 0 0 {name=M42 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2770 0 1 {name=l203 lab=ck1_tail}
C {lab_pin.sym} 880 2800 0 0 {name=l204 lab=ib}
C {lab_pin.sym} 920 2830 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 920 2800 0 1 {name=l206 lab=vss}
T {tail, 80 uA, 4 times the ib diode} 840 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=M43 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=l207 lab=ck1_n}
C {lab_pin.sym} 1180 2800 0 0 {name=l208 lab=q0_p}
C {lab_pin.sym} 1220 2830 0 1 {name=l209 lab=ck1_tail}
C {lab_pin.sym} 1220 2800 0 1 {name=l210 lab=vss}
T {input half, 2.4u; switches fully on 0.3 V} 1140 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2800 0 0 {name=M44 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 1 {name=l211 lab=ck1_p}
C {lab_pin.sym} 1480 2800 0 0 {name=l212 lab=q0_n}
C {lab_pin.sym} 1520 2830 0 1 {name=l213 lab=ck1_tail}
C {lab_pin.sym} 1520 2800 0 1 {name=l214 lab=vss}
T {input half, 2.4u, as its pair} 1440 2850 0 0 0.2 0.2 {}
T {Cell 1: a1 = NOT (q1 OR s1), transparent while ck1 is low} -40 3070 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=R16 w=0.5e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 0 3230 0 0 {name=l216 lab=a1_p}
T {load, 6.0 kohm, 300 mV at 50 uA} -60 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 3200 0 0 {name=R17 w=0.5e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3170 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 300 3230 0 0 {name=l218 lab=a1_n}
T {load, 6.0 kohm, 300 mV at 50 uA} 240 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=M45 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 1 {name=l219 lab=a1_tail}
C {lab_pin.sym} 580 3200 0 0 {name=l220 lab=ib}
C {lab_pin.sym} 620 3230 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 620 3200 0 1 {name=l222 lab=vss}
T {tail, 50 uA, 2.5 times the ib diode} 540 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3200 0 0 {name=M46 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3170 0 1 {name=l223 lab=a1_track}
C {lab_pin.sym} 880 3200 0 0 {name=l224 lab=ck1_n}
C {lab_pin.sym} 920 3230 0 1 {name=l225 lab=a1_tail}
C {lab_pin.sym} 920 3200 0 1 {name=l226 lab=vss}
T {track clock, 1.5u; steers 50 uA on 0.3 V} 840 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=M47 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=l227 lab=a1_hold}
C {lab_pin.sym} 1180 3200 0 0 {name=l228 lab=ck1_p}
C {lab_pin.sym} 1220 3230 0 1 {name=l229 lab=a1_tail}
C {lab_pin.sym} 1220 3200 0 1 {name=l230 lab=vss}
T {hold clock, 1.5u, as track} 1140 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3200 0 0 {name=M48 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 1 {name=l231 lab=a1_n}
C {lab_pin.sym} 1480 3200 0 0 {name=l232 lab=q1_n}
C {lab_pin.sym} 1520 3230 0 1 {name=l233 lab=a1_track}
C {lab_pin.sym} 1520 3200 0 1 {name=l234 lab=vss}
T {data half, 3u; low Vgs leaves the clock pair headroom} 1440 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3200 0 0 {name=M49 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 1 {name=l235 lab=a1_p}
C {lab_pin.sym} 1780 3200 0 0 {name=l236 lab=q1_p}
C {lab_pin.sym} 1820 3230 0 1 {name=l237 lab=a1_track}
C {lab_pin.sym} 1820 3200 0 1 {name=l238 lab=vss}
T {data half, 3u, as its pair} 1740 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3200 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3170 0 1 {name=l239 lab=a1_n}
C {lab_pin.sym} 2080 3200 0 0 {name=l240 lab=a1_p}
C {lab_pin.sym} 2120 3230 0 1 {name=l241 lab=a1_hold}
C {lab_pin.sym} 2120 3200 0 1 {name=l242 lab=vss}
T {cross half, 2u; regenerates in a half period at slow_hot} 2040 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3200 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3170 0 1 {name=l243 lab=a1_p}
C {lab_pin.sym} 2380 3200 0 0 {name=l244 lab=a1_n}
C {lab_pin.sym} 2420 3230 0 1 {name=l245 lab=a1_hold}
C {lab_pin.sym} 2420 3200 0 1 {name=l246 lab=vss}
T {cross half, 2u, as its pair} 2340 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3200 0 0 {name=M52 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3170 0 1 {name=l247 lab=a1_p}
C {lab_pin.sym} 2680 3200 0 0 {name=l248 lab=s1_p}
C {lab_pin.sym} 2720 3230 0 1 {name=l249 lab=a1_track}
C {lab_pin.sym} 2720 3200 0 1 {name=l250 lab=vss}
T {force to 0, 6u; twice the data half, takes two thirds of the track current while s1 swallows} 2640 3250 0 0 0.2 0.2 {}
T {Cell 1: q1 = a1, transparent while ck1 is high, the cell's output} -40 3470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=R18 w=0.5e-6 l=11.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 0 3630 0 0 {name=l252 lab=q1_p}
T {load, 6.3 kohm, 500 mV at 80 uA} -60 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 3600 0 0 {name=R19 w=0.5e-6 l=11.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3570 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 300 3630 0 0 {name=l254 lab=q1_n}
T {load, 6.3 kohm, 500 mV at 80 uA} 240 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=M53 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3570 0 1 {name=l255 lab=q1_tail}
C {lab_pin.sym} 580 3600 0 0 {name=l256 lab=ib}
C {lab_pin.sym} 620 3630 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 620 3600 0 1 {name=l258 lab=vss}
T {tail, 80 uA, 4 times the ib diode} 540 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3600 0 0 {name=M54 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3570 0 1 {name=l259 lab=q1_track}
C {lab_pin.sym} 880 3600 0 0 {name=l260 lab=ck1_p}
C {lab_pin.sym} 920 3630 0 1 {name=l261 lab=q1_tail}
C {lab_pin.sym} 920 3600 0 1 {name=l262 lab=vss}
T {track clock, 1.8u; steers 80 uA on 0.3 V} 840 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=M55 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 1 {name=l263 lab=q1_hold}
C {lab_pin.sym} 1180 3600 0 0 {name=l264 lab=ck1_n}
C {lab_pin.sym} 1220 3630 0 1 {name=l265 lab=q1_tail}
C {lab_pin.sym} 1220 3600 0 1 {name=l266 lab=vss}
T {hold clock, 1.8u, as track} 1140 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3600 0 0 {name=M56 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3570 0 1 {name=l267 lab=q1_n}
C {lab_pin.sym} 1480 3600 0 0 {name=l268 lab=a1_p}
C {lab_pin.sym} 1520 3630 0 1 {name=l269 lab=q1_track}
C {lab_pin.sym} 1520 3600 0 1 {name=l270 lab=vss}
T {data half, 3.6u; low Vgs leaves the clock pair headroom} 1440 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3600 0 0 {name=M57 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3570 0 1 {name=l271 lab=q1_p}
C {lab_pin.sym} 1780 3600 0 0 {name=l272 lab=a1_n}
C {lab_pin.sym} 1820 3630 0 1 {name=l273 lab=q1_track}
C {lab_pin.sym} 1820 3600 0 1 {name=l274 lab=vss}
T {data half, 3.6u, as its pair} 1740 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3600 0 0 {name=M58 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3570 0 1 {name=l275 lab=q1_n}
C {lab_pin.sym} 2080 3600 0 0 {name=l276 lab=q1_p}
C {lab_pin.sym} 2120 3630 0 1 {name=l277 lab=q1_hold}
C {lab_pin.sym} 2120 3600 0 1 {name=l278 lab=vss}
T {cross half, 2.4u; regenerates in a half period at slow_hot} 2040 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3600 0 0 {name=M59 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3570 0 1 {name=l279 lab=q1_p}
C {lab_pin.sym} 2380 3600 0 0 {name=l280 lab=q1_n}
C {lab_pin.sym} 2420 3630 0 1 {name=l281 lab=q1_hold}
C {lab_pin.sym} 2420 3600 0 1 {name=l282 lab=vss}
T {cross half, 2.4u, as its pair} 2340 3650 0 0 0.2 0.2 {}
T {Cell 1: x1 = q1 AND mod, transparent while ck1 is low, the mod output} -40 3870 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 4000 0 0 {name=R20 w=0.5e-6 l=14.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3970 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 0 4030 0 0 {name=l284 lab=x1_p}
T {load, 7.5 kohm, 300 mV at 40 uA} -60 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 4000 0 0 {name=R21 w=0.5e-6 l=14.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3970 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 300 4030 0 0 {name=l286 lab=x1_n}
T {load, 7.5 kohm, 300 mV at 40 uA} 240 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4000 0 0 {name=M60 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3970 0 1 {name=l287 lab=x1_tail}
C {lab_pin.sym} 580 4000 0 0 {name=l288 lab=ib}
C {lab_pin.sym} 620 4030 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 620 4000 0 1 {name=l290 lab=vss}
T {tail, 40 uA, 2 times the ib diode} 540 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4000 0 0 {name=M61 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3970 0 1 {name=l291 lab=x1_track}
C {lab_pin.sym} 880 4000 0 0 {name=l292 lab=ck1_n}
C {lab_pin.sym} 920 4030 0 1 {name=l293 lab=x1_tail}
C {lab_pin.sym} 920 4000 0 1 {name=l294 lab=vss}
T {track clock, 1.2u; steers 40 uA on 0.3 V} 840 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4000 0 0 {name=M62 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 1 {name=l295 lab=x1_hold}
C {lab_pin.sym} 1180 4000 0 0 {name=l296 lab=ck1_p}
C {lab_pin.sym} 1220 4030 0 1 {name=l297 lab=x1_tail}
C {lab_pin.sym} 1220 4000 0 1 {name=l298 lab=vss}
T {hold clock, 1.2u, as track} 1140 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4000 0 0 {name=M63 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3970 0 1 {name=l299 lab=x1_n}
C {lab_pin.sym} 1480 4000 0 0 {name=l300 lab=q1_p}
C {lab_pin.sym} 1520 4030 0 1 {name=l301 lab=x1_track}
C {lab_pin.sym} 1520 4000 0 1 {name=l302 lab=vss}
T {data half, 2.4u; low Vgs leaves the clock pair headroom} 1440 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4000 0 0 {name=M64 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3970 0 1 {name=l303 lab=x1_p}
C {lab_pin.sym} 1780 4000 0 0 {name=l304 lab=q1_n}
C {lab_pin.sym} 1820 4030 0 1 {name=l305 lab=x1_track}
C {lab_pin.sym} 1820 4000 0 1 {name=l306 lab=vss}
T {data half, 2.4u, as its pair} 1740 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4000 0 0 {name=M65 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3970 0 1 {name=l307 lab=x1_n}
C {lab_pin.sym} 2080 4000 0 0 {name=l308 lab=x1_p}
C {lab_pin.sym} 2120 4030 0 1 {name=l309 lab=x1_hold}
C {lab_pin.sym} 2120 4000 0 1 {name=l310 lab=vss}
T {cross half, 1.6u; regenerates in a half period at slow_hot} 2040 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4000 0 0 {name=M66 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3970 0 1 {name=l311 lab=x1_p}
C {lab_pin.sym} 2380 4000 0 0 {name=l312 lab=x1_n}
C {lab_pin.sym} 2420 4030 0 1 {name=l313 lab=x1_hold}
C {lab_pin.sym} 2420 4000 0 1 {name=l314 lab=vss}
T {cross half, 1.6u, as its pair} 2340 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4000 0 0 {name=M67 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3970 0 1 {name=l315 lab=x1_p}
C {lab_pin.sym} 2680 4000 0 0 {name=l316 lab=mod_bar}
C {lab_pin.sym} 2720 4030 0 1 {name=l317 lab=x1_track}
C {lab_pin.sym} 2720 4000 0 1 {name=l318 lab=vss}
T {force to 0, 4.8u; twice the data half, takes two thirds of the track current while mod is low} 2640 4050 0 0 0.2 0.2 {}
T {Cell 1: s1 = x1 AND p1, transparent while ck1 is high, the swallow} -40 4270 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 4400 0 0 {name=R22 w=0.5e-6 l=14.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4370 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 0 4430 0 0 {name=l320 lab=s1_p}
T {load, 7.5 kohm, 300 mV at 40 uA} -60 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 4400 0 0 {name=R23 w=0.5e-6 l=14.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 4370 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 300 4430 0 0 {name=l322 lab=s1_n}
T {load, 7.5 kohm, 300 mV at 40 uA} 240 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4400 0 0 {name=M68 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4370 0 1 {name=l323 lab=s1_tail}
C {lab_pin.sym} 580 4400 0 0 {name=l324 lab=ib}
C {lab_pin.sym} 620 4430 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 620 4400 0 1 {name=l326 lab=vss}
T {tail, 40 uA, 2 times the ib diode} 540 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4400 0 0 {name=M69 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4370 0 1 {name=l327 lab=s1_track}
C {lab_pin.sym} 880 4400 0 0 {name=l328 lab=ck1_p}
C {lab_pin.sym} 920 4430 0 1 {name=l329 lab=s1_tail}
C {lab_pin.sym} 920 4400 0 1 {name=l330 lab=vss}
T {track clock, 1.2u; steers 40 uA on 0.3 V} 840 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4400 0 0 {name=M70 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4370 0 1 {name=l331 lab=s1_hold}
C {lab_pin.sym} 1180 4400 0 0 {name=l332 lab=ck1_n}
C {lab_pin.sym} 1220 4430 0 1 {name=l333 lab=s1_tail}
C {lab_pin.sym} 1220 4400 0 1 {name=l334 lab=vss}
T {hold clock, 1.2u, as track} 1140 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4400 0 0 {name=M71 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4370 0 1 {name=l335 lab=s1_n}
C {lab_pin.sym} 1480 4400 0 0 {name=l336 lab=x1_p}
C {lab_pin.sym} 1520 4430 0 1 {name=l337 lab=s1_track}
C {lab_pin.sym} 1520 4400 0 1 {name=l338 lab=vss}
T {data half, 2.4u; low Vgs leaves the clock pair headroom} 1440 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4400 0 0 {name=M72 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4370 0 1 {name=l339 lab=s1_p}
C {lab_pin.sym} 1780 4400 0 0 {name=l340 lab=x1_n}
C {lab_pin.sym} 1820 4430 0 1 {name=l341 lab=s1_track}
C {lab_pin.sym} 1820 4400 0 1 {name=l342 lab=vss}
T {data half, 2.4u, as its pair} 1740 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4400 0 0 {name=M73 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4370 0 1 {name=l343 lab=s1_n}
C {lab_pin.sym} 2080 4400 0 0 {name=l344 lab=s1_p}
C {lab_pin.sym} 2120 4430 0 1 {name=l345 lab=s1_hold}
C {lab_pin.sym} 2120 4400 0 1 {name=l346 lab=vss}
T {cross half, 1.6u; regenerates in a half period at slow_hot} 2040 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4400 0 0 {name=M74 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 4370 0 1 {name=l347 lab=s1_p}
C {lab_pin.sym} 2380 4400 0 0 {name=l348 lab=s1_n}
C {lab_pin.sym} 2420 4430 0 1 {name=l349 lab=s1_hold}
C {lab_pin.sym} 2420 4400 0 1 {name=l350 lab=vss}
T {cross half, 1.6u, as its pair} 2340 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4400 0 0 {name=M75 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4370 0 1 {name=l351 lab=s1_p}
C {lab_pin.sym} 2680 4400 0 0 {name=l352 lab=p1_bar}
C {lab_pin.sym} 2720 4430 0 1 {name=l353 lab=s1_track}
C {lab_pin.sym} 2720 4400 0 1 {name=l354 lab=vss}
T {force to 0, 4.8u; twice the data half, takes two thirds of the track current while p1 is low} 2640 4450 0 0 0.2 0.2 {}
T {CML to CMOS: c1 follows q1, then two inverters} -40 4670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=M76 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l355 lab=c1_mirror}
C {lab_pin.sym} -20 4800 0 0 {name=l356 lab=q1_p}
C {lab_pin.sym} 20 4830 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 20 4800 0 1 {name=l358 lab=vss}
T {input half, 0.4u/0.13, no tail, so c1 swings near the rails} -60 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4800 0 0 {name=M77 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4770 0 1 {name=l359 lab=c1}
C {lab_pin.sym} 280 4800 0 0 {name=l360 lab=q1_n}
C {lab_pin.sym} 320 4830 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 320 4800 0 1 {name=l362 lab=vss}
T {input half, 0.4u/0.13, as its pair} 240 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4800 0 0 {name=M78 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4770 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 580 4800 0 0 {name=l364 lab=c1_mirror}
C {lab_pin.sym} 620 4830 0 1 {name=l365 lab=c1_mirror}
C {lab_pin.sym} 620 4800 0 1 {name=l366 lab=vdd}
T {mirror diode, 0.8u/0.13; copies the q1_p branch} 540 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4800 0 0 {name=M79 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4770 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 880 4800 0 0 {name=l368 lab=c1_mirror}
C {lab_pin.sym} 920 4830 0 1 {name=l369 lab=c1}
C {lab_pin.sym} 920 4800 0 1 {name=l370 lab=vdd}
T {mirror output, 0.8u/0.13, as the diode} 840 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4800 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4770 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 1180 4800 0 0 {name=l372 lab=c1}
C {lab_pin.sym} 1220 4830 0 1 {name=l373 lab=c2}
C {lab_pin.sym} 1220 4800 0 1 {name=l374 lab=vdd}
T {first inverter, light load on c1, pull-up} 1140 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4800 0 0 {name=M81 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4770 0 1 {name=l375 lab=c2}
C {lab_pin.sym} 1480 4800 0 0 {name=l376 lab=c1}
C {lab_pin.sym} 1520 4830 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 1520 4800 0 1 {name=l378 lab=vss}
T {first inverter, light load on c1, pull-down} 1440 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4800 0 0 {name=M82 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4770 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1780 4800 0 0 {name=l380 lab=c2}
C {lab_pin.sym} 1820 4830 0 1 {name=l381 lab=clk_out}
C {lab_pin.sym} 1820 4800 0 1 {name=l382 lab=vdd}
T {clk_out driver, 40 fF in 60 ps, pull-up} 1740 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4800 0 0 {name=M83 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4770 0 1 {name=l383 lab=clk_out}
C {lab_pin.sym} 2080 4800 0 0 {name=l384 lab=c2}
C {lab_pin.sym} 2120 4830 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 2120 4800 0 1 {name=l386 lab=vss}
T {clk_out driver, 40 fF in 60 ps, pull-down} 2040 4850 0 0 0.2 0.2 {}
