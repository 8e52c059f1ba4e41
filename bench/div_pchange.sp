Multi-modulus divider with the modulus changed near the div edges
.include header.spice
.include params.spice
.include cells.spice
.include mmd.spice

* parameters from the run: fin, amp (each side, V), vcmdrop (tank common mode below vdd),
* tstop, and moduli pa pb pc pd
* with change times t1 t2 t3 (pa until t1, pb until t2, pc until t3, then pd)
.param vcm={vdd-vcmdrop}
* bit k of modulus offset x
.func bit(x, k) {vdd*(floor(x/pow(2,k)) - 2*floor(x/pow(2,k+1)))}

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

* modulus bits as the modulator's shifters drive them, 50 ps edges through 1 k
vp0 p0s 0 pwl(0 {bit(pa,0)} {t1} {bit(pa,0)} {t1+50p} {bit(pb,0)} {t2} {bit(pb,0)}
+ {t2+50p} {bit(pc,0)} {t3} {bit(pc,0)} {t3+50p} {bit(pd,0)})
vp1 p1s 0 pwl(0 {bit(pa,1)} {t1} {bit(pa,1)} {t1+50p} {bit(pb,1)} {t2} {bit(pb,1)}
+ {t2+50p} {bit(pc,1)} {t3} {bit(pc,1)} {t3+50p} {bit(pd,1)})
vp2 p2s 0 pwl(0 {bit(pa,2)} {t1} {bit(pa,2)} {t1+50p} {bit(pb,2)} {t2} {bit(pb,2)}
+ {t2+50p} {bit(pc,2)} {t3} {bit(pc,2)} {t3+50p} {bit(pd,2)})
vp3 p3s 0 pwl(0 {bit(pa,3)} {t1} {bit(pa,3)} {t1+50p} {bit(pb,3)} {t2} {bit(pb,3)}
+ {t2+50p} {bit(pc,3)} {t3} {bit(pc,3)} {t3+50p} {bit(pd,3)})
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
