pump up and down current after a gate release
.include header.spice
.include params.spice
.include cells.spice

.param edge=50p t_up=50n t_rel_up=100n t_up_end=450n t_gate=500n t_dn=550n t_rel_dn=600n
.param vcentre=1.5

vdd vdd 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
ven en_src 0 {vdd}
ren en_src en 200

xbias vdd 0 en ib_cp ib_bleed ib_vco ib_buf ib_pre ib_c2c ib_cmp vmid vlo vhi vvar bias

* loads for the bias outputs the pump does not use
xdvco ib_vco ib_vco 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdpre ib_pre ib_pre 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdcmp ib_cmp ib_cmp 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 1.2 V logic, 100 ohm and 50 ps edges
* up is asserted while the pump is gated and held after the release, then the same for dn
vupl up_lv 0 dc 0 pwl(0 0 {t_up} 0 {t_up+edge} {vdd_lv} {t_up_end} {vdd_lv} {t_up_end+edge} 0)
vdnl dn_lv 0 dc 0 pwl(0 0 {t_dn} 0 {t_dn+edge} {vdd_lv})
vgatel gate_lv 0 dc {vdd_lv} pwl(0 {vdd_lv} {t_rel_up} {vdd_lv} {t_rel_up+edge} 0
+ {t_gate} 0 {t_gate+edge} {vdd_lv} {t_rel_dn} {vdd_lv} {t_rel_dn+edge} 0)
vprel pre_lv 0 0
rup up_lv up_in 100
rdn dn_lv dn_in 100
rgate gate_lv gate_in 100
rpre pre_lv pre_in 100

xlsup vdd vdd_lv 0 up_in up upb lvshift
xlsdn vdd vdd_lv 0 dn_in dn dnb lvshift
xlsgate vdd vdd_lv 0 gate_in gate gateb_unused lvshift
xlspre vdd vdd_lv 0 pre_in preset presetb_unused lvshift
cup up 0 15f
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f
cgate gate 0 15f
cpre preset 0 15f

xcp vdd 0 up upb dn dnb gate ib_cp ib_bleed preset vmid out cp

* output held, its current is the pump's
vout out 0 dc {vcentre}

* trap rings from point to point in the held output's current after a release, so gear
.option method=gear
* No rshunt here. It would pull the up switch node, which floats while the pump is gated,
* to ground, where leakage holds it near vdd.
.option itl2=500

.control
set wr_singlescale
op
let lv = v(vdd_lv)
set lvv = $&lv

* settled output currents, released, with up and then dn asserted
alter vgatel dc = 0
alter vupl dc = $lvv
op
let i_up = i(vout)*1e6
set iup = $&i_up
alter vupl dc = 0
alter vdnl dc = $lvv
op
let i_dn = i(vout)*1e6
set idn = $&i_dn
alter vdnl dc = 0
alter vgatel dc = $lvv
echo "released_up_ua = $iup"
echo "released_dn_ua = $idn"

tran 20p 700n 0 0.2n
wrdata pump_gate.txt v(gate) v(up) v(dn) i(vout)
rusage time
.endc
.end
