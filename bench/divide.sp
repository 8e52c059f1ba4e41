Prescaler clocked as the tank drives it, held at each modulus of the pair in turn
.include header.spice
.include params.spice
.include cells.spice

* parameters from the run: fin, amp (each side, V), rtank, tstep, tstop; moduli.spice holds
* p0, p1 and mi, clamps.spice the bias lines' start

* supplies ramped up from zero
* The run starts from all nodes at zero (uic), so no latch sits at the symmetric
* operating point that a CML latch offers the DC solver.
vsup vdd 0 pwl(0 0 2n {vdd})
vmpre vdd vdd_pre 0

* bias cell, its lines held at their settled values at first
.func rising(x) {0.5*(1+tanh(x/15p))}
xbias vdd 0 vdd ib_cp ib_bleed ib_vco ib_buf ib_pre_s ib_c2c ib_cmp vmid vlo vhi vvar bias
.include clamps.spice
vmib ib_pre_s ib_pre 0
rcp ib_cp 0 8k
rbleed ib_bleed 0 40k
rvco ib_vco 0 8k
rbuf ib_buf 0 8k
rcmp ib_cmp 0 80k
rvvar vvar 0 60k

* tank: common mode on the coil's centre tap, its loss resistance in series a side
vckp ckps vdd sin(0 {amp} {fin} 0 0 0)
vckn ckns vdd sin(0 {-amp} {fin} 0 0 0)
rckp ckps ckp {rtank}
rckn ckns ckn {rtank}
cwckp ckp 0 15f
cwckn ckn 0 15f

* static bits as the retimer drives them
.include moduli.spice
rp0 p0s p0 1k
rp1 p1s p1 1k
rmi mis mi 1k

xpre vdd_pre 0 ckp ckn p0 p1 mi op on mo ib_pre prescaler

* next stages as in the divider, with its wire loads
* divsync's clock inputs are sized as cell 3's, so a second cell 3 stands in for them.
xc2c vdd 0 op on cnt ib_c2c cml2cmos
xd3 vdd 0 cnt vdd vdd mo3 o3 cmos_div23
xsyncck vdd 0 cnt vdd vdd mos os cmos_div23
cw_op op 0 10f
cw_on on 0 10f
cw_mo mo 0 10f
cw_cnt cnt 0 15f
cw_mo3 mo3 0 10f
cw_o3 o3 0 10f
cw_mos mos 0 10f
cw_os os 0 10f

* KLU factors the extracted prescaler's matrix about ten times faster than the default solver
.option method=trap klu
.tran {tstep} {tstop} 0 {tstep} uic

.control
set wr_singlescale
run
let vin = v(ckp) - v(ckn)
let vop = v(op) - v(on)
let idd = i(vmpre) + i(vmib)
wrdata divide.txt vin vop v(cnt) idd
rusage time
.endc
.end
