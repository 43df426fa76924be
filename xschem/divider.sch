v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
divider.sch  RAGLO divide-by-two with I and Q outputs
========================================================} -560 -1120 0 0 0.4 0.4 {}
C {iopin.sym} -520 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -520 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} -520 -840 0 0 {name=p3 lab=clk_p}
C {ipin.sym} -520 -810 0 0 {name=p4 lab=clk_n}
C {opin.sym} -520 -780 0 0 {name=p5 lab=i_p}
C {opin.sym} -520 -750 0 0 {name=p6 lab=i_n}
C {opin.sym} -520 -720 0 0 {name=p7 lab=q_p}
C {opin.sym} -520 -690 0 0 {name=p8 lab=q_n}
C {ipin.sym} -520 -660 0 0 {name=p9 lab=ib}
T {Master latch (I), transparent while clk_p is high} -40 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -860 0 0 {name=R1a w=3e-6 l=8.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -890 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -830 0 0 {name=l2 lab=i_p}
T {load half, 760 ohm; two in parallel give 380 ohm a side} 30 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -860 0 0 {name=R1b w=3e-6 l=8.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -890 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -830 0 0 {name=l4 lab=i_p}
T {load half, 760 ohm; two in parallel give 380 ohm a side} 330 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -860 0 0 {name=R2a w=3e-6 l=8.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -890 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 600 -830 0 0 {name=l6 lab=i_n}
T {load half, 760 ohm; two in parallel give 380 ohm a side} 630 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -860 0 0 {name=R2b w=3e-6 l=8.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -890 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 900 -830 0 0 {name=l8 lab=i_n}
T {load half, 760 ohm; two in parallel give 380 ohm a side} 930 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -660 0 0 {name=M3a l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -690 0 1 {name=l9 lab=i_n}
C {lab_pin.sym} -20 -660 0 0 {name=l10 lab=q_n}
C {lab_pin.sym} 20 -630 0 1 {name=l11 lab=master_track}
C {lab_pin.sym} 20 -660 0 1 {name=l12 lab=vss}
T {data half, 10/0.13; short L keeps the output pole above 5 GHz} -60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -660 0 0 {name=M3b l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -690 0 1 {name=l13 lab=i_n}
C {lab_pin.sym} 280 -660 0 0 {name=l14 lab=q_n}
C {lab_pin.sym} 320 -630 0 1 {name=l15 lab=master_track}
C {lab_pin.sym} 320 -660 0 1 {name=l16 lab=vss}
T {data half, 10/0.13; short L keeps the output pole above 5 GHz} 240 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -660 0 0 {name=M4a l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -690 0 1 {name=l17 lab=i_p}
C {lab_pin.sym} 580 -660 0 0 {name=l18 lab=q_p}
C {lab_pin.sym} 620 -630 0 1 {name=l19 lab=master_track}
C {lab_pin.sym} 620 -660 0 1 {name=l20 lab=vss}
T {data half, 10/0.13; short L keeps the output pole above 5 GHz} 540 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -660 0 0 {name=M4b l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -690 0 1 {name=l21 lab=i_p}
C {lab_pin.sym} 880 -660 0 0 {name=l22 lab=q_p}
C {lab_pin.sym} 920 -630 0 1 {name=l23 lab=master_track}
C {lab_pin.sym} 920 -660 0 1 {name=l24 lab=vss}
T {data half, 10/0.13; short L keeps the output pole above 5 GHz} 840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -660 0 0 {name=M5a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -690 0 1 {name=l25 lab=i_n}
C {lab_pin.sym} 1180 -660 0 0 {name=l26 lab=i_p}
C {lab_pin.sym} 1220 -630 0 1 {name=l27 lab=master_hold}
C {lab_pin.sym} 1220 -660 0 1 {name=l28 lab=vss}
T {cross half, 8/0.13; holds with gain at slow_hot} 1140 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -660 0 0 {name=M5b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -690 0 1 {name=l29 lab=i_n}
C {lab_pin.sym} 1480 -660 0 0 {name=l30 lab=i_p}
C {lab_pin.sym} 1520 -630 0 1 {name=l31 lab=master_hold}
C {lab_pin.sym} 1520 -660 0 1 {name=l32 lab=vss}
T {cross half, 8/0.13; holds with gain at slow_hot} 1440 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -660 0 0 {name=M6a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -690 0 1 {name=l33 lab=i_p}
C {lab_pin.sym} 1780 -660 0 0 {name=l34 lab=i_n}
C {lab_pin.sym} 1820 -630 0 1 {name=l35 lab=master_hold}
C {lab_pin.sym} 1820 -660 0 1 {name=l36 lab=vss}
T {cross half, 8/0.13; holds with gain at slow_hot} 1740 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -660 0 0 {name=M6b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -690 0 1 {name=l37 lab=i_p}
C {lab_pin.sym} 2080 -660 0 0 {name=l38 lab=i_n}
C {lab_pin.sym} 2120 -630 0 1 {name=l39 lab=master_hold}
C {lab_pin.sym} 2120 -660 0 1 {name=l40 lab=vss}
T {cross half, 8/0.13; holds with gain at slow_hot} 2040 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -460 0 0 {name=M1a l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l41 lab=master_track}
C {lab_pin.sym} -20 -460 0 0 {name=l42 lab=clock_gate_p}
C {lab_pin.sym} 20 -430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 -460 0 1 {name=l44 lab=vss}
T {track clock half, 16/0.13, 27 times the replica} -60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -460 0 0 {name=M1b l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -490 0 1 {name=l45 lab=master_track}
C {lab_pin.sym} 280 -460 0 0 {name=l46 lab=clock_gate_p}
C {lab_pin.sym} 320 -430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 -460 0 1 {name=l48 lab=vss}
T {track clock half, 16/0.13, 27 times the replica} 240 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -460 0 0 {name=M2a l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -490 0 1 {name=l49 lab=master_hold}
C {lab_pin.sym} 880 -460 0 0 {name=l50 lab=clock_gate_n}
C {lab_pin.sym} 920 -430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 -460 0 1 {name=l52 lab=vss}
T {hold clock half, 6/0.13, 10 times the replica} 840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -460 0 0 {name=M2b l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -490 0 1 {name=l53 lab=master_hold}
C {lab_pin.sym} 1180 -460 0 0 {name=l54 lab=clock_gate_n}
C {lab_pin.sym} 1220 -430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 -460 0 1 {name=l56 lab=vss}
T {hold clock half, 6/0.13, 10 times the replica} 1140 -410 0 0 0.2 0.2 {}
T {Slave latch (Q), transparent while clk_n is high} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R3a w=3e-6 l=8.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l58 lab=q_p}
T {load half, 760 ohm; two in parallel give 380 ohm a side} 30 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R3b w=3e-6 l=8.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 300 -170 0 0 {name=l60 lab=q_p}
T {load half, 760 ohm; two in parallel give 380 ohm a side} 330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R4a w=3e-6 l=8.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 600 -170 0 0 {name=l62 lab=q_n}
T {load half, 760 ohm; two in parallel give 380 ohm a side} 630 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=R4b w=3e-6 l=8.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 900 -170 0 0 {name=l64 lab=q_n}
T {load half, 760 ohm; two in parallel give 380 ohm a side} 930 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9a l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l65 lab=q_n}
C {lab_pin.sym} -20 0 0 0 {name=l66 lab=i_p}
C {lab_pin.sym} 20 30 0 1 {name=l67 lab=slave_track}
C {lab_pin.sym} 20 0 0 1 {name=l68 lab=vss}
T {data half, 10/0.13; short L keeps the output pole above 5 GHz} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M9b l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l69 lab=q_n}
C {lab_pin.sym} 280 0 0 0 {name=l70 lab=i_p}
C {lab_pin.sym} 320 30 0 1 {name=l71 lab=slave_track}
C {lab_pin.sym} 320 0 0 1 {name=l72 lab=vss}
T {data half, 10/0.13; short L keeps the output pole above 5 GHz} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M10a l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l73 lab=q_p}
C {lab_pin.sym} 580 0 0 0 {name=l74 lab=i_n}
C {lab_pin.sym} 620 30 0 1 {name=l75 lab=slave_track}
C {lab_pin.sym} 620 0 0 1 {name=l76 lab=vss}
T {data half, 10/0.13; short L keeps the output pole above 5 GHz} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M10b l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l77 lab=q_p}
C {lab_pin.sym} 880 0 0 0 {name=l78 lab=i_n}
C {lab_pin.sym} 920 30 0 1 {name=l79 lab=slave_track}
C {lab_pin.sym} 920 0 0 1 {name=l80 lab=vss}
T {data half, 10/0.13; short L keeps the output pole above 5 GHz} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M11a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l81 lab=q_n}
C {lab_pin.sym} 1180 0 0 0 {name=l82 lab=q_p}
C {lab_pin.sym} 1220 30 0 1 {name=l83 lab=slave_hold}
C {lab_pin.sym} 1220 0 0 1 {name=l84 lab=vss}
T {cross half, 8/0.13; holds with gain at slow_hot} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M11b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l85 lab=q_n}
C {lab_pin.sym} 1480 0 0 0 {name=l86 lab=q_p}
C {lab_pin.sym} 1520 30 0 1 {name=l87 lab=slave_hold}
C {lab_pin.sym} 1520 0 0 1 {name=l88 lab=vss}
T {cross half, 8/0.13; holds with gain at slow_hot} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M12a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l89 lab=q_p}
C {lab_pin.sym} 1780 0 0 0 {name=l90 lab=q_n}
C {lab_pin.sym} 1820 30 0 1 {name=l91 lab=slave_hold}
C {lab_pin.sym} 1820 0 0 1 {name=l92 lab=vss}
T {cross half, 8/0.13; holds with gain at slow_hot} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M12b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l93 lab=q_p}
C {lab_pin.sym} 2080 0 0 0 {name=l94 lab=q_n}
C {lab_pin.sym} 2120 30 0 1 {name=l95 lab=slave_hold}
C {lab_pin.sym} 2120 0 0 1 {name=l96 lab=vss}
T {cross half, 8/0.13; holds with gain at slow_hot} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7a l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l97 lab=slave_track}
C {lab_pin.sym} -20 200 0 0 {name=l98 lab=clock_gate_n}
C {lab_pin.sym} 20 230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l100 lab=vss}
T {track clock half, 16/0.13, 27 times the replica} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M7b l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l101 lab=slave_track}
C {lab_pin.sym} 280 200 0 0 {name=l102 lab=clock_gate_n}
C {lab_pin.sym} 320 230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l104 lab=vss}
T {track clock half, 16/0.13, 27 times the replica} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M8a l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l105 lab=slave_hold}
C {lab_pin.sym} 880 200 0 0 {name=l106 lab=clock_gate_p}
C {lab_pin.sym} 920 230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l108 lab=vss}
T {hold clock half, 6/0.13, 10 times the replica} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M8b l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l109 lab=slave_hold}
C {lab_pin.sym} 1180 200 0 0 {name=l110 lab=clock_gate_p}
C {lab_pin.sym} 1220 230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l112 lab=vss}
T {hold clock half, 6/0.13, 10 times the replica} 1140 250 0 0 0.2 0.2 {}
T {Clock bias-T and replica} 2650 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -860 0 0 {name=C1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -890 0 0 {name=l113 lab=clk_p}
C {lab_pin.sym} 2700 -830 0 0 {name=l114 lab=clock_gate_p}
T {256 fF, six times the gates; 58 fF on the tank at 4884 MHz} 2730 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -860 0 0 {name=C2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -890 0 0 {name=l115 lab=clk_n}
C {lab_pin.sym} 3000 -830 0 0 {name=l116 lab=clock_gate_n}
T {256 fF, six times the gates; 58 fF on the tank at 4884 MHz} 3030 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -660 0 0 {name=R5 w=0.5e-6 l=7.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -690 0 0 {name=l117 lab=ib}
C {lab_pin.sym} 2700 -630 0 0 {name=l118 lab=clock_gate_p}
T {4 kohm; the gate bias settles in about 1 ns after the VCO common mode steps at start-up} 2730 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -660 0 0 {name=R6 w=0.5e-6 l=7.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -690 0 0 {name=l119 lab=ib}
C {lab_pin.sym} 3000 -630 0 0 {name=l120 lab=clock_gate_n}
T {4 kohm; the gate bias settles in about 1 ns after the VCO common mode steps at start-up} 3030 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -460 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -490 0 1 {name=l121 lab=ib}
C {lab_pin.sym} 2680 -460 0 0 {name=l122 lab=ib}
C {lab_pin.sym} 2720 -430 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2720 -460 0 1 {name=l124 lab=vss}
T {replica at 60 uA holds the clock gates near Vth, so each clock device turns fully off in its low half} 2640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -460 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -490 0 0 {name=l125 lab=ib}
C {lab_pin.sym} 3000 -430 0 0 {name=l126 lab=vss}
T {600 fF, keeps the replica gate quiet} 3030 -470 0 0 0.2 0.2 {}
