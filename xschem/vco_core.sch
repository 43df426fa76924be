v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vco_core.sch  Complementary cross-coupled VCO core
========================================================} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=p}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=n}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=enb}
T {tail mirror and filter} 0 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MD l=0.5u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {diode, 100 uA at 3.3 uA/um; the low overdrive lets the tail saturate from about 1.2 V} 60 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -500 0 0 {name=RF1 w=0.5e-6 l=7.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -530 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 300 -470 0 0 {name=l6 lab=filt}
T {4 kOhm, first section} 340 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -350 0 0 {name=CF1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -380 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 300 -320 0 0 {name=l8 lab=filt}
T {8 pF, corner 5 MHz with RF1} 340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -500 0 0 {name=RF2 w=0.5e-6 l=38.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -530 0 0 {name=l9 lab=filt}
C {lab_pin.sym} 600 -470 0 0 {name=l10 lab=tail_gate}
T {20 kOhm, five times RF1 so the second section loads the first little} 640 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -350 0 0 {name=CF2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -380 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 600 -320 0 0 {name=l12 lab=tail_gate}
T {200 fF, with the tail gate about 1.4 pF, corner near 5 MHz} 640 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MT l=0.5u w=420u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 980 -500 0 0 {name=l14 lab=tail_gate}
C {lab_pin.sym} 1020 -470 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1020 -500 0 1 {name=l16 lab=vdd}
T {tail, 14 diodes for 1.4 mA; triode at 1.08 V and slow MOS, saturated above about 1.2 V, so the swing and the frequency stop following vdd} 1060 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MEN l=0.13u w=240u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 980 -300 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1020 -270 0 1 {name=l19 lab=top}
C {lab_pin.sym} 1020 -300 0 1 {name=l20 lab=vdd}
T {enable switch at the tail drain, so the filtered gate never slews; wide, because its drop comes off the tail's headroom at slow corners} 1060 -320 0 0 0.2 0.2 {}
T {cross-coupled pairs} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPP l=0.2u w=115u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=n}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=p}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=top}
T {pMOS pair sized at slow_cold for gm_n + gm_p of 9.3 mS at balance; well on its source} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPN l=0.2u w=115u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=top}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=p}
C {lab_pin.sym} 520 30 0 1 {name=l27 lab=n}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=top}
T {matches MPP} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNP l=0.3u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=p}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=n}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=vss}
T {nMOS pair, L 0.3 um for its lower Vth at slow_cold} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNN l=0.3u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l33 lab=n}
C {lab_pin.sym} 480 200 0 0 {name=l34 lab=p}
C {lab_pin.sym} 520 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l36 lab=vss}
T {matches MNP} 560 180 0 0 0.2 0.2 {}
