# Detector reset with wire loads

## What changed

The detector cell held only its devices. We added estimated wire capacitors of 3 to 5 fF on
every internal node (flip-flop nodes, the reset AND and the reset delay chain), as the pump
and the lock window cell have now too.

## Effect

The reset delay is two long-channel inverters with 0.15 um NMOS devices, so 3 fF on each of
their outputs is a large share of their load. The reset pulse grew by about half at every
corner. bench/pfd.sp (schematic, run folders build/runs/pfd2-CORNER) gives:

| figure | tt | ss | ff |
|---|---|---|---|
| reset pulse, div 1.6 ns late (ps), before the wire loads | 761 | 1116 | 545 |
| reset pulse, div 1.6 ns late (ps) | 1183 | 1766 | 830 |
| shifter delay, worst edge (ps) | 339 | 524 | 233 |
| reset over shifter delay | 3.49 | 3.37 | 3.57 |
| dn pulse at the shifter output (ps) | 1279 | 1907 | 902 |
| up pulse at the shifter output, div 1.6 ns late (ps) | 2878 | 3506 | 2501 |
| dead-zone error at +-50 ps (ps) | 0.01 | 0.02 | 0.01 |
| detector supply at 100 MHz (uA) | 42.7 | 39.2 | 46.9 |
| CPU time (s) | 139 | 131 | 135 |

We kept the longer reset. It is well over twice the shifter delay at ss, and it lifts the
up pulse in lock away from the short widths where the pump's charge bows (note Pump charge
against up-pulse width). The cost is a longer time with both pump sources on, so more pump
noise, and a longer up pulse at ss (up to about 4.4 ns in lock). If that noise matters more
than the bow, the channel length of XPr1 to XNr2 sets the reset and can be cut again.
