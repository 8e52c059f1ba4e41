# Detector, shifters, window comparators and search counter: bench results

All figures are from schematic simulation of the cells with estimated junction areas, at
the corners of the limits file (tt 27 C, ss 125 C, ff -40 C) and at two temperature
crossings (ss at -40 C, ff at 125 C, each at its own supply). CPU time is for one ngspice
thread. Each run folder is under build/runs/pfd/.

## Detector and level shifters

bench/pfd.sp runs seven detectors side by side, each fed by its own 100 ohm sources with
50 ps edges at 100 MHz, with div lagging ref by -2, -0.05, 0, 0.05, 1.6, 3 and 7 ns. Each
output drives a 1.2 to 3.3 V level shifter with 30 fF on both of its outputs. A separate
detector takes div from a 3.3 V source through the down level shifter. The widths are
taken in the third reference cycle, both by the deck and by the Python measurement, and
the two must agree within 2 ps.

| figure | tt | ss | ff | ss -40 C | ff 125 C |
|---|---|---|---|---|---|
| reset pulse, div 1.6 ns late (ps) | 761 | 1116 | 545 | 876 | 729 |
| reset pulse, in phase (ps) | 763 | 1119 | 547 | 878 | 731 |
| shifter delay, worst edge (ps) | 339 | 524 | 233 | 415 | 312 |
| reset over shifter delay | 2.24 | 2.13 | 2.34 | 2.11 | 2.33 |
| dn pulse at the shifter output (ps) | 857 | 1257 | 617 | 983 | 827 |
| up pulse, div 1.6 ns late (ps) | 2360 | 2716 | 2145 | 2476 | 2329 |
| dead-zone error at ±50 ps (ps) | 0.03 | 0.03 | 0.04 | 0.02 | 0.06 |
| net error at 7 ns lag (ps) | 54 | 83 | 44 | 72 | 58 |
| detector supply at 100 MHz (uA) | 37.7 | 34.5 | 41.6 | 34.0 | 43.1 |
| down shifter rise / fall (ps) | 107 / 129 | 148 / 174 | 81 / 93 | 115 / 205 | 106 / 99 |
| CPU time (s) | 136 | 134 | 139 | 145 | 136 |

These detector figures come from the cell before its wire loads were added. The reset and
the pulse widths with the wire loads are in the note Detector reset with wire loads.

The net error is the up width less the dn width less the input offset. It is below 0.1 ps
from -2 to +3 ns, so there is no dead zone. Beyond half a period (7 ns) the reset arrives
while ref is low and fights the precharge device, which stretches the up pulse by 44 to
83 ps. That only matters in frequency acquisition, and the sign is right.

## Window comparators

bench/wincmp.sp feeds 10 uA into ib, vlo = 0.8 V and vhi = 2.4 V through 20 kohm, and
ramps vtune through each threshold at 30 mV/us, up and then down, and once to 3.0 V and
0.1 V to check the outputs at the ends.

| figure | tt | ss | ff | ss -40 C | ff 125 C |
|---|---|---|---|---|---|
| lo clears, vtune rising (V) | 0.8165 | 0.8158 | 0.8164 | 0.8177 | 0.8134 |
| lo sets, vtune falling (V) | 0.7836 | 0.7843 | 0.7837 | 0.7823 | 0.7866 |
| hi sets, vtune rising (V) | 2.4096 | 2.4112 | 2.4082 | 2.4082 | 2.4109 |
| hi clears, vtune falling (V) | 2.3904 | 2.3888 | 2.3918 | 2.3918 | 2.3891 |
| current, ib included (uA) | 71.6 | 70.6 | 72.4 | 71.3 | 71.8 |
| ib port voltage (V) | 1.05 | 1.11 | 1.00 | 1.11 | 0.99 |
| CPU time (s) | 23 | 22 | 22 | 21 | 24 |

The thresholds are centred on vlo and vhi within 0.1 mV, with 16 to 35 mV of hysteresis.
Random mismatch was not simulated, so the offset of a real part will be larger.

## Search counter

bench/searchcnt.sp clocks the counter from a 200 ohm source at 625 MHz with 50 ps edges:
13 edges, then 7 edges while clear is high, then 6 edges, and holds for 58 ns. It must read
01, 00 and 10.

| figure | tt | ss | ff | ss -40 C | ff 125 C |
|---|---|---|---|---|---|
| counts correct | yes | yes | yes | yes | yes |
| clock edge to q0 at 1.2 V (ps) | 355 | 519 | 255 | 389 | 354 |
| current at 625 MHz (uA) | 81 | 75 | 88 | 73 | 91 |
| CPU time (s) | 20 | 21 | 21 | 21 | 22 |
