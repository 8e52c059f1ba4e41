# Divider bench time step at ff -40 C

## What failed

The first signoff run with the divider at the tank's drive stopped the blocks bench at ff. The
divider run at -40 C, two periods a modulus, ended at 84.42 ns with "Timestep too small" on
xq3 of the bias cell, and every row that the blocks bench feeds had no value at ff. The same
bench had passed at ff -40 C with one period a modulus (run m3/ff).

## Cause

84.42 ns is the instant at which the modulus bits change for the period of 23. xq3 is the
bandgap start-up's sense transistor. It copies Q1's Vbe into the 0.3 uA pull-up on st2, so it
sits in deep saturation in steady state, and at -40 C the solver could not find a step for it
at that breakpoint. Copies of the failing run with gmin at 1e-11, rshunt at 1e12 ohm, itl4 at
100 or 3 fF on st1 and st2 stopped at the same instant (runs tsfix/A, C, D, G, H). The same run
with a 7 ps step instead of 8 ps passed the instant and reached 100 ns (tsfix/B).

## Fix

The bench takes its step from the runner, 7 ps, about 62 steps a cycle at 2.3 GHz, and a run
that stops on a time step is made once more at 6 ps. The runner prints a line when it does.
The bias cell was left as it is. A start-up sense that does not saturate would remove the
cause, but it changes the cell that feeds the pump and was not tried.
