# Divider count at ss with the tank drive and the flat bias

## What failed

With the estimated wire loads, the tank drive (0.39 V peak to peak on each side at vdd through
140 ohm), the bias cell's flat current on ib_pre and ib_c2c, and the new cml2cmos levels, the
divider bench at ss (build/final/ss, 2.3 GHz) counted every modulus exactly except N = 21,
where the periods alternated 25, 17, 25, 17. The div edges themselves alternate between 17.4
and 24.6 input cycles apart, so this is the divider and not the measurement. The same version
counted every modulus exactly at tt (build/final/tt, delay 1219 ps) and at ff (build/final/ff,
delay 964 ps).

## Cause

Not found. The chain is much slower at ss than before:

| figure at N = 21 | ss before | ss now | tt before | tt now |
|---|---|---|---|---|
| op to cnt (cml2cmos) | 519 ps | 745 ps | 482 ps | 624 ps |
| cnt rise, 10 to 90 % | 327 ps | 441 ps | 227 ps | 304 ps |
| cnt to div | 570 ps | 667 and 820 ps, alternating | 390 ps | 452 ps |
| input to div, mean over N = 16 to 24 | 1232 ps | 1613 ps | 988 ps | 1219 ps |

The flat current gives the tails 0.89 times their typical value at ss, where the beta
multiplier gave them about 1.5 times, and cml2cmos now has a larger shift, a smaller swing
and 15 fF more on cnt. The cnt to div delay alternating by 150 ps points at cell 3 and cell 4
racing on the slow cnt edge, with the swallow of cell 3 slipping into the next period. A run
that writes mo4, o3 and p2r would show it, and none was made.

## What was done

Nothing was mended. The wire loads, the tank drive, the flat bias for the CML tails and the
cml2cmos levels stay out of the divider until every modulus counts at ss and ff. The next step
is a faster cnt edge (a stronger cml2cmos output stage) and a check of cell 3's hold against
cell 4's mo at ss.
