# Bench time: the VCO sweep and the divider bench

The blocks bench spent about 5900 s of CPU a corner in the last signoff run, and two benches
took most of it: the VCO sweep (48 runs at tt, 4505 s of analysis time) and the divider bench
(nine runs, 1946 s at tt). Both now run only as long as their figures need.

## VCO sweep

The staircase deck started the oscillator, held 0.6 V for 50 ns and then each of the other five
levels for 42 ns, and counted the last 24 ns of every level. From the signoff run's own
waveforms (all 112 runs) and six longer runs on this machine, we found:

- After the kick the 4 ns counts stay within their own scatter (about 0.5 MHz) from 6 ns on,
  and the tank swing is within 1 % of its final value at 8 ns.
- After each 0.4 V step the frequency creeps up for much longer. Over the 42 ns segments of the
  signoff run, the mean of 4 ns counts rose by 0.5 to 1.6 MHz between 10 and 20 ns after the
  step. A staircase held 150 ns a level (tt, -40 C, band 0) still rose 0.3 to 0.6 MHz past
  42 ns at four of its five stepped levels. Taking the filter's 5 k down to 1 k did not shorten
  the tail, so it lies inside the core. We have not traced it further; the varactor slices
  take their bias through a 60 k ladder, which would be slow enough.
- The slow corner behaves the same way. At ss, -40 C, band 15 the counts were settled 6 ns
  after the kick, and 2 ns after the step to 2.0 V they stood 1.8 MHz short, 0.2 MHz at 16 ns.
- At 2.4 V the frequency jumped up by about 2 MHz, with the tank swing about 1 % lower after
  the jump, 24 to 56 ns into the level in three runs (tt, 27 C, band 8: two staircases and one
  run held at 2.4 V from its operating point).

So the sweep now runs each level on its own from the operating point: 8 ns for the start and a
12 ns count (at least 20 cycles), 20 ns a level and 120 ns a band against 260 ns. The
measurement writes one deck a level from bench/vco_tune.sp (model/convclock/measure/vco.py,
level_deck), holding vtune at the level and taking every figure of the deck over the count.
Currents and swings come from the 2.4 V run, and the pair's peaks are the highest of the six.
The staircase deck and its timing are unchanged for the loop, noise and crossings benches.

The full sweeps on this machine, with at most one other bench running, took 1713 s of analysis
time at tt (sweep_tt, 288 runs, two at a time), 1260 s at ss (sweep_ss, 192 runs, one at a
time) and 1005 s at ff (sweep_ff, 192 runs, two at a time): 4.0 to 9.2 s a run and 31 to 39 s a
band. A staircase run took about 63 s a band on the same machine (55 s for a 226 ns staircase,
tt, 27 C, band 8), and 68 to 124 s in the signoff run with the machine fully loaded.

The level runs do not reproduce the staircase to 0.2 MHz, and no shorter timing can, because
the staircase's own counts wander by about 1 MHz at a fixed vtune. At 0.6 V, where neither deck
steps, the level runs and the signoff run's staircase differ by -1.2 to +0.9 MHz at tt (mean
+0.06 MHz over 48 bands), by -1.6 to +0.7 MHz at ss and by -0.5 to +0.7 MHz at ff. Within the
signoff run's staircase runs (112 runs, three corners), a count over 8 to 20 ns differs from
the deck's own count over 26 to 50 ns by up to 1.6 MHz. At the stepped levels the level runs
lie 0.4 to 1.1 MHz higher on average at every corner (-2.0 to +2.5 MHz), which is mostly the
tail that the staircase leaves. The 150 ns staircase still ended 0.1 to 0.9 MHz below the level
runs of its band. The figures move as follows (schematic for the bench rows, model on the new
curves with everything else from the corner's fitted.json of the signoff run). Each pair of
columns gives the signoff run's staircase and the level runs (sweep_tt, sweep_ss, sweep_ff) at
one corner.

| figure | tt, staircase | tt, levels | ss, staircase | ss, levels | ff, staircase | ff, levels |
|---|---|---|---|---|---|---|
| range margin, both temperature ends (MHz) | 111.0 | 111.8 | 22.9 | 23.3 | 35.9 | 35.6 |
| band overlap (steps) | 0.932 | 0.920 | 0.789 | 0.841 | 1.118 | 1.115 |
| Kvco of single window steps (MHz/V) | 13.4 to 35.6 | 14.1 to 36.2 | 15.7 to 34.1 | 15.9 to 34.0 | 18.0 to 42.2 | 18.8 to 39.1 |
| pair's peak Vce (V) | 1.583 | 1.581 | 1.580 | 1.579 | 1.593 | 1.593 |
| pair's peak Vbc (V) | 0.005 | 0.010 | 0.009 | 0.012 | -0.001 | 0.005 |
| core and buffer current (mA) | 3.88, 3.87 | 3.91, 3.88 | 3.92, 3.91 | 3.94, 3.91 | 3.87, 3.84 | 3.88, 3.85 |
| phase margin, worst band and step (deg, model) | 57.3 | 56.7 | 56.1 | 55.1 | 58.3 | 57.8 |
| loop bandwidth, word 20.0 (MHz, model) | 1.36 | 1.44 | 1.35 | 1.32 | 1.30 | 1.25 |
| Kvco at the window centre of the word's band (MHz/V) | 27.5 | 28.9 | 27.0 | 26.4 | 26.4 | 25.6 |
| cold start to lock detect, worst word (us, model) | 9.82 | 9.82 | 11.54 | 11.56 | 9.86 | 9.97 |

The drift phase error and the one-sided margin did not move at any corner. The bandwidth
follows the centre Kvco of one band, so a 0.5 MHz wander at 1.2 or 2.0 V moves it by about 2 %.
Eight single bands checked against the staircase (tt at -40 and 125 C, bands 0, 8 and 15, and
ss at -40 C, bands 0 and 15) gave the same picture: -0.1 to +0.2 MHz apart at 0.6 V but for two
bands at 125 C (+0.9 and -0.5 MHz), and -0.2 to +1.4 MHz at the stepped levels.

## Divider bench

The bench ran once a modulus, each run with a 2 ns supply ramp, a start-up period, two spare
periods and four counted ones, 575 ns of transient in all for N = 16 to 24. In every run of the
signoff run every period after the first counted right, and the delay was steady to 10 ps from
the second edge on.

bench/divider.sp now takes its modulus bits from a generated moduli.spice, and one run steps
through N = 16 to 24, two periods each, 175 ns at 2.3 GHz. A change is written through the
shifters' 1 k in the middle of the period before the one it sets (the register loads at each
div edge), and the analysis fails if a change lands less than 0.1 ns after the start or 0.3 ns
before the end of that period. The run length is counted in input cycles: the start period (N +
4 cycles), two periods a modulus, half a period and four cycles more.

| figure (schematic) | tt, nine runs | tt, stepped | ss, nine runs | ss, stepped | ff, nine runs | ff, stepped |
|---|---|---|---|---|---|---|
| counts exact, N = 16 to 24 | 1 | 1 | 1 | 1 | 1 | 1 |
| delay, mean over moduli (ps) | 996.6 | 999.0 | 1245.3 | 1244.7 | 884.4 | 886.2 |
| current, largest (mA) | 4.03 | 4.03 | 4.03 | 4.04 | 4.07 | 4.07 |
| analysis time (s) | 1946 | 441 | 2126 | 475 | 2505 | 707 |

The nine runs are the signoff run's, with the machine fully loaded; the stepped runs ran on
this machine next to at most one other bench (the ff run next to the ss sweep). On the same
footing the old deck took 207.5 s at N = 20 against 216.4 s in the signoff run, so the nine
runs come to about 1870 s at tt. In the stepped runs every change landed at least 3.1 ns from
either end of its period, and the last counted edge came 6.5 ns before the stop. The loop
bench's single run (N = 20 at 2.0 GHz, tt) gave 995.8 ps in 120 s, and the write-window check
(div_pchange.sp, tt) still counted 16, 23, 24, 17, 17 with its static run on the new deck.
