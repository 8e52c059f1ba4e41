pump preset into the loop filter, pump gated
.include header.spice
.include params.spice
.include cells.spice

vdd vdd 0 {vdd}
* bias enable at en0 from the operating point, then high from ton
ven en_src 0 pwl(0 {en0} {ton} {en0} {ton+1n} {vdd})
ren en_src en 200

xbias vdd 0 en ib_cp ib_bleed ib_vco ib_buf ib_pre ib_c2c ib_cmp vmid vlo vhi vvar bias
xdvco ib_vco ib_vco 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdpre ib_pre ib_pre 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdcmp ib_cmp ib_cmp 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Up is held at vtop until tpre and then idle, down idle, 3.3 V logic through 200 ohm.
* With vtop at vdd the operating point holds the output where up meets the bleed, so the
* run times the preset's fall from the pump's top.
vupb upb_src 0 pwl(0 {vdd-vtop} {tpre} {vdd-vtop} {tpre+0.1n} {vdd})
rupb upb_src upb 200
vup up_src 0 pwl(0 {vtop} {tpre} {vtop} {tpre+0.1n} 0)
rup up_src up 200
vdnb dnb_src 0 {vdd}
rdnb dnb_src dnb 200
vdn dn_src 0 0
rdn dn_src dn 200

* gate and preset at pre0 from the operating point, high from tpre, 100 ps edges
vgate gate_src 0 pwl(0 {pre0} {tpre} {pre0} {tpre+0.1n} {vdd})
rgate gate_src gate 200
vpre pre_src 0 pwl(0 {pre0} {tpre} {pre0} {tpre+0.1n} {vdd})
rpre pre_src preset 200

xcp vdd 0 up upb dn dnb gate ib_cp ib_bleed preset vmid out cp
xlf out vtune 0 lf
* vco tuning input and wire load
cvt vtune 0 100f

.option method=trap
* the bias npn needs these 1 nA/V shunts to find the operating point here
.option rshunt=1e9
.tran 1n 10u 0 2n
* the drive starts at tstart: tpre, or ton for a run that powers the bias on
.csparam tstart={max(tpre, ton)}

.control
run
meas tran out_start find v(out) at=0.19u
meas tran vmid_end find v(vmid) at=9.9u
meas tran vtune_end find v(vtune) at=9.9u
* The distance to vmid gives the settling from below and from above alike.
let distance = abs(v(vtune) - vmid_end)
meas tran t_50 when distance=0.05 cross=last
meas tran t_30 when distance=0.03 cross=last
let settle50 = (t_50 - tstart)*1e6
let settle30 = (t_30 - tstart)*1e6
let error_mv = (vtune_end - vmid_end)*1e3
echo "preset_start_v = $&out_start"
echo "preset_settle_50mv_us = $&settle50"
echo "preset_settle_30mv_us = $&settle30"
echo "preset_error_mv = $&error_mv"
echo "preset_vmid_v = $&vmid_end"
set wr_singlescale
wrdata pump_preset.txt v(vtune)
.endc
.end
