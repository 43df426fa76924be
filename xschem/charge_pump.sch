v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
charge_pump.sch  current-steering charge pump
============================================} -300 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=up}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=upb}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=dn}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=dnb}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=out}
C {ipin.sym} -300 20 0 0 {name=p9 lab=gear}
T {ib: 10 uA sunk into the cell's nMOS diode, from a pMOS mirror at vdd} -300 80 0 0 0.25 0.25 {}
T {up high sources the pump current into out, dn high sinks it} -300 120 0 0 0.25 0.25 {}
T {gear high: eight more units on up, dn and the offset sink, nine times the pump, switched at their gates} -300 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode, 10 uA; the 5/2 um finger is the unit of every mirror} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=ns}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {dn source, four units, 40 uA; long L for its output resistance} 770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MSD l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=ns}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {dn switch to out, 1 um fingers as in the replica} 1470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MSDB l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=dum}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=dnb}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
T {dn switch to the idle branch, as MSD} 2170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 2820 30 0 1 {name=l19 lab=ps}
C {lab_pin.sym} 2820 0 0 1 {name=l20 lab=vdd}
T {up source, 40 uA at 0.16 V across it at slow_cold} 2870 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MSU l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=ps}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=upb}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=out}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vdd}
T {up switch to out, 2 um fingers as in the replica} 70 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MSUB l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l25 lab=ps}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=up}
C {lab_pin.sym} 720 330 0 1 {name=l27 lab=dum}
C {lab_pin.sym} 720 300 0 1 {name=l28 lab=vdd}
T {up switch to the idle branch, as MSU} 770 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNR l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l29 lab=nsr}
C {lab_pin.sym} 1380 300 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 1420 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l32 lab=vss}
T {replica of one MN finger, 10 uA} 1470 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MSDR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l33 lab=rep}
C {lab_pin.sym} 2080 300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2120 330 0 1 {name=l35 lab=nsr}
C {lab_pin.sym} 2120 300 0 1 {name=l36 lab=vss}
T {replica of one MSD finger, always on} 2170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MPR l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2780 300 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 2820 330 0 1 {name=l39 lab=psr}
C {lab_pin.sym} 2820 300 0 1 {name=l40 lab=vdd}
T {replica of two MP fingers, a quarter of MP} 2870 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MSUR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=psr}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=rep}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vdd}
T {replica of one MSU finger, always on} 70 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MOFF l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l45 lab=out}
C {lab_pin.sym} 680 600 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 720 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l48 lab=vss}
T {offset sink, about 2 uA, a twentieth of the pump} 770 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MT1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l49 lab=t1}
C {lab_pin.sym} 1380 600 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 1420 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l52 lab=vss}
T {buffer tail, 10 uA, so the buffer settles faster than the replica loop} 1470 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M1A l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l53 lab=d1}
C {lab_pin.sym} 2080 600 0 0 {name=l54 lab=out}
C {lab_pin.sym} 2120 630 0 1 {name=l55 lab=t1}
C {lab_pin.sym} 2120 600 0 1 {name=l56 lab=vss}
T {buffer pair, weak inversion keeps Vgs low for 0.3 V inputs} 2170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=M1B l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l57 lab=dum}
C {lab_pin.sym} 2780 600 0 0 {name=l58 lab=dum}
C {lab_pin.sym} 2820 630 0 1 {name=l59 lab=t1}
C {lab_pin.sym} 2820 600 0 1 {name=l60 lab=vss}
T {buffer pair, as M1A} 2870 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M1C l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=d1}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=d1}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=vdd}
T {buffer load; wide, so the pair keeps its drain above 0.62 V at slow_cold} 70 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=M1D l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 680 900 0 0 {name=l66 lab=d1}
C {lab_pin.sym} 720 930 0 1 {name=l67 lab=dum}
C {lab_pin.sym} 720 900 0 1 {name=l68 lab=vdd}
T {buffer load, as M1C} 770 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=CD model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l69 lab=dum}
C {lab_pin.sym} 1400 930 0 0 {name=l70 lab=vss}
T {5 pF on the idle branch, 24 mV of droop in a 3 ns pulse} 1430 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MT2 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l71 lab=t2}
C {lab_pin.sym} 2080 900 0 0 {name=l72 lab=ib}
C {lab_pin.sym} 2120 930 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=l74 lab=vss}
T {replica amplifier tail, 5 uA} 2170 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=M2A l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l75 lab=d2a}
C {lab_pin.sym} 2780 900 0 0 {name=l76 lab=rep}
C {lab_pin.sym} 2820 930 0 1 {name=l77 lab=t2}
C {lab_pin.sym} 2820 900 0 1 {name=l78 lab=vss}
T {replica amplifier pair, weak inversion keeps Vgs low for 0.3 V inputs} 2870 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M2B l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l79 lab=d2b}
C {lab_pin.sym} -20 1200 0 0 {name=l80 lab=out}
C {lab_pin.sym} 20 1230 0 1 {name=l81 lab=t2}
C {lab_pin.sym} 20 1200 0 1 {name=l82 lab=vss}
T {replica amplifier pair, weak inversion keeps Vgs low for 0.3 V inputs} 70 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=M2C l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 680 1200 0 0 {name=l84 lab=d2a}
C {lab_pin.sym} 720 1230 0 1 {name=l85 lab=d2a}
C {lab_pin.sym} 720 1200 0 1 {name=l86 lab=vdd}
T {replica amplifier load; wide, so the pair keeps its drain above 0.62 V at slow_cold} 770 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M2D l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1380 1200 0 0 {name=l88 lab=d2a}
C {lab_pin.sym} 1420 1230 0 1 {name=l89 lab=vbp}
C {lab_pin.sym} 1420 1200 0 1 {name=l90 lab=vdd}
T {mirrors M2C to vbp, 1:1} 1470 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=M2E l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=l92 lab=d2b}
C {lab_pin.sym} 2120 1230 0 1 {name=l93 lab=d2b}
C {lab_pin.sym} 2120 1200 0 1 {name=l94 lab=vdd}
T {replica amplifier load; wide, so the pair keeps its drain above 0.62 V at slow_cold} 2170 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=M2F l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2780 1200 0 0 {name=l96 lab=d2b}
C {lab_pin.sym} 2820 1230 0 1 {name=l97 lab=n2}
C {lab_pin.sym} 2820 1200 0 1 {name=l98 lab=vdd}
T {mirrors M2E to the nMOS mirror, 1:1} 2870 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M2G l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l99 lab=n2}
C {lab_pin.sym} -20 1500 0 0 {name=l100 lab=n2}
C {lab_pin.sym} 20 1530 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l102 lab=vss}
T {nMOS mirror diode, 2.5 uA} 70 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=M2H l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l103 lab=vbp}
C {lab_pin.sym} 680 1500 0 0 {name=l104 lab=n2}
C {lab_pin.sym} 720 1530 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 720 1500 0 1 {name=l106 lab=vss}
T {nMOS mirror to vbp; vbp can fall below the pair's tail, which the top of the output range needs} 770 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=CC model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l107 lab=vbp}
C {lab_pin.sym} 1400 1530 0 0 {name=l108 lab=cz}
T {4 pF Miller capacitor across the replica pMOS; the replica loop settles slower than the buffer} 1430 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=RZ w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l109 lab=cz}
C {lab_pin.sym} 2100 1530 0 0 {name=l110 lab=rep}
T {15 kOhm, about 2/gm of MPR, moves the Miller zero off the right half-plane} 2130 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPG l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l202 lab=gear}
C {lab_pin.sym} 20 1830 0 1 {name=l203 lab=gearb}
C {lab_pin.sym} 20 1800 0 1 {name=l204 lab=vdd}
T {gearb driver for the gate switches} 70 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=MNG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l205 lab=gearb}
C {lab_pin.sym} 680 1800 0 0 {name=l206 lab=gear}
C {lab_pin.sym} 720 1830 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 720 1800 0 1 {name=l208 lab=vss}
T {gearb driver, as MPG} 770 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MNW l=2u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l209 lab=ns}
C {lab_pin.sym} 1380 1800 0 0 {name=l210 lab=ibw}
C {lab_pin.sym} 1420 1830 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1420 1800 0 1 {name=l212 lab=vss}
T {dn source of the wide gear, eight times MN, 320 uA} 1470 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MOFFW l=2.1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l213 lab=out}
C {lab_pin.sym} 2080 1800 0 0 {name=l214 lab=ibw}
C {lab_pin.sym} 2120 1830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2120 1800 0 1 {name=l216 lab=vss}
T {offset sink of the wide gear; L = 2.1 um gives the pump's own wide ratio, 8.6, so the static phase of lock is the same in both gears} 2170 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l217 lab=ib}
C {lab_pin.sym} 2780 1800 0 0 {name=l218 lab=gear}
C {lab_pin.sym} 2820 1830 0 1 {name=l219 lab=ibw}
C {lab_pin.sym} 2820 1800 0 1 {name=l220 lab=vss}
T {passes ib to the wide gear's gates; gate switches leave the drains, and so the output, undisturbed} 2870 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MGNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l221 lab=ibw}
C {lab_pin.sym} -20 2100 0 0 {name=l222 lab=gearb}
C {lab_pin.sym} 20 2130 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l224 lab=vss}
T {holds ibw at vss in the locked gear} 70 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=MPW l=1u w=320u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2070 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 680 2100 0 0 {name=l226 lab=vbpw}
C {lab_pin.sym} 720 2130 0 1 {name=l227 lab=ps}
C {lab_pin.sym} 720 2100 0 1 {name=l228 lab=vdd}
T {up source of the wide gear, eight times MP} 770 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=MGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l229 lab=vbpw}
C {lab_pin.sym} 1380 2100 0 0 {name=l230 lab=gearb}
C {lab_pin.sym} 1420 2130 0 1 {name=l231 lab=vbp}
C {lab_pin.sym} 1420 2100 0 1 {name=l232 lab=vdd}
T {passes vbp to MPW; the replica loop drives MPW's gate only in the wide gear} 1470 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2100 0 0 {name=MGPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2080 2100 0 0 {name=l234 lab=gear}
C {lab_pin.sym} 2120 2130 0 1 {name=l235 lab=vbpw}
C {lab_pin.sym} 2120 2100 0 1 {name=l236 lab=vdd}
T {holds vbpw at vdd in the locked gear} 2170 2080 0 0 0.2 0.2 {}
