* convclock top level: detector side and oscillator side

.subckt detector vdd vdd_lv vss ref div_hv en gate preset vtune div lo hi
+ ib_vco ib_buf ib_pre ib_c2c vvar lockwin
xlsen vdd vdd_lv vss en en_hv en_hvb lvshift
xbias vdd vss en_hv ib_cp ib_bleed ib_vco ib_buf ib_pre ib_c2c ib_cmp vmid vlo vhi vvar bias

* phase detector and pump
xpfd vdd_lv vss ref div up dn pfd
xlsup vdd vdd_lv vss up up_hv upb_hv lvshift
xlsdn vdd vdd_lv vss dn dn_hv dnb_hv lvshift
xlsgate vdd vdd_lv vss gate gate_hv gateb_hv lvshift
xlspre vdd vdd_lv vss preset preset_hv presetb_hv lvshift
xcp vdd vss up_hv upb_hv dn_hv dnb_hv gate_hv ib_cp ib_bleed preset_hv vmid cpout cp
xlf cpout vtune vss lf

* lock window on the detector's own pulses
xwin vdd_lv vss up dn ref lockwin lockwin

* divider return and window
xlsdiv vdd vdd_lv vss div_hv div lvshift_down
xcmp vdd vdd_lv vss vtune vlo vhi lo hi ib_cmp wincmp

* wire loads, estimated until drawn
cw_up up vss 15f
cw_dn dn vss 15f
cw_up_hv up_hv vss 15f
cw_upb_hv upb_hv vss 15f
cw_dn_hv dn_hv vss 15f
cw_dnb_hv dnb_hv vss 15f
cw_div div vss 15f
cw_cpout cpout vss 10f
cw_lockwin lockwin vss 15f
.ends detector

.subckt synth vdd vdd_lv vss ref en gate preset p0 p1 p2 p3 clear
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ div vtune lo hi q0 q1 outp outn lockwin
xdet vdd vdd_lv vss ref div_hv en gate preset vtune div lo hi ib_vco ib_buf ib_pre ib_c2c vvar
+ lockwin detector

* modulus into the 3.3 V side
xlsp0 vdd vdd_lv vss p0 p0_hv p0b_hv lvshift
xlsp1 vdd vdd_lv vss p1 p1_hv p1b_hv lvshift
xlsp2 vdd vdd_lv vss p2 p2_hv p2b_hv lvshift
xlsp3 vdd vdd_lv vss p3 p3_hv p3b_hv lvshift

* oscillator, output buffer, divider, search counter
xvco vdd vss tp tn vtune vvar u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ib_vco vco_core
xcoil tp tn vdd vss coil
xbuf vdd vss tp tn outp outn ib_buf cml_buf
xmmd vdd vss tp tn p0_hv p1_hv p2_hv p3_hv ib_pre ib_c2c div_hv cnt mmd
xcnt vdd vdd_lv vss cnt clear q0 q1 searchcnt

* wire loads, estimated until drawn
cw_tp tp vss 15f
cw_tn tn vss 15f
cw_div_hv div_hv vss 15f
cw_p0_hv p0_hv vss 10f
cw_p1_hv p1_hv vss 10f
cw_p2_hv p2_hv vss 10f
cw_p3_hv p3_hv vss 10f
.ends synth

.subckt convclock vdd vdd_lv vss ref en gate preset slow b0 b1 b2 b3 p0 p1 p2 p3 clear
+ div vtune lo hi q0 q1 outp outn lockwin

* band code into the 3.3 V side
xlsb0 vdd vdd_lv vss b0 b0_hv b0b_hv lvshift
xlsb1 vdd vdd_lv vss b1 b1_hv b1b_hv lvshift
xlsb2 vdd vdd_lv vss b2 b2_hv b2b_hv lvshift
xlsb3 vdd vdd_lv vss b3 b3_hv b3b_hv lvshift
xlsslow vdd vdd_lv vss slow slow_hv slowb_hv lvshift

xbank vdd vss b0_hv b1_hv b2_hv b3_hv slow_hv u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 bankdrv
xsynth vdd vdd_lv vss ref en gate preset p0 p1 p2 p3 clear
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ div vtune lo hi q0 q1 outp outn lockwin synth

* wire loads, estimated until drawn
cw_b0_hv b0_hv vss 10f
cw_b1_hv b1_hv vss 10f
cw_b2_hv b2_hv vss 10f
cw_b3_hv b3_hv vss 10f
.ends convclock
