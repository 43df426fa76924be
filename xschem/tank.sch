v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
tank.sch  VCO tank with varactors and band array
========================================================} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -720 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -680 0 0 {name=p3 lab=p}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=n}
C {ipin.sym} -400 -600 0 0 {name=p5 lab=vtune}
C {ipin.sym} -400 -360 0 0 {name=p11 lab=vfine}
C {ipin.sym} -400 -560 0 0 {name=p6 lab=band0}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=band1}
C {ipin.sym} -400 -480 0 0 {name=p8 lab=band2}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=band3}
C {ipin.sym} -400 -400 0 0 {name=p10 lab=ib}
C {ipin.sym} -400 -320 0 0 {name=p12 lab=en}
T {varactor branches} 0 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -700 0 0 {name=CSP model=cap_cmim w=41.0e-6 l=41.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -730 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 -670 0 0 {name=l2 lab=mid_p}
T {2.5 pF series cap, scaled with MVP, so the gate swings with nearly the whole tank and the step spreads over 0.2 to 1.0 V} 40 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MVP l=0.45u w=72u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l3 lab=vtune}
C {lab_pin.sym} -20 -560 0 0 {name=l4 lab=mid_p}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=vtune}
C {lab_pin.sym} 20 -560 0 1 {name=l6 lab=vtune}
T {inversion varactor, well on vtune so the curve does not move with vdd; L 0.45 um, so overlap is a small share of C; width re-centres the band for the fine pair and the drawn tank and core} 60 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=RMP w=0.5e-6 l=7.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -450 0 0 {name=l7 lab=mid_p}
C {lab_pin.sym} 0 -390 0 0 {name=l8 lab=vlevel}
T {4 kOhm gate return; settles the varactor's self-bias and the enable step in about 15 ns at a 3% Q cost} 40 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -700 0 0 {name=CSN model=cap_cmim w=41.0e-6 l=41.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -730 0 0 {name=l9 lab=n}
C {lab_pin.sym} 700 -670 0 0 {name=l10 lab=mid_n}
T {matches CSP} 740 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -560 0 0 {name=MVN l=0.45u w=72u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -590 0 1 {name=l11 lab=vtune}
C {lab_pin.sym} 680 -560 0 0 {name=l12 lab=mid_n}
C {lab_pin.sym} 720 -530 0 1 {name=l13 lab=vtune}
C {lab_pin.sym} 720 -560 0 1 {name=l14 lab=vtune}
T {matches MVP} 760 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -420 0 0 {name=RMN w=0.5e-6 l=7.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -450 0 0 {name=l15 lab=mid_n}
C {lab_pin.sym} 700 -390 0 0 {name=l16 lab=vlevel}
T {matches RMP} 740 -430 0 0 0.2 0.2 {}
T {gate return level} 2100 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -700 0 0 {name=MR l=0.5u w=900u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2080 -700 0 0 {name=l32 lab=ib_filt}
C {lab_pin.sym} 2120 -670 0 1 {name=l33 lab=mirror_out}
C {lab_pin.sym} 2120 -700 0 1 {name=l34 lab=vdd}
T {thirty copies of the core's bias diode from the filtered gate, 3 mA that does not follow vdd; the current sets the level's noise, 1/sqrt(I) at a given level} 2160 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -540 0 0 {name=RR w=42.4e-6 l=7.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -570 0 0 {name=l35 lab=vlevel}
C {lab_pin.sym} 2100 -510 0 0 {name=l36 lab=vss}
T {about 0.15 V at 45 Ohm, which sets the varactor step so that the band holds at the cold, high-supply end; low, so the varactor gates' leakage of up to 0.2 uA moves it by under 0.1 mV} 2140 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -540 0 0 {name=CR model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -570 0 0 {name=l37 lab=vlevel}
C {lab_pin.sym} 2400 -510 0 0 {name=l38 lab=vss}
T {1.35 pF, shunts the 2f ripple of the midpoints} 2440 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -700 0 0 {name=RF1 w=0.5e-6 l=384.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -730 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 2700 -670 0 0 {name=l40 lab=level_mid}
T {400 kOhm in two halves; with CF1 to CF4 an 8 us time constant on MR's gate, which keeps the bias line's noise off the return level; no DC flows in it} 2740 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -540 0 0 {name=RF2 w=0.5e-6 l=384.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -570 0 0 {name=l41 lab=level_mid}
C {lab_pin.sym} 2700 -510 0 0 {name=l42 lab=ib_filt}
C {sg13g2_pr/cap_cmim.sym} 3000 -540 0 0 {name=CF1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -570 0 0 {name=l43 lab=ib_filt}
C {lab_pin.sym} 3000 -510 0 0 {name=l44 lab=vdd}
T {20 pF to vdd, MR's source, in four plates; the mirror multiplies the filter's own noise by gm RR, about 1.6} 3040 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -540 0 0 {name=CF2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -570 0 0 {name=l45 lab=ib_filt}
C {lab_pin.sym} 3300 -510 0 0 {name=l46 lab=vdd}
T {matches CF1} 3340 -550 0 0 0.2 0.2 {}
T {switch bias at half supply} 1400 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 -380 0 0 {name=RHU w=0.5e-6 l=19.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -410 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1400 -350 0 0 {name=l22 lab=half}
T {10 kOhm, 60 uA divider} 1440 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -260 0 0 {name=RHD w=0.5e-6 l=19.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -290 0 0 {name=l23 lab=half}
C {lab_pin.sym} 1400 -230 0 0 {name=l24 lab=vss}
T {matches RHU} 1440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -320 0 0 {name=CH model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -350 0 0 {name=l25 lab=half}
C {lab_pin.sym} 1700 -290 0 0 {name=l26 lab=vss}
T {500 fF, holds half against the switch nodes' ripple} 1740 -330 0 0 0.2 0.2 {}
T {band array, code 15 is the lowest frequency} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0P model=cap_cmim w=4.58e-6 l=4.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l100 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l101 lab=sw0_p}
T {unit, 31 fF; bits 0 to 2 are sized to bit 3's weight as simulated, so the steps stay smooth across the MSB} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M0S l=0.13u w=9.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l102 lab=sw0_p}
C {lab_pin.sym} -20 150 0 0 {name=l103 lab=band0}
C {lab_pin.sym} 20 180 0 1 {name=l104 lab=sw0_n}
C {lab_pin.sym} 20 150 0 1 {name=l105 lab=vss}
T {differential switch, Q about 30 with the unit} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C0N model=cap_cmim w=4.58e-6 l=4.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l106 lab=n}
C {lab_pin.sym} 0 330 0 0 {name=l107 lab=sw0_n}
T {matches C0P} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l108 lab=sw0_p}
C {lab_pin.sym} -20 450 0 0 {name=l109 lab=band0}
C {lab_pin.sym} 20 480 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l111 lab=vss}
T {pulls the node to 0 V when on} 60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l112 lab=sw0_n}
C {lab_pin.sym} -20 600 0 0 {name=l113 lab=band0}
C {lab_pin.sym} 20 630 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l115 lab=vss}
T {matches M0P} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R0P w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 720 0 0 {name=l116 lab=sw0_p}
C {lab_pin.sym} 0 780 0 0 {name=l117 lab=half}
T {40 kOhm holds the off node at half supply} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R0N w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l118 lab=sw0_n}
C {lab_pin.sym} 0 930 0 0 {name=l119 lab=half}
T {matches R0P} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1P model=cap_cmim w=6.30e-6 l=6.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l200 lab=p}
C {lab_pin.sym} 500 30 0 0 {name=l201 lab=sw1_p}
T {two units} 540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M1S l=0.13u w=18.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l202 lab=sw1_p}
C {lab_pin.sym} 480 150 0 0 {name=l203 lab=band1}
C {lab_pin.sym} 520 180 0 1 {name=l204 lab=sw1_n}
C {lab_pin.sym} 520 150 0 1 {name=l205 lab=vss}
T {two unit switches} 560 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=C1N model=cap_cmim w=6.30e-6 l=6.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l206 lab=n}
C {lab_pin.sym} 500 330 0 0 {name=l207 lab=sw1_n}
T {matches C1P} 540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l208 lab=sw1_p}
C {lab_pin.sym} 480 450 0 0 {name=l209 lab=band1}
C {lab_pin.sym} 520 480 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 520 450 0 1 {name=l211 lab=vss}
T {as M0P} 560 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l212 lab=sw1_n}
C {lab_pin.sym} 480 600 0 0 {name=l213 lab=band1}
C {lab_pin.sym} 520 630 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l215 lab=vss}
T {as M0P} 560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 750 0 0 {name=R1P w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 720 0 0 {name=l216 lab=sw1_p}
C {lab_pin.sym} 500 780 0 0 {name=l217 lab=half}
T {as R0P} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=R1N w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 0 {name=l218 lab=sw1_n}
C {lab_pin.sym} 500 930 0 0 {name=l219 lab=half}
T {as R0P} 540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2P model=cap_cmim w=8.78e-6 l=8.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l300 lab=p}
C {lab_pin.sym} 1000 30 0 0 {name=l301 lab=sw2_p}
T {four units} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M2S l=0.13u w=36.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l302 lab=sw2_p}
C {lab_pin.sym} 980 150 0 0 {name=l303 lab=band2}
C {lab_pin.sym} 1020 180 0 1 {name=l304 lab=sw2_n}
C {lab_pin.sym} 1020 150 0 1 {name=l305 lab=vss}
T {four unit switches} 1060 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C2N model=cap_cmim w=8.78e-6 l=8.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l306 lab=n}
C {lab_pin.sym} 1000 330 0 0 {name=l307 lab=sw2_n}
T {matches C2P} 1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=M2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l308 lab=sw2_p}
C {lab_pin.sym} 980 450 0 0 {name=l309 lab=band2}
C {lab_pin.sym} 1020 480 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 1020 450 0 1 {name=l311 lab=vss}
T {as M0P} 1060 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l312 lab=sw2_n}
C {lab_pin.sym} 980 600 0 0 {name=l313 lab=band2}
C {lab_pin.sym} 1020 630 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l315 lab=vss}
T {as M0P} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 750 0 0 {name=R2P w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 720 0 0 {name=l316 lab=sw2_p}
C {lab_pin.sym} 1000 780 0 0 {name=l317 lab=half}
T {as R0P} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=R2N w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l318 lab=sw2_n}
C {lab_pin.sym} 1000 930 0 0 {name=l319 lab=half}
T {as R0P} 1040 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C3P model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l400 lab=p}
C {lab_pin.sym} 1500 30 0 0 {name=l401 lab=sw3_p}
T {eight units} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M3S l=0.13u w=73.6u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l402 lab=sw3_p}
C {lab_pin.sym} 1480 150 0 0 {name=l403 lab=band3}
C {lab_pin.sym} 1520 180 0 1 {name=l404 lab=sw3_n}
C {lab_pin.sym} 1520 150 0 1 {name=l405 lab=vss}
T {eight unit switches} 1560 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C3N model=cap_cmim w=12.33e-6 l=12.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l406 lab=n}
C {lab_pin.sym} 1500 330 0 0 {name=l407 lab=sw3_n}
T {matches C3P} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=M3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=l408 lab=sw3_p}
C {lab_pin.sym} 1480 450 0 0 {name=l409 lab=band3}
C {lab_pin.sym} 1520 480 0 1 {name=l410 lab=vss}
C {lab_pin.sym} 1520 450 0 1 {name=l411 lab=vss}
T {as M0P} 1560 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l412 lab=sw3_n}
C {lab_pin.sym} 1480 600 0 0 {name=l413 lab=band3}
C {lab_pin.sym} 1520 630 0 1 {name=l414 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l415 lab=vss}
T {as M0P} 1560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 750 0 0 {name=R3P w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 720 0 0 {name=l416 lab=sw3_p}
C {lab_pin.sym} 1500 780 0 0 {name=l417 lab=half}
T {as R0P} 1540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=R3N w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l418 lab=sw3_n}
C {lab_pin.sym} 1500 930 0 0 {name=l419 lab=half}
T {as R0P} 1540 890 0 0 0.2 0.2 {}
T {fine varactor pair on vfine} 3600 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -700 0 0 {name=CFP model=cap_cmim w=18.37e-6 l=18.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -730 0 0 {name=l901 lab=p}
C {lab_pin.sym} 3600 -670 0 0 {name=l902 lab=fmid_p}
T {0.51 pF, the same ratio to its varactor as CSP, so the fine pair has the main pair's shape} 3640 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -560 0 0 {name=MFP l=0.45u w=14.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -590 0 1 {name=l903 lab=vfine}
C {lab_pin.sym} 3580 -560 0 0 {name=l904 lab=fmid_p}
C {lab_pin.sym} 3620 -530 0 1 {name=l905 lab=vfine}
C {lab_pin.sym} 3620 -560 0 1 {name=l906 lab=vfine}
T {sized for 40 to 70 MHz/V at every corner; source, drain and well on vfine} 3660 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -420 0 0 {name=RFP w=0.5e-6 l=30.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -450 0 0 {name=l907 lab=fmid_p}
C {lab_pin.sym} 3600 -390 0 0 {name=l908 lab=vlevel}
T {16 kOhm, settles with the main returns; its noise reaches the VCO at the fine KVCO only} 3640 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4300 -700 0 0 {name=CFN model=cap_cmim w=18.37e-6 l=18.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4300 -730 0 0 {name=l909 lab=n}
C {lab_pin.sym} 4300 -670 0 0 {name=l910 lab=fmid_n}
T {matches CFP, top plate on the rail as on the p side} 4340 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -560 0 0 {name=MFN l=0.45u w=14.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -590 0 1 {name=l911 lab=vfine}
C {lab_pin.sym} 4280 -560 0 0 {name=l912 lab=fmid_n}
C {lab_pin.sym} 4320 -530 0 1 {name=l913 lab=vfine}
C {lab_pin.sym} 4320 -560 0 1 {name=l914 lab=vfine}
T {matches MFP} 4360 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4300 -420 0 0 {name=RFN w=0.5e-6 l=30.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4300 -450 0 0 {name=l915 lab=fmid_n}
C {lab_pin.sym} 4300 -390 0 0 {name=l916 lab=vlevel}
T {matches RFP} 4340 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -540 0 0 {name=CF3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -570 0 0 {name=l1201 lab=ib_filt}
C {lab_pin.sym} 3600 -510 0 0 {name=l1202 lab=vdd}
T {matches CF1} 3640 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 -540 0 0 {name=CF4 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -570 0 0 {name=l1203 lab=ib_filt}
C {lab_pin.sym} 3900 -510 0 0 {name=l1204 lab=vdd}
T {matches CF1} 3940 -550 0 0 0.2 0.2 {}
T {return level enable} 5000 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -700 0 0 {name=MNE l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -730 0 1 {name=l1205 lab=mirror_out}
C {lab_pin.sym} 4980 -700 0 0 {name=l1206 lab=en}
C {lab_pin.sym} 5020 -670 0 1 {name=l1207 lab=vlevel}
C {lab_pin.sym} 5020 -700 0 1 {name=l1208 lab=vss}
T {passes MR's 3 mA to RR while en is high, so none is spent while disabled; nMOS, because it passes 0.2 V} 5060 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5500 -700 0 0 {name=CK model=cap_cmim w=17.0e-6 l=17.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5500 -730 0 0 {name=l1401 lab=en}
C {lab_pin.sym} 5500 -670 0 0 {name=l1402 lab=ib_filt}
T {440 fF from en; its step cancels the kick that MR's drain gives the filtered gate through MR's Cgd when MNE closes} 5540 -710 0 0 0.2 0.2 {}
