# Lock window cell

The lock detector needs to know, once a reference cycle, whether the detector's up-minus-dn
width stayed inside the lock window. In lock the up pulse outlasts the dn pulse (the reset)
by the bleed offset of about 1.6 ns, and the modulator moves that by up to 0.92 ns each way.
A tracker bank step adds up to about 1 ns more. The window is meant to be the offset plus or
minus 2 ns, so its edges must lie outside -0.4 and 3.6 ns at every corner, and any real
cycle slip must cross one of them.

cells/lockwin.spice is a small sg13_lv cell that watches up, dn and ref. Its out goes to the
logic, which samples it on the rising ref edge.

| port | direction | function |
|---|---|---|
| vdd_lv, vss | supply | 1.2 V |
| up, dn | in | the detector's outputs, shared with the pump's level shifters |
| ref | in | the reference clock, as the detector gets it |
| out | out | high for one reference period after a cycle outside the window |

## Operation

When div leads ref, dn rises first and stays high alone until ref arrives. That dn-only
time charges a 25 fF cap_cmim through 10 kOhm of rppd, and the cap is discharged as soon
as up rises or dn falls. A dn-only time longer than about 0.6 ns trips a long-channel
inverter and sets a latch. This is the low edge.

When div lags, up rises first and stays high alone until div arrives. That up-only signal
passes through a symmetric RC delay of about 0.9 ns (10 kOhm and 42 fF, charged and
discharged through the same resistor, so both edges see the same delay) and is sampled on
the falling ref edge, 5 ns after the rising one. A cycle whose up-only time lasted past
about 5 ns less the delay is flagged. This is the high edge. We sample rather than time it
with an RC alone, because a 3.6 ns RC moved from 2.8 ns at ff to 4.7 ns at ss (see below).
Taken from the reference's half period, the edge only moves by the spread of a 0.9 ns
delay. It does move with the reference's duty cycle, one for one.

A flip-flop captures (low latch or delayed up-only) on the falling ref edge, and a clear
pulse a few gate delays later resets the low latch. out therefore changes only half a
period away from the rising edge where the logic samples it, and it holds the flag through
that edge. A flagged cycle reaches the logic at the next rising ref edge.

For example, in lock at tt the up pulse is 2.84 ns and dn 1.18 ns, so up runs alone for
1.66 ns. The delayed up-only is high from about 0.9 to 2.6 ns after the ref edge, low again
when ref falls at 5 ns, and the flip-flop captures a zero.

## What failed

The first cell timed both edges with RC ramps, the high edge with 41 kOhm and 100 fF. In a
scratch run of the high side alone (a long up-only pulse, schematic) the trip came 3.61 ns
after up at tt, 4.72 ns at ss and 2.78 ns at ff. The trip level held at 0.48 to 0.51 of
vdd_lv, so the spread came from rppd and cap_cmim at their corners and from temperature.
With the edge at 2.8 ns at ff, a tracker step would have flagged loss of lock. The high edge
is now taken from the falling ref edge as described above.

## Results

bench/lockwin.sp drives two copies of the detector from 100 ohm sources with 50 ps edges.
In one, div runs 60 ps a period slower than ref, so the lag rises from 2.6 ns; in the other
60 ps faster, so it falls from 1.0 ns. The detector outputs carry 60 fF for the wire and the
level shifters' inputs, and out drives 17 fF. The deck prints the up-minus-dn width at which
out flips as the midpoint of the last clear and the first flagged cycle (window_lo_ns,
window_hi_ns), and the cell's power over ten cycles inside the window.
`convclock.measure.lockwin.measure` runs it and finds both edges again from the waveforms.
All figures are schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| low edge, window_lo_ns | -0.59 | -0.83 | -0.47 |
| high edge, window_hi_ns | 4.08 | 3.70 | 4.30 |
| power inside the window (uW) | 26.4 | 23.9 | 29.2 |
| CPU time (s) | 148 | 146 | 165 |

Both edges lie outside -0.4 and 3.6 ns at every corner, the closest being the high edge at
ss (100 ps) and the low edge at ff (70 ps). The sweeps step 60 ps a cycle, so each edge is
known to within 30 ps. The low edge moves with the RC and the gate delays (0.36 ns over
corners) and the high edge with the 0.9 ns delay (0.6 ns over corners). No mismatch
samples, supply steps or temperature crossings were run, and the reference's duty cycle
was held at 50 %.

The first RC values (41 kOhm high, 6.5 kOhm low, before the high edge was sampled) gave
3.63 and -0.47 ns at tt, and the high edge did not flip below 5.08 ns at ss. The values
above came from resizing both resistors over several runs at each corner.
