Multi-modulus divider at the oscillator's top frequency
.include header.spice
.include params.spice
.include cells.spice
.include mmd.spice

* parameters from the run: fin, amp (each side, V), vcmdrop (tank common mode below vdd),
* rtank, p, tstop
.param vcm={vdd-vcmdrop}
.param b0={vdd*(p-2*floor(p/2))} b1={vdd*(floor(p/2)-2*floor(p/4))}
.param b2={vdd*(floor(p/4)-2*floor(p/8))} b3={vdd*(floor(p/8)-2*floor(p/16))}

* supplies ramped up from zero, the divider's own so its current is measured alone
* The operating point is solved with the divider's supplies at zero, so no latch sits at the
* symmetric point that a CML latch offers the DC solver, while the bias cell is already up.
vdiv vdd 0 pwl(0 0 2n {vdd})
vlv vlv 0 pwl(0 0 2n {vdd_lv})
vaux vaux 0 pwl(0 0 2n {vdd})

* bias cell on a supply of its own that is up from the start, since its start-up takes 0.3 us
vbias vbs 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 200
xbias vbs 0 en ib_cp ib_bleed ib_vco ib_buf ib_pre_b ib_c2c_b ib_cmp vmid vlo vhi vvar bias
vmpre ib_pre_b ib_pre 0
vmc2c ib_c2c_b ib_c2c 0

* oscillator tank, a sine on each side through the tank's impedance at resonance
vckcm ckcm 0 pwl(0 0 2n {vcm})
vckp ckps ckcm sin(0 {amp} {fin} 0 0 0)
vckn ckns ckcm sin(0 {-amp} {fin} 0 0 0)
rckp ckps ckp {rtank}
rckn ckns ckn {rtank}

* modulus bits through the 1.2 V to 3.3 V shifters' output impedance and their wires
vp0 p0s 0 {b0}
vp1 p1s 0 {b1}
vp2 p2s 0 {b2}
vp3 p3s 0 {b3}
rp0 p0s p0 1k
rp1 p1s p1 1k
rp2 p2s p2 1k
rp3 p3s p3 1k
cp0 p0 0 10f
cp1 p1 0 10f
cp2 p2 0 10f
cp3 p3 0 10f

xmmd vdd 0 ckp ckn p0 p1 p2 p3 ib_pre ib_c2c div cnt mmd

* loads: the detector's level shifter with its wire to the detector, and the search counter
xdown vaux vlv 0 div div_lv lvshift_down
xcnt vaux vlv 0 cnt 0 q0 q1 searchcnt
cdivlv div_lv 0 15f

.option method=trap
.tran 8p {tstop} 0 8p

.control
set wr_singlescale
run
let vin = v(ckp) - v(ckn)
let vop = v(xmmd.op) - v(xmmd.on)
let idd = -i(vdiv) + i(vmpre) + i(vmc2c)
wrdata divider.txt vin vop v(cnt) v(div) idd
rusage time
.endc

* base-collector voltages of the CML transistors, measured over the run's second half
.include vbc.spice
.end
