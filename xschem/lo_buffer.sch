v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
lo_buffer.sch  CML buffer into one mixer port
============================================} -300 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=in_n}
C {opin.sym} -300 -140 0 0 {name=p5 lab=out_p}
C {opin.sym} -300 -100 0 0 {name=p6 lab=out_n}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1a w=4e-6 l=7.13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=out_n}
T {load half, 480 ohm; 240 ohm a side, above the parts list for swing into 300 fF at slow_hot} 30 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R1b w=4e-6 l=7.13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -170 0 0 {name=l4 lab=out_n}
T {load half, 480 ohm; 240 ohm a side, above the parts list for swing into 300 fF at slow_hot} 330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R2a w=4e-6 l=7.13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 600 -170 0 0 {name=l6 lab=out_p}
T {load half, 480 ohm; 240 ohm a side, above the parts list for swing into 300 fF at slow_hot} 630 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=R2b w=4e-6 l=7.13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 900 -170 0 0 {name=l8 lab=out_p}
T {load half, 480 ohm; 240 ohm a side, above the parts list for swing into 300 fF at slow_hot} 930 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1a l=0.2u w=22u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {input half, 22/0.2; switches fully below 0.62 Vpp} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1b l=0.2u w=22u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=out_n}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=in_p}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
T {input half, 22/0.2; switches fully below 0.62 Vpp} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2a l=0.2u w=22u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=out_p}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=in_n}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
T {input half, 22/0.2; switches fully below 0.62 Vpp} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2b l=0.2u w=22u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=out_p}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=in_n}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=vss}
T {input half, 22/0.2; switches fully below 0.62 Vpp} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=M3 l=0.5u w=330u ng=66 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 430 200 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 470 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 470 200 0 1 {name=l28 lab=vss}
T {33 bias units, 3.0 mA at typical} 390 250 0 0 0.2 0.2 {}
