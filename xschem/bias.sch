v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
bias.sch  reference, mirrors and enable for RAGLO
============================================} -300 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=ibias}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=en}
C {opin.sym} -300 -140 0 0 {name=p5 lab=enb}
C {opin.sym} -300 -100 0 0 {name=p6 lab=vbn}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=ib_vco}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=ib_div}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode and 10 um unit of every tail, 100 uA at 10 uA/um so the tails stay saturated at slow_hot} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=ib_vco}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
T {one unit, 100 uA into the VCO} 70 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l9 lab=leg}
C {lab_pin.sym} 680 300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 720 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l12 lab=vss}
T {one unit, 100 uA into M6} 770 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=leg}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
T {leg switch, off while disabled} 770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 720 -270 0 1 {name=l19 lab=pg}
C {lab_pin.sym} 720 -300 0 1 {name=l20 lab=vdd}
T {pMOS diode, 4 units of 25 uA} 770 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M7 l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 1420 -270 0 1 {name=l23 lab=ib_div}
C {lab_pin.sym} 1420 -300 0 1 {name=l24 lab=vdd}
T {2.4 units, 60 uA into the divider; 50 uA left it too slow at slow_hot} 1470 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1420 30 0 1 {name=l27 lab=pg}
C {lab_pin.sym} 1420 0 0 1 {name=l28 lab=vdd}
T {parks M7 off while disabled} 1470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l30 lab=en}
C {lab_pin.sym} 2120 -270 0 1 {name=l31 lab=enb}
C {lab_pin.sym} 2120 -300 0 1 {name=l32 lab=vdd}
T {enb driver, 150 fF in 0.1 ns} 2170 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l33 lab=enb}
C {lab_pin.sym} 2080 0 0 0 {name=l34 lab=en}
C {lab_pin.sym} 2120 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l36 lab=vss}
T {enb driver, 150 fF in 0.1 ns} 2170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M10 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l37 lab=ibias}
C {lab_pin.sym} 2780 0 0 0 {name=l38 lab=en}
C {lab_pin.sym} 2820 30 0 1 {name=l39 lab=vbn}
C {lab_pin.sym} 2820 0 0 1 {name=l40 lab=vss}
T {vbn pass gate; wide, vbn sits near 0.55 V} 2870 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l41 lab=ibias}
C {lab_pin.sym} 2780 -300 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 2820 -270 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 2820 -300 0 1 {name=l44 lab=vdd}
T {vbn pass gate, helps at fast_cold} 2870 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 2780 300 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 2820 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l48 lab=vss}
T {holds the tails off while disabled} 2870 280 0 0 0.2 0.2 {}
