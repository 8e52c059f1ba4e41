pump in lock: net charge a cycle around the zero-charge phase, for mismatch samples
.include header.spice
.include params.spice
.include cells.spice

.param period=10n edge=50p tref=2n step=600p phase0=-0.3n vcentre=1.6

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

* reference and divider, 100 ohm and 50 ps edges
* div runs one step slower a period, so its lag grows by a step every cycle
vref ref_src 0 pulse(0 {vdd_lv} {tref} {edge} {edge} {period/2-edge} {period})
rref ref_src ref 100
vdiv div_src 0 pulse(0 {vdd_lv} {tref+phase0} {edge} {edge} {period/2-edge} {period+step})
rdiv div_src div 100

xpfd vdd_lv 0 ref div up dn pfd
cupw up 0 15f
cdnw dn 0 15f
xlsup vdd vdd_lv 0 up up_hv upb_hv lvshift
xlsdn vdd vdd_lv 0 dn dn_hv dnb_hv lvshift
cuph up_hv 0 15f
cupbh upb_hv 0 15f
cdnh dn_hv 0 15f
cdnbh dnb_hv 0 15f

* gate and preset low, 3.3 V logic
vgate gate_src 0 0
rgate gate_src gate 200
vpre pre_src 0 0
rpre pre_src preset 200

xcp vdd 0 up_hv upb_hv dn_hv dnb_hv gate ib_cp ib_bleed preset vmid out cp

* output held at the window centre, its current is the pump's
vout out 0 dc {vcentre}

.option method=trap
.option itl2=500 rshunt=1e9
* The detector's dynamic nodes have no operating point of their own. We hold them idle
* (both outputs low) for the initial solution, which nodeset does not manage.
.ic v(xpfd.qbu)={vdd_lv} v(xpfd.qbd)={vdd_lv} v(xpfd.upi)=0 v(xpfd.dni)=0 v(xpfd.rst)=0

.control
set wr_singlescale
tran 5p 52n 0 10p
wrdata pump_lock.txt v(up) v(dn) i(vout)
.endc
.end
