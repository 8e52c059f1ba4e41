searchcnt bench: count 625 MHz bursts of known length, clear
.include header.spice
.include params.spice
.include cells.spice

.option method=trap

* supplies ramp up from zero, the run starts without an operating point
vdd vdd 0 pwl(0 0 0.5n {vdd})
vlv vdd_lv 0 pwl(0 0 0.5n {vdd_lv})

* converter output: bursts of 13, 7 (during clear) and 6 edges at 625 MHz, 50 ps edges
vck ck_src 0 pwl(0.00n 0 10.00n 0 10.05n {vdd} 10.80n {vdd} 10.85n 0 11.60n 0 11.65n {vdd}
+ 12.40n {vdd} 12.45n 0 13.20n 0 13.25n {vdd} 14.00n {vdd} 14.05n 0 14.80n 0 14.85n {vdd}
+ 15.60n {vdd} 15.65n 0 16.40n 0 16.45n {vdd} 17.20n {vdd} 17.25n 0 18.00n 0 18.05n {vdd}
+ 18.80n {vdd} 18.85n 0 19.60n 0 19.65n {vdd} 20.40n {vdd} 20.45n 0 21.20n 0 21.25n {vdd}
+ 22.00n {vdd} 22.05n 0 22.80n 0 22.85n {vdd} 23.60n {vdd} 23.65n 0 24.40n 0 24.45n {vdd}
+ 25.20n {vdd} 25.25n 0 26.00n 0 26.05n {vdd} 26.80n {vdd} 26.85n 0 27.60n 0 27.65n {vdd}
+ 28.40n {vdd} 28.45n 0 29.20n 0 29.25n {vdd} 30.00n {vdd} 30.05n 0 42.00n 0 42.05n {vdd}
+ 42.80n {vdd} 42.85n 0 43.60n 0 43.65n {vdd} 44.40n {vdd} 44.45n 0 45.20n 0 45.25n {vdd}
+ 46.00n {vdd} 46.05n 0 46.80n 0 46.85n {vdd} 47.60n {vdd} 47.65n 0 48.40n 0 48.45n {vdd}
+ 49.20n {vdd} 49.25n 0 50.00n 0 50.05n {vdd} 50.80n {vdd} 50.85n 0 51.60n 0 51.65n {vdd}
+ 52.40n {vdd} 52.45n 0 73.00n 0 73.05n {vdd} 73.80n {vdd} 73.85n 0 74.60n 0 74.65n {vdd}
+ 75.40n {vdd} 75.45n 0 76.20n 0 76.25n {vdd} 77.00n {vdd} 77.05n 0 77.80n 0 77.85n {vdd}
+ 78.60n {vdd} 78.65n 0 79.40n 0 79.45n {vdd} 80.20n {vdd} 80.25n 0 81.00n 0 81.05n {vdd}
+ 81.80n {vdd} 81.85n 0)
rck ck_src ck 200

* clear high to 5 ns, again from 38 ns to 68 ns
vclr clear_src 0 pwl(0 0 0.5n {vdd_lv} 5n {vdd_lv} 5.05n 0 38n 0 38.05n {vdd_lv} 68n {vdd_lv} 68.05n 0)
rclr clear_src clear 500

xc vdd vdd_lv 0 ck clear q0 q1 searchcnt
* logic inputs and wire load
cq0 q0 0 5f
cq1 q1 0 5f

.control
tran 1p 140n 0 10p uic

let hl = v(vdd_lv)[length(v(vdd_lv))-1]/2
meas tran q0_first avg v(q0) from=33n to=37n
meas tran q1_first avg v(q1) from=33n to=37n
meas tran q0_cleared avg v(q0) from=63n to=67n
meas tran q1_cleared avg v(q1) from=63n to=67n
meas tran q0_second avg v(q0) from=130n to=140n
meas tran q1_second avg v(q1) from=130n to=140n
meas tran i_vdd avg i(vdd) from=10n to=30.8n
meas tran i_lv avg i(vlv) from=10n to=30.8n
meas tran q0_rises when v(q0)=hl rise=7 td=9n

* 13 counts leave 01, clear holds 00 through 7 edges, 6 more give 10 and hold for 50 ns
let count_first = (q0_first gt hl) + 2*(q1_first gt hl)
let count_cleared = (q0_cleared gt hl) + 2*(q1_cleared gt hl)
let count_second = (q0_second gt hl) + 2*(q1_second gt hl)
let count_ok = (count_first eq 1) * (count_cleared eq 0) * (count_second eq 2)
let q0_delay_ps = (q0_rises - 29.225n)*1e12
let current_ua = -(i_vdd + i_lv)*1e6
echo "count_first = $&count_first"
echo "count_cleared = $&count_cleared"
echo "count_second = $&count_second"
echo "count_ok = $&count_ok"
echo "q0_delay_ps = $&q0_delay_ps"
echo "current_ua = $&current_ua"
.endc
.end
