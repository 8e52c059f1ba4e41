# Loop runs: starting from power-up

## What failed

The first loop deck asked ngspice for an operating point with the supplies at their full
value and vtune set by `.ic`. The operating point did not converge (gmin and source stepping
failed, then "Transient op failed" at the bias npn), and neither did the detector alone. A
bisection of the detector showed that each level shifter and the PFD converge alone, but the
PFD's flip-flops in front of a shifter do not: both are bistable and Newton has no way to
pick a state. `.nodeset` on the shifters and `rshunt` did not help.

## Fix

Both loop decks start from power-up. The supplies ramp from zero in 2 ns and the transient
starts with `uic`. The bias needs up to 1.4 us to settle after that (bench/bias.sp), so the
preset switch holds vtune at vmid and the reference stays low until 1.6 us. Then the preset
is released, the reference starts, and the loop acquires from vmid, as it does after the
band search.

`.ic` presets of the bias nodes, taken from a settled bias run, were tried to skip the
start-up. With the supplies at full value from zero the VBIC models failed at the first
time point, and with a supply ramp the bias did not start, so we dropped them.
