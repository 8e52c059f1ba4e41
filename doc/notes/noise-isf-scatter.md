# VCO impulse sensitivity lost in the simulator's scatter

## What failed

The first kick run (bench/vco_isf.sp at tt, band 8, 40 kicks of 20 fC, 16 cycles apart,
200 steps a cycle) gave phase shifts with no visible shape. Without any kick, the rising
crossings of the tank scattered by 0.72 ps rms about a straight line, while a 20 fC kick
moves them by about 0.5 ps at most.

## Cause

The period moves by up to 1.7 ps from cycle to cycle with a pattern near 0.4 cycles^-1.
A cubic crossing fit gave the same scatter as the linear one, and reltol 1e-5 gave 0.55 ps,
so it is in the solution and not in the crossing search. We have not found its source.

## Fix

The kicks are now 100 fC (about 6 % of the tank's charge swing of 1.5 pC), alternate in sign
so that their second-order shift cancels in the fit, and are judged on 8 crossings before
and 8 crossings after, 8 cycles after the kick. 32 kicks 17 cycles apart take 250 s of CPU
at tt. The run gives an ISF of 6.8e11 rad/C at the fundamental and 4.8e11 rad/C rms, which is
0.72 of the charge swing, close to the 0.71 of a cosine. The scatter of single kicks about
the fit is 25 % of the rms, and c0 (1.7e10 rad/C) stays within the fit's resolution.
