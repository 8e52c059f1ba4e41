convclock closed loop, all transistors
.include header.spice
.include params.spice
.include cells.spice
.include mmd.spice
.include bank_hold.inc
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

* unit gates held for the band, as bankdrv holds them with the band static
xhold 0 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 bank_hold band={band} vhigh={vdd}

* modulator in the loop, clocked by the divider
vrst rst_src 0 pwl(0 {vdd_lv} 0.2n {vdd_lv} 0.25n 0 {t_on} 0 {t_on+0.05n} {vdd_lv})
rrst rst_src rst_n 1k
xmash div rst_n p0 p1 p2 p3 mash_dcosim word_int={word_int} word_frac={word_frac}

xdut vdd vdd_lv 0 ref en gate preset p0 p1 p2 p3 clear
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ div vtune lo hi q0 q1 outp outn lockwin synth

* ADC clock input
cadcp outp 0 150f
cadcn outn 0 150f

* start in lock
* stimulus.spice clamps the bias lines to their settled values while the loop powers up, holds
* cpout at the locked tuning voltage, and starts the reference from the loop's own divider
* edge at the bleed offset, so the run needs no long power-up.
.func rising(x) {0.5*(1+tanh(x/15p))}

* the kit's capacitors hold their charge on an inner node behind 55 mohm
.ic v(xdut.xdet.xlf.n1)={vtune0} v(xdut.xdet.xlf.n3)={vtune0} v(xdut.xdet.cpout)={vtune0}
+ v(xdut.xdet.xlf.xc1.1)={vtune0} v(xdut.xdet.xlf.xc2.1)={vtune0} v(xdut.xdet.xlf.xc3.1)={vtune0}
+ v(xdut.xdet.xlf.xc4.1)={vtune0} v(vtune)={vtune0}

* KLU factors the extracted prescaler's matrix about ten times faster than the default solver
.option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 klu
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tmax={tmax}
.control
tran $&tstep $&tstop 0 $&tmax uic
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(div) v(xdut.xdet.up) v(xdut.xdet.dn) v(vtune) v(xdut.tp) v(xdut.tn) v(p0) v(p1) v(p2) v(p3) i(vsup) i(vsup_lv)
print length(time)
rusage time
.endc
.end
