convclock closed loop settling run, behavioural oscillator and divider
.include header.spice
.include params.spice
.include cells.spice
.include mmd.spice
.include convclock.spice
.include mash_direct.inc
.include stimulus.spice
.include fit.spice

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

* modulator, clocked by the divider's undelayed edge
vrst rst_src 0 pwl(0 {vdd_lv} 0.2n {vdd_lv} 0.25n 0 {t_on} 0 {t_on+0.05n} {vdd_lv})
rrst rst_src rst_n 1k
xmash div_d rst_n p0 p1 p2 p3 mash_direct word_int={word_int} word_frac={word_frac}

xdet vdd vdd_lv 0 ref div_hv en gate preset vtune div lo hi ib_vco ib_buf ib_pre ib_c2c vvar
+ lockwin detector

* oscillator and divider, behavioural, fitted to their benches at this corner
* One oscillator runs at f(vtune)/N and so gives the divider edges directly: its phase
* reaches a whole cycle exactly when the VCO has counted N cycles, and no VCO edge is
* simulated. f(vtune) in MHz comes from fit.spice as the function fvco_mhz. Until t_on,
* while the bias settles, it runs at exactly 100 MHz, so its edges fall at 6 ns + k 10 ns
* and the reference can be placed at the locked phase.
cvco vtune 0 {cvco}
bn modulus 0 v=16 + (v(p0) > 0.5*vdd_lv ? 1 : 0) + (v(p1) > 0.5*vdd_lv ? 2 : 0)
+ + (v(p2) > 0.5*vdd_lv ? 4 : 0) + (v(p3) > 0.5*vdd_lv ? 8 : 0)
brate rate 0 v=time < t_on ? 100 : fvco_mhz(v(vtune)) / v(modulus)
aosc rate div_d divider_rate
.model divider_rate d_osc cntl_array=[0 50 1000] freq_array=[1e6 50e6 1e9] duty_cycle=0.4
+ init_phase=0 rise_delay=1p fall_delay=1p
abuf div_d div_late divider_delay
.model divider_delay d_buffer rise_delay={div_delay} fall_delay={div_delay}
adiv [div_late] [div_a] div_out
.model div_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise={div_edge}
+ t_fall={div_edge}
rdiv div_a div_hv 200

* what the oscillator side draws from the bias
rvco ib_vco 0 8k
rbuf ib_buf 0 8k
rpre ib_pre 0 8k
rc2c ib_c2c 0 16k
rvvar vvar 0 60k

* stimulus.spice clamps the bias lines to their settled values while the loop powers up
.func rising(x) {0.5*(1+tanh(x/15p))}

* the filter starts at the locked tuning voltage
* the kit's capacitors hold their charge on an inner node behind 55 mohm
.ic v(xdet.xlf.n1)={vtune0} v(xdet.xlf.n3)={vtune0} v(xdet.cpout)={vtune0}
+ v(xdet.xlf.xc1.1)={vtune0} v(xdet.xlf.xc2.1)={vtune0} v(xdet.xlf.xc3.1)={vtune0}
+ v(xdet.xlf.xc4.1)={vtune0} v(vtune)={vtune0}

* KLU factors the extracted prescaler's matrix about ten times faster than the default solver
.option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 klu
.csparam tstep={tstep}
.csparam tstop={tstop}
.control
tran $&tstep $&tstop uic
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(div) v(xdet.up) v(xdet.dn) v(vtune) v(p0) v(p1) v(p2) v(p3) i(vsup) i(vsup_lv) v(lockwin)
print length(time)
rusage time
.endc
.end
