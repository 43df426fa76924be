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
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=6e-6 l=5.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=out_n}
T {240 ohm, for 600 mVpp at the slow corners into 300 fF} 50 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R2 w=6e-6 l=5.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -170 0 1 {name=l4 lab=out_p}
T {240 ohm, for 600 mVpp at the slow corners into 300 fF} 450 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {divider load; L 0.3u and 8.4 um2 for matching} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.3u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {divider load; L 0.3u and 8.4 um2 for matching} 470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=0.5u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=vss}
T {32 bias units, 2.8 mA at typical, 2.3 mA at slow_hot} 270 180 0 0 0.2 0.2 {}
