lock window: up-minus-dn widths at which the flag flips, and the cell's power
.include header.spice
.include params.spice
.include cells.spice

.option method=trap
.param period=10n edge=50p tref=3n step=60p

vlv vdd_lv 0 {vdd_lv}

* One detector and window cell per sweep, each with its own sources. div runs one step
* slower (or faster) than ref, so its lag moves by a step every cycle. out drives the logic
* input over a 15 fF wire.
.subckt sweep vdd_lv vdd_win out phase0=0 slip=0
vref ref_src 0 pulse(0 {vdd_lv} {tref} {edge} {edge} {period/2-edge} {period})
rref ref_src ref 100
vdiv div_src 0 pulse(0 {vdd_lv} {tref+phase0} {edge} {edge} {period/2-edge} {period+slip})
rdiv div_src div 100
xpfd vdd_lv 0 ref div up dn pfd
* 15 fF of wire and about 45 fF of level shifter input (its lv inverter and hv pull-down
* gates), in place of the shifters to keep the run short
cupw up 0 60f
cdnw dn 0 60f
cref ref 0 15f
xwin vdd_win 0 up dn ref out lockwin
cout out 0 15f
* logic input
cin out 0 2f
.ends sweep

* lag rising through the high edge, and falling through the low edge
vwin vdd_win 0 {vdd_lv}
xhi vdd_lv vdd_win out_hi sweep phase0=2.6n slip={step}
xlo vdd_lv vdd_lv out_lo sweep phase0=1.0n slip={-step}

* the detectors' dynamic nodes have no operating point of their own, so they start idle
.ic v(xhi.xpfd.qbu)={vdd_lv} v(xhi.xpfd.qbd)={vdd_lv} v(xhi.xpfd.rst)=0
.ic v(xlo.xpfd.qbu)={vdd_lv} v(xlo.xpfd.qbd)={vdd_lv} v(xlo.xpfd.rst)=0

.tran 10p 440n 0 20p

.control
run
let hl = v(vdd_lv)[0]/2
let tref = 3n
let period = 10n

* first flag after the start-up cycles; it is captured on the falling ref edge of its cycle
meas tran flip_hi when v(out_hi)=hl rise=1 td=40n
meas tran flip_lo when v(out_lo)=hl rise=1 td=40n
let k_hi = floor((flip_hi - tref)/period)
let k_lo = floor((flip_lo - tref)/period)

* widths of the flagged cycle and of the one before, both from 3 ns before their ref edge
let t1 = tref + k_hi*period - 3n
let t0 = t1 - period
meas tran hu1r when v(xhi.up)=hl rise=1 td=$&t1
meas tran hu1f when v(xhi.up)=hl fall=1 td=$&hu1r
meas tran hd1r when v(xhi.dn)=hl rise=1 td=$&t1
meas tran hd1f when v(xhi.dn)=hl fall=1 td=$&hd1r
meas tran hu0r when v(xhi.up)=hl rise=1 td=$&t0
meas tran hu0f when v(xhi.up)=hl fall=1 td=$&hu0r
meas tran hd0r when v(xhi.dn)=hl rise=1 td=$&t0
meas tran hd0f when v(xhi.dn)=hl fall=1 td=$&hd0r
let t1 = tref + k_lo*period - 3n
let t0 = t1 - period
meas tran lu1r when v(xlo.up)=hl rise=1 td=$&t1
meas tran lu1f when v(xlo.up)=hl fall=1 td=$&lu1r
meas tran ld1r when v(xlo.dn)=hl rise=1 td=$&t1
meas tran ld1f when v(xlo.dn)=hl fall=1 td=$&ld1r
meas tran lu0r when v(xlo.up)=hl rise=1 td=$&t0
meas tran lu0f when v(xlo.up)=hl fall=1 td=$&lu0r
meas tran ld0r when v(xlo.dn)=hl rise=1 td=$&t0
meas tran ld0f when v(xlo.dn)=hl fall=1 td=$&ld0r

let diff_hi1 = ((hu1f - hu1r) - (hd1f - hd1r))*1e9
let diff_hi0 = ((hu0f - hu0r) - (hd0f - hd0r))*1e9
let diff_lo1 = ((lu1f - lu1r) - (ld1f - ld1r))*1e9
let diff_lo0 = ((lu0f - lu0r) - (ld0f - ld0r))*1e9
let window_hi = (diff_hi0 + diff_hi1)/2
let window_lo = (diff_lo0 + diff_lo1)/2

* the cell's own supply over ten cycles inside the window, up-only 2.8 to 3.4 ns
meas tran q_win integ i(vwin) from=40n to=140n
let power_uw = -q_win/100n*v(vdd_lv)[0]*1e6

echo "window_hi_ns = $&window_hi"
echo "window_lo_ns = $&window_lo"
echo "window_hi_clear_ns = $&diff_hi0"
echo "window_hi_flag_ns = $&diff_hi1"
echo "window_lo_clear_ns = $&diff_lo0"
echo "window_lo_flag_ns = $&diff_lo1"
echo "lockwin_power_uw = $&power_uw"

wrdata lockwin_waves.txt v(xhi.ref) v(xhi.up) v(xhi.dn) v(out_hi) v(xlo.up) v(xlo.dn) v(out_lo)
.endc
.end
