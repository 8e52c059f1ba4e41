# VCO and loop filter: plan for the second cut

The first cut's filter was sized for 0.3 pF of VCO input, but vtune sees 0.52 to 1.38 pF, so
the R4C4 pole sits near 7 MHz rather than 22 MHz. Together with single window steps of Kvco
from 13 to 42 MHz/V, the worst phase margin is about 47° at every corner (design review, case
F2). We redo the filter's last two sections around the measured Cvco, keep R1 and the pump as
they are, and flatten the varactor's gain over the window and over temperature. The bank
becomes 15 equal thermometer units with a slow linear gate drive (cases S1 and S3), the pair's
base bias moves up to keep Vce below breakdown (F10), and the benches load the tank with the
prescaler cell and wire capacitance (F6, F7).

No cell has been changed yet. Every loop figure below comes from the model (convclock.loop)
on assumed or previously measured values. The bench figures come from schematic runs of the
first-cut cells, named where they are used.

## Loop filter

The topology stays: the pump node carries C2 and R1 in series with C1, R3 leads to C3, and R4
leads to vtune, where C4 sits beside the VCO's input. R1 is unchanged, so Icp·R1 (4.04 to
4.10 V measured) and the pump's matched resistor stay as they are. The C2 pole moves down and
the two RC sections move out, and C4's drawn part grows from 0.2 to 0.52 pF, so the VCO's
share of C4 moves the last pole by a factor of 2.1 rather than 3.4.

| element | first cut | second cut | kit device (sizes at 1.5 fF/µm², trimmed against an .ac of the cell) |
|---|---|---|---|
| R1 | 7.94 kΩ | 7.94 kΩ | rppd w=2u l=61.16u, unchanged |
| C1 | 141.5 pF | 174.2 pF | cap_cmim 30 × 30 µm, m=129 |
| C2 | 3.45 pF | 4.15 pF | cap_cmim 19.9 × 19.9 µm, m=7 |
| R3 | 10 kΩ | 7.0 kΩ | rppd w=1u, about 27 µm |
| C3 | 1.44 pF | 0.52 pF | cap_cmim 18.6 × 18.6 µm |
| R4 | 14.4 kΩ | 6.3 kΩ | rppd w=1u, about 24 µm |
| C4 drawn | 0.20 pF | 0.52 pF | cap_cmim 18.6 × 18.6 µm, beside the VCO |
| Cvco | 0.30 pF assumed | 0.4 to 1.4 pF | measured at vtune, not drawn |
| cap_cmim area | 0.098 mm² | 0.120 mm² | |

With Cvco at 0.8 pF the zero sits at 115 kHz, the C2 pole at 4.95 MHz, the R3C3 pole at
43.7 MHz and the R4C4 pole at 19.1 MHz. At tt with Kvco 29 MHz/V the crossover is 0.875 MHz
and the margin 61.9°.

We chose the values with a Nelder-Mead search on the model. It held the worst margin at or
above 53.5° over every corner's Kvco range and Cvco from 0.4 to 1.4 pF, kept the bandwidth
near 1.48 MHz at Kvco 29 MHz/V and the cap_cmim within 0.12 mm², kept C3 and C4's drawn part
at 0.5 pF or more and both RC poles below 45 MHz, and took the least MASH jitter at tt. With
R1 free the search gains less than 0.2°, and without the floor on C3 it drifts to a third-
order network, which the specification does not allow.

## Phase margin at the corners

The model builds each corner's filter with LoopFilter.spread (rppd ×1.10 and cap_cmim ×1.10
at ss, ×0.90 and ×0.90 at ff), adds Cvco unscaled, sets Icp from Icp·R1 over the corner's
R1, and takes the sampled margin from convclock.loop.margins. Icp·R1 runs over 4.04 and
4.10 V, Kvco over the range in each column and Cvco over 0.4, 0.7, 1.0 and 1.4 pF. The
worst case is always the top of the Kvco range with Cvco at 1.4 pF.

| Kvco ranges (MHz/V, single window steps) | tt | ss 125 °C, wcs | ff -40 °C, bcs |
|---|---|---|---|
| first cut, measured: tt 13.4 to 35.6, ss 15.7 to 34.1, ff 18.0 to 42.2 | 55.4° | 53.5° | 55.2° |
| second-cut target: tt 19.5 to 39, ss 17 to 34, ff 22.6 to 45 | 53.7° | 53.5° | 54.1° |
| narrower, band spread removed as well: tt 22 to 36, ss 20 to 33, ff 24 to 41 | 55.2° | 54.1° | 55.6° |
| second-cut target, Cvco 0.3 or 1.8 pF | 51.4° | 51.3° | 51.6° |
| first-cut filter, first-cut ranges | 47.3° | 45.3° | 46.8° |

The last row reproduces the design review's 47.9°, 46.5° and 46.9° to within 1.2°. The
difference comes from taking the worse Icp·R1 at each corner. The new filter meets 53° with
today's VCO gain as well, so the VCO work below is aimed at the bandwidth, the MASH's share
and the band overlap as much as at the margin. A Cvco outside 0.4 to 1.4 pF costs up to 2.3°
and takes the margin below 53°, which is why the varactor must not grow.

## Bandwidth and the MASH's share

The bandwidth row is judged at tt at the window-centre Kvco of the band that word 20.0 picks.
The MASH's share is the shaped quantization noise of Perrott, Trott and Sodini ("A Modeling
Approach for Sigma-Delta Fractional-N Frequency Synthesizers Allowing Straightforward Noise
Analysis", Section VI-D, equation 18), T·(2π)²/12·(2 sin πfT)⁴·|G(f)|², integrated over 10 kHz to 50 MHz both
sides and divided by 2π·f_vco. We checked that formula against the bit-exact modulator
(convclock.mash.run at word 19.6123, 262144 cycles, Welch spectrum of the accumulated
modulus through the same G): 0.733 ps against 0.734 ps.

| Kvco at tt (MHz/V) | bandwidth, Cvco 0.8 pF (MHz) | MASH share, Cvco 0.6 / 0.8 / 1.3 pF (ps) |
|---|---|---|
| 26.0 | 1.281 | 0.71 / 0.65 / 0.54 |
| 27.5 | 1.363 | 0.75 / 0.69 / 0.58 |
| 29.0 | 1.445 | 0.79 / 0.73 / 0.61 |
| 32.0 | 1.607 | 0.88 / 0.81 / 0.68 |
| 34.0 | 1.713 | 0.94 / 0.86 / 0.72 |

The bandwidth row (1.275 to 1.725 MHz) therefore holds for a centre Kvco from 26.0 to
34.2 MHz/V at tt. The MASH stays at or below 0.9 ps while the Kvco at the lock point stays
below 33 MHz/V (0.907 ps at 33 MHz/V and Cvco 0.6 pF). Today's band nearest 2.0 GHz at tt
has 27.5 MHz/V at 1.6 V (run tune2-tt), which gives 1.36 MHz. We aim the new varactor at
28.5 MHz/V there, which gives 1.42 MHz and 0.72 ps. The first-cut filter gave 0.55 ps at
29 MHz/V, so the margin is paid for with about 0.18 ps of MASH jitter.

After the search's nearest-of-two choice, vtune locks between about 1.2 and 2.0 V, on the
middle two window steps. For words 19.5 to 20.5 at tt those steps must stay below 33 MHz/V.
With 28.5 MHz/V at 2.0 GHz and the f³ rise to 2.05 GHz (7.7 %), that leaves them 7 % above
their band's mean.

## Reference spur

A model estimate takes the first harmonic of the 1.6 ns up pulse (2·Icp/π·sin(0.16π)) through
|Z(100 MHz)| as narrowband FM. Because C3 is smaller and R4 lower, the filter passes more of
the reference. At each corner's top Kvco and Cvco 0.4 pF the spur rises from -72 to -61 dBc
at tt, from -77 to -66 dBc at ss and from -66 to -56 dBc at ff. That leaves 16 dB to the
specification's -40 dBc. The pump bench with VCO gain stays the judge of the row.

## Varactor and the gain spread

Kvco has three parts: the window shape of each band, the f³ rise across the bands, and the
corner and temperature shifts. We keep the varactor's total capacitance as it is, so Cvco stays
within 0.4 to 1.4 pF, and work on the first and the third.

- The NMOS slice gates get their taps from a flat reference with a diode-connected
  sg13_hv_nmos in the ladder, instead of 0.894·vdd over rppd. The taps then follow Vth, and
  the knees stay near 0.9, 1.25, 1.6 and 1.95 V over corners and temperature. This adds a
  fourth NMOS slice, and the slice widths are graded so that each step holds within ±12 % of
  the band's mean slope.
- The PMOS top slice gets its channel side from a tap that follows |Vtp| rather than from vdd.
  Today its knee climbs out of the window when hot, so the step from 2.0 to 2.4 V falls to
  13 to 21 MHz/V at 125 °C. The knee should sit near 2.25 V at both temperature ends.

We keep the f³ spread across the bands. A varactor group switched in with the upper
thermometer units would cancel it, but the group's capacitance would jump when its tuning
terminal moves from a parked voltage to vtune, and at a tracker step vtune sits at a window
edge, 0.8 V from the centre. That jump would be an unslewed step of about 8 MHz. The target
ranges in the margin table come from today's band-centre gains at 1.6 V (tt 22.3 to 34.4, ss
18.3 to 29.6 and ff 24.1 to 40.0 MHz/V, runs tune2-*) with every single step held within
±12 % of its band's mean. The narrower row shows what removing the band spread would add,
which is about 1.5°.

The band overlap sets a floor on the gain. With a window of 1.6 V the overlap in steps is
1.6·Kavg/step − 1, and the worst pair is at band 0, whose step is largest (24.0 MHz at ss,
24.6 MHz at ff). Kavg, the mean gain over the window, must stay at or above 23 MHz/V there for
0.5 steps, and we aim at 25 MHz/V for 0.63.

## Thermometer bank

The binary bank (LSB 0.137 pF a side, 0.137 : 0.273 : 0.547 : 1.085 pF) becomes 15 equal units
of 0.137 pF a side (cap_cmim 9.55 × 9.55 µm), each with the LSB's switch (sg13_hv_nmos
w=22.4u l=0.45u ng=4) and its two 38.9 µm rppd bleeds. The total switch width is 336 µm
against 337 µm today, so the tank and the band figures start where they are. Band b turns on
units 1 to b, so band 0 is still the fastest.

| band[3:0] | units on | change from the band below |
|---|---|---|
| 0000 | none | |
| 0111 | 1 to 7 | unit 7 |
| 1000 | 1 to 8 | unit 8 |
| 1111 | 1 to 15 | unit 15 |

The decoder (unit k on when band ≥ k) sits inside vco_core in static sg13_hv gates, so
the cell keeps its ports b0 to b3 and slow. A tracker step of one code then changes exactly
one unit. While the bits settle, the decoder can pass through other codes for well under a
nanosecond, but the slow gate drive moves by microvolts in that time.

Each unit's gate is driven by a current-starved sg13_hv inverter into its gate capacitor, so
the gate ramps linearly rather than as an RC. The current comes from the bias cell's flat
current. With slow low (during the search) the starving devices are bypassed and a unit
switches in about 100 ns.

The frequency moves only while the gate crosses the switch's turn-on region. The run behind
case S3 (slew-tt, step 0111 to 1000, schematic) went from 10 to 90 % in 0.16 µs while the RC
gate rose at about 1 V/µs, so that region is roughly 0.2 V wide. For an 8 µs frequency ramp
the slope must be about 0.025 V/µs, which is 0.1 µA into 4 pF. The full swing then takes about
130 µs, and a falling gate spends most of that before its frequency starts to move. The
tracker waits out the full swing, which at 5 °C/ms is under 1 °C and moves vtune by a few
millivolts. The slew bench's measured time sets the wait.

That single tt figure does not hold over corners. The current goes as 1/R of rppd and the
gate capacitor follows cap_cmim, so the slope is 1.25 times the tt value at ff -40 °C and
0.81 times at ss 125 °C. Small-signal runs put the unit's 10 to 90 % capacitance change over
0.309 V at tt, 0.225 V at ff -40 °C and 0.445 V at ss 125 °C. The slope current is therefore
sized at ff -40 °C, where the step is fastest, with the slew limit of each corner taken from
the drift model on that corner's measured frequency against time. The full gate swing is
longest at ss 125 °C (about 154 µs at 0.1 µA into 4 pF), so the tracker waits at least 15500
reference cycles, and we use 16384.

A unit at the middle of its turn-on region adds loss. Its two 0.137 pF halves in series with
the switch at 1/ωC look like about 2.3 kΩ across the tank, against the coil's 276 Ω, so the
swing can dip by about a tenth during a step. The slew bench prints the least swing.

## Drift case: one unit step

The model (convclock.loop.simulate with the modulator's sequence at word 19.525 and the new
filter) applies a 25 MHz unit step, the largest at any corner, as a linear frequency ramp, at
the lowest Kvco of each corner's target range and Cvco 0.8 pF. The figure is the largest
divider phase deviation from its locked mean, the worse of the two directions, with the
modulator's own swing of about ±0.95 ns included. No ramp slipped a cycle.

| ramp | tt, 19.5 MHz/V | ss, 17 MHz/V | ff, 22.6 MHz/V |
|---|---|---|---|
| unslewed | 3.51 ns | 3.85 ns | 3.14 ns |
| 2 µs | 2.51 ns | 2.97 ns | 2.09 ns |
| 4 µs | 2.01 ns | 2.40 ns | 1.70 ns |
| 6 µs | 1.68 ns | 1.93 ns | 1.46 ns |
| 8 µs | 1.50 ns | 1.72 ns | 1.33 ns |

The drift row allows 2.5 ns, so we set the requirement at a linear frequency ramp of at least
8 µs (10 to 90 % in at least 6.4 µs) at every corner and temperature end, in both directions,
which keeps the deviation at or below 1.72 ns. The drift model takes the measured frequency
against time from the slew bench at the corner.

## Pair breakdown

The cross-coupled pair's bases sit at 0.82·vdd, so the drop from vdd to the bases grows with
the supply, and Vbe grows cold. Two runs of bench/vco_tune.sp on the first-cut cells (band 0,
the largest swing, schematic) give the baseline.

| run | corner, temperature | peak Vce | peak Vbc | tank swing, one side, peak to peak | analysis time |
|---|---|---|---|---|---|
| vce-ff-t-40-b0 | ff, -40 °C | 1.593 V | -0.003 V | 0.66 V | 179 s |
| vce-ss-t125-b0 | ss, 125 °C | 1.527 V | -0.084 V | 0.60 V | 154 s |

The same runs give band 0's tuning steps as 36.8, 37.9, 42.2 and 29.1 MHz/V at ff -40 °C and
32.2, 31.6, 27.5 and 21.4 MHz/V at ss 125 °C, and the band's range as 2204.8 to 2265.2 MHz
and 2023.3 to 2072.9 MHz. These agree with runs tune2-ff and tune2-ss, whose ff range tops
out at the same 42.2 MHz/V step and whose ss range ends at 2073 MHz.

Raising the bases lowers the peak Vce and raises the peak Vbc by about the same amount. We set
the bases at a fixed 0.47 V below vdd, from the flat current in an rppd, instead of 0.18·vdd.
That lifts them by 0.15 V at ff (3.465 V) and by 0.09 V at ss (3.135 V), which should give a
peak Vce near 1.44 V at ff -40 °C and 1.43 V at ss 125 °C, with the peak Vbc at +0.15 V cold
and near 0 V hot. The targets are a peak Vce of at most 1.45 V and a peak Vbc of at most
+0.2 V at every corner and both temperature ends.

## Range and overlap

The first-cut tank gives range margins of 111, 22.9 and 35.9 MHz and overlaps of 0.93, 0.79
and 1.12 steps at tt, ss and ff (runs tune2-tt, tune2-ss and tune2-ff, schematic, least of
-40 and 125 °C). The thermometer bank keeps the tank, but the benches and the cell add
capacitance: the prescaler's input followers instead of 40 fF, estimated wires of 10 to 20 fF
between the tank and each block and 3 to 5 fF on each net inside the cell, and the longer bank
wiring. We expected 60 to 100 fF a side more, but band 0 with the binary bank moved down by only
26 to 31 fF a side once the loads were in, on a trial copy of the cell run on the bounding
bands only. A capacitor between tp and tn counts twice on each side, so the fixed capacitor
was cut by the measured load and 37 fF more, taken as half of that between the nodes
(40.1 µm to 39.82 µm square, 33.6 fF). The ss top and the ff bottom then keep 30.0 and
29.2 MHz. The overlap targets are
at least 0.6 steps at every corner and temperature end.

## Benches

| bench | change | figures |
|---|---|---|
| bench/vco_tune.sp | prescaler cell on the tank, bias currents from the bias cell, wire capacitors | tuning curve, peak Vce and Vbc (already printed, and collected over the sweep as vce_peak_max_v and vbc_peak_max_v), swings, currents |
| bench/vco_cin.sp | the same loads | Cvco at 0.8 to 2.4 V, each corner and temperature end |
| bench/vco_slew.sp | one-unit steps 7 to 8 and 8 to 7, both temperature ends | frequency against time, 10 to 90 % time, least swing |
| bench/vco_unit.sp (new) | one unit's gate as a staircase, frequency per level | width of the turn-on region, which sets the slew current |

## What the circuit work changes

cells/lf.spice takes the values above, and the model's filter is taken from it at each corner.
cells/vco_core.spice gets the thermometer bank with its decoder and slew drivers, the varactor
bias, the base bias and the estimated wire capacitors. The VCO benches and
model/convclock/measure/vco.py gain the loads and figures in the table above, with tests.
The tracker's wait after a step must cover the measured full gate swing at ss 125 °C, at
least 15500 reference cycles on this estimate.

## Where this stands

The filter is in cells/lf.spice and the model reads it at every corner. The VCO's loads, base
bias and recentred cut were run on a trial copy of the cell at the bands and temperatures that
bound the rows (ss top 30.0 MHz of margin, ff bottom 29.2 MHz, overlap 0.84 steps or more on
bands 0/1 and 7/8 at ss 125 °C, peak Vce 1.441 V at ff -40 °C). They are not in
cells/vco_core.spice yet. The prescaler on the tank makes each tuning run 1.7 to 2.8 times
longer, and the whole sweep has not been run with it. The thermometer bank is not built.
