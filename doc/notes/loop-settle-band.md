# Settling time: the band sat inside the modulator's phase

The settling run judged its settling time within 10 % of a 1 ns reference step, on the phase
error averaged over 8 cycles. In the CI run before this change both the run and the model gave
2.664 us at tt, ss and ff, within 1e-5 % of each other. That agreement was the sign of a fault
in the bench, not of a good model.

The 8-cycle mean of the modulator's divider phase still swings about 0.12 ns peak at word
19.6 (tt settling run, last 200 cycles). A 0.1 ns band therefore caught the modulator, not the
loop. The last cycle outside the band was set by the modulus sequence, which the model takes
from the run edge for edge, so run and model left the band on the same cycle at every corner.
The loop itself had settled to within 10 % about 0.35 us after the step.

Read from the same runs with a wider band, the figures part as expected:

| band (of the 1 ns step) | run tt / ss / ff (us) | model tt / ss / ff (us) |
|---|---|---|
| 10 % | 2.664 / 2.665 / 2.664 | 2.664 / 2.665 / 2.664 |
| 20 % | 0.364 / 0.385 / 0.384 | 0.314 / 0.315 / 0.334 |
| 25 % | 0.334 / 0.365 / 0.334 | 0.274 / 0.285 / 0.284 |

The step is now 2.5 ns, so the 10 % band (0.25 ns) is twice the modulator's residual swing, and
the up pulse at the peak (about 4.1 ns) stays one-sided. Because the loop settles in well
under a microsecond, the run is shorter as well. The loop starts at 0.15 us, the step comes at
0.9 us and the run ends at 2.7 us, where it used to run to 4.8 us. The settled value is still
the mean of the last 64 cycles.
