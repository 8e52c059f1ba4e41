bankdrv ramp: unit 7's gate through the 7 to 8 and 8 to 7 steps with slow high
.include header.spice
.include params.spice
.include cells.spice

.option method=trap
.param tin=5u tout=405u tstop=805u edge=1n

vdrv vdd_drv 0 {vdd}
vtank tank 0 {vdd}

* band 7, then 8 from tin, then 7 again from tout
vb3 b3 0 pwl(0 0 {tin} 0 {tin+edge} {vdd} {tout} {vdd} {tout+edge} 0)
vb2 b2 0 pwl(0 {vdd} {tin} {vdd} {tin+edge} 0 {tout} 0 {tout+edge} {vdd})
vb1 b1 0 pwl(0 {vdd} {tin} {vdd} {tin+edge} 0 {tout} 0 {tout+edge} {vdd})
vb0 b0 0 pwl(0 {vdd} {tin} {vdd} {tin+edge} 0 {tout} 0 {tout+edge} {vdd})
vslow slow 0 {vdd}

xdrv vdd_drv 0 b0 b1 b2 b3 slow u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 bankdrv

* One unit of vco_core's bank on each output, tank held at vdd: the gate sees its real switch
* and bleeds. vco_core itself as the load took 25,000 time points for the first 10 us at ss -40 C.
.subckt unit_gate gate tank
XCp tank bankp cap_cmim w=9.55u l=9.55u
XCn tank bankn cap_cmim w=9.55u l=9.55u
XMs bankp gate bankn 0 sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRdp bankp 0 0 rppd w=0.5u l=38.9u
XRdn bankn 0 0 rppd w=0.5u l=38.9u
Cw gate 0 5f
.ends unit_gate
xload0 u0 tank unit_gate
xload1 u1 tank unit_gate
xload2 u2 tank unit_gate
xload3 u3 tank unit_gate
xload4 u4 tank unit_gate
xload5 u5 tank unit_gate
xload6 u6 tank unit_gate
xload7 u7 tank unit_gate
xload8 u8 tank unit_gate
xload9 u9 tank unit_gate
xload10 u10 tank unit_gate
xload11 u11 tank unit_gate
xload12 u12 tank unit_gate
xload13 u13 tank unit_gate
xload14 u14 tank unit_gate

.tran 0.1u {tstop} 0 0.2u

.control
run
meas tran i_drv avg i(vdrv) from=1u to=4u
let supply_ua = -i_drv*1e6
echo "bankdrv_supply_ua = $&supply_ua"
set wr_singlescale
set wr_vecnames
wrdata bankdrv_ramp.txt v(b3) v(u6) v(u7) v(u8)
.endc
.end
