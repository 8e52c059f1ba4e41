# CML saturation in the divider

## What failed

The prescaler's and cml2cmos's tails took their reference from the beta multiplier, whose
current runs from 0.73 to 1.55 times its typical value over the corners, into rppd loads.
At ss and 125 C the cml2cmos input pair reached a base-collector voltage of about +0.7 V and
the prescaler's pairs about +0.4 V.

## Cause

The beta multiplier's current goes as 1/(mu Cox R^2), so its I R on an rppd load goes as
1/(mu R) and grows at ss. In cml2cmos the pair's collector falls by its full swing (1.5 V)
while its base sits one Vbe and the 0.5 V shift below the input. Once Vbe drops to about
0.7 V at 125 C, the swing exceeds Vbe plus the shift, so the pair saturates.

## Fix

ib_pre and ib_c2c now come from the bias cell's flat current, a bandgap voltage over rppd,
which goes as 1/R of rppd. Every swing and every follower shift in both cells is then a ratio
of rppd values and holds over the corners.

In cml2cmos the follower shift is 0.9 V (18 k at 50 uA) and the pair's loads are 7 k, for a
1.4 V swing, which still switches the PMOS stage fully. The mirror devices are twice as wide,
at the same ratio, so the pair's tail keeps its headroom under the larger shift at ff and
-40 C, where Vbe is largest.

## Results

Divider bench (bench/divider.sp, schematic, 2.3 GHz, 0.39 V peak to peak on each side at vdd
through 140 ohm, moduli 16 to 24). The largest Vbc over the second half of every run:

| corner | cml2cmos pair | prescaler pairs | tails and mirrors | run |
|---|---|---|---|---|
| tt, 27 C | -0.35 V | +0.41 V | +0.86 V | build/final/tt |
| ss, 125 C | -0.24 V | +0.37 V | +0.80 V | build/final/ss |
| ff, -40 C | -0.44 V | +0.44 V | +0.88 V | build/final/ff |

The cml2cmos pair now stays out of saturation. The prescaler's pairs do not, and the flat
current does not help them. Every upper-level pair of a latch or gate takes its base from a
collector at the same level (its own latch's other side, or the gate before it), so when it
conducts its Vbc is the full swing, about +0.26 to +0.36 V with the 0.3 V swing.
The largest values, +0.41 V, are in cell 2's next-e gate (xqne2x1 and xqne2x2), whose tail
is steered by the CMOS mi through an hv NMOS pair. mib falls one inverter delay before mit
rises, so for a moment both NMOS devices are off, the tail transistor (xqtne2) saturates
(+0.86 V), and both of the gate's outputs move. The gate is sampled a whole output cycle
later, so the count holds.

Bringing the prescaler's pairs to Vbc <= 0 needs emitter followers in front of every
upper-level base (ECL levels), about fourteen followers a cell. That adds roughly 2.5 mA to
the prescaler's 3.3 mA and puts the clock pairs and tails one Vbe lower, which is tight at ff
and -40 C. It has not been designed or run.

The same ss run miscounted N = 21 (doc/notes/divider-ss-count.md), so these changes are not
verified at every corner.
