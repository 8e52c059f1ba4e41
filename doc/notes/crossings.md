# Corner crossings

The signoff corners pair slow devices with the hot end and the low supply, fast devices with
the cold end and the high supply, and let the resistors, capacitors and bipolars follow the MOS
devices. A part can also sit where those pairings cross, so every block's shortest bench is run
once at four crossings before the corners count as closed. These runs stay outside CI.

| crossing | MOS and diodes | npn13G2 | rppd and cap_cmim | temperature | vdd | vdd_lv |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | -40 °C | 3.135 V | 1.14 V |
| ff_hot_low | ff | bcs | bcs | 125 °C | 3.135 V | 1.14 V |
| ss_bcs | ss | wcs | bcs | 125 °C | 3.135 V | 1.14 V |
| ff_wcs | ff | bcs | wcs | -40 °C | 3.465 V | 1.26 V |

Each crossing is a corner of the limits file with some of its keys changed, so ss_cold is the
ss corner at -40 °C. In the last two crossings the passives are swapped and the bipolars stay
with the transistors. `make crossings` (model/convclock/crossings.py) writes the header with
the kit's corner sections, `.temp` and both supplies in the same form as the benches use for a
corner, and runs the decks with the same measurement code. Each block gets a row for each
crossing in build/crossings/CROSSING/BLOCK/row.json. `--block` and `--crossing` select rows,
and `--table` prints the recorded rows without running anything. The command exits non-zero
when a row fails or was not run.

## Benches and criteria

Each block is held to the criterion that its bench or the plan applies at the corners.

| block | bench | criterion |
|---|---|---|
| bias | bench/bias.sp | every output carries current, settled within 2 µs of en (the bias share of the cold start) |
| pfd | bench/pfd.sp | deck and waveform widths agree within 2 ps, reset at least twice the shifters' worst delay |
| lvshift | bench/lvshift.sp | a 0.3 ns input pulse comes out at least 0.3 ns wide |
| lvshift_down | bench/pfd.sp, the div path | both edges within 200 ps, the aim of its design note |
| cp | bench/pump.sp with bias and both shifters | currents positive at 1.6 V, bleed offset one-sided over the modulator's divider phase swing, Icp·R1 within 8 % of 4.06 V (tt, last signoff run) |
| lf | bench/lf_elements.sp and bench/lf_ac.sp | element model within 0.5 % of the cell's .ac, R1·C1 within 0.8 to 1.23 of its tt value |
| vco_core, coil, cml_buf | bench/vco_tune.sp, band 0 and band 15 | band 0 above 2050 MHz at 2.4 V, band 15 below 1950 MHz at 0.8 V |
| VCO input | bench/vco_cin.sp, band 8 | the operating point is found (feeds the loop row) |
| loop (model) | crossing's filter, pump currents, input capacitance and the window steps of bands 0 and 15 | phase margin at least 50° at word 20.0 |
| prescaler, cml2cmos, cmos_div23, divsync | bench/divider.sp at 2.3 GHz at the crossing's least loaded tank swing, N = 16 to 24, one period each | every period counts its modulus |
| wincmp | bench/wincmp.sp | outputs right at every level, hysteresis on both thresholds |
| searchcnt | bench/searchcnt.sp | reads 01, 00 and 10 |
| lockwin | bench/lockwin.sp | low edge below -0.4 ns, high edge above 3.6 ns |

The divider runs every modulus the loop uses, so the prescaler divides by 4, 5, 6 and 7. With
N = 16 + 8 p3 + 4 p2 + 2 p1 + p0, N = 18, 19, 22 and 23 set p1 and make it divide by 6 and 7,
where op is low for only two input cycles of each period, the shortest pulse cml2cmos has to
follow (doc/notes/cml2cmos-speed.md). N = 20 and 24 set p2 and p3, whose register bits cell 4
reads last after the retiming edge. The drive is the least swing of the loaded tuning runs
(bench/vco_tune.sp with the extracted prescaler and cml2cmos) at the crossing's own
temperature, for band 0 at 2.4 V and band 15 at 0.6, 0.8 and 2.4 V, as the divide bench
takes it (doc/notes/divide-bench-drive-grid.md).
Band 0 at its top and band 15 at its bottom bound the tuning range, and together they hold
the steepest and the flattest window steps.

## Results

Schematic, from `make crossings` with two ngspice processes at once (29 minutes of wall time,
3480 s of CPU). The VCO runs use cells/vco_core.spice as it stands on main, which is being
rebuilt. A VCO band took 59 to 71 s, the divider 158 to 200 s, the pump 192 to 244 s, the
detector and the lock window 137 to 155 s, and every other bench under 25 s. An earlier pass
of the same code gave the same table.

The divider rows come from a later run with every modulus from 16 to 24. They are on the
extracted prescaler and the schematics of the other cells, driven through 138 ohm at the
crossing's least loaded swing, with the bias cell and the wire loads. `python -m
convclock.crossings --block divider --crossing ss_cold --crossing ff_hot_low --crossing ff_wcs
--jobs 3` on cells/cml2cmos.spice as it stands (the cell of 97baba1, after a faster one was
taken back, doc/notes/cml2cmos-speed.md) gave the three rows, with three other runs on the
machine. The ss_bcs row comes from `--block divider --jobs 3` over all four crossings with a
trial cml2cmos, and does not reach the divider there. Since the mode-control loop through
cell 3 was shortened (wider mi inverters in the redrawn prescaler, mo one stage after cell 3's
slave, doc/notes/divider-mode-control.md) the same command gave the three rows below again,
with the same drives, delays within 2 ps of the figures in the table and currents within
0.03 mA (build/crossings_fix, with five other runs on the machine).

| block | crossing | key figures | result |
|---|---|---|---|
| bias | ss_cold | ib_cp 46.3 µA, ib_vco 76 µA, settles 0.34 µs | pass |
| bias | ff_hot_low | ib_cp 54.4 µA, ib_vco 159 µA, settles 0.57 µs (the first run stopped, see below) | pass |
| bias | ss_bcs | ib_cp 55.7 µA, ib_vco 170 µA, settles 0.57 µs | pass |
| bias | ff_wcs | ib_cp 45.8 µA, ib_vco 73 µA, settles 0.25 µs | pass |
| pfd | ss_cold | reset 1393 ps, shifter 415 ps, ratio 3.36 | pass |
| pfd | ff_hot_low | reset 1249 ps, shifter 359 ps, ratio 3.48 | pass |
| pfd | ss_bcs | reset 1766 ps, shifter 524 ps, ratio 3.37 | pass |
| pfd | ff_wcs | reset 830 ps, shifter 233 ps, ratio 3.57 | pass |
| lvshift | ss_cold | worst edge 381 ps, 0.3 ns pulse comes out 463 ps | pass |
| lvshift | ff_hot_low | worst edge 331 ps, 0.3 ns pulse comes out 456 ps | pass |
| lvshift | ss_bcs | worst edge 482 ps, 0.3 ns pulse comes out 512 ps | pass |
| lvshift | ff_wcs | worst edge 212 ps, 0.3 ns pulse comes out 393 ps | pass |
| lvshift_down | ss_cold | rise 113 ps, fall 160 ps (206 ps before the fix below) | pass |
| lvshift_down | ff_hot_low | rise 114 ps, fall 98 ps | pass |
| lvshift_down | ss_bcs | rise 146 ps, fall 144 ps | pass |
| lvshift_down | ff_wcs | rise 80 ps, fall 75 ps | pass |
| cp | ss_cold | up 469, down 474, bleed 75.0 µA, Icp·R1 4.06 V, offset 1.598 ns, one-sided margin 677 ps | pass |
| cp | ff_hot_low | up 553, down 561, bleed 88.0 µA, Icp·R1 4.03 V, offset 1.593 ns, margin 672 ps | pass |
| cp | ss_bcs | up 562, down 574, bleed 90.0 µA, Icp·R1 4.10 V, offset 1.600 ns, margin 680 ps | pass |
| cp | ff_wcs | up 474, down 472, bleed 74.5 µA, Icp·R1 4.10 V, offset 1.571 ns, margin 650 ps | pass |
| lf | ss_cold, ff_wcs | R1 8.65 kΩ, C1 191.5 pF, R1·C1 1.198 of tt | pass |
| lf | ff_hot_low, ss_bcs | R1 7.29 kΩ, C1 156.9 pF, R1·C1 0.827 of tt | pass |
| VCO input | ss_cold | 1251, 759 and 366 fF at 0.8, 1.6 and 2.4 V | pass |
| VCO input | ff_hot_low | 1346, 819 and 576 fF | pass |
| VCO input | ss_bcs | 1248, 753 and 519 fF | pass |
| VCO input | ff_wcs | 1381, 909 and 626 fF | pass |
| band 0 | ss_cold | 2027 to 2079 MHz over 0.8 to 2.4 V, 28.8 MHz above 2050 MHz, peak Vce 1.58 V | pass |
| band 0 | ff_hot_low | 2213 to 2272 MHz, 222.4 MHz above, Vce 1.43 V | pass |
| band 0 | ss_bcs | 2218 to 2273 MHz, 223.0 MHz above, Vce 1.53 V | pass |
| band 0 | ff_wcs | 2019 to 2066 MHz, 16.0 MHz above, Vce 1.58 V | pass |
| band 15 | ss_cold | 1747 to 1782 MHz, 203.1 MHz below 1950 MHz, Vce 1.57 V | pass |
| band 15 | ff_hot_low | 1919 to 1958 MHz, 31.5 MHz below, Vce 1.41 V | pass |
| band 15 | ss_bcs | 1922 to 1959 MHz, 28.2 MHz below, Vce 1.50 V | pass |
| band 15 | ff_wcs | 1744 to 1771 MHz, 206.4 MHz below, Vce 1.57 V | pass |
| loop (model) | ss_cold | phase margin 56.0° (band 0 at 1.0 V, 33.1 MHz/V) | pass |
| loop (model) | ff_hot_low | 57.5° (band 0 at 1.0 V, 39.0 MHz/V) | pass |
| loop (model) | ss_bcs | 58.0° (band 0 at 1.0 V, 38.4 MHz/V) | pass |
| loop (model) | ff_wcs | 57.2° (band 0 at 1.0 V, 29.3 MHz/V) | pass |
| divider | ss_cold | counts 16 to 24 exactly (N = 22 counts 22, N = 23 counts 23), drive 0.1651 V peak a side (band 15, 0.8 V), delay 1250 ps, 7.59 mA | pass |
| divider | ff_hot_low | counts 16 to 24 exactly (N = 22 counts 22, N = 23 counts 23), drive 0.2181 V peak a side (band 15, 0.8 V), delay 1226 ps, 8.97 mA | pass |
| divider | ss_bcs | not run: the bias warm-up deck (bench/loop_warm.sp) stops at its first step, see below | fail |
| divider | ff_wcs | counts 16 to 24 exactly (N = 22 counts 22, N = 23 counts 23), drive 0.1740 V peak a side (band 15, 0.8 V), delay 1002 ps, 7.75 mA | pass |
| wincmp | ss_cold | lo 0.7823 to 0.8177 V, hi 2.3918 to 2.4082 V | pass |
| wincmp | ff_hot_low | lo 0.7867 to 0.8134 V, hi 2.3899 to 2.4101 V | pass |
| wincmp | ss_bcs | lo 0.7843 to 0.8158 V, hi 2.3888 to 2.4112 V | pass |
| wincmp | ff_wcs | lo 0.7837 to 0.8164 V, hi 2.3918 to 2.4082 V | pass |
| searchcnt | all four | reads 01, 00, 10; clock to q0 389, 393, 519 and 255 ps | pass |
| lockwin | ss_cold | window -0.83 to 3.78 ns | pass |
| lockwin | ff_hot_low | window -0.53 to 4.22 ns | pass |
| lockwin | ss_bcs | window -0.71 to 3.88 ns | pass |
| lockwin | ff_wcs | window -0.53 to 4.13 ns | pass |

The ss_cold VCO runs repeat the ss corner's own runs at -40 °C (last signoff run, 28.8 MHz
above 2050 MHz for band 0), which checks that a crossing is built as the benches build a
corner. The detector and the shifters hold no passives, so ss_bcs and ff_wcs repeat ss and ff
for them.

Swapping the passives moves the filter's R1·C1 to 0.83 and 1.20 of tt, inside the spread of
0.8 to 1.23 that the filter was designed for. Icp follows 1/R of rppd, so Icp·R1 stays within
4.03 to 4.10 V, and the phase margin stays above 56°. The VCO range is set by cap_cmim. With
wcs capacitors and ff devices, band 0 reaches only 16.0 MHz above 2050 MHz, the least margin
seen so far (the signoff corners' least is 22.9 MHz at ss). The pair's peak Vce of 1.58 V at
ss_cold and ff_wcs is over the 1.5 V design limit, as it is at the corners, and is already
listed as open.

## Bias bench at ff_hot_low

bench/bias.sp stops at 1.32 µs, while the bandgap loop settles after en, with a time step of
2.5e-21 s at the npn xq1. The cell itself works there. With the same deck and a 0.5 ns
maximum step (`.tran 2n 8u 0 0.5n`) it settles in 0.57 µs with ib_cp 54.4 µA, and with gear
integration or a 0.1 ns step it gives the same currents within 0.01 µA and no overshoot, so
the circuit does not ring. The trap integrator with the 2 ns maximum step is at fault.

The deck now has the 0.5 ns maximum step, and the bias rows above come from it
(`make crossings` with `--block bias`). Scratch runs of that deck (schematic) give the same
figures as the 2 ns step at the corners and the other crossings:

| | tt | ss | ff | ss_cold | ss_bcs | ff_wcs | ff_hot_low |
|---|---|---|---|---|---|---|---|
| ib_cp, 2 ns step (µA) | 50.16 | 44.76 | 56.37 | 46.3 | 55.7 | 45.8 | stops |
| ib_cp with 0.5 ns (µA) | 50.15 | 44.75 | 56.34 | 46.26 | 55.73 | 45.85 | 54.39 |
| settled after en with 0.5 ns (µs) | 0.31 | 0.40 | 0.24 | 0.34 | 0.57 | 0.25 | 0.57 |

The run then takes about 20 s instead of 7 s at ff_hot_low (it was not timed at the
corners). bench/bias.sp runs inside every blocks run, so CI would grow by roughly 15 s of CPU
a corner.

## Down level shifter at ss_cold

The div edge falls through the down shifter in 206 ps at ss_cold, 6 ps over the 200 ps its
design note aimed for. Its rising edge, which the detector and the modulator clock use, takes
115 ps. The falling edge comes from the thick-oxide PMOS XPin, whose only gate drive is
vdd_lv, and at -40 °C its threshold rises while vdd_lv stays at 1.14 V.

Widening XPin alone to 12 µm brings the fall to 161 ps but slows the rise to 133 ps, because
the NMOS XNin must then discharge the larger drain. We propose XPin at 12 µm (ng = 6) and XNin
at 0.8 µm. Scratch runs of the shifter into a detector input (schematic, junction areas scaled
with the widths, build/scratch/lsd) give:

| | tt | ss | ff | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| rise / fall now (ps) | 107 / 130 | 148 / 175 | 81 / 94 | 115 / 206 | 116 / 118 |
| rise / fall with 12 µm and 0.8 µm (ps) | 105 / 104 | 146 / 143 | 80 / 75 | 113 / 160 | 114 / 98 |

The cell now has XPin at 12 µm and XNin at 0.8 µm, and the lvshift_down rows above come
from it (`make crossings` with `--block pfd --block lvshift_down`, schematic).

## Divider at ss_bcs and with trial cml2cmos cells

At ss_bcs the divider row stops before its first divider run. The warm-up of the bias lines
(bench/loop_warm.sp, which the divider and divide benches share) ends with a time step too
small at 8.4e-14 s on node vdd. The same deck stops at the same point with the earlier
cml2cmos, which that deck does not instantiate, so the fault lies in the warm-up at this
crossing and not in the divider. It was not pursued further, and the divider is not judged at
ss_bcs.

With cml2cmos's mirror at 1:1 (commit ad04cad), ff_hot_low counted every odd N one short
(16, 16, 18, 18, 20, 20, 22, 22, 24). mid's fall, which clocks cell 3, came about 100 ps later,
and cell 3's mo reached the prescaler's mi too late for cell 1's extra cycle. The previous
cml2cmos counted 16 to 24 exactly on the same drive (a scratch run, build/scratch/xdiv_old_ffhl),
and so did a trial with the mirror at 1.3:1, which then miscounted N = 17 to 19 at tt 125 °C
in the blocks bench (doc/notes/cml2cmos-speed.md).

## Not run

Band overlap needs all sixteen bands at a crossing and was not run. The VCO ran at the
crossing's own temperature only. No mismatch samples, no pump charge or lock runs, no noise
and no closed-loop runs were made at the crossings. The loop row is the model on the
crossing's figures with the Kvco of bands 0 and 15 alone.
