pump preset into the loop filter, pump gated
.include header.spice
.include params.spice
.include cells.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 200

xbias vdd 0 en ib_cp ib_bleed ib_vco ib_buf ib_pre ib_c2c ib_cmp vmid vlo vhi vvar bias
xdvco ib_vco ib_vco 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdpre ib_pre ib_pre 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdcmp ib_cmp ib_cmp 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* up and down idle, 3.3 V logic through 200 ohm
vupb upb_src 0 {vdd}
rupb upb_src upb 200
vup up_src 0 0
rup up_src up 200
vdnb dnb_src 0 {vdd}
rdnb dnb_src dnb 200
vdn dn_src 0 0
rdn dn_src dn 200

* gate and preset rise together at 0.2 us, 100 ps edges
vgate gate_src 0 pwl(0 0 0.2u 0 0.2001u {vdd})
rgate gate_src gate 200
vpre pre_src 0 pwl(0 0 0.2u 0 0.2001u {vdd})
rpre pre_src preset 200

xcp vdd 0 up upb dn dnb gate ib_cp ib_bleed preset vmid out cp
xlf out vtune 0 lf
* vco tuning input and wire load
cvt vtune 0 100f

.option method=trap
* the bias npn needs these 1 nA/V shunts to find the operating point here
.option rshunt=1e9
.tran 1n 10u 0 2n

.control
run
meas tran out_start find v(out) at=0.19u
meas tran vmid_end find v(vmid) at=9.9u
meas tran vtune_end find v(vtune) at=9.9u
let band50 = vmid_end - 0.05
let band30 = vmid_end - 0.03
meas tran t_50 when v(vtune)=band50 rise=1
meas tran t_30 when v(vtune)=band30 rise=1
let settle50 = (t_50 - 0.2u)*1e6
let settle30 = (t_30 - 0.2u)*1e6
let error_mv = (vtune_end - vmid_end)*1e3
echo "preset_start_v = $&out_start"
echo "preset_settle_50mv_us = $&settle50"
echo "preset_settle_30mv_us = $&settle30"
echo "preset_error_mv = $&error_mv"
echo "preset_vmid_v = $&vmid_end"
.endc
.end
