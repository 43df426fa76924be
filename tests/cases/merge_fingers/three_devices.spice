* Written for the merge_fingers tests: a 3-finger pair device with one
* finger turned round, a 2-finger varactor with the kit's as=0, a single
* finger on other nets, a varactor finger with its own as, a pMOS with m=2, a MIM and a wire capacitance.
.subckt pair vdd vss p n vt
X0 n p vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X1 vss p n vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X2 n p vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p
+ ps=5.38u w=5u l=0.3u pre_layout=0
X3 vt p vt vt sg13_lv_pmos ad=0.912p pd=5.18u as=0 ps=0 w=4.8u l=0.45u pre_layout=0
X4 vt p vt vt sg13_lv_pmos ad=0.912p pd=5.18u as=2p ps=8u w=4.8u l=0.45u pre_layout=0
X9 vt p vt vt sg13_lv_pmos ad=0.912p pd=5.18u as=0 ps=0 w=4.8u l=0.45u pre_layout=0
X5 p n vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X6 vdd n p vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u m=2 pre_layout=0
X7 p vss cap_cmim l=6.3u w=6.3u
C0 p vss 12.5f
.ends
