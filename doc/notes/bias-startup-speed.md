# Bias start-up time

## What failed

The loop runs start from power-up, and with the first start-up device (xp5, 0.5/40 um) the
bias took 0.68 to 1.32 us after en to settle (bench/bias.sp at tt, ss and ff). On transistors
the VCO and divider already run through most of that time at ten-picosecond steps, so the
start-up alone cost more CPU time than the ten judged reference cycles.

## Cause

The 40 um device sources well under a microamp into the multiplier's gate line, which carries
about a picofarad of gates, so the multiplier creeps up for a microsecond before its own loop
takes over.

## Fix

xp5 is now 0.5/4 um, about 3 uA. bench/bias.sp then settles in 0.31 us at tt, 0.40 us at ss
and 0.23 us at ff, with the same output currents (ib_cp 50.16, 44.76 and 56.37 uA). The
overshoot at ff rose from 32 % to 42 %.
