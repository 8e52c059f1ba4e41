pump currents against output voltage, pulse transfer and Icp R1
.include header.spice
.include params.spice
.include cells.spice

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

* 1.2 V detector outputs, 100 ohm, 40 ps edges
* six blocks of four 10 ns periods with up 2 ns, down 2 ns, up 0.3 ns, down 0.3 ns, both 0.3 ns
* and up 5 ns. We measure the last period of each block, where the switched nodes are periodic.
vupl up_lv 0 dc 0 pwl(0 0 2n 0 2.04n {vdd_lv} 4n {vdd_lv} 4.04n 0 12n 0 12.04n {vdd_lv} 14n {vdd_lv} 14.04n 0
+ 22n 0 22.04n {vdd_lv} 24n {vdd_lv} 24.04n 0 32n 0 32.04n {vdd_lv} 34n {vdd_lv} 34.04n 0
+ 82n 0 82.04n {vdd_lv} 82.3n {vdd_lv} 82.34n 0 92n 0 92.04n {vdd_lv} 92.3n {vdd_lv}
+ 92.34n 0 102n 0 102.04n {vdd_lv} 102.3n {vdd_lv} 102.34n 0 112n 0 112.04n {vdd_lv}
+ 112.3n {vdd_lv} 112.34n 0 162n 0 162.04n {vdd_lv} 162.3n {vdd_lv} 162.34n 0 172n 0
+ 172.04n {vdd_lv} 172.3n {vdd_lv} 172.34n 0 182n 0 182.04n {vdd_lv} 182.3n {vdd_lv}
+ 182.34n 0 192n 0 192.04n {vdd_lv} 192.3n {vdd_lv} 192.34n 0 202n 0 202.04n {vdd_lv}
+ 207n {vdd_lv} 207.04n 0 212n 0 212.04n {vdd_lv} 217n {vdd_lv} 217.04n 0 222n 0
+ 222.04n {vdd_lv} 227n {vdd_lv} 227.04n 0 232n 0 232.04n {vdd_lv} 237n {vdd_lv} 237.04n 0)
vdnl dn_lv 0 dc 0 pwl(0 0 42n 0 42.04n {vdd_lv} 44n {vdd_lv} 44.04n 0 52n 0 52.04n {vdd_lv} 54n {vdd_lv}
+ 54.04n 0 62n 0 62.04n {vdd_lv} 64n {vdd_lv} 64.04n 0 72n 0 72.04n {vdd_lv} 74n {vdd_lv}
+ 74.04n 0 122n 0 122.04n {vdd_lv} 122.3n {vdd_lv} 122.34n 0 132n 0 132.04n {vdd_lv}
+ 132.3n {vdd_lv} 132.34n 0 142n 0 142.04n {vdd_lv} 142.3n {vdd_lv} 142.34n 0 152n 0
+ 152.04n {vdd_lv} 152.3n {vdd_lv} 152.34n 0 162n 0 162.04n {vdd_lv} 162.3n {vdd_lv}
+ 162.34n 0 172n 0 172.04n {vdd_lv} 172.3n {vdd_lv} 172.34n 0 182n 0 182.04n {vdd_lv}
+ 182.3n {vdd_lv} 182.34n 0 192n 0 192.04n {vdd_lv} 192.3n {vdd_lv} 192.34n 0)
rup up_lv up_in 100
rdn dn_lv dn_in 100

xlsup vdd vdd_lv 0 up_in up upb lvshift
xlsdn vdd vdd_lv 0 dn_in dn dnb lvshift

* gate and preset low, 3.3 V logic
vgate gate_src 0 0
rgate gate_src gate 200
vpre pre_src 0 0
rpre pre_src preset 200

xcp vdd 0 up upb dn dnb gate ib_cp ib_bleed preset vmid out cp

* output held by the bench, its current is the pump current
vout out 0 dc 1.6

* equal rppd to the filter's R1
xr1 r1a 0 0 rppd w=2u l=61.16u
vr1 r1a 0 1

.option method=trap
* the dc sweeps fail to converge at some ff points without these (1 nA/V shunts, 0.2 % on Icp)
.option itl2=500 rshunt=1e9

.control
set wr_singlescale
op
let lv = v(vdd_lv)
set lvv = $&lv

alter vupl dc = $lvv
dc vout 0.55 2.65 0.05
alter vupl dc = 0
alter vdnl dc = $lvv
dc vout 0.55 2.65 0.05
alter vdnl dc = 0
dc vout 0.55 2.65 0.05

let vsweep = dc1.v(out)
let r1_ohm = -1/dc3.i(vr1)[0]
let iup = (dc1.i(vout) - dc3.i(vout))*1e6
let idn = -(dc2.i(vout) - dc3.i(vout))*1e6
let ibleed = -dc3.i(vout)*1e6
wrdata pump_dc.txt vsweep iup idn ibleed

* window centre 1.6 V is point 21 of the sweep
let icp_up_ua = iup[21]
let icp_dn_ua = idn[21]
let ibleed_ua = ibleed[21]
let dev_up = vecmax(abs(iup/icp_up_ua - 1))*100
let dev_dn = vecmax(abs(idn/icp_dn_ua - 1))*100
let mismatch = (icp_up_ua - icp_dn_ua)/(0.5*(icp_up_ua + icp_dn_ua))*100
let icp_r1 = icp_up_ua*1e-6*r1_ohm
let offset = 10*ibleed_ua/icp_up_ua
echo "r1_ohm = $&r1_ohm"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "ibleed_ua = $&ibleed_ua"
echo "icp_dev_up_pct = $&dev_up"
echo "icp_dev_dn_pct = $&dev_dn"
echo "icp_mismatch_pct = $&mismatch"
echo "icp_r1_v = $&icp_r1"
echo "offset_ns = $&offset"

* gate high must leave only the bleed, with up or down asserted
let vd = v(vdd)
set vdv = $&vd
alter vgate dc = $vdv
alter vupl dc = $lvv
op
let i_gate_up = i(vout)*1e6
set gup = $&i_gate_up
alter vupl dc = 0
alter vdnl dc = $lvv
op
let i_gate_dn = i(vout)*1e6
set gdn = $&i_gate_dn
alter vdnl dc = 0
alter vgate dc = 0
let gated_up = $gup + dc3.ibleed_ua
let gated_dn = $gdn + dc3.ibleed_ua
echo "gated_up_ua = $&gated_up"
echo "gated_dn_ua = $&gated_dn"

* the same three sweeps from rail to rail, for the model's pump
alter vupl dc = $lvv
dc vout 0 $vdv 0.05
alter vupl dc = 0
alter vdnl dc = $lvv
dc vout 0 $vdv 0.05
alter vdnl dc = 0
dc vout 0 $vdv 0.05
let c_vout = dc4.v(out)
let c_up = (dc4.i(vout) - dc6.i(vout))*1e6
let c_dn = -(dc5.i(vout) - dc6.i(vout))*1e6
let c_bleed = -dc6.i(vout)*1e6
wrdata pump_compliance.txt c_vout c_up c_dn c_bleed

tran 5p 242n 0 10p
let ib = dc3.ibleed_ua*1e-6
let iu = dc3.icp_up_ua*1e-6
let idw = dc3.icp_dn_ua*1e-6
meas tran q_up2 integ i(vout) from=31n to=41n
meas tran q_dn2 integ i(vout) from=71n to=81n
meas tran q_up03 integ i(vout) from=111n to=121n
meas tran q_dn03 integ i(vout) from=151n to=161n
meas tran q_both03 integ i(vout) from=191n to=201n
meas tran q_up5 integ i(vout) from=231n to=241n
let w_up2 = (q_up2 + ib*10n)/iu*1e9
let w_dn2 = -(q_dn2 + ib*10n)/idw*1e9
let w_up03 = (q_up03 + ib*10n)/iu*1e9
let w_dn03 = -(q_dn03 + ib*10n)/idw*1e9
let q_both = (q_both03 + ib*10n)*1e15
let w_up5 = (q_up5 + ib*10n)/iu*1e9
echo "pulse_up_2ns_ns = $&w_up2"
echo "pulse_dn_2ns_ns = $&w_dn2"
echo "pulse_up_0p3ns_ns = $&w_up03"
echo "pulse_dn_0p3ns_ns = $&w_dn03"
echo "pulse_up_5ns_ns = $&w_up5"
echo "q_both_0p3ns_fc = $&q_both"
.endc
.end
