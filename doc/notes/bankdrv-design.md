# Bank driver

bankdrv turns the 4-bit band into the 15 thermometer gates of vco_core's bank. Unit k is on
when the band is greater than k, so band 0 has every unit off and band 15 every unit on. Each
gate sits on a 4 pF cap_cmim and is driven by the last gate of the decoder, starved to about
0.1 uA each way. A tracker step changes one output. That gate first moves within a few
microseconds to the edge of the switch's active range, and then ramps at about 25 mV/us
across it while the others stay at their rails. With slow low (during the search) bypass
devices short the starving sources, and every gate follows the band within 100 ns.

The switch only acts between about 0.3 and 1.6 V of gate. With one slope all the way, a
falling gate (unit turning off) took about 89 us from vdd before the frequency reached 10 % of
its step, and a rising one about 22 us. The slip budget is set by the 10 to 90 % time alone,
so the time before the switch's range is spent fast.

## Circuit

The decoder splits the band. b3 picks the half, and a predecode of seven gates on b2 b1 b0
gives tb0 to tb6, where tb<k> is low when the low three bits exceed k. The last gate of each
unit is then

| units | last gate | logic |
|---|---|---|
| 0 to 6 | NAND(b3b, tb<k>) | b3 or (low bits > k) |
| 7 | inverter of b3b | b3 |
| 8 to 14 | NOR(b3b, tb<k-8>) | b3 and (low bits > k - 8) |

Each of those gates has a long current source in series with its pull-up and a long sink in
series with its pull-down, both copies of a local reference. A PMOS across the source (gate on
slow) and an NMOS across the sink (gate on slowb) are the bypass. We merged the decoder's last
gate with the driver rather than putting a transmission gate from a separate decoder output
onto the gate. The merged form does the same job with 8 devices a unit instead of 12, because
a transmission gate needs the code in both polarities at every unit. The cell holds 159 MOS
devices for the decoder and the slope, 64 more for the fast paths, one rppd and 15 cap_cmim.

The reference is a 250 k rppd from vdd into a diode-connected sg13_hv_nmos of 100 units of
1 um / 10 um, about 10 uA. A second copy of 100 units feeds a PMOS diode of 100 units, and
every unit's source and sink is one unit of these, so 0.1 uA. The resistor into a diode has
no zero-current state, so the reference starts without help. The slope follows rppd, cap_cmim
and vdd, and hardly moves with temperature (under 3 % from -40 to 125 C at every corner).

A glitch between b3b and tb<k> while slow is high lets a starved gate move for a nanosecond or
so, which is about 25 uV on 4 pF.

### Fast paths

Each unit has one fast path for each direction, and the decoder's own pull-up and pull-down
keep it to its direction: the fast rise feeds the pull-up node p<k>, which reaches the gate only
while the logic asks for high, and the fast fall drains the pull-down node n<k>.

| device | size | what it does |
|---|---|---|
| XMsa | 40 um / 0.45 um nmos, gate on u<k> | senses the gate. Below its trip it is off and 0.1 uA from XMsp holds r<k> high. The fast rise hands over at 0.30 V (ff 125 C) to 0.60 V (ss -40 C), following the switch's threshold over process |
| XMsp | 1 um / 10 um pmos on pbias | the 0.1 uA that the sense device trips against |
| XMfu | 1 um / 10 um nmos follower, vdd to p<k>, gate r<k> | a few uA into the gate while r<k> is high. Once the gate passes the trip, XMsa pulls r<k> down and XMfu turns off |
| XMfd | 2 um / 1 um pmos follower, n<k> to vss, gate vgb, well at n<k> | drains the gate down to about fl, where it carries 0.1 uA, and fades out below |

The level fl is shared. XMlf feeds 0.5 uA into XMld, a 1 um / 20 um nmos diode that runs
near its zero-temperature-coefficient point, so fl sits at 1.02 to 1.08 V at every corner and
temperature. XMlr, a copy of XMfd with 0.1 uA from XMls, hangs vgb one pmos Vgs below fl.
The falling gate's hand-over (1.01 to 1.08 V) lies just above the switch's 10 % point
(0.84 V at ff -40 C to 1.15 V at ss 125 C).

The rising trip is a Vgs, so it falls about 1.2 mV/K, while the switch's 10 % point falls
only about 0.35 mV/K (0.50 to 0.44 V at ff, 0.69 to 0.64 V at ss). The sense device is wide
enough that at ff -40 C the fast rise ends at 0.49 V, below the 10 % point at 0.50 V, so the
10 to 90 % time there stays at 10.1 us. At ss 125 C the same device hands over at about
0.40 V, 0.24 V short of the 10 % point, which takes about 12 us at 20 mV/us.

XMfu is long because a strong follower outruns the sense. With 2 um / 1 um it overshot the
trip by 0.1 to 0.15 V and cut the 10 to 90 % time at ff -40 C to 7.2 us (see bankdrv: the fast rise
overshoots its sense).

The fast paths draw nothing at the rails. Each unit whose gate is high draws 0.1 uA through
XMsa, and the level chain 0.5 uA, so the cell takes 1.1 to 1.6 uA more than before at band 7
and about 0.8 uA more again at band 15.

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V | about 22.5 uA at tt with band 7, nearly all of it in the reference |
| b3 b2 b1 b0 | in | 3.3 V | band, b0 the LSB |
| slow | in | 3.3 V | low: gates follow the band within 100 ns; high: a changed gate moves fast to the switch's active range and ramps across it at about 25 mV/us |
| u0 .. u14 | out | 3.3 V | unit gates of vco_core, each on its own 4 pF |

## Testbenches

Both decks load each output with one unit of vco_core's bank (two 9.55 um cap_cmim from the
tank held at vdd, the 22.4 um / 0.45 um switch, two 20 k bleeds to vss and 5 fF of wire), so
every gate sees its real switch and bleeds. No oscillator is in either run.

- bench/bankdrv.sp: the cell's supply rises from zero in 200 ns, then codes 0 15 7 8 3 12 1
  14 5 10 6 9 2 13 4 11 for 1 us each with slow low, then slow high and every code again for
  250 us each. A 20 ns strobe at the end of each code counts the units that are not within
  10 % of vdd of the rail the code asks for, and the deck prints bank_code_errors. The slow-low
  part runs a second time on a 2 ns step for the settling times.
- bench/bankdrv_ramp.sp: band 7, the 7 to 8 step at 5 us and the 8 to 7 step at 405 us with
  slow high, unit 7's gate written against time. Units 6 and 8 must stay at their rails.

model/convclock/measure/bank.py runs both and repeats the code check from the waves:
`PYTHONPATH=model python3 -m convclock.measure.bank --corner ss --out build/bank-ss` runs the
codes at -40 C and the ramps at -40 and 125 C at the corner's supply and passives. gate_ramps()
returns the gate against time from each code change for the frequency step, which is composed
from these ramps and the oscillator's frequency at a staircase of gate levels.

## Results

Schematic, one run folder each, from `python3 -m convclock.measure.bank --corner CORNER --out
build/bank-CORNER --no-ramps` (codes) and `--no-codes --out build/bank-CORNER-ramps` (ramps),
on the cell with its fast paths.

| corner | code errors (-40 C) | slow-low settling (ns) | bias start (ns) |
|---|---|---|---|
| tt | 0 | 54 | 570 |
| ss | 0 | 79 | 656 |
| ff | 0 | 38 | 496 |

Code errors count all 16 codes with slow low and with slow high. Settling is the worst code
change with slow low, every gate within 5 % of vdd, and the bias start is the time from the
supply ramp's start until both bias lines are within 5 % of their final levels.

Unit 7's gate, both directions. The reach is the time from the code change until the gate
enters the turn-on region (0.5 V rising, 1.2 V falling), the slope is the slow one read
between 0.7 and 0.9 V, the turn-on passage is the time between 0.5 and 1.2 V, and the full
swing is to within 1 % of the gate's final value.

| corner | temperature | reach in / out (us) | slope in / out (mV/us) | 0.5 to 1.2 V in / out (us) | full swing in / out (us) | supply (uA) |
|---|---|---|---|---|---|---|
| tt | -40 C | 0.51 / 0.68 | 25.9 / 25.2 | 25.3 / 22.8 | 108.7 / 43.6 | 22.5 |
| tt | 125 C | 6.01 / 1.07 | 26.4 / 26.6 | 26.5 / 20.6 | 116.0 / 42.7 | 22.9 |
| ss | -40 C | 0.91 / 0.96 | 19.8 / 19.4 | 31.0 / 30.9 | 131.9 / 58.0 | 18.8 |
| ss | 125 C | 6.00 / 1.47 | 20.3 / 20.4 | 34.5 / 27.2 | 140.6 / 55.9 | 19.3 |
| ff | -40 C | 0.75 / 0.49 | 34.3 / 33.4 | 20.4 / 16.5 | 88.5 / 32.3 | 27.0 |
| ff | 125 C | 6.09 / 0.83 | 34.8 / 35.1 | 20.1 / 15.4 | 94.4 / 32.3 | 27.3 |

Hot, the fast rise ends near 0.3 to 0.4 V, so the gate takes about 6 us at the slow slope to
reach 0.5 V. The falling passage is shorter than the rising one because the fast fall ends at
about 1.05 V, inside the 0.5 to 1.2 V window. Before the fast paths the reach was about 19 us
rising and 80 us falling at tt -40 C, and the supply current was 17.7 to 25.8 uA, so the fast
paths add 1.1 to 1.6 uA at band 7 (0.1 uA for each unit that is on, and 0.5 uA for fl). The
most is 27.3 uA at ff 125 C with band 7, and about 28 uA with band 15.

What the tracker waits for is the frequency, not the gate. The gate's rising full swing is
long (up to 140.6 us) because it goes on to vdd at the slow slope, but the frequency has
settled once the gate passes about 1.6 V. The frequency step figures, with the full swing of
the frequency, are in The bank step in frequency.

## Failures met on the way

- The fast paths took three tries. Followers held by bias levels alone did not act on the
  gate (bankdrv: fast paths held by bias levels alone), a strong follower overshot its sense
  (bankdrv: the fast rise overshoots its sense), and the rising trip still drifts more with
  temperature than the switch does (bankdrv: the rising step at ss 125 C starts after 12.8 us).
- The codes bench on the cell with its fast paths hit a time step too small at ff -40 C, where
  code 2 to 11 starts nine fast rises together, and at tt it wrote equal times near the edges,
  which the wave reader refuses. The deck now limits the slow-high run to 0.2 us steps and
  prints 12 digits (runs build/bank-tt and build/bank-ff).

- vco_core as the load made the ramp bench crawl at ss -40 C: 10 us of the run took 177 s and
  25,000 time points, against 1.5 s and 88 points for the driver alone. Something in the
  oscillator's static operating point forces tiny steps at that corner, as it did for the
  trial cell's slew run. The decks now load each output with one bank unit instead, which is
  the same gate load, and the whole 805 us ramp takes about 25 s.
- The first netlist gave a unit's current source and sink the same instance name, and the
  bypass devices too. ngspice warned of nothing and simulated both devices, so the results
  did not change when they were renamed. Names are now distinct (ps, pb, ns, nb).
- The codes bench first held the last slow-low code (11) while slow rose, so the check, which
  reads slow at the end of each code, saw code 11 only with slow high and refused the run.
  The deck now moves to the first slow-high code before slow rises.
