v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
retime.sch  rising-edge retime flop for the pfd's fb input
============================================================} -600 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -560 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -620 0 0 {name=p3 lab=d}
C {ipin.sym} -560 -580 0 0 {name=p4 lab=clk}
C {opin.sym} -560 -540 0 0 {name=p5 lab=q}
C {opin.sym} -560 -500 0 0 {name=p6 lab=qb}
T {Local clocks: clk_bar and clk_buf from clk} -40 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clk_bar}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {clock inverter, one light gate on clk, pull-up} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=clk_bar}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {clock inverter, one light gate on clk, pull-down} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clk_bar}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=clk_buf}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {clock inverter, drives four gates, pull-up} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=clk_buf}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=clk_bar}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {clock inverter, drives four gates, pull-down} 840 50 0 0 0.2 0.2 {}
T {Master latch, transparent while clk is low} -40 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=master}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=clk_bar}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=d}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {master input gate, n side 0.5u/0.13} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l21 lab=d}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=clk_buf}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=master}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=vdd}
T {master input gate, p side 1u/0.13, matches the n side} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=master}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=master_bar}
C {lab_pin.sym} 620 400 0 1 {name=l28 lab=vdd}
T {master inverter, drives the slave gate, pull-up} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l29 lab=master_bar}
C {lab_pin.sym} 880 400 0 0 {name=l30 lab=master}
C {lab_pin.sym} 920 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l32 lab=vss}
T {master inverter, drives the slave gate, pull-down} 840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=master_bar}
C {lab_pin.sym} 1220 430 0 1 {name=l35 lab=master_keep_p}
C {lab_pin.sym} 1220 400 0 1 {name=l36 lab=vdd}
T {master keeper, on while clk is high, weak pull-up 0.5/0.13} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l37 lab=master_keep_p}
C {lab_pin.sym} 1480 400 0 0 {name=l38 lab=clk_bar}
C {lab_pin.sym} 1520 430 0 1 {name=l39 lab=master}
C {lab_pin.sym} 1520 400 0 1 {name=l40 lab=vdd}
T {master keeper, on while clk is high, clocked pull-up 0.5/0.13} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l41 lab=master}
C {lab_pin.sym} 1780 400 0 0 {name=l42 lab=clk_buf}
C {lab_pin.sym} 1820 430 0 1 {name=l43 lab=master_keep_n}
C {lab_pin.sym} 1820 400 0 1 {name=l44 lab=vss}
T {master keeper, on while clk is high, clocked pull-down 0.3/0.13} 1740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l45 lab=master_keep_n}
C {lab_pin.sym} 2080 400 0 0 {name=l46 lab=master_bar}
C {lab_pin.sym} 2120 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l48 lab=vss}
T {master keeper, on while clk is high, weak pull-down 0.3/0.13} 2040 450 0 0 0.2 0.2 {}
T {Slave latch, transparent while clk is high} -40 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=slave}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=clk_buf}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=master_bar}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=vss}
T {slave input gate, n side 1u/0.13} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l53 lab=master_bar}
C {lab_pin.sym} 280 800 0 0 {name=l54 lab=clk_bar}
C {lab_pin.sym} 320 830 0 1 {name=l55 lab=slave}
C {lab_pin.sym} 320 800 0 1 {name=l56 lab=vdd}
T {slave input gate, p side 2u/0.13, matches the n side} 240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l58 lab=slave}
C {lab_pin.sym} 620 830 0 1 {name=l59 lab=slave_bar}
C {lab_pin.sym} 620 800 0 1 {name=l60 lab=vdd}
T {slave inverter, pull-up} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l61 lab=slave_bar}
C {lab_pin.sym} 880 800 0 0 {name=l62 lab=slave}
C {lab_pin.sym} 920 830 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l64 lab=vss}
T {slave inverter, pull-down} 840 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l66 lab=slave_bar}
C {lab_pin.sym} 1220 830 0 1 {name=l67 lab=slave_keep_p}
C {lab_pin.sym} 1220 800 0 1 {name=l68 lab=vdd}
T {slave keeper, on while clk is low, weak pull-up 0.5/0.13} 1140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l69 lab=slave_keep_p}
C {lab_pin.sym} 1480 800 0 0 {name=l70 lab=clk_buf}
C {lab_pin.sym} 1520 830 0 1 {name=l71 lab=slave}
C {lab_pin.sym} 1520 800 0 1 {name=l72 lab=vdd}
T {slave keeper, on while clk is low, clocked pull-up 0.5/0.13} 1440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l73 lab=slave}
C {lab_pin.sym} 1780 800 0 0 {name=l74 lab=clk_bar}
C {lab_pin.sym} 1820 830 0 1 {name=l75 lab=slave_keep_n}
C {lab_pin.sym} 1820 800 0 1 {name=l76 lab=vss}
T {slave keeper, on while clk is low, clocked pull-down 0.3/0.13} 1740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l77 lab=slave_keep_n}
C {lab_pin.sym} 2080 800 0 0 {name=l78 lab=slave_bar}
C {lab_pin.sym} 2120 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l80 lab=vss}
T {slave keeper, on while clk is low, weak pull-down 0.3/0.13} 2040 850 0 0 0.2 0.2 {}
T {Outputs: q follows d, qb is its inverse} -40 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=slave}
C {lab_pin.sym} 20 1230 0 1 {name=l83 lab=q}
C {lab_pin.sym} 20 1200 0 1 {name=l84 lab=vdd}
T {q driver, 15 fF in 40 ps, pull-up} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l85 lab=q}
C {lab_pin.sym} 280 1200 0 0 {name=l86 lab=slave}
C {lab_pin.sym} 320 1230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l88 lab=vss}
T {q driver, 15 fF in 40 ps, pull-down} 240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l90 lab=slave_bar}
C {lab_pin.sym} 620 1230 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 620 1200 0 1 {name=l92 lab=vdd}
T {qb driver, as q, pull-up} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 880 1200 0 0 {name=l94 lab=slave_bar}
C {lab_pin.sym} 920 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l96 lab=vss}
T {qb driver, as q, pull-down} 840 1250 0 0 0.2 0.2 {}
