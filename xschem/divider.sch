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
C {sg13g2_pr/rppd.sym} 0 -860 0 0 {name=R1 w=3e-6 l=6.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -890 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -830 0 0 {name=l2 lab=i_p}
T {load, 0.59 kohm, 3 um wide so that its 0.3 % mismatch keeps the output offset small} 30 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -860 0 0 {name=R2 w=3e-6 l=6.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -890 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -830 0 0 {name=l4 lab=i_n}
T {load, 0.59 kohm, 3 um wide so that its 0.3 % mismatch keeps the output offset small} 330 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -660 0 0 {name=M3 l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -690 0 1 {name=l5 lab=i_n}
C {lab_pin.sym} -20 -660 0 0 {name=l6 lab=q_n}
C {lab_pin.sym} 20 -630 0 1 {name=l7 lab=master_track}
C {lab_pin.sym} 20 -660 0 1 {name=l8 lab=vss}
T {data pair, wide for low Vov and full steering} -60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -660 0 0 {name=M4 l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -690 0 1 {name=l9 lab=i_p}
C {lab_pin.sym} 280 -660 0 0 {name=l10 lab=q_p}
C {lab_pin.sym} 320 -630 0 1 {name=l11 lab=master_track}
C {lab_pin.sym} 320 -660 0 1 {name=l12 lab=vss}
T {data pair, wide for low Vov and full steering} 240 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -660 0 0 {name=M5 l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -690 0 1 {name=l13 lab=i_n}
C {lab_pin.sym} 580 -660 0 0 {name=l14 lab=i_p}
C {lab_pin.sym} 620 -630 0 1 {name=l15 lab=master_hold}
C {lab_pin.sym} 620 -660 0 1 {name=l16 lab=vss}
T {cross pair, holds without slowing the track} 540 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -660 0 0 {name=M6 l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -690 0 1 {name=l17 lab=i_p}
C {lab_pin.sym} 880 -660 0 0 {name=l18 lab=i_n}
C {lab_pin.sym} 920 -630 0 1 {name=l19 lab=master_hold}
C {lab_pin.sym} 920 -660 0 1 {name=l20 lab=vss}
T {cross pair, holds without slowing the track} 840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -460 0 0 {name=M1 l=0.3u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -490 0 1 {name=l21 lab=master_track}
C {lab_pin.sym} 130 -460 0 0 {name=l22 lab=clock_gate_p}
C {lab_pin.sym} 170 -430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 170 -460 0 1 {name=l24 lab=vss}
T {track clock, 24 times the replica} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -460 0 0 {name=M2 l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -490 0 1 {name=l25 lab=master_hold}
C {lab_pin.sym} 730 -460 0 0 {name=l26 lab=clock_gate_n}
C {lab_pin.sym} 770 -430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 770 -460 0 1 {name=l28 lab=vss}
T {hold clock, 8 times the replica, holding needs little current} 690 -410 0 0 0.2 0.2 {}
T {Slave latch (Q), transparent while clk_n is high} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R3 w=3e-6 l=6.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l30 lab=q_p}
T {load, 0.59 kohm, 3 um wide so that its 0.3 % mismatch keeps the output offset small} 30 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R4 w=3e-6 l=6.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 300 -170 0 0 {name=l32 lab=q_n}
T {load, 0.59 kohm, 3 um wide so that its 0.3 % mismatch keeps the output offset small} 330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9 l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=q_n}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=i_p}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=slave_track}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
T {data pair, wide for low Vov and full steering} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M10 l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l37 lab=q_p}
C {lab_pin.sym} 280 0 0 0 {name=l38 lab=i_n}
C {lab_pin.sym} 320 30 0 1 {name=l39 lab=slave_track}
C {lab_pin.sym} 320 0 0 1 {name=l40 lab=vss}
T {data pair, wide for low Vov and full steering} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M11 l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=q_n}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=q_p}
C {lab_pin.sym} 620 30 0 1 {name=l43 lab=slave_hold}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=vss}
T {cross pair, holds without slowing the track} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M12 l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l45 lab=q_p}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=q_n}
C {lab_pin.sym} 920 30 0 1 {name=l47 lab=slave_hold}
C {lab_pin.sym} 920 0 0 1 {name=l48 lab=vss}
T {cross pair, holds without slowing the track} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M7 l=0.3u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l49 lab=slave_track}
C {lab_pin.sym} 130 200 0 0 {name=l50 lab=clock_gate_n}
C {lab_pin.sym} 170 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 170 200 0 1 {name=l52 lab=vss}
T {track clock, 24 times the replica} 90 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=M8 l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l53 lab=slave_hold}
C {lab_pin.sym} 730 200 0 0 {name=l54 lab=clock_gate_p}
C {lab_pin.sym} 770 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 770 200 0 1 {name=l56 lab=vss}
T {hold clock, 8 times the replica, holding needs little current} 690 250 0 0 0.2 0.2 {}
T {Clock bias-T and replica} 1200 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1250 -860 0 0 {name=C1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -890 0 0 {name=l57 lab=clk_p}
C {lab_pin.sym} 1250 -830 0 0 {name=l58 lab=clock_gate_p}
T {256 fF, six times the gates so the clock reaches them at 85% amplitude; 45 fF on the tank} 1280 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -860 0 0 {name=C2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 -890 0 0 {name=l59 lab=clk_n}
C {lab_pin.sym} 1550 -830 0 0 {name=l60 lab=clock_gate_n}
T {256 fF, six times the gates so the clock reaches them at 85% amplitude; 45 fF on the tank} 1580 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 -660 0 0 {name=R5 w=0.5e-6 l=7.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -690 0 0 {name=l61 lab=ib}
C {lab_pin.sym} 1250 -630 0 0 {name=l62 lab=clock_gate_p}
T {4 kohm; the gate bias settles in about 1 ns after the VCO common mode steps at start-up} 1280 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 -660 0 0 {name=R6 w=0.5e-6 l=7.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 -690 0 0 {name=l63 lab=ib}
C {lab_pin.sym} 1550 -630 0 0 {name=l64 lab=clock_gate_n}
T {4 kohm; the gate bias settles in about 1 ns after the VCO common mode steps at start-up} 1580 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -460 0 0 {name=M13 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -490 0 1 {name=l65 lab=ib}
C {lab_pin.sym} 1230 -460 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 1270 -430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1270 -460 0 1 {name=l68 lab=vss}
T {replica, 60 uA at pin ib sets the clock gate bias} 1190 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -460 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 -490 0 0 {name=l69 lab=ib}
C {lab_pin.sym} 1550 -430 0 0 {name=l70 lab=vss}
T {600 fF, keeps the replica gate quiet} 1580 -470 0 0 0.2 0.2 {}
