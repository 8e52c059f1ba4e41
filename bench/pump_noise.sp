pump and filter noise at the pump's lock states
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

* detector outputs held static, 100 ohm
vupl up_lv 0 0
vdnl dn_lv 0 0
rup up_lv up_in 100
rdn dn_lv dn_in 100
xlsup vdd vdd_lv 0 up_in up upb lvshift
xlsdn vdd vdd_lv 0 dn_in dn dnb lvshift

vgate gate_src 0 0
rgate gate_src gate 200
vpre pre_src 0 0
rpre pre_src preset 200

* bias currents into the pump through sense sources, read as volts for the reference runs
vscp ib_cp ib_cp_pump 0
vsbl ib_bleed ib_bleed_pump 0
hcp scp 0 vscp 1
hbl sbl 0 vsbl 1

xcp vdd 0 up upb dn dnb gate ib_cp_pump ib_bleed_pump preset vmid out cp

* Output held at the window centre; the noiseless transresistance reads its short-circuit
* noise current as 1 V per A.
vsense out hold 0
vhold hold 0 dc 1.6 ac 1
hsense sense 0 vsense 1

* filter alone, driven by a current, with the VCO's input capacitance at vtune
* The 1 G path only sets the pump node's DC and is kept out of the noise sum.
iin 0 fin dc 0 ac 1
rdc fin fhold 1g noisy=0
vfhold fhold 0 1.6
xlf fin vtune 0 lf
cvco vtune 0 {cvco}

* the op at ff needs the longer iteration limit, as in the pump bench
.option itl1=500 itl2=500

.control
set sqrnoise
set filetype=ascii
op
let lv = v(vdd_lv)
set lvv = $&lv
let port_cp = i(vscp)*1e6
let port_bleed = i(vsbl)*1e6
echo "port_cp_ua = $&port_cp"
echo "port_bleed_ua = $&port_bleed"

* the pump's two bias currents and their difference, for their cross-spectrum
noise v(scp) vhold dec 20 1k 10g 1
setplot noise1
write noise_ref_cp.raw
destroy all
noise v(sbl) vhold dec 20 1k 10g 1
setplot noise1
write noise_ref_bleed.raw
destroy all
noise v(scp,sbl) vhold dec 20 1k 10g 1
setplot noise1
write noise_ref_diff.raw
destroy all

* bleed alone, up alone, up and down together (the reset)
noise v(sense) vhold dec 20 1k 10g 1
setplot noise1
write noise_off.raw
destroy all
alter vupl dc = $lvv
noise v(sense) vhold dec 20 1k 10g 1
setplot noise1
write noise_up.raw
destroy all
alter vdnl dc = $lvv
noise v(sense) vhold dec 20 1k 10g 1
setplot noise1
write noise_both.raw
destroy all

* filter resistors, referred to the pump current
noise v(vtune) iin dec 20 1k 10g 1
setplot noise1
write noise_filter.raw
rusage time
.endc
.end
