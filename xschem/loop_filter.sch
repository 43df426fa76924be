v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
loop_filter.sch  loop filter, vset and hold switches
============================================} -300 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=hold}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=cp}
C {opin.sym} -300 -100 0 0 {name=p6 lab=vfine}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vtune}
C {opin.sym} -300 -20 0 0 {name=p8 lab=vset}
C {ipin.sym} -300 20 0 0 {name=p9 lab=gear}
T {ib: 10 uA sunk into the cell's nMOS diode, from a pMOS mirror at vdd} -300 80 0 0 0.25 0.25 {}
T {Filter sized by scripts/loop_filter_sizing.py: b = 35, 95 kHz at 40 uA and 50 MHz/V, third pole 700 kHz before the varactors' 0.17 pF} -300 120 0 0 0.25 0.25 {}
T {gear high: R2 and R3 fall to a third, for the pump's nine times, so the zero and both poles keep their ratios to the crossover} -300 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode, 10 uA, the 5/2 um unit} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {one unit into the pMOS diode, 10 uA} 770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPD l=4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=pg}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
T {pMOS diode, 11 uA; MN1 gives 8% over MB from its higher drain voltage} 1470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPS l=4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=vset}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vdd}
T {11 uA into RSET; saturated at 0.6 V with 0.48 V across it} 2170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RSET w=0.5e-6 l=106.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l17 lab=vset}
C {lab_pin.sym} 2800 30 0 0 {name=l18 lab=vss}
T {54 kOhm, 0.6 V at the 11 uA that MPS gives} 2830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CSET model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=vset}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=vss}
T {2 pF, 0.11 us with RSET} 30 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPH l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 720 330 0 1 {name=l23 lab=holdb}
C {lab_pin.sym} 720 300 0 1 {name=l24 lab=vdd}
T {holdb driver for 0.5 pF of switch gates} 770 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l25 lab=holdb}
C {lab_pin.sym} 1380 300 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 1420 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l28 lab=vss}
T {holdb driver, as MPH} 1470 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MT l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l29 lab=tsw}
C {lab_pin.sym} 2080 300 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 2120 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l32 lab=vss}
T {buffer tail, eight units, 80 uA while hold is high} 2170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MEN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 2780 300 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 2820 330 0 1 {name=l35 lab=tsw}
C {lab_pin.sym} 2820 300 0 1 {name=l36 lab=vss}
T {tail switch, wide so it drops under 20 mV} 2870 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1A l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=hd}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=vset}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vss}
T {buffer pair, 40 uA each; L of 2 um for gain, 6 mV of offset remains from the loads' drain voltages} 70 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M1B l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l41 lab=vhold}
C {lab_pin.sym} 680 600 0 0 {name=l42 lab=vhold}
C {lab_pin.sym} 720 630 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 720 600 0 1 {name=l44 lab=vss}
T {buffer pair, as M1A} 770 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M1C l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l46 lab=hd}
C {lab_pin.sym} 1420 630 0 1 {name=l47 lab=hd}
C {lab_pin.sym} 1420 600 0 1 {name=l48 lab=vdd}
T {buffer load; wide, so the pair keeps 0.2 V across it at slow_cold} 1470 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M1D l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l50 lab=hd}
C {lab_pin.sym} 2120 630 0 1 {name=l51 lab=vhold}
C {lab_pin.sym} 2120 600 0 1 {name=l52 lab=vdd}
T {buffer load, as M1C} 2170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MPK l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l53 lab=vhold}
C {lab_pin.sym} 2780 600 0 0 {name=l54 lab=holdb}
C {lab_pin.sym} 2820 630 0 1 {name=l55 lab=vset}
C {lab_pin.sym} 2820 600 0 1 {name=l56 lab=vss}
T {parks vhold at vset while hold is low; carries only leakage} 2870 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSCN l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l57 lab=cp}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=hold}
C {lab_pin.sym} 20 930 0 1 {name=l59 lab=vhold}
C {lab_pin.sym} 20 900 0 1 {name=l60 lab=vss}
T {hold switch; L of 0.5 um lowers Vth, so it conducts at 0.6 V from a 1.08 V supply} 70 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=MSCP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l61 lab=vhold}
C {lab_pin.sym} 680 900 0 0 {name=l62 lab=holdb}
C {lab_pin.sym} 720 930 0 1 {name=l63 lab=cp}
C {lab_pin.sym} 720 900 0 1 {name=l64 lab=vdd}
T {hold switch, as its nMOS; long L would raise the pMOS Vth} 770 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MS2N l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l65 lab=c2}
C {lab_pin.sym} 1380 900 0 0 {name=l66 lab=hold}
C {lab_pin.sym} 1420 930 0 1 {name=l67 lab=vhold}
C {lab_pin.sym} 1420 900 0 1 {name=l68 lab=vss}
T {hold switch; L of 0.5 um lowers Vth, so it conducts at 0.6 V from a 1.08 V supply} 1470 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MS2P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l69 lab=vhold}
C {lab_pin.sym} 2080 900 0 0 {name=l70 lab=holdb}
C {lab_pin.sym} 2120 930 0 1 {name=l71 lab=c2}
C {lab_pin.sym} 2120 900 0 1 {name=l72 lab=vdd}
T {hold switch, as its nMOS; long L would raise the pMOS Vth} 2170 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MSFN l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l73 lab=vfine}
C {lab_pin.sym} 2780 900 0 0 {name=l74 lab=hold}
C {lab_pin.sym} 2820 930 0 1 {name=l75 lab=vhold}
C {lab_pin.sym} 2820 900 0 1 {name=l76 lab=vss}
T {hold switch; L of 0.5 um lowers Vth, so it conducts at 0.6 V from a 1.08 V supply} 2870 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSFP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l77 lab=vhold}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=holdb}
C {lab_pin.sym} 20 1230 0 1 {name=l79 lab=vfine}
C {lab_pin.sym} 20 1200 0 1 {name=l80 lab=vdd}
T {hold switch, as its nMOS; long L would raise the pMOS Vth} 70 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MSTN l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l81 lab=vtune}
C {lab_pin.sym} 680 1200 0 0 {name=l82 lab=hold}
C {lab_pin.sym} 720 1230 0 1 {name=l83 lab=vhold}
C {lab_pin.sym} 720 1200 0 1 {name=l84 lab=vss}
T {hold switch; L of 0.5 um lowers Vth, so it conducts at 0.6 V from a 1.08 V supply} 770 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MSTP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l85 lab=vhold}
C {lab_pin.sym} 1380 1200 0 0 {name=l86 lab=holdb}
C {lab_pin.sym} 1420 1230 0 1 {name=l87 lab=vtune}
C {lab_pin.sym} 1420 1200 0 1 {name=l88 lab=vdd}
T {hold switch, as its nMOS; long L would raise the pMOS Vth} 1470 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=C1 model=cap_cmim w=64.3e-6 l=64.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l89 lab=cp}
C {lab_pin.sym} 2100 1230 0 0 {name=l90 lab=vss}
T {6.2 pF, C_total/35} 2130 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=R2A w=0.5e-6 l=30.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l91 lab=cp}
C {lab_pin.sym} 2800 1230 0 0 {name=l92 lab=r2m}
T {R2 is 46.9 kOhm, zero at 16 kHz with C2; a third of it here, R2 of the wide gear} 2830 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C2 model=cap_cmim w=132.6e-6 l=132.6e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l93 lab=c2}
C {lab_pin.sym} 0 1530 0 0 {name=l94 lab=vss}
T {211 pF in 8 plates of 26 pF} 30 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1500 0 0 {name=R3A w=0.5e-6 l=74.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1470 0 0 {name=l95 lab=cp}
C {lab_pin.sym} 700 1530 0 0 {name=l96 lab=r3m}
T {R3 is 114 kOhm, pole at 700 kHz with C3, 650 kHz with the varactors; a third of it here} 730 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l97 lab=vfine}
C {lab_pin.sym} 1400 1530 0 0 {name=l98 lab=vss}
T {2 pF; the fine varactor pair adds 0.05 to 0.17 pF} 1430 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=R2B w=0.5e-6 l=61.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l301 lab=r2m}
C {lab_pin.sym} 2100 1530 0 0 {name=l302 lab=c2}
T {two thirds of R2, shorted in the wide gear} 2130 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1500 0 0 {name=R3B w=0.5e-6 l=149.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1470 0 0 {name=l303 lab=r3m}
C {lab_pin.sym} 2800 1530 0 0 {name=l304 lab=vfine}
T {two thirds of R3, shorted in the wide gear} 2830 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPG l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l306 lab=gear}
C {lab_pin.sym} 20 1830 0 1 {name=l307 lab=gearb}
C {lab_pin.sym} 20 1800 0 1 {name=l308 lab=vdd}
T {gearb driver for the gear switches' gates} 70 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=MNG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l309 lab=gearb}
C {lab_pin.sym} 680 1800 0 0 {name=l310 lab=gear}
C {lab_pin.sym} 720 1830 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 720 1800 0 1 {name=l312 lab=vss}
T {gearb driver, as MPG} 770 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MG2N l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l313 lab=r2m}
C {lab_pin.sym} 1380 1800 0 0 {name=l314 lab=gear}
C {lab_pin.sym} 1420 1830 0 1 {name=l315 lab=c2}
C {lab_pin.sym} 1420 1800 0 1 {name=l316 lab=vss}
T {R2B's switch, half a hold switch: a small share of R2A, little charge at the fall} 1470 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MG2P l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l317 lab=c2}
C {lab_pin.sym} 2080 1800 0 0 {name=l318 lab=gearb}
C {lab_pin.sym} 2120 1830 0 1 {name=l319 lab=r2m}
C {lab_pin.sym} 2120 1800 0 1 {name=l320 lab=vdd}
T {R2B's switch, as its nMOS} 2170 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MG3N l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l321 lab=r3m}
C {lab_pin.sym} 2780 1800 0 0 {name=l322 lab=gear}
C {lab_pin.sym} 2820 1830 0 1 {name=l323 lab=vfine}
C {lab_pin.sym} 2820 1800 0 1 {name=l324 lab=vss}
T {R3B's switch; R3A is 38 kOhm, so a fifth of R2B's switch serves} 2870 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MG3P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l325 lab=vfine}
C {lab_pin.sym} -20 2100 0 0 {name=l326 lab=gearb}
C {lab_pin.sym} 20 2130 0 1 {name=l327 lab=r3m}
C {lab_pin.sym} 20 2100 0 1 {name=l328 lab=vdd}
T {R3B's switch, as its nMOS} 70 2080 0 0 0.2 0.2 {}
