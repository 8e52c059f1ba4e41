Divider cells on separate supplies: current of each block
.include header.spice
.include params.spice
.include cells.spice

* parameters from the run: fin, amp (each side, V), tstop (60 ns or more)
* The bias currents are ideal here, so each block's own current is read alone. The divider
* bench takes them from the bias cell.

* one supply per block, ramped from zero, each through a 0 V ammeter
vsup sup 0 pwl(0 0 2n {vdd})
vpre sup vpre 0
vc2c sup vc2c 0
vcell sup vcell 0
ipre vpre ib_pre pwl(0 0 2n 100u)
ic2c vc2c ib_c2c pwl(0 0 2n 50u)

* tank as in the divider bench
vckp ckps sup sin(0 {amp} {fin} 0 0 0)
vckn ckns sup sin(0 {-amp} {fin} 0 0 0)
rckp ckps ckp 138
rckn ckns ckn 138

* prescaler dividing by 4 (mi low), converter, and cell 3 dividing by 3 every cycle
xpre vpre 0 ckp ckn vpre vpre 0 op on mo ib_pre prescaler
xc2c vc2c 0 op on ck3 ib_c2c cml2cmos
xd3 vcell 0 ck3 vcell vcell mo3 o3 cmos_div23
* wire loads
cck3 ck3 0 20f
co3 o3 0 10f
cmo3 mo3 0 10f

* KLU factors the extracted prescaler's matrix about ten times faster than the default solver
.option method=trap klu
.tran 8p {tstop} 0 8p uic

.meas tran prescaler_a avg i(vpre) from=10n to={tstop}
.meas tran cml2cmos_a avg i(vc2c) from=10n to={tstop}
.meas tran cmos_div23_a avg i(vcell) from=10n to={tstop}
.meas tran ib_pre_v avg v(ib_pre) from=10n to={tstop}
.meas tran ib_c2c_v avg v(ib_c2c) from=10n to={tstop}
.meas tran ck3_twenty_periods trig v(ck3) val={vdd/2} rise=10 targ v(ck3) val={vdd/2} rise=30
.meas tran o3_five_periods trig v(o3) val={vdd/2} rise=5 targ v(o3) val={vdd/2} rise=10

.control
run
rusage time
.endc
.end
