# Bias reference oscillating at ss and -40 °C

## What failed

The first reference loop used a two-stage amplifier (PMOS input pair at the 0.75 V branch
level, then an NMOS common-source stage driving the PMOS gate line vg) and a start-up that
sensed the npn branch with an hv NMOS gate. At tt, ss and ff at their own temperatures it
settled, but bench/bias.sp at ss and -40 °C gave ib_cp = 21 µA with a limit cycle of about
3.4 µs (scratch rerun to 20 µs). Shrinking the Miller capacitor to speed the start-up had made
the loop ring at the other corners too, with 67 % to 94 % overshoot.

## Cause

There were three causes. At ss and -40 °C the hv NMOS threshold comes close to VBE, so the
start-up never let go and fought the loop. The Miller-compensated loop crossed over above
its second pole, which sits at the large vg node, so it was not stable. Finally, this
reference (PTAT and VBE currents summed in the branches) also balances with both npn off,
because the two branch resistors are then equal. A start-up that senses the resistor voltage
cannot tell that state from the working one.

## Fix

PMOS followers lift both branch nodes by about a volt, and a single-stage NMOS-pair
amplifier drives vg directly, with 2 pF of cap_cmim from vdd to vg as the dominant pole. Its
half-unit mirror loads sit at the vg that the branches need, so the stage has no systematic
offset. The start-up now senses the npn itself: a copy of Q1 pulls the start-up node down
against a 0.3 µA pull-up, and it lets go only once the npn conducts. The reference now
settles within 1.4 µs of en with at most 42 % overshoot at every corner and at both
temperature ends (bench/bias.sp, schematic).
