# The bank step in frequency

A tracker step from band 7 to band 8 turns on exactly one unit of the thermometer bank (unit
7), and bankdrv ramps that unit's gate with its starved driver. The oscillator follows the gate
quasi-statically, because the switch's own time constant is about six orders of magnitude
shorter than the ramp. So we measure the step as two runs and compose them:

1. bankdrv's own bench gives unit 7's gate against time for the 7 to 8 step (gate rising,
   "in") and the 8 to 7 step (gate falling, "out"), with time zero at the code change.
2. The oscillator's frequency at a staircase of unit 7's gate levels, one level run each,
   with band 7's other units static and vtune held at the window centre (1.6 V). The deck is
   bench/vco_tune.sp held at one level as the tuning sweep holds it, with the bank fixture's
   kmove and vmove set, so it follows whatever the tuning fixture carries. Each run is
   counted like a tuning level (8 ns start, 12 ns count).

Frequency against time is the curve evaluated along the gate ramp. Nothing in either run holds
both the oscillator and the driver, so the result is the step on transistors composed from two
runs, not one transient.

## Gate levels

| gate (V) | why |
|---|---|
| 0 and vdd | band 7 and band 8 themselves, taken from the tuning sweep's own runs at 1.6 V in the blocks bench |
| 0.3 | a hot rising gate hands over from bankdrv's fast path near here, and ff's curve has already moved 7 % by 0.4 V |
| 0.4, 0.5 .. 1.0 in 0.1 V steps | the switch turns on here |
| 1.2, 1.6 | the hot curve's slow tail |

A sweep of 37 levels from 0.2 to 2.0 V in 50 mV steps at tt (schematic, both temperature
ends) showed the curve is flat below 0.4 V and above 1.6 V apart from the runs' scatter.
Through a linear 25 mV/us test ramp at tt -40 C the 11 levels above give a 10 to 90 % time of
14.6 us against 15.4 us from the fine sweep. The hot fine sweep fails the monotone check
(below), so it has no such comparison.

## Scatter and monotone check

A 12 ns count scatters by up to about 0.3 MHz either way from one level run to the next. At tt
125 C the fine sweep runs from 1976.06 MHz at 0 V to 1977.16 MHz at 0.25 V and back to
1976.17 MHz at 0.4 V, and between 1.6 and 2.0 V it wanders over 1958.0 to 1959.0 MHz. A 40 ns
count of the same levels takes the scatter above 1.6 V down to 0.1 MHz, while the rise near
0.3 V stays at about 0.6 MHz, so part of that bump may be real. A 1 % settling band on a
17.5 MHz step is 0.17 MHz, which the raw curve can't resolve, so the composition pools the
curve to the nearest monotone one (least squares, adjacent violators pooled) and reports the
largest move against the step that it removed (bank_curve_reversal_mhz). A move over 1 MHz
fails the bench as a fault of the curve, which is why the hot fine sweep, with its 1.1 MHz
bump at 0.25 V, fails. With the chosen levels the removed move was 0.09 MHz at -40 C and
0.10 MHz at 125 C (tt).

Longer counts cost more than they are worth here. Once the tuning fixture carries the
prescaler and the bias cell a level run takes minutes, and the bank step already needs 20 of
them a corner.

## Figures

The bench prints per direction and temperature end, as in `bank_out_m40_full_swing_us`:

| figure | meaning |
|---|---|
| start_10_us | from the code change to 10 % of the frequency change, at its last crossing |
| rise_10_90_us | 10 to 90 % of the frequency change, each at its last crossing |
| full_swing_us | from the code change until the frequency stays within 1 % of its final change |
| step_mhz | final minus initial frequency (negative for 7 to 8) |

and over the corner bank_start_10_max_us, bank_full_swing_max_us, bank_rise_10_90_min_us and
bank_curve_reversal_mhz. fitted.json takes vco/bank_step at -40 and 125 C with the longer full
swing of the two directions as gate_swing_us (the tracker must wait it out), the shorter 10 to
90 % time, the step's size, and each direction's fraction of the step against time from the
code change on a 0.25 us grid (each direction also records its start_10_us).

The bench also reads bank_wait's reset value from the register file and fails when it is
shorter than 1.2 times the longest full swing in reference cycles. The margin is there
because the swing is measured at vtune 1.6 V, while a tracker step starts at a comparator's
level. It prints bank_full_swing_max_cycles, bank_wait_reset_cycles and their ratio
bank_wait_margin.

Every user takes the step's course from these fractions, so the start is where the measured
step starts and not a fitted delay. The drift model blends the two bands' curves by the
fraction from the code change, and its step runs begin where the fraction first moves. The
logic bench's plant runs bankstep at the corner's own temperature and blends its bands by the
same fraction, one reference cycle at a time.

Before bankdrv had its fast paths, a falling gate moved the frequency late. At tt -40 C the 8
to 7 step reached 10 % about 89 us after the code change and the 7 to 8 step about 22 us after
it (run build/base, below), and the step's own 10 to 90 % time was a small part of the wait.

## Curves measured

Schematic, the level runs alone (the deck and levels of `make bank-step`, run one corner at a
time outside CI, vtune 1.6 V, tuning fixture of this branch with the prescaler's input as 40 fF
per side). Frequency in MHz at each gate level:

| corner | temperature | 0 V (band 7) | 0.6 V | 0.8 V | 1.0 V | 1.6 V | vdd (band 8) | step |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 1976.34 | 1973.57 | 1963.70 | 1958.26 | 1957.40 | 1957.26 | 19.08 |
| tt | 125 C | 1976.06 | 1973.30 | 1965.75 | 1960.82 | 1958.68 | 1958.62 | 17.44 |
| ss | -40 C | 1894.82 | 1894.15 | 1887.68 | 1878.74 | 1876.40 | 1876.50 | 18.32 |
| ss | 125 C | 1895.43 | 1893.93 | 1887.40 | 1880.99 | 1877.65 | 1877.08 | 18.35 |
| ff | -40 C | 2070.08 | 2063.79 | 2053.31 | 2051.67 | 2050.41 | 2050.46 | 19.62 |
| ff | 125 C | 2068.50 | 2061.26 | 2053.53 | 2050.86 | 2049.57 | 2049.30 | 19.19 |

Every curve passes the monotone check, the largest removed move being 0.11 MHz (ss -40 C,
0.4 to 0.5 V). The switch turns on earliest at ff (half the step is done by 0.7 V) and
latest at ss (0.85 V), and hot curves keep a tail up to 1.6 V. The wandering and the 12 %
overshoot that the trial cell showed at ff -40 C are not there. Each level run took 3.2 to
8.7 s of analysis with this fixture, so the 18 runs a corner cost about 2 CPU-minutes today.

## The step with the fast paths

Schematic, `python3 -m convclock.measure.bankstep --corner CORNER --out build/bank_step/CORNER
--jobs 2` at tt, ss and ff on the cell with its fast paths and the vt trip (Bank driver,
section Fast paths), the 12 gate levels above, tuning fixture with the prescaler's 5 fF
stand-in. Times in us from the code change.

| corner | temperature | direction | to 10 % | 10 to 90 % | full swing | step (MHz) |
|---|---|---|---|---|---|---|
| tt | -40 C | 7 to 8 | 2.77 | 12.61 | 30.9 | -19.39 |
| tt | -40 C | 8 to 7 | 6.43 | 12.93 | 25.0 | +19.39 |
| tt | 125 C | 7 to 8 | 3.89 | 19.56 | 60.0 | -19.33 |
| tt | 125 C | 8 to 7 | 2.33 | 17.76 | 27.5 | +19.33 |
| ss | -40 C | 7 to 8 | 4.78 | 16.23 | 42.0 | -18.99 |
| ss | -40 C | 8 to 7 | 5.09 | 16.38 | 28.5 | +18.99 |
| ss | 125 C | 7 to 8 | 7.35 | 25.46 | 81.5 | -18.87 |
| ss | 125 C | 8 to 7 | 1.82 | 19.91 | 30.8 | +18.87 |
| ff | -40 C | 7 to 8 | 1.54 | 10.05 | 22.5 | -19.82 |
| ff | -40 C | 8 to 7 | 6.67 | 10.36 | 21.4 | +19.82 |
| ff | 125 C | 7 to 8 | 1.54 | 14.90 | 41.0 | -19.79 |
| ff | 125 C | 8 to 7 | 3.39 | 14.85 | 25.6 | +19.79 |

Every step reaches 10 % within 10 us, the latest being the rising gate at ss 125 C (7.35 us).
With the first rising trip that case took 12.78 us, because the fast path handed over about
0.24 V short of the switch's 10 % point (see bankdrv: the rising step at ss 125 C starts after
12.8 us). The shortest 10 to 90 % time is 10.05 us at ff -40 C, against 9.85 us before the
fast paths. The longest full swing is 81.5 us (ss 125 C, rising), 8153 reference cycles, so
the reset wait of 16384 has a margin of 2.01. Each corner took 109 to 117 s of CPU, 24 level
runs and two ramp runs. The 0.3 V level adds two level runs a corner, about 8 s of CPU, and
one a temperature end in the blocks bench, which takes the ends from its tuning sweep.

The same steps before the fast paths (run build/base, one slope, 11 levels without 0.3 V,
composed again from that run's ramps and curves for the time to 10 %):

| corner | temperature | to 10 % in / out | 10 to 90 % in / out | full swing in / out |
|---|---|---|---|---|
| tt | -40 C | 22.5 / 90.8 | 12.36 / 12.68 | 50.1 / 109.0 |
| tt | 125 C | 20.0 / 84.3 | 19.17 / 19.61 | 75.0 / 113.2 |
| ss | -40 C | 34.3 / 106.4 | 15.91 / 16.25 | 70.8 / 129.5 |
| ss | 125 C | 30.9 / 97.0 | 24.96 / 25.41 | 103.6 / 131.2 |
| ff | -40 C | 14.0 / 75.4 | 9.85 / 10.15 | 34.5 / 92.1 |
| ff | 125 C | 12.1 / 71.5 | 14.48 / 14.93 | 50.6 / 94.9 |

## In the logic bench

The logic bench's plant takes the step at each corner's own temperature from the same bench
(`python3 -m convclock.logicbench --jobs 3` on the cell with the vt trip, run build/logic,
schematic). At tt 27 C the step reaches 10 % 2.3 us after the code change in (7 to 8) and
4.5 us out (8 to 7), with 10 to 90 % times of 14.8 us both ways. ss runs at 125 C (7.4 and
1.8 us to 10 %) and ff at -40 C (1.5 and 6.7 us).

Of the 27 cases at the three corners one fails, end_band15_tt, a listed miss from the register
block's word-range guard that has nothing to do with the bank. Case drift_tt passes. Its search
locks band 7 at vtune 1.854 V, the drift lifts vtune past hi, the tracker steps to band 6 and the loop
keeps lock through the drift and the hold after it. With the single-slope driver the same
case lost lock because the falling unit moved the frequency only from about 89 us after the
code change (see Logic bench: the drift case no longer reaches hi).

## In the drift model

The blocks bench at tt (`make blocks CORNER=tt` with CONVCLOCK_JOBS=4 at 1255e96, run
build/blocks/tt, schematic, 2223 s of CPU) prints the same step figures as above and feeds the
step into fitted.json. Its drift ramps take one step from each comparator's level: band 6 to
5 from hi (+21.3 MHz) with a phase error of 1.06 ns, and band 4 to 5 from lo (-20.5 MHz) with
1.15 ns, no slips, and a programmed wait of 6381 cycles. The same fitted.json with the step of
run build/base put in its place gives 1.09 and 1.26 ns and a wait of 11325 cycles
(`python3 -m convclock.drift drift --corner tt --fitted` on a scratch copy, model).
These figures come from the cell with the first rising trip. The blocks bench has not been
run on the cell with the vt trip, whose rising step at tt reaches 10 % after 2.8 and 3.9 us
(2.5 and 7.6 us before) at -40 and 125 C, with the same 10 to 90 % times.

