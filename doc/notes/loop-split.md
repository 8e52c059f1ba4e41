# Loop runs: why the settling run is split

The closed loop on transistors alone takes about 45 ms of CPU time for each time point on
this machine: some 800 devices, most of them PSP transistors, at the ten-picosecond steps
that a 2 GHz tank needs. A first all-transistor deck ran 20 ns (2078 points) in 92 s at tt.
At that rate the 8 us settling run would take about ten hours a corner, far over the 30
minutes that the specification allows before the split.

So the loop bench makes two runs at each corner, and each figure names its run:

| run | what is behavioural | length | gives |
|---|---|---|---|
| settling run, bench/loop_settle.sp | the VCO and the divider, fitted to their benches at the corner | 4.8 us | locked, settling time and peak after a 1 ns reference step, the up and down pulse widths, the model comparison |
| ten cycles, bench/loop_full.sp | nothing (the modulator is its RTL in d_cosim) | bias start plus 12 reference cycles | count_ok, sign_ok, power_mw |

The settling run keeps every other block on transistors: bias, level shifters, PFD, pump
with its bleed, filter, window comparators and the down shifter of the divider output. The
oscillator and divider are one d_osc running at f(vtune)/N, where f(vtune) is the band's
tuning curve from bench/vco_tune.sp at the corner's own temperature, plus the divider delay
from bench/divider.sp at N = 20, and the VCO's vtune capacitance from bench/vco_cin.sp.

The fit tunes only the band whose curve meets the target nearest the window centre and the
bands on either side of it, which gives the same band as a sweep of all sixteen. It starts at
band 8 and jumps to the band that a line through the tuned centre frequencies points at. That
took three runs at tt (band 8) and six at ss (band 4) instead of sixteen.

The ten-cycle run starts from power-up with the filter at the locked tuning voltage from the
fit, because the whole loop has no operating point in ngspice yet (doc/notes/loop-ten-op.md).
The divider comes up wherever power-up leaves it, so the run starts with a phase error
rather than exactly in lock. The sign check reads that error against the bleed offset from
the pump bench. A divider later than its offset needs vtune to rise and the VCO period to
shrink, and the reverse, over the six cycles after the first judged edge.
