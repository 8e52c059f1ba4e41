# VCO in its real load

The oscillator benches now load the tank as the top level does. bench/vco_tune.sp,
bench/vco_cin.sp, bench/vco_noise.sp and bench/vco_isf.sp share one fixture:

| part | in the benches |
|---|---|
| prescaler | the prescaler cell on tp and tn, held at divide by 4 (mi high, p1 p0 = 00 through 1 k), taken from its extraction because it is drawn |
| next stage | op and on into cml2cmos as in the divider, with 40 fF on cnt for the clock inputs of cell 3 and the retimer |
| bias | the bias cell, enabled, feeding ib of vco_core, cml_buf, prescaler and cml2cmos, and vvar. ib_cp, ib_bleed and ib_cmp get the divide bench's loads |
| wires | 15 fF on tp and tn between the blocks (as the top level), 10 fF on op, on and mo and 15 fF on cnt (as the divider), on top of vco_core's own estimates |
| ADC clock | 170 fF on each buffer output, as before |

The decks still start from the operating point. Nodesets on the bias cell's main nodes start
its beta multiplier near its working point rather than at zero current, and `.option rshunt=1e9` keeps the solve from
diverging (see the failures below). The prescaler starts from its symmetric point and divides
once the kick has started the tank. The core and buffer currents still include their ib, which
now comes from the bias cell through 0 V meters. The tuning deck also prints the prescaler's
supply current and output swing (pre_current_ma and pre_swing_v, op peak to peak), and
model/convclock/measure/vco.py keeps the least prescaler swing and the analysis time of every
level run. vco.CELLS now lists bias and cml2cmos too.

Two sizes in cells/vco_core.spice changed:

| device | before | now | reason |
|---|---|---|---|
| XRtop, XRbot | 12.7 um, 57.7 um (bases at 0.82 vdd) | 10.6 um, 59.8 um (0.85 vdd) | peak Vce under 1.5 V at ff -40 C, peak Vbc near +0.3 V at ff 125 C |
| XCfix | 40.1 um square | 39.75 um square | recentre the bands after the load, the wires and the units' parasitics moved them down |

## Results

All figures come from level runs of bench/vco_tune.sp (one vtune level a run, 8 ns start and
12 ns count, as the sweep runs them) with the extracted prescaler and the schematics of every
other cell. A small script around `vco.level_deck` and `spice.run` made them, in run folders
c1-ss0, c1-ff15 and q1 to q9 under build/x/ of the work tree. The whole sweep was not run at any
corner (see Cost), so each figure is the least or worst over the runs named, which are the
bounding bands. The overlap at ss 125 C covers bands 0 to 5, 8 to 11, 14 and 15.

Runs q1 to q7 were made with the bases at 0.86 vdd (9.8 and 60.6 um). The final 0.85 vdd came
last, after the peak Vbc at ff 125 C, and was run on four bounding runs only (q8 and q9). It
raises the peak Vce and lowers the peak Vbc by 35 to 40 mV and moves the frequency by less than
0.6 MHz:

| run | bases | frequency (MHz) | peak Vce (V) | peak Vbc (V) | swing (V) |
|---|---|---|---|---|---|
| ff -40 C, band 0, 2.4 V | 0.86 vdd | 2270.5 | 1.435 | +0.081 | 0.599 |
| ff -40 C, band 0, 2.4 V | 0.85 vdd | 2270.7 | 1.474 | +0.044 | 0.602 |
| ff 125 C, band 0, 2.4 V | 0.86 vdd | 2263.3 | 1.378 | +0.352 | 0.905 |
| ff 125 C, band 0, 2.4 V | 0.85 vdd | 2263.9 | 1.418 | +0.313 | 0.906 |
| ss 125 C, band 0, 2.4 V | 0.86 vdd | 2080.1 | 1.405 | +0.106 | 0.674 |
| ss 125 C, band 0, 2.4 V | 0.85 vdd | 2080.2 | 1.444 | +0.069 | 0.676 |
| ss -40 C, band 15, 0.8 V | 0.86 vdd | 1756.3 | 1.398 | -0.182 | 0.288 |
| ss -40 C, band 15, 0.8 V | 0.85 vdd | 1756.3 | 1.433 | -0.218 | 0.288 |

The tables below are the 0.86 vdd runs.

| figure | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| range margin, low end (MHz) | 116.1 (band 15, 0.8 V) | 191.7 (band 15, 0.8 V) | 26.4 (band 15, 0.8 V) |
| range margin, high end (MHz) | 121.1 (band 0, 2.4 V) | 30.1 (band 0, 2.4 V) | 220.5 (band 0, 2.4 V) |
| band overlap, least (steps) | not run | 0.929 (bands 0 and 1) | not run |
| peak Vce (V) | 1.395 (band 0, 2.4 V) | 1.405 (band 0, 2.4 V) | 1.435 (band 0, 2.4 V) |
| peak Vbc (V) | +0.093 (band 0, 2.4 V) | +0.106 (band 0, 2.4 V) | +0.081 (band 0, 2.4 V) |
| tank swing, one side, least (V peak to peak) | 0.419 (band 15, 0.8 V) | 0.412 (band 15, 0.8 V) | 0.466 (band 15, 0.8 V) |
| vco_core supply, coil and ib included (mA) | 3.99 | 4.62 | 3.87 |
| ib_vco from the bias cell (uA) | 103 | 119 | 100 |
| prescaler supply (mA), output swing (V peak to peak) | 7.5, 0.29 | 6.8, 0.28 | 8.5, 0.30 |
| analysis time a level run (s) | 48 to 127 | 84 to 125 | 58 to 172 |

At the other temperature ends:

| run | frequency (MHz) | margin (MHz) | peak Vce, Vbc (V) | swing (V) | core (mA) |
|---|---|---|---|---|---|
| tt -40 C, band 0, 2.4 V | 2173.5 | 123.5 high | 1.417, +0.013 | 0.508 | 3.36 |
| ss -40 C, band 0, 2.4 V | 2087.3 | 37.3 high | 1.405, -0.034 | 0.440 | 2.95 |
| ss -40 C, band 15, 0.8 V | 1756.3 | 193.7 low | 1.398, -0.182 | 0.288 | 2.96 |
| ff 125 C, band 0, 2.4 V | 2263.3 | 213.3 high | 1.378, +0.352 | 0.905 | 6.17 |
| ff 125 C, band 15, 0.8 V | 1923.3 | 26.7 low | 1.369, +0.143 | 0.696 | 6.16 |

The overlap at ss 125 C falls steadily from 1.005 steps (bands 14 and 15) to 0.929 (bands 0
and 1), because the step grows faster toward band 0 than the band's own tuning range. The
pair's peaks hardly move with the band (ff -40 C: 1.429 V in band 15 and 1.435 V in band 0).
The peak Vbc rises with the swing, which is largest in band 0 at 2.4 V and with the largest ib.

The bias cell's ib_vco follows its beta multiplier, from 75 uA at ss -40 C to 160 uA at ff 125 C
(bias table in doc/notes/pump-results.md), where the old benches fed a flat 100 uA. The core current and the swing
follow it, so the least swing now lies at the cold end and the largest Vbc at the hot end. This
leaves two open points:

- The peak Vbc reached +0.352 V at ff 125 C (band 0, 2.4 V, swing 0.905 V) with the bases at
  0.86 vdd, above the +0.3 V we aim for. Each 0.01 vdd on the bases moves the peak Vce and Vbc by
  about 35 mV in opposite directions, so 0.85 vdd splits the room: 1.474 V against 1.5 V at ff
  -40 C and +0.313 V at ff 125 C. To get both with margin, the tail would have to follow a flatter
  current, for example ib_vco taken from the bias cell's flat outputs as the CML tails are, which
  is a change to cells/bias.spice.
- The least tank swing falls to 0.288 V at ss -40 C (band 15, 0.8 V), against 0.39 V in the old
  benches. The blocks bench drives the divider at half of it, 0.144 V a side. The prescaler still
  divides in this run (0.296 V at op), but its fmax has not been measured at this drive.

bench/vco_cin.sp with the new fixture (band 8, operating point and AC) gives:

| run | vtune 0.8 / 1.2 / 1.6 / 2.0 / 2.4 V (fF) | ib ports (V) |
|---|---|---|
| cin-ss-t125, ss 125 C, bases 0.86 vdd, no shunt | 1249 / 982 / 759 / 583 / 519 | 1.909 |
| cin2-tt-t125, tt 125 C, final deck | 1310 / 1063 / 841 / 673 / 580 | 1.916, 1.918 |

## Cost

The prescaler's extraction sets the cost of a run. One 20 ns level run (tt 27 C, band 0, 1.6 V,
bases still at 0.82 vdd, runs t1, sch and nopre under build/x/) took:

| load on the tank | analysis time (s) | frequency (MHz) |
|---|---|---|
| extracted prescaler and cml2cmos | 109.1 | 2128.8 |
| schematic prescaler and cml2cmos | 41.9 | 2129.0 |
| 40 fF a side in place of the prescaler, bias cell and 15 units kept | 7.9 | 2122.0 |

The 15 units and the bias cell cost little, because bench/bank_hold.inc holds the gates static.

The level runs took 4 to 9 s before this change (doc/notes/bench-time-vco-divider.md). Without
the shunt option of the operating-point fix below they took 84 to 172 s, with five other benches sharing the
machine, and with it 48 to 111 s on a less loaded machine (runs q7 to q9). The tt 27 C run of
band 8 at 1.6 V took 99.8 s without the shunt and 48.0 s with it, at the same frequency to
0.02 MHz (runs q2 and q7), so the shunt may speed the transient as well, but the load changed
between the two. At the slower times the whole sweep would take about 31 700 CPU-s at tt (288
runs at about 110 s), 19 400 CPU-s at ss (192 at 101 s) and 26 900 CPU-s at ff (192 at 140 s),
about 78 000 CPU-s for three corners. At the faster times it would take about 41 000 CPU-s. Both
are beyond the 36 000 CPU-s that 75 minutes on 8 cores give the whole CI.

The other decks grow in the same way. A 6 ns piece of bench/vco_isf.sp at its 2.5 ps step took
128 s (ff -40 C, band 15, 0.8 V, run isf-ff), so the full 313 ns kick run would take about
6700 s a corner. bench/vco_noise.sp took 48.7 s at tt (band 8, 1.6 V, run noise-tt), and the bias
cell and the prescaler take no share of the tank noise that the noise bench's 1 % check would stop
on. The staircase decks of the crossings and noise benches (about 260 ns), the logic bench's
tuning runs, the loop fit's level runs and the divide bench's swing runs carry the same prescaler.

## Failures met on the way

- Peak Vce 1.574 V at ff -40 C (band 0, 0.8 V, run ff0) with the real load and the bases at
  0.82 vdd. The bases were raised to 0.86 vdd, which gave 1.433 V at the same band and level
  (run ff0b) and at most 1.435 V over band 0, and then back to 0.85 vdd for the peak Vbc at
  ff 125 C (1.474 V, run q8).
- The bands sat too low. With the bases raised, band 0 at ss 125 C reached 2063.7 MHz at 2.4 V
  (13.7 MHz of margin, run ss0) and band 15 at ff -40 C started at 1913.0 MHz (37.0 MHz, run
  ff15). Cfix went from 40.1 to 39.75 um square, about 42 fF less across the tank, which moved
  the two ends up by 16.4 and 10.6 MHz to margins of 30.1 and 26.4 MHz.
- The operating point failed at ff 125 C (bands 0 and 15, runs q5 and q6) and at ss -40 C
  (band 15, run q6). Gmin stepping, source stepping and the transient start all failed, and every
  node ended in NaN, stopping at the bias cell's bandgap transistor at ff 125 C and at a clock
  transistor of the prescaler's first latch at ss -40 C. The bias cell alone converges at ff
  125 C, so the trouble lies where the cells meet. Nodesets on more of the bias cell's nodes did
  not help. `.option rshunt=1e9` did: the operating point converged in 23 s at ff 125 C and 3 s
  at ss -40 C (runs op6 and op2), and rshunt=1e12 did not within 3 minutes. A 1 G shunt draws
  at most 3.5 nA, well below every bias current in the fixture. With the old nodesets and no
  shunt, bench/vco_cin.sp had not found its operating point at tt 125 C after 7 minutes, and
  with the final deck it did (run cin2-tt-t125).
- The peak Vbc at ff 125 C, above, is held near +0.3 V by the base bias only. The least swing at
  ss -40 C is not fixed.
- The run time grew from 4 to 9 s to 84 to 172 s a level run. This is not fixed. The proposals
  below would bring it back.

## Proposals

- Replace the prescaler in the sweep by an equivalent load, measured on the extracted cell at each
  corner and temperature end (the frequency with the cell against a capacitor and resistor on
  tp and tn), and keep the real cell only in a check of bands 0 and 15 at both ends. A run would
  then take about 8 s, and the sweep about what it took before. The ISF and staircase decks would
  take the same load.
- Drop 0.6 V from the sweep (one run in six). The range, overlap and Kvco figures use only the
  window, and the drift model reaches 0.05 V below 0.8 V, past the comparator's lo threshold
  (0.78 V). This cannot be done in vco.py alone: benches.py takes the curves' levels from
  vco.LEVELS, noise.py's tuning_subset pairs vco.LEVELS with a staircase curve, the loop fit's
  behavioural oscillator would stop at 0.8 V, and the divider's drive takes the least swing over
  every level. In our runs the least swing of band 0 lies at 0.8 V, not 0.6 V (ss 125 C and
  ff -40 C), but band 15 at 0.6 V was not run.
- Every other level and temperature has a consumer. The range and overlap rows need 0.8, 1.6 and
  2.4 V of every band at both temperature ends. The drift model and the Kvco rows need every
  window level at every temperature. The loop's phase margin, the cold start and the word's band
  need every band at the corner's own temperature.

## What was not run

The whole sweep at any corner, the overlap at tt and ff, the tuning runs at the temperature
ends not named above, and the full ISF run. The row vco-load-breakdown stays open until the
sweep runs.

## What went into the product

Two changes came after these runs. The VCO's tail now takes its reference from the bias cell's
flat current (xp16 on vg) instead of the beta multiplier, and the tail's base is filtered
(doc/notes/vco-tune-wander.md). The loaded runs of bench/vco_tune.sp at the bounding bands then
gave, schematic with the extracted prescaler, outside CI:

| corner, temperature | band | peak Vce (V) | peak Vbc (V) | least tank swing (V) | reach |
|---|---|---|---|---|---|
| ff -40 C | 0 | 1.471 | +0.072 | 0.589 | 2273.7 MHz at 2.4 V |
| ff 125 C | 0 | 1.369 | +0.117 | 0.623 | 2271.7 MHz at 2.4 V |
| ss 125 C | 0 | 1.366 | -0.107 | 0.387 | 2081.4 MHz at 2.4 V |
| ss -40 C | 15 | 1.443 | -0.145 | 0.330 | 1756.1 MHz at 0.8 V |
| ff -40 C | 15 | 1.469 | -0.046 | 0.491 | 1923.4 MHz at 0.8 V |

Each level run still took 35 to 57 s of analysis with KLU, so the whole sweep would take about
13,000 CPU-s a corner. The sweep (every band at three temperatures), the input capacitance, the
noise and the ISF decks therefore run with a stand-in of 5 fF a side for the prescaler's input
(vco.standin_deck), and the blocks bench runs the real load at the bounding points: band 0 at
2.4 V and band 15 at 0.8 and 0.6 V, at -40 and 125 C. The range row takes the worse of the
sweep's range and the loaded reach, the pair's stress is the worse of both, and the divider is
driven at the loaded least swing. The stand-in's frequency error at those points is printed as
standin_error_mhz. The 5 fF come from one tt run of band 7 at 1.6 V, where the extracted cell
put the tank 5.8 MHz above 40 fF a side.

The input capacitance deck's operating point did not converge at ss 27 C with the extracted
cell and KLU, which stopped the blocks and loop benches. The input capacitance is a
small-signal figure at the operating point, where the prescaler does not switch, so that deck
takes the stand-in too.
