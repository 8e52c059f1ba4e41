# Loop runs: why the settling run is split

The closed loop on transistors alone takes about 45 ms of CPU time for each time point on
this machine: some 800 devices, most of them PSP transistors, at the ten-picosecond steps
that a 2 GHz tank needs. A first all-transistor deck ran 20 ns (2078 points) in 92 s at tt.
At that rate the 8 us settling run would take about ten hours a corner, far over the 30
minutes that the specification allows before the split.

So the loop bench makes two runs at each corner, and each figure names its run:

| run | what is behavioural | length | gives |
|---|---|---|---|
| settling run, bench/loop_settle.sp | the VCO and the divider, fitted to their benches at the corner | 2.7 us | locked, settling time and peak after a 2.5 ns reference step, the up and down pulse widths, the model comparison |
| ten cycles, bench/loop_full.sp | nothing (the modulator is its RTL in d_cosim) | 80 ns of start, then 18 reference cycles with a step each way | count_ok, sign_ok, power_mw |

The settling run keeps every other block on transistors: bias, level shifters, PFD, pump
with its bleed, filter, window comparators and the down shifter of the divider output. The
oscillator and divider are one d_osc running at f(vtune)/N, where f(vtune) is the band's
tuning curve from bench/vco_tune.sp at the corner's own temperature, plus the divider delay
from bench/divider.sp at N = 20, and the VCO's vtune capacitance from bench/vco_cin.sp.

The fit tunes only the band whose curve meets the target nearest the window centre and the
bands on either side of it, which gives the same band as a sweep of all sixteen. It starts at
band 8 and jumps to the band that a line through the tuned centre frequencies points at. That
took three bands at tt (band 8) and six at ss (band 4) instead of sixteen.

Both runs start from power-up, because the whole loop has no operating point in ngspice, but
neither waits for the bias any more. A short deck of the detector alone (bench/loop_warm.sp,
about 20 s of CPU) gives the settled bias lines and the pump's pu at the corner, and both runs
clamp those nodes to them until 30 ns. The settling run closes its loop at 0.15 us. The ten
cycles hold cpout at the locked tuning voltage and place the reference on the loop's own
divider edge at the bleed offset, then step it each way (doc/notes/loop-ten-op.md).

The fit tunes its bands one vtune level a run from the operating point, as the blocks bench
does (doc/notes/bench-time-vco-divider.md).
