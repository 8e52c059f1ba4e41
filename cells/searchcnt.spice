* 2-bit ripple counter for the band search, TSPC toggle stages
.subckt searchcnt vdd vdd_lv vss ck clear q0 q1

* clear up to 3.3 V logic
XPc0 clearb clear vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNc0 clearb clear vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* pull-downs see only vdd_lv, so they are wide and the loads long
XNc1 c1 clear vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNc2 c2 clearb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPc1 c1 c2 vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPc2 c2 c1 vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPc3 clr c1 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNc3 clr c1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPc4 clrn clr vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNc4 clrn clr vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 0 on ck
* the TSPC nodes are dynamic, so the count holds on charge while ck is stopped
* clear holds a0 low
XPr0a u0 clr vdd vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP01 s01 t0 u0 vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP02 a0 ck s01 vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN01 a0 t0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr0a a0 clr vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP03 b0 ck vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN02 b0 a0 s02 vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN03 s02 ck r0 vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* clear holds b0 high, so no toggle is pending when clear is released
XNr0 r0 clrn vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPr0 b0 clrn vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP04 s03 b0 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP05 t0 clr s03 vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN04 t0 ck s04 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN05 s04 b0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN06 t0 clr vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 1 on the fall of bit 0
XP06 ck1 t0 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN07 ck1 t0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clear holds a1 low
XPr1a u1 clr vdd vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP11 s11 t1 u1 vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP12 a1 ck1 s11 vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN11 a1 t1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr1a a1 clr vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP13 b1 ck1 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN12 b1 a1 s12 vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN13 s12 ck1 r1 vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* clear holds b1 high, so no toggle is pending when clear is released
XNr1 r1 clrn vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPr1 b1 clrn vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP14 s13 b1 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP15 t1 clr s13 vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN14 t1 ck1 s14 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN15 s14 b1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN16 t1 clr vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* outputs down to 1.2 V logic
XP07 m0 t0 vdd_lv vdd_lv sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN08 m0 t0 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XP08 q0 m0 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN09 q0 m0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP16 m1 t1 vdd_lv vdd_lv sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN17 m1 t1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XP17 q1 m1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN18 q1 m1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads, estimated until drawn
cw_clearb clearb vss 3f
cw_c1 c1 vss 4f
cw_c2 c2 vss 3f
cw_clr clr vss 5f
cw_clrn clrn vss 4f
cw_u0 u0 vss 3f
cw_s01 s01 vss 3f
cw_a0 a0 vss 3f
cw_b0 b0 vss 3f
cw_s02 s02 vss 3f
cw_r0 r0 vss 3f
cw_s03 s03 vss 3f
cw_t0 t0 vss 4f
cw_s04 s04 vss 3f
cw_ck1 ck1 vss 4f
cw_u1 u1 vss 3f
cw_s11 s11 vss 3f
cw_a1 a1 vss 3f
cw_b1 b1 vss 3f
cw_s12 s12 vss 3f
cw_r1 r1 vss 3f
cw_s13 s13 vss 3f
cw_t1 t1 vss 4f
cw_s14 s14 vss 3f
cw_m0 m0 vss 3f
cw_m1 m1 vss 3f
.ends searchcnt
