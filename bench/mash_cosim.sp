mash111 in d_cosim, mean modulus over 200 cycles of a 100 MHz clk_div
.include header.spice
.include params.spice
.include cells.spice
.include mash_dcosim.inc

.param tclk=10n

* clock and reset through source impedance
vclk clk_src 0 pulse(0 {vdd_lv} 5n 40p 40p {tclk/2-40p} {tclk})
rclk clk_src clk_div 200
* reset starts high for 0.2 ns so that its falling edge, the first input event, brings p to 4
vrst rst_src 0 pwl(0 {vdd_lv} 0.2n {vdd_lv} 0.24n 0 22n 0 22.04n {vdd_lv})
rrst rst_src rst_n 200

xmash clk_div rst_n p0 p1 p2 p3 mash_dcosim word_int={word_int} word_frac={word_frac}

* divider p inputs and wire load
cp0 p0 0 10f
cp1 p1 0 10f
cp2 p2 0 10f
cp3 p3 0 10f

.option method=trap
.csparam vlogic={vdd_lv}
.control
tran 20p 2.025u 0 50p

* p sampled at the falling clk_div edges after reset, one a cycle
let half = 0.5*vlogic
let last = length(time) - 1
let high = v(clk_div)[1,last] gt half
let was_high = v(clk_div)[0,last-1] gt half
let fall = was_high and not high and (time[1,last] gt 22.1n)
let n = 16 + (v(p0)[1,last] gt half) + 2*(v(p1)[1,last] gt half)
let n = n + 4*(v(p2)[1,last] gt half) + 8*(v(p3)[1,last] gt half)
let cycles = mean(fall)*length(fall)
let total = mean(n*fall)*length(fall)
let nmean = total/cycles
let nmin = vecmin(n*fall + 99*(1 - fall))
let nmax = vecmax(n*fall)

* modulus held by reset
let held = (time[1,last] gt 1n) and (time[1,last] lt 21n)
let nreset_min = vecmin(n*held + 99*(1 - held))
let nreset_max = vecmax(n*held)

* logic levels at the samples
let margin = 0.4*vlogic
let invalid = 0
let invalid = invalid + mean(fall*(abs(v(p0)[1,last] - half) lt margin))*length(fall)
let invalid = invalid + mean(fall*(abs(v(p1)[1,last] - half) lt margin))*length(fall)
let invalid = invalid + mean(fall*(abs(v(p2)[1,last] - half) lt margin))*length(fall)
let invalid = invalid + mean(fall*(abs(v(p3)[1,last] - half) lt margin))*length(fall)

* every time point, for a cycle-by-cycle comparison
wrdata mash_samples.txt fall n

echo "cycles = $&cycles"
echo "n_sum = $&total"
echo "n_mean = $&nmean"
echo "n_min = $&nmin"
echo "n_max = $&nmax"
echo "p_invalid = $&invalid"
echo "n_reset_min = $&nreset_min"
echo "n_reset_max = $&nreset_max"
.endc
.end
