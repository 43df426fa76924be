v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
coarse.sch  gm-C integrator onto vtune
============================================} -300 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=vfine}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=vset}
C {opin.sym} -300 -100 0 0 {name=p6 lab=vtune}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=gear}
T {ib: 2 uA sunk into the cell's nMOS diode, from a pMOS mirror at vdd} -300 0 0 0 0.25 0.25 {}
T {vtune rises while vfine is above vset} -300 40 0 0 0.25 0.25 {}
T {gear high: six more tail units, about 6 times the gm and the slew} -300 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=4u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode, fifteen 2/4 um units at 0.13 uA each} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MT l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {tail, one unit, 0.13 uA; sets Gm near 50 nS with the 40:1 mirrors} 770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MA l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=da}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=vfine}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {input pair, deep weak inversion, gm of 2 uS at 67 nA} 1470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MBB l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=db}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=vset}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
T {input pair, as MA} 2170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPA l=8u w=40u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=da}
C {lab_pin.sym} 2820 30 0 1 {name=l19 lab=da}
C {lab_pin.sym} 2820 0 0 1 {name=l20 lab=vdd}
T {load diode, 40 units; divides the pair current by 40 into vtune} 2870 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MOA l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=da}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=vtune}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vdd}
T {sources a fortieth of MA's current into vtune} 70 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPB l=8u w=40u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=db}
C {lab_pin.sym} 720 330 0 1 {name=l27 lab=db}
C {lab_pin.sym} 720 300 0 1 {name=l28 lab=vdd}
T {load diode, as MPA} 770 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MOB l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l30 lab=db}
C {lab_pin.sym} 1420 330 0 1 {name=l31 lab=nb}
C {lab_pin.sym} 1420 300 0 1 {name=l32 lab=vdd}
T {a fortieth of MBB's current, into the nMOS mirror} 1470 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNB l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 2080 300 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 2120 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l36 lab=vss}
T {nMOS mirror diode, 2.5 nA} 2170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNO l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l37 lab=vtune}
C {lab_pin.sym} 2780 300 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 2820 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l40 lab=vss}
T {sinks MOB's current from vtune, 1:1} 2870 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CI model=cap_cmim w=129e-6 l=129e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=vtune}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=vss}
T {integrating capacitor, 4 x 25 pF; f_int near 110 Hz at typical} 30 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MSW l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 680 600 0 0 {name=l44 lab=gear}
C {lab_pin.sym} 720 630 0 1 {name=l45 lab=tail_fast}
C {lab_pin.sym} 720 600 0 1 {name=l46 lab=vss}
T {gear switch; under 20 mV at 0.93 uA, and L = 0.5 um keeps its leakage off the tail} 770 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MTF l=4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l47 lab=tail_fast}
C {lab_pin.sym} 1380 600 0 0 {name=l48 lab=ib}
C {lab_pin.sym} 1420 630 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l50 lab=vss}
T {fast tail, six units of MT, 0.8 uA; a larger tail stops a steeper vtune ramp as gear falls} 1470 580 0 0 0.2 0.2 {}
