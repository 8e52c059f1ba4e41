# Prescaler divide bench

The bench `divide` of signoff/prescaler.toml signs off the drawn prescaler on its own. It
drives ckp and ckn from a sine on vdd through 138 ohm a side, the tank's loss resistance, at
the least tank swing that the same corner's tuning runs measure. The prescaler's ib comes from
the bias cell, started on its settled lines as in the divider bench, and op and on drive
cml2cmos with the divider's wire loads. Its CMOS output clocks cell 3 (cmos_div23) and a second
cmos_div23 that stands in for divsync's clock inputs, which have the same sizes. The deck is
bench/divide.sp and the driver is model/convclock/measure/prescaler.py.

## Operation

Each run starts from zero with a 2 ns supply ramp and uic, and holds the bias lines at their
settled values until 6 ns. It then steps the static bits through five settings in one run:

| mi | p1 p0 | modulus |
|---|---|---|
| 1 | 00 | 4 |
| 1 | 01 | 5 |
| 1 | 10 | 6 |
| 1 | 11 | 7 |
| 0 | 11 | 4 |

Each setting holds seven of its own output periods. The first two are left to settle, and
every period of the last five whose edges fall inside the window is counted, in input cycles,
at op and at the CMOS output. A setting passes when four periods or more are counted and each
holds exactly its modulus. A frequency passes when every setting passes.

The grid is 2.0 to 3.5 GHz in 0.25 GHz steps (`--grid` takes another), one run a frequency,
with a fixed trap step of 1/60 of a cycle and at most 7 ps. fmax_ghz is the highest grid
frequency that passes with every lower one passing too, so a failure below a pass limits it.
cmos_fmax_ghz is the same at the CMOS output, which must follow every modulus to 2.5 GHz or
more at every corner. The grid, the drive over both temperature ends and the trials of a
faster cml2cmos are in doc/notes/divide-bench-drive-grid.md and doc/notes/cml2cmos-speed.md. The runs below used the earlier 0.5 GHz grid and the drive at the
corner's own temperature.

Each output edge is counted from the input edge that started it. A cnt edge is followed back to
the latest op edge before it, and that op edge to the latest input edge before it. Edges are
also chosen for the window by their input edge. cml2cmos's delay drifts by about 60 ps over the
first periods after a change of modulus, and a window cut on the cnt edges themselves lost a
period at 2.8 GHz at tt. Counted against the input directly, cnt gave 5, 3, 5 and 4 for the
modulus 4 at 3.2 GHz at tt, where op counted 4 in each period.

## Drive

The bench measures the swing itself, because signoff's benches share no results. Before the
sweep it runs bench/vco_tune.sp held at one vtune level (as the VCO sweep does) at the
corner's own temperature for bands 0 and 15 at 0.6 and 2.4 V, and takes the least tank swing.
The swing falls from band 0 to band 15 and rises with vtune. At tt it fell from 0.569 to 0.419 V
peak to peak over bands 0 to 15 at 0.6 V, and from 0.419 to 0.448 V over 0.6 to 2.4 V in band
15 (scratch runs of bench/vco_tune.sp, schematic). The four runs take about 5 s each.

The least swing is band 15 at 0.6 V at both corners run. It lies below the divider's drive in
the blocks bench, which takes the swing of the 2.4 V level alone.

## Cells

Only the prescaler reaches the command through $SIGNOFF_NETLIST, as an extracted netlist once
its layout key is set. The bias cell, cml2cmos, cmos_div23 and the oscillator cells are read by
the driver from the schematics that signoff/convclock.toml lists. A cell that has no layout
and is listed in the bench's cell list would stay on the schematic, and signoff would then
hold prescaler_fmax to its schematic item even after the prescaler is drawn. Run on its own
(`python3 -m convclock.measure.prescaler --corner ss`), the bench takes the prescaler as the
other benches do, from build/extracted/prescaler.spice, or from its schematic with
CONVCLOCK_SCHEMATIC=1.

## Results

The first runs were on the schematic as it stood before the layout (200 uA gates with 4 fF
estimated wire loads), `signoff sim signoff/prescaler.toml divide --corner CORNER` with
CONVCLOCK_JOBS=4, at commit 493346a, on the grid of 2.0 to 4.0 GHz in 0.2 GHz steps and
without the mi toggling setting.

| figure | tt, 27 C | ss, 125 C |
|---|---|---|
| fmax_ghz | 4.0 (top of the grid) | 3.6 |
| cmos_fmax_ghz | 3.2 | 2.4 |
| drive, a side (V peak) | 0.2095 | 0.1756 |
| drive point | band 15, 0.6 V | band 15, 0.6 V |
| prescaler current, ib included (mA) | 4.90 | 4.39 |
| wall time (s) | 681 | 543 |
| analysis time of the eleven clock runs (s) | 2389 | 1891 |

At ss the modulus 7 counted 6 in some or all periods at 3.8 and 4.0 GHz, and every other
setting still counted. At tt every setting counted at 4.0 GHz. cml2cmos's output stopped
toggling first at 6 and 7, where op is low for only two input cycles of each period (2.6 GHz
at ss, 3.4 GHz at tt), and at 4 and 5 it followed to higher frequencies. The ff corner has not
been run.

On the extracted layout with doubled gate currents, `signoff sim ... --out`. The ss run
predates the move of the inverters and the stronger beta helper, and the ff run is on the
final layout with the mi toggling setting:

| figure | ss, 125 C | ff, -40 C |
|---|---|---|
| grid (GHz) | 2.0 to 4.0 by 0.2 | 2.0, 2.5, 3.0, 3.5 |
| fmax_ghz | 2.8 | 3.5 (top of the grid) |
| cmos_fmax_ghz | 2.2 | 3.5 (top of the grid) |
| drive, a side (V peak) | 0.1756 | 0.2394 |
| prescaler current, ib included (mA) | 6.39 | 8.12 |
| wall time (s) | 1400 | 514 |

At ss the pair counted every setting up to 2.8 GHz, and cml2cmos's output followed up to
2.2 GHz. CI runs the coarse grid, one round of four runs a corner, and its figures are in the
README.

A clock run takes 200 to 240 s of analysis time on the schematic and 240 to 610 s on the
extraction with the machine loaded, so the finer grid needed three rounds of four runs. The warm-up of the bias lines (bench/loop_warm.sp, about 22 s) and the four tuning runs
go in parallel ahead of the sweep.
