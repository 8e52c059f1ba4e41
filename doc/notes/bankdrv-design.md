# Bank driver

bankdrv turns the 4-bit band into the 15 thermometer gates of vco_core's bank. Unit k is on
when the band is greater than k, so band 0 has every unit off and band 15 every unit on. Each
gate sits on a 4 pF cap_cmim and is driven by the last gate of the decoder, starved to about
0.1 uA each way. A tracker step changes one output, and that gate ramps at about 25 mV/us
while the others stay at their rails. With slow low (during the search) bypass devices short
the starving sources, and every gate follows the band within 100 ns.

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
devices, one rppd and 15 cap_cmim, against 230 MOS in the trial cell of the thermometer bank.

The reference is a 250 k rppd from vdd into a diode-connected sg13_hv_nmos of 100 units of
1 um / 10 um, about 10 uA. A second copy of 100 units feeds a PMOS diode of 100 units, and
every unit's source and sink is one unit of these, so 0.1 uA. The resistor into a diode has
no zero-current state, so the reference starts without help. The slope follows rppd, cap_cmim
and vdd, and hardly moves with temperature (under 3 % from -40 to 125 C at every corner).

A glitch between b3b and tb<k> while slow is high lets a starved gate move for a nanosecond or
so, which is about 25 uV on 4 pF.

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V | about 21 uA at tt, all of it in the reference |
| b3 b2 b1 b0 | in | 3.3 V | band, b0 the LSB |
| slow | in | 3.3 V | low: gates follow the band within 100 ns; high: gates ramp at about 25 mV/us |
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

Schematic, one run folder each, from `python3 -m convclock.measure.bank` as above.

Codes at ss -40 C: bank_code_errors = 0 over all 16 codes with slow low and with slow high.
With slow low the worst code change settles every gate within 5 % of vdd in 77 ns. After power-up
both bias lines are within 5 % of their final levels in 611 ns from the start of the supply ramp.

Unit 7's gate, both directions. The 10 to 90 % time is of the gate's own swing, the full swing
is to within 1 % of its final value, and the turn-on passage is the time between 0.5 and 1.2 V.

| corner | temperature | slope in / out (mV/us) | 10 to 90 % in / out (us) | 0.5 to 1.2 V in / out (us) | full swing in / out (us) | supply (uA) |
|---|---|---|---|---|---|---|
| tt | -40 C | 26.3 / 26.1 | 100.2 / 101.3 | 26.5 / 27.1 | 126.2 / 127.0 | 21.2 |
| tt | 125 C | 26.8 / 26.5 | 98.5 / 99.5 | 26.0 / 26.6 | 126.0 / 125.8 | 21.6 |
| ss | -40 C | 20.1 / 19.9 | 125.0 / 126.2 | 34.8 / 35.5 | 157.4 / 158.4 | 17.7 |
| ss | 125 C | 20.5 / 20.4 | 122.1 / 123.2 | 33.9 / 34.6 | 156.1 / 155.7 | 18.2 |
| ff | -40 C | 35.1 / 34.7 | 79.0 / 79.9 | 19.9 / 20.4 | 99.6 / 100.2 | 25.4 |
| ff | 125 C | 35.5 / 35.0 | 78.0 / 79.1 | 19.6 / 20.1 | 99.8 / 100.0 | 25.8 |

The fastest passage through the switch's turn-on region is 19.6 us at ff 125 C. The unit's
10 to 90 % frequency change is a part of that passage. The trial cell's curve put it at about
0.26 V of gate at ff -40 C, which at 35 mV/us would be about 7.4 us against the 6.4 us needed
(estimate, not run). The frequency step itself comes from the oscillator's runs.

The longest full swing is 158.4 us at ss -40 C, the falling step, or 15,836 reference cycles.
That is inside the tracker's 16384-cycle wait, but with 10 % margin the wait must be at least
17,420 cycles. A faster slope would shorten the swing, but the slope's spread over corners is
1.8 to 1 (rppd and cap_cmim at their limits and vdd from 3.135 to 3.465 V), and raising it by
the 5 % that the wait needs would bring the ff corner closer to the 6.4 us limit.

## Failures met on the way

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
