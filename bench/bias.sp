bias currents, taps and start-up
.include header.spice
.include params.spice
.include cells.spice

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 200

xbias vdd 0 en cp bleed vco buf pre c2c cmp vmid vlo vhi vvar bias

* consumer diodes behind current meters
vmcp cp cp_d 0
xdcp cp_d cp_d 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vmbl bleed bleed_d 0
xdbl bleed_d bleed_d 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmvco vco vco_d 0
xdvco vco_d vco_d 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
vmbuf buf buf_d 0
xdbuf buf_d buf_d 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
vmpre pre pre_d 0
xqpre pre_d pre_d 0 0 npn13G2 Nx=4
vmc2c c2c c2c_d 0
xdc2c c2c_d c2c_d 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vmcmp cmp cmp_d 0
xdcmp cmp_d cmp_d 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate loads on the taps, wire load included
cvmid vmid 0 100f
cvlo vlo 0 100f
cvhi vhi 0 100f

* the vco's slice ladder and its 4 pF on vvar
vmvar vvar vvar_l 0
xrl vvar_l 0 0 rppd w=0.5u l=116.8u
xcvvar vvar 0 cap_cmim w=51.6u l=51.6u

.option method=trap
.tran 2n 8u 0 0.5n

.control
run
meas tran i_cp find i(vmcp) at=7.9u
meas tran i_bleed find i(vmbl) at=7.9u
meas tran i_vco find i(vmvco) at=7.9u
meas tran i_buf find i(vmbuf) at=7.9u
meas tran i_pre find i(vmpre) at=7.9u
meas tran i_c2c find i(vmc2c) at=7.9u
meas tran i_cmp find i(vmcmp) at=7.9u
meas tran i_var find i(vmvar) at=7.9u
meas tran vmid find v(vmid) at=7.9u
meas tran vlo find v(vlo) at=7.9u
meas tran vhi find v(vhi) at=7.9u
meas tran vvar find v(vvar) at=7.9u
meas tran idd find i(vdd) at=7.9u
meas tran idd_off find i(vdd) at=0.9u
meas tran v_cp_port find v(cp) at=7.9u
meas tran v_vco_port find v(vco) at=7.9u
meas tran i_cp_max max i(vmcp) from=1u to=8u
let target = 0.98*i_cp
meas tran t_settle_cp when i(vmcp)=target cross=last
let delivered = i_cp+i_bleed+i_vco+i_buf+i_pre+i_c2c+i_cmp+i_var
let own_ua = (-idd - delivered)*1e6
let off_ua = -idd_off*1e6
let settle_us = (t_settle_cp - 1u)*1e6
let overshoot = (i_cp_max/i_cp - 1)*100
let ib_cp = i_cp*1e6
let ib_bleed = i_bleed*1e6
let ib_vco = i_vco*1e6
let ib_buf = i_buf*1e6
let ib_pre = i_pre*1e6
let ib_c2c = i_c2c*1e6
let ib_cmp = i_cmp*1e6
let ivar = i_var*1e6
echo "bias_ib_cp_ua = $&ib_cp"
echo "bias_ib_bleed_ua = $&ib_bleed"
echo "bias_ib_vco_ua = $&ib_vco"
echo "bias_ib_buf_ua = $&ib_buf"
echo "bias_ib_pre_ua = $&ib_pre"
echo "bias_ib_c2c_ua = $&ib_c2c"
echo "bias_ib_cmp_ua = $&ib_cmp"
echo "bias_vmid = $&vmid"
echo "bias_vlo = $&vlo"
echo "bias_vhi = $&vhi"
echo "bias_vvar = $&vvar"
echo "bias_ivar_ua = $&ivar"
echo "bias_own_ua = $&own_ua"
echo "bias_off_ua = $&off_ua"
echo "bias_settle_us = $&settle_us"
echo "bias_overshoot_pct = $&overshoot"
echo "bias_v_cp_port = $&v_cp_port"
echo "bias_v_vco_port = $&v_vco_port"
.endc
.end
