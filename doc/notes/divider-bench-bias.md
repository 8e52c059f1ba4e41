# Divider bench with the bias cell

## What failed

The divider bench took its two bias currents from the bias cell instead of ideal sources. The
cell needs 0.3 to 0.4 us to start, which at the 8 ps step would have cost several times the
divider's own run, so we first started it from its operating point. A separate .op of the
bias cell gave the node voltages, and the divider run started from them with .ic and uic.
At ss the first time point did not converge ("Timestep too small; initial timepoint: trouble
with xbias.xq3"), with every node of the cell set and with only its top-level nodes set.

## Cause

With uic the internal nodes of the VBIC transistors start at zero while their terminals sit
at the .ic values. xq3, the start-up sensor of the bandgap, sits in deep saturation at its
operating point, so its internal junctions see the full terminal voltages at once.

## Fix

The divider run no longer uses uic. The bias cell runs on a supply of its own that is at vdd
from the start, while the divider's supplies, the tank's common mode and the modulus bits
ramp up from zero over 2 ns. The operating point is then solved with the divider unpowered,
which has no symmetric latch state to stall on, and with the bias cell already settled. The
first run of this form (build/dev/ss24, ss, N = 24) counted exactly and started at once. The
bias currents reach the divider through 0 V meters, and the divider's current figure adds
them back, so it still includes both bias inputs as before.
