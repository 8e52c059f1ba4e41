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
devices for the decoder and the slope, 69 more for the fast paths, two rppd and 16 cap_cmim.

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
| XMsa | 2 um / 0.45 um nmos, gate on u<k> | senses the gate. Below its trip it is off and XMsp holds r<k> high. It is a copy of XMtr, so it trips as the gate passes about vt |
| XMsp | 1 um / 10 um pmos on pt | XMtr's current (7 to 90 nA), which the sense device trips against |
| XMfu | 1 um / 10 um nmos follower, vdd to p<k>, gate r<k> | a few uA into the gate while r<k> is high. Once the gate passes the trip, XMsa pulls r<k> down and XMfu turns off |
| XMfd | 2 um / 1 um pmos follower, n<k> to vss, gate vgb, well at n<k> | drains the gate down to about fl, where it carries 0.1 uA, and fades out below |

The rising trip is set by a shared level vt. XMta feeds 1.1 uA into XMtd, a 0.3 um / 0.45 um
nmos diode, and 0.5 uA of it runs on through XRt (1000 um of rppd) into the sink XMts, so vt
sits 0.24 to 0.29 V below the diode. XMtr, a copy of the sense device, takes its current at vt
into the pmos diode XMtp, and pt hands that current to every unit's XMsp. The sense device then
trips where its gate equals vt. The fast rise ends 0.06 to 0.11 V higher, because r<k>
takes a while to fall on a few tens of nA. The
diode is dense, so its Vgs falls only 0.55 to 0.6 mV/K, and short like the switch, so it spreads
over process as the switch does. The drop across XRt is a ratio of two rppd times the
reference's own drop and hardly moves with temperature. XCt (0.15 pF) holds pt while several
senses switch at once (see Failures met on the way).

| corner | vt at -40 / 125 C (V) | fast rise ends at -40 / 125 C (V) | switch's 10 % point at -40 / 125 C (V) |
|---|---|---|---|
| tt | 0.48 / 0.37 | 0.57 / 0.46 | not read |
| ss | 0.57 / 0.46 | 0.63 / 0.52 | 0.69 / 0.64 |
| ff | 0.39 / 0.29 | 0.49 / 0.40 | 0.50 / 0.44 |

vt is a DC operating point of the same devices in a scratch deck, and the hand-over is read from
the ramp runs below where the gate's slope falls under three times the slow slope. The hand-over falls
0.55 to 0.70 mV/K, against 1.2 mV/K with the earlier sense (a 40 um device on 0.1 uA from
pbias), and ends 0.04 V (ff) to 0.12 V (ss) short of the 10 % point when hot. At ff -40 C it ends
at 0.49 V, as before, which keeps the shortest 10 to 90 % time at 10.05 us.

The sense device was 40 um wide before and its gate added about 2 % to the 4 pF. The unit
capacitors are 52.1 um square now instead of 51.6 um, so the slow slope and both directions'
10 to 90 % times are as they were.

The level fl is shared. XMlf feeds 0.5 uA into XMld, a 1 um / 20 um nmos diode that runs
near its zero-temperature-coefficient point, so fl sits at 1.02 to 1.08 V at every corner and
temperature. XMlr, a copy of XMfd with 0.1 uA from XMls, hangs vgb one pmos Vgs below fl.
The falling gate's hand-over (1.01 to 1.08 V) lies just above the switch's 10 % point
(0.84 V at ff -40 C to 1.15 V at ss 125 C).

XMfu is long because a strong follower outruns the sense. With 2 um / 1 um it overshot the
trip by 0.1 to 0.15 V and cut the 10 to 90 % time at ff -40 C to 7.2 us (see bankdrv: the fast rise
overshoots its sense).

The fast paths draw nothing at the rails. Each unit whose gate is high draws XMtr's current
(7 to 90 nA) through XMsa, the fl chain 0.5 uA and the vt chain 1.1 uA plus XMtr's current, so
the cell takes 0.5 (ss -40 C) to 1.1 uA (ff 125 C) more at band 7 than with the earlier sense,
and up to about 0.7 uA more again at band 15.

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V | about 23 uA at tt with band 7, nearly all of it in the reference |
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
build/bank-CORNER` (codes at -40 C, ramps at -40 and 125 C) on the cell with its fast paths and
the vt trip.

| corner | code errors (-40 C) | slow-low settling (ns) | bias start (ns) |
|---|---|---|---|
| tt | 0 | 54 | 569 |
| ss | 0 | 79 | 655 |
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
| tt | -40 C | 1.27 / 0.68 | 25.9 / 25.3 | 24.7 / 22.6 | 108.5 / 43.4 | 23.0 |
| tt | 125 C | 2.33 / 1.06 | 26.4 / 26.6 | 26.5 / 20.6 | 112.0 / 42.4 | 23.9 |
| ss | -40 C | 1.28 / 0.96 | 19.7 / 19.3 | 29.2 / 30.5 | 130.3 / 57.9 | 19.3 |
| ss | 125 C | 1.08 / 1.46 | 20.2 / 20.3 | 34.0 / 27.3 | 135.1 / 55.7 | 20.3 |
| ff | -40 C | 1.68 / 0.48 | 34.5 / 33.6 | 20.3 / 16.4 | 88.8 / 32.0 | 27.5 |
| ff | 125 C | 3.51 / 0.83 | 35.0 / 35.3 | 20.0 / 15.4 | 91.2 / 31.9 | 28.4 |

The rising reach is now set by how far below 0.5 V the fast rise ends (1.1 to 3.5 us). With the
earlier sense it ended near 0.3 to 0.4 V when hot and the reach was about 6 us at 125 C. The
falling passage is shorter than the rising one because the fast fall ends at about 1.05 V,
inside the 0.5 to 1.2 V window. Before the fast paths the reach was about 19 us rising and
80 us falling at tt -40 C, and the supply current was 17.7 to 25.8 uA. The most is now 28.4 uA
at ff 125 C with band 7, 1.1 uA more than with the earlier sense.

What the tracker waits for is the frequency, not the gate. The gate's rising full swing is
long (up to 135 us) because it goes on to vdd at the slow slope, but the frequency has
settled once the gate passes about 1.6 V. The frequency step figures, with the full swing of
the frequency, are in The bank step in frequency.

## Failures met on the way

- The fast paths took three tries. Followers held by bias levels alone did not act on the
  gate (bankdrv: fast paths held by bias levels alone), a strong follower overshot its sense
  (bankdrv: the fast rise overshoots its sense), and the first rising trip drifted more with
  temperature than the switch does (bankdrv: the rising step at ss 125 C starts after 12.8 us),
  which the vt trip fixed.
- With the vt trip, the codes bench at ff -40 C stopped on a time step too small (trouble with
  node nbias) at code 3 to 12, where nine units hand over together and their sense drains all
  fall against pt. A 0.15 pF cap_cmim from pt to vdd (XCt) lets the run finish with 0 code
  errors; a 0.1 us step limit in the deck did as well, and we kept the capacitor because it
  holds the shared line in the circuit rather than in one bench (run build/bank-ff).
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
