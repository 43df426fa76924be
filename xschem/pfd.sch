v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
pfd.sch  tri-state phase-frequency detector
============================================} -300 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=fb}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=hold}
C {opin.sym} -300 -100 0 0 {name=p6 lab=up}
C {opin.sym} -300 -60 0 0 {name=p7 lab=upb}
C {opin.sym} -300 -20 0 0 {name=p8 lab=dn}
C {opin.sym} -300 20 0 0 {name=p9 lab=dnb}
T {ref leading raises up, fb leading raises dn; hold high keeps both low} -300 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCKU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb_u}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {logic, minimum size} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNCKU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=ckb_u}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {logic, minimum size} 770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPMBUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ckb_u}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=mbu_x}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
T {logic; series pMOS at twice the minimum} 1470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPMBUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=mbu_x}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=m_u}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=mb_u}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vdd}
T {logic; series pMOS at twice the minimum} 2170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNMBUA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l17 lab=mb_u}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=ckb_u}
C {lab_pin.sym} 2820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l20 lab=vss}
T {logic; series pMOS at twice the minimum} 2870 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MNMBUB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l21 lab=mb_u}
C {lab_pin.sym} 3480 0 0 0 {name=l22 lab=m_u}
C {lab_pin.sym} 3520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l24 lab=vss}
T {logic; series pMOS at twice the minimum} 3570 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MPMUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 4180 0 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 4220 30 0 1 {name=l27 lab=mu_x}
C {lab_pin.sym} 4220 0 0 1 {name=l28 lab=vdd}
T {logic; series pMOS at twice the minimum} 4270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=MPMUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 1 {name=l29 lab=mu_x}
C {lab_pin.sym} 4880 0 0 0 {name=l30 lab=mb_u}
C {lab_pin.sym} 4920 30 0 1 {name=l31 lab=m_u}
C {lab_pin.sym} 4920 0 0 1 {name=l32 lab=vdd}
T {logic; series pMOS at twice the minimum} 4970 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNMUA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=m_u}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
T {logic; series pMOS at twice the minimum} 70 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MNMUB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l37 lab=m_u}
C {lab_pin.sym} 680 300 0 0 {name=l38 lab=mb_u}
C {lab_pin.sym} 720 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l40 lab=vss}
T {logic; series pMOS at twice the minimum} 770 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPSUA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l42 lab=m_u}
C {lab_pin.sym} 1420 330 0 1 {name=l43 lab=sb_u}
C {lab_pin.sym} 1420 300 0 1 {name=l44 lab=vdd}
T {logic; series nMOS at twice the minimum} 1470 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPSUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2080 300 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 2120 330 0 1 {name=l47 lab=sb_u}
C {lab_pin.sym} 2120 300 0 1 {name=l48 lab=vdd}
T {logic; series nMOS at twice the minimum} 2170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNSUA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l49 lab=sb_u}
C {lab_pin.sym} 2780 300 0 0 {name=l50 lab=m_u}
C {lab_pin.sym} 2820 330 0 1 {name=l51 lab=su_x}
C {lab_pin.sym} 2820 300 0 1 {name=l52 lab=vss}
T {logic; series nMOS at twice the minimum} 2870 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=MNSUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 1 {name=l53 lab=su_x}
C {lab_pin.sym} 3480 300 0 0 {name=l54 lab=ref}
C {lab_pin.sym} 3520 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 3520 300 0 1 {name=l56 lab=vss}
T {logic; series nMOS at twice the minimum} 3570 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 300 0 0 {name=MPQUA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 4180 300 0 0 {name=l58 lab=sb_u}
C {lab_pin.sym} 4220 330 0 1 {name=l59 lab=q_u}
C {lab_pin.sym} 4220 300 0 1 {name=l60 lab=vdd}
T {logic; series nMOS at twice the minimum} 4270 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 300 0 0 {name=MPQUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 270 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 4880 300 0 0 {name=l62 lab=qb_u}
C {lab_pin.sym} 4920 330 0 1 {name=l63 lab=q_u}
C {lab_pin.sym} 4920 300 0 1 {name=l64 lab=vdd}
T {logic; series nMOS at twice the minimum} 4970 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNQUA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=q_u}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=sb_u}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=qu_x}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vss}
T {logic; series nMOS at twice the minimum} 70 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MNQUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l69 lab=qu_x}
C {lab_pin.sym} 680 600 0 0 {name=l70 lab=qb_u}
C {lab_pin.sym} 720 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l72 lab=vss}
T {logic; series nMOS at twice the minimum} 770 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPQBUA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l74 lab=rstb}
C {lab_pin.sym} 1420 630 0 1 {name=l75 lab=qb_u}
C {lab_pin.sym} 1420 600 0 1 {name=l76 lab=vdd}
T {logic; series nMOS at twice the minimum} 1470 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPQBUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l78 lab=q_u}
C {lab_pin.sym} 2120 630 0 1 {name=l79 lab=qb_u}
C {lab_pin.sym} 2120 600 0 1 {name=l80 lab=vdd}
T {logic; series nMOS at twice the minimum} 2170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MNQBUA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l81 lab=qb_u}
C {lab_pin.sym} 2780 600 0 0 {name=l82 lab=rstb}
C {lab_pin.sym} 2820 630 0 1 {name=l83 lab=qbu_x}
C {lab_pin.sym} 2820 600 0 1 {name=l84 lab=vss}
T {logic; series nMOS at twice the minimum} 2870 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=MNQBUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l85 lab=qbu_x}
C {lab_pin.sym} 3480 600 0 0 {name=l86 lab=q_u}
C {lab_pin.sym} 3520 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3520 600 0 1 {name=l88 lab=vss}
T {logic; series nMOS at twice the minimum} 3570 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=MPDAU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 4180 600 0 0 {name=l90 lab=q_u}
C {lab_pin.sym} 4220 630 0 1 {name=l91 lab=qa_u}
C {lab_pin.sym} 4220 600 0 1 {name=l92 lab=vdd}
T {logic, minimum size} 4270 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 600 0 0 {name=MNDAU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 570 0 1 {name=l93 lab=qa_u}
C {lab_pin.sym} 4880 600 0 0 {name=l94 lab=q_u}
C {lab_pin.sym} 4920 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 4920 600 0 1 {name=l96 lab=vss}
T {logic, minimum size} 4970 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPDBU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=qa_u}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=qd_u}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=vdd}
T {logic, minimum size} 70 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MNDBU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l101 lab=qd_u}
C {lab_pin.sym} 680 900 0 0 {name=l102 lab=qa_u}
C {lab_pin.sym} 720 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 720 900 0 1 {name=l104 lab=vss}
T {logic, minimum size} 770 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MPORUA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l106 lab=q_u}
C {lab_pin.sym} 1420 930 0 1 {name=l107 lab=oru_x}
C {lab_pin.sym} 1420 900 0 1 {name=l108 lab=vdd}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 1470 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MPORUB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l109 lab=oru_x}
C {lab_pin.sym} 2080 900 0 0 {name=l110 lab=qd_u}
C {lab_pin.sym} 2120 930 0 1 {name=l111 lab=upb}
C {lab_pin.sym} 2120 900 0 1 {name=l112 lab=vdd}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 2170 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MNORUA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l113 lab=upb}
C {lab_pin.sym} 2780 900 0 0 {name=l114 lab=q_u}
C {lab_pin.sym} 2820 930 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2820 900 0 1 {name=l116 lab=vss}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 2870 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=MNORUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 1 {name=l117 lab=upb}
C {lab_pin.sym} 3480 900 0 0 {name=l118 lab=qd_u}
C {lab_pin.sym} 3520 930 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3520 900 0 1 {name=l120 lab=vss}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 3570 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 900 0 0 {name=MPANUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 870 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 4180 900 0 0 {name=l122 lab=q_u}
C {lab_pin.sym} 4220 930 0 1 {name=l123 lab=nand_u}
C {lab_pin.sym} 4220 900 0 1 {name=l124 lab=vdd}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 4270 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 900 0 0 {name=MPANUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 870 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 4880 900 0 0 {name=l126 lab=qd_u}
C {lab_pin.sym} 4920 930 0 1 {name=l127 lab=nand_u}
C {lab_pin.sym} 4920 900 0 1 {name=l128 lab=vdd}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 4970 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNANUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 lab=nand_u}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=q_u}
C {lab_pin.sym} 20 1230 0 1 {name=l131 lab=anu_x}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=vss}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 70 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MNANUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l133 lab=anu_x}
C {lab_pin.sym} 680 1200 0 0 {name=l134 lab=qd_u}
C {lab_pin.sym} 720 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 720 1200 0 1 {name=l136 lab=vss}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 770 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPCKD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1380 1200 0 0 {name=l138 lab=fb}
C {lab_pin.sym} 1420 1230 0 1 {name=l139 lab=ckb_d}
C {lab_pin.sym} 1420 1200 0 1 {name=l140 lab=vdd}
T {logic, minimum size} 1470 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNCKD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l141 lab=ckb_d}
C {lab_pin.sym} 2080 1200 0 0 {name=l142 lab=fb}
C {lab_pin.sym} 2120 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l144 lab=vss}
T {logic, minimum size} 2170 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MPMBDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2780 1200 0 0 {name=l146 lab=ckb_d}
C {lab_pin.sym} 2820 1230 0 1 {name=l147 lab=mbd_x}
C {lab_pin.sym} 2820 1200 0 1 {name=l148 lab=vdd}
T {logic; series pMOS at twice the minimum} 2870 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1200 0 0 {name=MPMBDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l149 lab=mbd_x}
C {lab_pin.sym} 3480 1200 0 0 {name=l150 lab=m_d}
C {lab_pin.sym} 3520 1230 0 1 {name=l151 lab=mb_d}
C {lab_pin.sym} 3520 1200 0 1 {name=l152 lab=vdd}
T {logic; series pMOS at twice the minimum} 3570 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1200 0 0 {name=MNMBDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1170 0 1 {name=l153 lab=mb_d}
C {lab_pin.sym} 4180 1200 0 0 {name=l154 lab=ckb_d}
C {lab_pin.sym} 4220 1230 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 4220 1200 0 1 {name=l156 lab=vss}
T {logic; series pMOS at twice the minimum} 4270 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1200 0 0 {name=MNMBDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1170 0 1 {name=l157 lab=mb_d}
C {lab_pin.sym} 4880 1200 0 0 {name=l158 lab=m_d}
C {lab_pin.sym} 4920 1230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 4920 1200 0 1 {name=l160 lab=vss}
T {logic; series pMOS at twice the minimum} 4970 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPMDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l162 lab=rst}
C {lab_pin.sym} 20 1530 0 1 {name=l163 lab=md_x}
C {lab_pin.sym} 20 1500 0 1 {name=l164 lab=vdd}
T {logic; series pMOS at twice the minimum} 70 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=MPMDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l165 lab=md_x}
C {lab_pin.sym} 680 1500 0 0 {name=l166 lab=mb_d}
C {lab_pin.sym} 720 1530 0 1 {name=l167 lab=m_d}
C {lab_pin.sym} 720 1500 0 1 {name=l168 lab=vdd}
T {logic; series pMOS at twice the minimum} 770 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MNMDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l169 lab=m_d}
C {lab_pin.sym} 1380 1500 0 0 {name=l170 lab=rst}
C {lab_pin.sym} 1420 1530 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1420 1500 0 1 {name=l172 lab=vss}
T {logic; series pMOS at twice the minimum} 1470 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MNMDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l173 lab=m_d}
C {lab_pin.sym} 2080 1500 0 0 {name=l174 lab=mb_d}
C {lab_pin.sym} 2120 1530 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2120 1500 0 1 {name=l176 lab=vss}
T {logic; series pMOS at twice the minimum} 2170 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MPSDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2780 1500 0 0 {name=l178 lab=m_d}
C {lab_pin.sym} 2820 1530 0 1 {name=l179 lab=sb_d}
C {lab_pin.sym} 2820 1500 0 1 {name=l180 lab=vdd}
T {logic; series nMOS at twice the minimum} 2870 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1500 0 0 {name=MPSDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 3480 1500 0 0 {name=l182 lab=fb}
C {lab_pin.sym} 3520 1530 0 1 {name=l183 lab=sb_d}
C {lab_pin.sym} 3520 1500 0 1 {name=l184 lab=vdd}
T {logic; series nMOS at twice the minimum} 3570 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1500 0 0 {name=MNSDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1470 0 1 {name=l185 lab=sb_d}
C {lab_pin.sym} 4180 1500 0 0 {name=l186 lab=m_d}
C {lab_pin.sym} 4220 1530 0 1 {name=l187 lab=sd_x}
C {lab_pin.sym} 4220 1500 0 1 {name=l188 lab=vss}
T {logic; series nMOS at twice the minimum} 4270 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1500 0 0 {name=MNSDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1470 0 1 {name=l189 lab=sd_x}
C {lab_pin.sym} 4880 1500 0 0 {name=l190 lab=fb}
C {lab_pin.sym} 4920 1530 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 4920 1500 0 1 {name=l192 lab=vss}
T {logic; series nMOS at twice the minimum} 4970 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPQDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l194 lab=sb_d}
C {lab_pin.sym} 20 1830 0 1 {name=l195 lab=q_d}
C {lab_pin.sym} 20 1800 0 1 {name=l196 lab=vdd}
T {logic; series nMOS at twice the minimum} 70 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=MPQDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 680 1800 0 0 {name=l198 lab=qb_d}
C {lab_pin.sym} 720 1830 0 1 {name=l199 lab=q_d}
C {lab_pin.sym} 720 1800 0 1 {name=l200 lab=vdd}
T {logic; series nMOS at twice the minimum} 770 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MNQDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l201 lab=q_d}
C {lab_pin.sym} 1380 1800 0 0 {name=l202 lab=sb_d}
C {lab_pin.sym} 1420 1830 0 1 {name=l203 lab=qd_x}
C {lab_pin.sym} 1420 1800 0 1 {name=l204 lab=vss}
T {logic; series nMOS at twice the minimum} 1470 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MNQDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l205 lab=qd_x}
C {lab_pin.sym} 2080 1800 0 0 {name=l206 lab=qb_d}
C {lab_pin.sym} 2120 1830 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2120 1800 0 1 {name=l208 lab=vss}
T {logic; series nMOS at twice the minimum} 2170 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MPQBDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2780 1800 0 0 {name=l210 lab=rstb}
C {lab_pin.sym} 2820 1830 0 1 {name=l211 lab=qb_d}
C {lab_pin.sym} 2820 1800 0 1 {name=l212 lab=vdd}
T {logic; series nMOS at twice the minimum} 2870 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1800 0 0 {name=MPQBDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1770 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 3480 1800 0 0 {name=l214 lab=q_d}
C {lab_pin.sym} 3520 1830 0 1 {name=l215 lab=qb_d}
C {lab_pin.sym} 3520 1800 0 1 {name=l216 lab=vdd}
T {logic; series nMOS at twice the minimum} 3570 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1800 0 0 {name=MNQBDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1770 0 1 {name=l217 lab=qb_d}
C {lab_pin.sym} 4180 1800 0 0 {name=l218 lab=rstb}
C {lab_pin.sym} 4220 1830 0 1 {name=l219 lab=qbd_x}
C {lab_pin.sym} 4220 1800 0 1 {name=l220 lab=vss}
T {logic; series nMOS at twice the minimum} 4270 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1800 0 0 {name=MNQBDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1770 0 1 {name=l221 lab=qbd_x}
C {lab_pin.sym} 4880 1800 0 0 {name=l222 lab=q_d}
C {lab_pin.sym} 4920 1830 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 4920 1800 0 1 {name=l224 lab=vss}
T {logic; series nMOS at twice the minimum} 4970 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPDAD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l226 lab=q_d}
C {lab_pin.sym} 20 2130 0 1 {name=l227 lab=qa_d}
C {lab_pin.sym} 20 2100 0 1 {name=l228 lab=vdd}
T {logic, minimum size} 70 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2100 0 0 {name=MNDAD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2070 0 1 {name=l229 lab=qa_d}
C {lab_pin.sym} 680 2100 0 0 {name=l230 lab=q_d}
C {lab_pin.sym} 720 2130 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 720 2100 0 1 {name=l232 lab=vss}
T {logic, minimum size} 770 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=MPDBD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1380 2100 0 0 {name=l234 lab=qa_d}
C {lab_pin.sym} 1420 2130 0 1 {name=l235 lab=qd_d}
C {lab_pin.sym} 1420 2100 0 1 {name=l236 lab=vdd}
T {logic, minimum size} 1470 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=MNDBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 1 {name=l237 lab=qd_d}
C {lab_pin.sym} 2080 2100 0 0 {name=l238 lab=qa_d}
C {lab_pin.sym} 2120 2130 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2120 2100 0 1 {name=l240 lab=vss}
T {logic, minimum size} 2170 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2100 0 0 {name=MPORDA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2780 2100 0 0 {name=l242 lab=q_d}
C {lab_pin.sym} 2820 2130 0 1 {name=l243 lab=ord_x}
C {lab_pin.sym} 2820 2100 0 1 {name=l244 lab=vdd}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 2870 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2100 0 0 {name=MPORDB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2070 0 1 {name=l245 lab=ord_x}
C {lab_pin.sym} 3480 2100 0 0 {name=l246 lab=qd_d}
C {lab_pin.sym} 3520 2130 0 1 {name=l247 lab=nor_d}
C {lab_pin.sym} 3520 2100 0 1 {name=l248 lab=vdd}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 3570 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2100 0 0 {name=MNORDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2070 0 1 {name=l249 lab=nor_d}
C {lab_pin.sym} 4180 2100 0 0 {name=l250 lab=q_d}
C {lab_pin.sym} 4220 2130 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 4220 2100 0 1 {name=l252 lab=vss}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 4270 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 2100 0 0 {name=MNORDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 2070 0 1 {name=l253 lab=nor_d}
C {lab_pin.sym} 4880 2100 0 0 {name=l254 lab=qd_d}
C {lab_pin.sym} 4920 2130 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 4920 2100 0 1 {name=l256 lab=vss}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 4970 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPANDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l258 lab=q_d}
C {lab_pin.sym} 20 2430 0 1 {name=l259 lab=dnb}
C {lab_pin.sym} 20 2400 0 1 {name=l260 lab=vdd}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 70 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2400 0 0 {name=MPANDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2370 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 680 2400 0 0 {name=l262 lab=qd_d}
C {lab_pin.sym} 720 2430 0 1 {name=l263 lab=dnb}
C {lab_pin.sym} 720 2400 0 1 {name=l264 lab=vdd}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 770 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MNANDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l265 lab=dnb}
C {lab_pin.sym} 1380 2400 0 0 {name=l266 lab=q_d}
C {lab_pin.sym} 1420 2430 0 1 {name=l267 lab=and_x}
C {lab_pin.sym} 1420 2400 0 1 {name=l268 lab=vss}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 1470 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=MNANDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l269 lab=and_x}
C {lab_pin.sym} 2080 2400 0 0 {name=l270 lab=qd_d}
C {lab_pin.sym} 2120 2430 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2120 2400 0 1 {name=l272 lab=vss}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 2170 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2400 0 0 {name=MPUP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 2780 2400 0 0 {name=l274 lab=nand_u}
C {lab_pin.sym} 2820 2430 0 1 {name=l275 lab=up}
C {lab_pin.sym} 2820 2400 0 1 {name=l276 lab=vdd}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 2870 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2400 0 0 {name=MNUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2370 0 1 {name=l277 lab=up}
C {lab_pin.sym} 3480 2400 0 0 {name=l278 lab=nand_u}
C {lab_pin.sym} 3520 2430 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 3520 2400 0 1 {name=l280 lab=vss}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 3570 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2400 0 0 {name=MPDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2370 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 4180 2400 0 0 {name=l282 lab=nor_d}
C {lab_pin.sym} 4220 2430 0 1 {name=l283 lab=dn}
C {lab_pin.sym} 4220 2400 0 1 {name=l284 lab=vdd}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 4270 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 2400 0 0 {name=MNDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 2370 0 1 {name=l285 lab=dn}
C {lab_pin.sym} 4880 2400 0 0 {name=l286 lab=nor_d}
C {lab_pin.sym} 4920 2430 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 4920 2400 0 1 {name=l288 lab=vss}
T {switch gate driver, twice the minimum for the pump's 8 um switches} 4970 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPBOTHA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l290 lab=q_u}
C {lab_pin.sym} 20 2730 0 1 {name=l291 lab=both_b}
C {lab_pin.sym} 20 2700 0 1 {name=l292 lab=vdd}
T {logic; series nMOS at twice the minimum} 70 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2700 0 0 {name=MPBOTHB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2670 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 680 2700 0 0 {name=l294 lab=q_d}
C {lab_pin.sym} 720 2730 0 1 {name=l295 lab=both_b}
C {lab_pin.sym} 720 2700 0 1 {name=l296 lab=vdd}
T {logic; series nMOS at twice the minimum} 770 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2700 0 0 {name=MNBOTHA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 1 {name=l297 lab=both_b}
C {lab_pin.sym} 1380 2700 0 0 {name=l298 lab=q_u}
C {lab_pin.sym} 1420 2730 0 1 {name=l299 lab=both_x}
C {lab_pin.sym} 1420 2700 0 1 {name=l300 lab=vss}
T {logic; series nMOS at twice the minimum} 1470 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=MNBOTHB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 1 {name=l301 lab=both_x}
C {lab_pin.sym} 2080 2700 0 0 {name=l302 lab=q_d}
C {lab_pin.sym} 2120 2730 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2120 2700 0 1 {name=l304 lab=vss}
T {logic; series nMOS at twice the minimum} 2170 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2700 0 0 {name=MPRD1 l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2670 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 2780 2700 0 0 {name=l306 lab=both_b}
C {lab_pin.sym} 2820 2730 0 1 {name=l307 lab=rd1}
C {lab_pin.sym} 2820 2700 0 1 {name=l308 lab=vdd}
T {reset delay, long L sets about 0.15 ns a stage at typical} 2870 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2700 0 0 {name=MNRD1 l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2670 0 1 {name=l309 lab=rd1}
C {lab_pin.sym} 3480 2700 0 0 {name=l310 lab=both_b}
C {lab_pin.sym} 3520 2730 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 3520 2700 0 1 {name=l312 lab=vss}
T {reset delay, long L sets about 0.15 ns a stage at typical} 3570 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2700 0 0 {name=MPRD2 l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2670 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 4180 2700 0 0 {name=l314 lab=rd1}
C {lab_pin.sym} 4220 2730 0 1 {name=l315 lab=rd2}
C {lab_pin.sym} 4220 2700 0 1 {name=l316 lab=vdd}
T {reset delay, long L sets about 0.15 ns a stage at typical} 4270 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 2700 0 0 {name=MNRD2 l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 2670 0 1 {name=l317 lab=rd2}
C {lab_pin.sym} 4880 2700 0 0 {name=l318 lab=rd1}
C {lab_pin.sym} 4920 2730 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 4920 2700 0 1 {name=l320 lab=vss}
T {reset delay, long L sets about 0.15 ns a stage at typical} 4970 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPRD3 l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l322 lab=rd2}
C {lab_pin.sym} 20 3030 0 1 {name=l323 lab=rd3}
C {lab_pin.sym} 20 3000 0 1 {name=l324 lab=vdd}
T {reset delay, long L sets about 0.15 ns a stage at typical} 70 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3000 0 0 {name=MNRD3 l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2970 0 1 {name=l325 lab=rd3}
C {lab_pin.sym} 680 3000 0 0 {name=l326 lab=rd2}
C {lab_pin.sym} 720 3030 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 720 3000 0 1 {name=l328 lab=vss}
T {reset delay, long L sets about 0.15 ns a stage at typical} 770 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3000 0 0 {name=MPRD4 l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 1380 3000 0 0 {name=l330 lab=rd3}
C {lab_pin.sym} 1420 3030 0 1 {name=l331 lab=rd4}
C {lab_pin.sym} 1420 3000 0 1 {name=l332 lab=vdd}
T {reset delay, long L sets about 0.15 ns a stage at typical} 1470 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3000 0 0 {name=MNRD4 l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l333 lab=rd4}
C {lab_pin.sym} 2080 3000 0 0 {name=l334 lab=rd3}
C {lab_pin.sym} 2120 3030 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2120 3000 0 1 {name=l336 lab=vss}
T {reset delay, long L sets about 0.15 ns a stage at typical} 2170 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MPRD5 l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2970 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 2780 3000 0 0 {name=l338 lab=rd4}
C {lab_pin.sym} 2820 3030 0 1 {name=l339 lab=rd5}
C {lab_pin.sym} 2820 3000 0 1 {name=l340 lab=vdd}
T {reset delay, long L sets about 0.15 ns a stage at typical} 2870 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3000 0 0 {name=MNRD5 l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2970 0 1 {name=l341 lab=rd5}
C {lab_pin.sym} 3480 3000 0 0 {name=l342 lab=rd4}
C {lab_pin.sym} 3520 3030 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 3520 3000 0 1 {name=l344 lab=vss}
T {reset delay, long L sets about 0.15 ns a stage at typical} 3570 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 3000 0 0 {name=MPRD6 l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2970 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 4180 3000 0 0 {name=l346 lab=rd5}
C {lab_pin.sym} 4220 3030 0 1 {name=l347 lab=rd6}
C {lab_pin.sym} 4220 3000 0 1 {name=l348 lab=vdd}
T {reset delay, long L sets about 0.15 ns a stage at typical} 4270 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 3000 0 0 {name=MNRD6 l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 2970 0 1 {name=l349 lab=rd6}
C {lab_pin.sym} 4880 3000 0 0 {name=l350 lab=rd5}
C {lab_pin.sym} 4920 3030 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 4920 3000 0 1 {name=l352 lab=vss}
T {reset delay, long L sets about 0.15 ns a stage at typical} 4970 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MPHB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} -20 3300 0 0 {name=l354 lab=hold}
C {lab_pin.sym} 20 3330 0 1 {name=l355 lab=holdb}
C {lab_pin.sym} 20 3300 0 1 {name=l356 lab=vdd}
T {logic, minimum size} 70 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3300 0 0 {name=MNHB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3270 0 1 {name=l357 lab=holdb}
C {lab_pin.sym} 680 3300 0 0 {name=l358 lab=hold}
C {lab_pin.sym} 720 3330 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 720 3300 0 1 {name=l360 lab=vss}
T {logic, minimum size} 770 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3300 0 0 {name=MPRSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3270 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 1380 3300 0 0 {name=l362 lab=rd6}
C {lab_pin.sym} 1420 3330 0 1 {name=l363 lab=rst}
C {lab_pin.sym} 1420 3300 0 1 {name=l364 lab=vdd}
T {logic; series nMOS at twice the minimum} 1470 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3300 0 0 {name=MPRSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3270 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 2080 3300 0 0 {name=l366 lab=holdb}
C {lab_pin.sym} 2120 3330 0 1 {name=l367 lab=rst}
C {lab_pin.sym} 2120 3300 0 1 {name=l368 lab=vdd}
T {logic; series nMOS at twice the minimum} 2170 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3300 0 0 {name=MNRSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3270 0 1 {name=l369 lab=rst}
C {lab_pin.sym} 2780 3300 0 0 {name=l370 lab=rd6}
C {lab_pin.sym} 2820 3330 0 1 {name=l371 lab=rs_x}
C {lab_pin.sym} 2820 3300 0 1 {name=l372 lab=vss}
T {logic; series nMOS at twice the minimum} 2870 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3300 0 0 {name=MNRSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 3270 0 1 {name=l373 lab=rs_x}
C {lab_pin.sym} 3480 3300 0 0 {name=l374 lab=holdb}
C {lab_pin.sym} 3520 3330 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 3520 3300 0 1 {name=l376 lab=vss}
T {logic; series nMOS at twice the minimum} 3570 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 3300 0 0 {name=MPRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 3270 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 4180 3300 0 0 {name=l378 lab=rst}
C {lab_pin.sym} 4220 3330 0 1 {name=l379 lab=rstb}
C {lab_pin.sym} 4220 3300 0 1 {name=l380 lab=vdd}
T {logic, minimum size} 4270 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 3300 0 0 {name=MNRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 3270 0 1 {name=l381 lab=rstb}
C {lab_pin.sym} 4880 3300 0 0 {name=l382 lab=rst}
C {lab_pin.sym} 4920 3330 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 4920 3300 0 1 {name=l384 lab=vss}
T {logic, minimum size} 4970 3280 0 0 0.2 0.2 {}
