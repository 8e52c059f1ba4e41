Multi-modulus divider at the oscillator's top frequency, stepped through its moduli
.include header.spice
.include params.spice
.include cells.spice
.include mmd.spice

* parameters from the run: fin, amp (each side, V), vcmdrop (tank common mode below vdd),
* tstop; moduli.spice holds the modulus bits, stepped from one modulus to the next
.param vcm={vdd-vcmdrop}

* supplies ramped up from zero, the divider's own so its current is measured alone
* The run starts from all nodes at zero (uic), so no latch sits at the symmetric
* operating point that a CML latch offers the DC solver.
vdiv vdd 0 pwl(0 0 2n {vdd})
vlv vlv 0 pwl(0 0 2n {vdd_lv})
vaux vaux 0 pwl(0 0 2n {vdd})

* bias currents as the bias block's mirrors deliver them
ipre vdd ib_pre pwl(0 0 2n 100u)
ic2c vdd ib_c2c pwl(0 0 2n 50u)

* oscillator tank, sine on a common mode that ramps with the supply, 50 ohm each side
vckcm ckcm 0 pwl(0 0 2n {vcm})
vckp ckps ckcm sin(0 {amp} {fin} 0 0 0)
vckn ckns ckcm sin(0 {-amp} {fin} 0 0 0)
rckp ckps ckp 50
rckn ckns ckn 50

.include moduli.spice
rp0 p0s p0 1k
rp1 p1s p1 1k
rp2 p2s p2 1k
rp3 p3s p3 1k

xmmd vdd 0 ckp ckn p0 p1 p2 p3 ib_pre ib_c2c div cnt mmd

* loads: the detector's level shifter and the search counter, counting, and wire loads
xdown vaux vlv 0 div div_lv lvshift_down
xcnt vaux vlv 0 cnt 0 q0 q1 searchcnt
cdivlv div_lv 0 5f
cdiv div 0 10f
ccnt cnt 0 5f

.option method=trap
.tran 8p {tstop} 0 8p uic

.control
set wr_singlescale
run
let vin = v(ckp) - v(ckn)
let vop = v(xmmd.op) - v(xmmd.on)
let idd = -i(vdiv)
wrdata divider.txt vin vop v(cnt) v(div) idd
rusage time
.endc
.end
