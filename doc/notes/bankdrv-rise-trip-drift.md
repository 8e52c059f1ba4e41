# bankdrv: the rising step at ss 125 C starts after 12.8 us

The rising gate's fast path ended where a sense nmos on the gate passed 0.1 uA. That trip is a
Vgs in weak inversion and falls about 1.2 mV/K. The switch's 10 % point falls only about
0.35 mV/K (0.69 to 0.64 V at ss, 0.50 to 0.44 V at ff from -40 to 125 C), because the bank
nodes swing with the tank. The sense device (40 um / 0.45 um) was sized so that at ff -40 C
the fast rise ended below the 10 % point, which kept the shortest 10 to 90 % time (10.07 us).
At ss 125 C the same device handed over at about 0.40 V, and the slow slope (20.5 mV/us) took
the gate the rest of the way to 0.64 V, so the step reached 10 % after 12.8 us instead of
10 us (`python3 -m convclock.measure.bankstep --corner ss`, run build/bank_step/ss at 1d20e6f,
schematic). Every other corner, temperature and direction was within 10 us.

A smaller sense device moves every trip up together and cuts the 10 to 90 % time at ff -40 C
first (9.1 us with 16 um), so the trip had to drift less rather than sit higher.

## The fix

We now set the trip against a shared level vt (Bank driver, section Fast paths). A dense
0.3 um / 0.45 um nmos diode is shifted down 0.24 to 0.29 V by a resistor drop, and a replica of
the sense device at vt gives every unit's sense its trip current, so the sense trips near vt.
The dense diode falls 0.55 to 0.6 mV/K and follows the switch over process, and the drop is a
ratio of two rppd times the reference's drop. The sense device is now 2 um wide on 7 to 90 nA,
and the unit capacitors grew from 51.6 to 52.1 um square to make up for its smaller gate.

Before building it we swept, in a scratch DC deck at tt, ss and ff and both temperature ends,
the diode's width and current and the resistor's length. A 1 um diode on 2 uA and a 0.3 um
diode on 0.6 uA gave the same trips, so the cell takes the smaller current. Reference
currents alone cannot do it: any device mirrored from the reference trips at a Vgs of its own
density, and lowering a dense Vgs by a ratio of currents makes it fall faster with temperature, by
about 0.1 mV/K for each factor of e, so the shift is taken across a resistor instead.

| corner | temperature | fast rise ends, before / now (V) | to 10 % rising, before / now (us) | 10 to 90 % rising, before / now (us) |
|---|---|---|---|---|
| tt | -40 C | not read / 0.57 | 2.54 / 2.77 | 12.61 / 12.61 |
| tt | 125 C | not read / 0.46 | 7.56 / 3.89 | 19.57 / 19.56 |
| ss | -40 C | 0.60 / 0.63 | 6.18 / 4.78 | 16.20 / 16.23 |
| ss | 125 C | 0.40 / 0.52 | 12.78 / 7.35 | 25.43 / 25.46 |
| ff | -40 C | 0.49 / 0.49 | 0.60 / 1.54 | 10.07 / 10.05 |
| ff | 125 C | 0.30 / 0.40 | 4.12 / 1.54 | 14.94 / 14.90 |

Runs build/bank_step/CORNER (`python3 -m convclock.measure.bankstep --corner CORNER --out
build/bank_step/CORNER --jobs 2`) and build/bank-CORNER, schematic. The "before" column is the
cell at 1d20e6f as recorded in the notes. The falling direction moved by at most 0.05 us.

The hand-over still falls 0.55 to 0.70 mV/K, not 0.35 mV/K, because the diode itself falls
0.55 to 0.6 mV/K and the resistor drop grows by about 15 mV from -40 to 125 C with the
reference's current. So the fast rise ends 0.12 V short of the 10 % point at ss 125 C.
That leaves 2.6 us of margin there. The supply at band 7 rose by 0.5 to 1.1 uA, to 28.4 uA at
ff 125 C, of which 1.1 uA is the vt chain.
