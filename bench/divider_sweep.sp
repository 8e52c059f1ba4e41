Multi-modulus divider at one modulus, its input stepped in frequency as the tank drives it
.include header.spice
.include params.spice
.include cells.spice
.include mmd.spice

* parameters from the run: amp (each side, V), rtank, tmax, tstop; drive.spice holds the
* drive's phase, moduli.spice the modulus bits, clamps.spice the bias lines' start

* supplies ramped up from zero
* The run starts from all nodes at zero (uic), so no latch sits at the symmetric
* operating point that a CML latch offers the DC solver.
vsup vdd 0 pwl(0 0 2n {vdd})
vlv vlv 0 pwl(0 0 2n {vdd_lv})
vmdiv vdd vdd_div 0

* bias cell, its lines held at their settled values at first
.func rising(x) {0.5*(1+tanh(x/15p))}
xbias vdd 0 vdd ib_cp ib_bleed ib_vco ib_buf ib_pre_s ib_c2c_s ib_cmp vmid vlo vhi vvar bias
.include clamps.spice
vmpre ib_pre_s ib_pre 0
vmc2c ib_c2c_s ib_c2c 0
rcp ib_cp 0 8k
rbleed ib_bleed 0 40k
rvco ib_vco 0 8k
rbuf ib_buf 0 8k
rcmp ib_cmp 0 80k
rvvar vvar 0 60k

* tank drive
* The phase is a piecewise-linear source in radians, so each frequency step keeps the
* phase continuous and the drive never jumps.
.include drive.spice
bckp ckps vdd v={amp}*sin(v(phase))
bckn ckns vdd v={-amp}*sin(v(phase))

* tank loss and wire loads
rckp ckps ckp {rtank}
rckn ckns ckn {rtank}
cwckp ckp 0 15f
cwckn ckn 0 15f

* static modulus bits
.include moduli.spice
rp0 p0s p0 1k
rp1 p1s p1 1k
rp2 p2s p2 1k
rp3 p3s p3 1k

xmmd vdd_div 0 ckp ckn p0 p1 p2 p3 ib_pre ib_c2c div cnt mmd

* next stages with the top level's wire loads
xdown vdd vlv 0 div div_lv lvshift_down
xcnt vdd vlv 0 cnt 0 q0 q1 searchcnt
cwdiv div 0 15f
cwdivlv div_lv 0 15f

* KLU factors the extracted prescaler's matrix about ten times faster than the default solver
.option method=trap klu
.tran {tmax} {tstop} 0 {tmax} uic

.control
set wr_singlescale
run
let vin = v(ckp) - v(ckn)
let vop = v(xmmd.op) - v(xmmd.on)
wrdata sweep.txt vin vop v(cnt) v(div)
rusage time
.endc
.end
