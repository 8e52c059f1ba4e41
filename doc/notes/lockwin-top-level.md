# Lock window cell in the top level

## What failed

The lockwin cell had its own bench and its window went into the model and the logic bench,
but cells/convclock.spice never instanced it. The logic's lockwin input had no driver on the
analog side, so an integrator would have had no lock window to connect. We found it while
writing the datasheet's pin table from the top level's port list.

## Fix

The detector level now instances lockwin on the detector's own up, dn and ref, with 15 fF of
estimated wire on its output, and lockwin is a port of detector, synth and convclock. The
loop's settling run and ten cycles carry it, so its input load is on up and dn in both.
The settling run records the flag and the loop bench prints how many reference edges see it
high within 0.3 us of the phase step (lockwin_flags_step) and over the last 40 edges
(lockwin_flags_end), sampled as the logic samples it.

## Results

`make loop CORNER=tt` on the working tree after 5545cb8 with this change (schematic, the
prescaler extracted, outside CI):

| figure | before (CI run at a3b3870) | with lockwin |
|---|---|---|
| locked, count_ok, sign_ok | 1, 1, 1 | 1, 1, 1 |
| power (mW) | 55.27 | 55.30 |
| settling time, run (us) | 0.413 | 0.413 |
| model settling error (%) | 9.68 | 9.68 |
| up and dn widths in lock (ns) | 2.703, 1.182 | 2.707, 1.182 |
| lockwin high after the 2.5 ns step (edges) | | 6 |
| lockwin high over the last 40 edges | | 0 |

The 2.5 ns step takes the up-minus-dn width past the window's high edge for six cycles,
which the lock detector's four-bad-cycle rule would count as a loss of lock. The step is
the loop bench's test stimulus, larger than any tracker step (about 25 ps of divider phase).
