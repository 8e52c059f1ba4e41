# VCO varactor gate ladder: slow tail after a vtune step

## What failed

Band 8 at tt measured 1953.0 MHz at vtune 1.2 V when the bench started from the operating
point (build/runs/vco/tune-tt/t27-b8), but 1945.0 MHz when every source ramped up from zero
(build/runs/vco/ramp-tt-t27-b8). Both used bench/vco_tune.sp with 42 ns steps, schematic.
The two starts should give the same frequency once settled.

## Cause

The NMOS slice gates hang on 0.6 pF coupling capacitors and are fed from a 300 k ladder on
vvar. A vtune step pushes charge through the varactors into the gate feeds and the taps, and
the taps then relax through the ladder with a time constant near 200 ns. Until then the gates
follow about 14 % of the step, so the gain seen by the loop over its first few hundred
nanoseconds was lower than the static gain. The same charge would also have put a slow
pole-zero pair inside the loop bandwidth.

## Fix

The ladder is now 60 k (50 µA from vvar) with 4 pF cap_cmim on vvar and on each tap. A tap
then moves by about 4 % of a vtune step and recovers in about 130 ns.

The ramped start was dropped again, because the bypassed taps need microseconds to charge.
The operating point at 125 °C had failed once in gmin stepping (build/runs/vco/tune-tt/t125-b8,
"Dynamic gmin stepping failed" in the log), so the bench now gives the solver nodesets on the
bias nodes.
