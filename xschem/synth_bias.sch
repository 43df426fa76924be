v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
synth_bias.sch  bias currents of the synthesizer loop
============================================} -300 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 -300 0 0 {name=p4 lab=ib_macro}
C {opin.sym} -300 -260 0 0 {name=p5 lab=ib_cp}
C {opin.sym} -300 -220 0 0 {name=p6 lab=ib_lf}
C {opin.sym} -300 -180 0 0 {name=p7 lab=ib_coarse}
C {opin.sym} -300 -140 0 0 {name=p8 lab=ib_mmd}
T {ibias: 100 uA sunk into the cell; every output sources its current into the block's own nMOS diode} -300 0 0 0 0.25 0.25 {}
T {ib_macro 100 uA, ib_cp 10 uA, ib_lf 10 uA, ib_coarse 2 uA, ib_mmd 20 uA} -300 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=n0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input mirror, ten 4/2 um units of 10 uA} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNC0 l=16u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=n0}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {self-cascode top, 4/16 um units; MN0 and MN1 then see the same drain voltage} 770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {two units, 20 uA into the pMOS diode} 1470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNC1 l=16u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
T {self-cascode top, as MNC0; L of 16 um for the 0.35 V swing of pg over the corners} 2170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPD l=2u w=81.6u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=pg}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {pMOS diode, ten 8/2 um units of 2 uA, 2% wide; centres the outputs, whose drains sit lower} 70 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPM l=2u w=400u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 720 330 0 1 {name=l23 lab=ib_macro}
C {lab_pin.sym} 720 300 0 1 {name=l24 lab=vdd}
T {macro ibias, 100 uA, fifty units} 770 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPC l=2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 1420 330 0 1 {name=l27 lab=ib_cp}
C {lab_pin.sym} 1420 300 0 1 {name=l28 lab=vdd}
T {charge_pump ib, 10 uA, five units} 1470 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPL l=2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2080 300 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 2120 330 0 1 {name=l31 lab=ib_lf}
C {lab_pin.sym} 2120 300 0 1 {name=l32 lab=vdd}
T {loop_filter ib, 10 uA, five units} 2170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPS l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=ib_coarse}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {coarse ib, 2 uA, one unit} 70 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MPF l=2u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 720 630 0 1 {name=l39 lab=ib_mmd}
C {lab_pin.sym} 720 600 0 1 {name=l40 lab=vdd}
T {mmd_front ib, 20 uA, ten units} 770 580 0 0 0.2 0.2 {}
