convclock closed loop, all transistors
.include header.spice
.include params.spice
.include cells.spice
.include mmd.spice
.include convclock.spice
.include mash_dcosim.inc
.include stimulus.spice

* supplies ramp up with the package's resistance; the run starts from power-up (uic)
* because the operating point of the detector does not converge
vsup vdd_pin 0 pwl(0 0 2n {vdd})
rsup vdd_pin vdd 0.1
vsup_lv vdd_lv_pin 0 pwl(0 0 2n {vdd_lv})
rsup_lv vdd_lv_pin vdd_lv 0.1

* controls from the logic, held
ven en_src 0 {vdd_lv}
ren en_src en 1k
vgate gate 0 0
vpreset preset 0 0
vclear clear_src 0 {vdd_lv}
rclear clear_src clear 1k

* band bits static for the run's band and slow high, as the logic holds them in lock
vb0 b0_src 0 {vdd_lv*(band-2*floor(band/2))}
rb0 b0_src b0 1k
vb1 b1_src 0 {vdd_lv*(floor(band/2)-2*floor(band/4))}
rb1 b1_src b1 1k
vb2 b2_src 0 {vdd_lv*(floor(band/4)-2*floor(band/8))}
rb2 b2_src b2 1k
vb3 b3_src 0 {vdd_lv*floor(band/8)}
rb3 b3_src b3 1k
vslow slow_src 0 {vdd_lv}
rslow slow_src slow 1k

* modulator in the loop, clocked by the divider
vrst rst_src 0 pwl(0 {vdd_lv} 0.2n {vdd_lv} 0.25n 0 {t_on} 0 {t_on+0.05n} {vdd_lv})
rrst rst_src rst_n 1k
xmash div rst_n p0 p1 p2 p3 mash_dcosim word_int={word_int} word_frac={word_frac}

xdut vdd vdd_lv 0 ref en gate preset slow b0 b1 b2 b3 p0 p1 p2 p3 clear
+ div vtune lo hi q0 q1 outp outn lockwin convclock

* ADC clock input
cadcp outp 0 150f
cadcn outn 0 150f

* start in lock
* stimulus.spice clamps the bias lines and bankdrv's gates, reference and levels to their
* settled values while the loop powers up, holds cpout at the locked tuning voltage, and starts
* the reference from the loop's own divider edge at the bleed offset, so the run needs no long
* power-up. bankdrv's gates, starved to 0.1 uA, would take tens of microseconds on their own.
.func rising(x) {0.5*(1+tanh(x/15p))}

* the kit's capacitors hold their charge on an inner node behind 55 mohm
.ic v(xdut.xsynth.xdet.xlf.n1)={vtune0} v(xdut.xsynth.xdet.xlf.n3)={vtune0}
+ v(xdut.xsynth.xdet.cpout)={vtune0} v(xdut.xsynth.xdet.xlf.xc1.1)={vtune0}
+ v(xdut.xsynth.xdet.xlf.xc2.1)={vtune0} v(xdut.xsynth.xdet.xlf.xc3.1)={vtune0}
+ v(xdut.xsynth.xdet.xlf.xc4.1)={vtune0} v(vtune)={vtune0}

* KLU factors the extracted prescaler's matrix about ten times faster than the default solver
.option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 klu
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tmax={tmax}
.control
tran $&tstep $&tstop 0 $&tmax uic
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(div) v(xdut.xsynth.xdet.up) v(xdut.xsynth.xdet.dn) v(vtune) v(xdut.xsynth.tp) v(xdut.xsynth.tn) v(p0) v(p1) v(p2) v(p3) i(vsup) i(vsup_lv) v(xdut.u0) v(xdut.u1) v(xdut.u2) v(xdut.u3) v(xdut.u4) v(xdut.u5) v(xdut.u6) v(xdut.u7) v(xdut.u8) v(xdut.u9) v(xdut.u10) v(xdut.u11) v(xdut.u12) v(xdut.u13) v(xdut.u14)
print length(time)
rusage time
.endc
.end
