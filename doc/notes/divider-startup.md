# Divider bench start-up

## What failed

The first run of the divider bench (bench/divider.sp, tt, p = 0) stopped before the
transient: the operating point did not converge, and every node came back as NaN. The
prescaler alone and the CMOS cells alone converged. A second run at ff then stopped the
runner with "Dynamic gmin stepping failed" in the log, after the NPN self-heating model
received a NaN during gmin stepping.

## Cause

A CML latch has a symmetric operating point with both outputs equal. With the sine at its
zero crossing at t = 0, the prescaler sat there, cml2cmos saw no input and left its output
half way, and the CMOS flip-flops clocked by it formed loops of half-on transmission gates
that the DC solver could not settle. At ff the clock source still held the tank common mode
on the inputs while the rest of the circuit started from zero.

## Fix

The bench now ramps every supply, both bias currents and the clock's common mode from zero
over 2 ns, and starts the transient from all nodes at zero (uic), so there is no operating
point to solve and the latches start from the state that the ramp leaves them in. The tt and
ss sweeps ran with the ramp alone (sweep-tt-2g3, sweep-ss-2g3), and every later run, the ff
sweep included (sweep-ff-2g3), with the ramp and uic. bench/div_pchange.sp and
bench/div_cells.sp start the same way.
