# Fractional spurs in the model

The bleed holds the loop at a static lag of about 1.6 ns, so the up pulse carries the whole
modulator swing and the down switch never does. Mismatch then only shifts the lock point, and
what is left to fold the modulator's shaped noise into spurs is the bend of the pump's own
charge against up width. The blocks bench measures that bend (pump.charge_curve in
fitted.json, from bench/pump_charge.sp), and `convclock.spur.figures(fitted)` runs it through
the loop at each word of a sweep. The figures are model figures on schematic block data.

## How the model runs

Each word runs in the rectangular-pulse step of the loop model (`convclock.loop.simulate`)
with the modulator's own sequence from `convclock.mash`. All words run side by side, each
with the Kvco of the band the search picks for it. Two things differ from the loop model:

- The rectangle carries the measured up current over the lag. At the divider edge we add the
  difference between the measured charge at that up width and the rectangle, bleed left out.
  The curve is placed so that its zero falls at the loop's static lag Ibleed T / Icp_up.
  When the divider leads, the measured down current carries the extra width, and that is
  where the measured mismatch enters.
- The VCO phase is sampled at each reference edge, where only the bleed flows. Sampling at
  the divider edge instead would read the ripple at a point that moves with the lag.

After 4000 cycles of warm-up we take 65536 cycles of phase, remove a straight line and apply
a Blackman-Harris window. The spectrum is scaled so that a line's nine bins sum to its
sideband against the carrier, (A/2)^2 for a phase line of amplitude A.

The sweep holds 28 words: 20 + d, 20 - d, 19.5 + d and 20.5 - d with d = 2^-p for p = 5 to
11, which puts the first spur of the near-integer words from 3.1 MHz down to 49 kHz. A word
is read at the first eight multiples of its fraction folded into 0 to 50 MHz (at least
20 kHz), so the half-integer words are read at 2d and at 50 MHz - d as well. The floor at
each offset is the median of the bins an octave either side (64 bins at most) over ln 2,
times nine. A reading 10 dB or more above its floor counts as a line.

`frac_spur_dbc` is the worst reading of the sweep with its word and offset.
`frac_spur_lines` counts the readings that stand out as lines. When it is zero, the worst
reading is the floor at that offset, and it bounds any line hidden there.

## Results

All from the ci-last fitted.json files (schematic benches of that CI run), model, 65536
cycles.

| figure | tt | ss | ff |
|---|---|---|---|
| frac_spur_dbc | -69.7 | -72.1 | -67.9 |
| word | 20.001953 | 20.496094 | 20.001953 |
| offset (kHz) | 781.6 | 2343.2 | 781.6 |
| readings standing out as lines | 0 | 0 | 0 |
| least lag over the sweep (ps) | 572 | 579 | 564 |
| CPU time (s) | 41 | 36 | 42 |

No reading stands out of the floor at any corner at this length, so the figure is a floor
and it drops with the run length instead of settling. At tt it reads -65.8, -69.7 and
-74.1 dBc at 32768, 65536 and 131072 cycles, with no line at any of them. At ss and ff,
32768 cycles give -67.6 and -64.7 dBc. The floor bounds every line under it, and every
figure lies at least 22 dB under the specification's -45 dBc. The long runs below resolve
the lines themselves.

## Long runs

To find the lines under that floor we ran three near-integer words (20.001953125,
19.998046875 and 20.00390625) for 524288 cycles at each corner and read the first offset of
each at every doubling of the record. These runs took 208 to 261 s of CPU for the three words,
too long for the blocks bench.

| corner | word | offset (kHz) | 32768 | 65536 | 131072 | 262144 | 524288 | floor at 524288 |
|---|---|---|---|---|---|---|---|---|
| tt | 20.001953 | 195.4 | -75.3 | -73.1 | -77.0 | -80.4 | -87.3 | -87.0 |
| tt | 19.998047 | 195.2 | -73.4 | -74.1 | -76.3 | -81.7 | -87.0 | -86.0 |
| tt | 20.003906 | 390.7 | -73.2 | -76.0 | -76.6 | -83.7 | -83.9 | -85.5 |
| ss | 20.001953 | 195.4 | -78.9 | -77.4 | -76.8 | -79.1 | -80.1 | -94.0 |
| ss | 19.998047 | 195.2 | -76.1 | -79.1 | -76.1 | -77.8 | -78.5 | -92.8 |
| ss | 20.003906 | 390.7 | -75.7 | -79.7 | -77.7 | -80.0 | -79.5 | -92.4 |
| ff | 20.001953 | 195.4 | -72.3 | -70.3 | -74.3 | -77.1 | -83.6 | -84.2 |
| ff | 19.998047 | 195.2 | -71.0 | -71.3 | -74.1 | -79.5 | -86.3 | -83.4 |
| ff | 20.003906 | 390.7 | -70.3 | -72.6 | -74.6 | -81.0 | -82.9 | -82.7 |

At ss these are lines. They hold at -78 to -80 dBc, within 1 dB from 262144 to 524288
cycles, while the floor falls 3 dB a doubling. At tt and ff the readings follow the floor
down, so any line there lies under about -84 dBc. The worst fractional spur we found is
therefore about -78 dBc at ss, 33 dB under the specification's limit.

## One-sided margin

The least lag over the sweep (572, 579 and 564 ps at tt, ss and ff) is about 100 ps less than
`one_sided_margin_ps` (669, 676 and 661 ps from 1500 cycles a word), but it stays positive
everywhere. At ff the shortest up pulse is then about 1.48 ns, below the 1.63 ns where the
charge leaves its upper line by 10 ps. The model carries that bend through the curve, and no
line comes of it.

## Checks

The tests in tests/test_spur.py hold these:

| case | result |
|---|---|
| linear pump, modulator sequence | lags equal those of `convclock.loop.simulate` within 1e-18 s |
| linear pump, fixed modulus | every reading below -200 dBc |
| sine of 1.5 ps on the reference at the word's offset | read at 20 log10(pi f_vco \|G\| tau) within 1 dB |
| no bleed, 5 % mismatch, example loop | a line at the offset, above -50 dBc, that matched currents or the bleed remove |

The same two-sided pump on the tt loop gives a line of -46 to -48 dBc at 390.7 kHz (word
20.00390625) at 32768, 65536 and 131072 cycles while the floor around it falls from -70 to
-75 dBc, which is what a line does.
