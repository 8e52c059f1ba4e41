# cml2cmos at the short low phase of /6 and /7

On the divide bench at ss (125 °C, 3.135 V, the least tank swing of 0.279 V peak to peak a
side), the extracted prescaler counted every modulus to 2.75 GHz, but cml2cmos's output gave
no edge at all for /6 and /7 from 2.5 GHz on, and its CMOS fmax was 2.0 GHz on the 0.5 GHz
grid. The converter, not the prescaler, limited the chain.

We found a faster cell that followed every modulus to 2.75 GHz at ss, but the divider with it
miscounted at tt 125 °C, so cells/cml2cmos.spice is back at the earlier cell and the CMOS
output's fmax at ss stays short of 2.5 GHz (see the last section).

## Cause

We reran the 2.5 GHz run of that bench with cml2cmos's inner nodes written (a scratch copy of
bench/divide.sp, build/scratch/diag25, extracted prescaler, schematic cml2cmos). In every
setting op is low for two input cycles of each period, 800 ps at 2.5 GHz. mid must rise
during that phase, and it rose at only about 3.5 V/ns:

| setting | op high | mid's highest | cnt's lowest |
|---|---|---|---|
| /4 | 2 cycles | 2.19 V | 0.13 V |
| /6 | 4 cycles | 1.81 V | 1.53 V |
| /7 | 5 cycles | 1.71 V | 1.95 V |

Three things set the rise. The pair swung only 1.35 V at ss (1.75 to 3.10 V at c2p), so Mp2
had little gate drive, and its 7.5 k loads took about 400 ps to bring c2p down. mid can only
rise once Mn2 carries less than Mp2, and with Mn2 at twice Mn1 that needs d1 to fall to half
its current. d1 falls through the diode Mn1 alone, slowly as it nears the threshold (1.25 to
0.83 V over 500 ps). The long high phase of /6 and /7 leaves d1 higher at its start (1.95 V
against 1.84 V at /4), so mid fell short of the output inverter's threshold there first. The
falling edge, driven by Mp1 charging d1, took about 400 ps from op's crossing, and the rising
edge about 690 ps.

The bias current matters as much. The scratch deck of cml2cmos alone (below) followed at
2.5 GHz with an ideal 50 µA ib and at no frequency with 40 µA. The bias cell gives ib_c2c
about 45 µA at ss (its ib_cp, from the same mirror, is 44.8 µA).

## A faster cell

| device | before | after | reason |
|---|---|---|---|
| XRp, XRn | 7.5 k | 8.45 k | 1.7 V swing with the same 200 µA tail, for Mp2's drive |
| XRsp, XRsn | 16 k, 0.8 V shift | 16.9 k, 0.85 V shift | keeps the pair out of saturation at the larger swing |
| XMp2 | 6 µm | 8 µm | the rising edge of mid is the slow one |
| XMn2 | 2 µm | 1.3 µm | with Mp2 at 8 µm, mid starts to rise as soon as d1 begins to fall, where it had to fall to half its current |

The tail current, the followers, the output inverter and the wire loads are unchanged. The
converter's supply, ib included, rises from 0.578 to 0.619 mA at tt (50 µA ib) and from 0.475
to 0.523 mA at ss (44.8 µA ib), scratch deck alone at 2.3 GHz over the /6 and /7 settings,
because the larger swing drives Mp1 harder, and its current flows through the mirror while
mid is low. At tt that is 0.14 mW more.

mid's falling edge is cnt's rising edge, which clocks cell 3, and cell 3's mo must reach the
prescaler's mi in time. The mirror ratio trades that edge against the rising one. In the
scratch deck alone at ff_hot_low (ff, 125 °C, 3.135 V, 54.4 µA ib, 2.3 GHz), op's rise to cnt's
rise took 521 ps before, 621 ps with a 1:1 mirror, 499 ps at 2:1 with Mp2 at 8 µm, 552 ps at
1.4:1 and 565 ps at 1.3:1. With 1:1 the divider at the ff_hot_low crossing counted every odd
N one short (16, 16, 18, 18, 20, 20, 22, 22, 24, build/crossings at commit ad04cad), where the
old cell counted 16 to 24 exactly on the same drive (build/scratch/xdiv_old_ffhl), and so did
the mirror at 1.4:1 (commit 1aaa110) and at 1.3:1 (doc/notes/crossings.md).

## Attempts that failed

Scratch runs of cml2cmos alone (build/scratch/c2c) drove it with the op and on recorded in
the /6 and /7 settings at ss 2.5 GHz, time-scaled to higher frequencies, with an ideal ib
and cell 3 and a second cmos_div23 as its load. Every faster variant was then held to the
loaded tuning runs, the VCO bench's level runs of bench/vco_tune.sp with the extracted
prescaler and cml2cmos, whose operating point at 125 °C is solved with op equal to on and is
retried with KLU when it fails. The VCO, blocks and divide benches all make these runs.

| attempt | alone at ss, 44.8 µA ib | loaded tuning runs at 125 °C |
|---|---|---|
| before | fails at 2.5 GHz | pass at tt, ss and ff |
| 400 µA tail, 4.2 k, 0.85 V shift, both PMOS 8 µm, 1:1 | follows to 3.25 GHz | fail at ss (band 0, 0.6 V), both solvers |
| 400 µA, 4.2 k, Mp1 6 µm, Mp2 8 µm, 1:1 | follows to 3.25 GHz | fail at two of five points at tt |
| 300 µA, 5.7 k, Mp1 6 µm, Mp2 8 µm, 1:1 | follows to 3.0 GHz | fail at three of five points at tt |
| 250 µA, 7.5 k, 0.8 V shift, Mp1 6 µm, Mp2 8 µm, 1:1 | follows to 3.0 GHz, pair Vbc +0.22 V | fail at ss and ff |
| 200 µA, 8.5 k, both PMOS 8 µm, 1:1 | follows to 2.75 GHz | fail at all five points at tt |
| 200 µA, 8.5 k, Mp1 6 µm, Mp2 12 µm, 1:1 | follows to 3.0 GHz | fail at ss and ff |
| 200 µA, 8.5 k, 17 k shift, Mp1 6 µm, Mp2 8 µm, 1:1 | follows to 2.75 GHz | fail at ff, bands 0 and 15 at 0.6 V and band 15 at 0.8 V |
| 200 µA, 8.45 k, 16.9 k shift, Mp1 6 µm, Mp2 8 µm, 1:1 | follows to 2.75 GHz | pass, but odd N miscount at ff_hot_low (above) |
| the same at 1.5:1 | follows to 2.75 GHz | fail at ff, bands 0 and 15 at 0.6 V and band 15 at 0.8 V |
| the same at 2:1 | follows to 2.5 GHz | fail at ff |
| the same at 1.45:1 | not run | fail at ff |
| the same at 1.4:1 | follows to 2.75 GHz | fail at ss -40 °C, band 15 at 0.6 V |
| the same at 1.3:1 (chosen) | follows to 2.75 GHz | pass |

The failures are in the operating point, not in the converter's operation. ngspice reports
that the temperature limiting function received NaN (a self-heating node) and then fails
gmin and source stepping. Turning the converter's own self-heating off did not help, and
neither did nodesets on cnt, mid, op, on or the pair's collectors. Single changes from the old
cell showed how narrow the ridge is at ff, band 15 at 0.8 V: the 8.5 k loads alone or the
17 k shifts alone lost the operating point, while Mp2 at 8 µm alone or Mn2 at 1 µm alone kept
it, and loads of 8.45 k with shifts of 16.9 k kept it where 8.5 k and 17 k did not. A mirror
of 1.3:1 kept it where 1.35, 1.4, 1.45 and 1.5:1 each lost one point or more. The chosen cell
passed the five hardest points (ss -40 °C band 15 at 0.6 V, ff 125 °C band 0 at 2.4 V and
band 15 at 0.6 and 0.8 V, ss 125 °C band 15 at 0.8 V) and then the tuning runs of the divide
bench and of the crossings' divider rows (below). The deck itself needs a sturdier start at 125 °C, for example from zero with a
supply ramp as the divide and divider benches do, before this cell is changed again.

## Results

The divide bench on the extracted prescaler with this cml2cmos (schematic), `python -m
convclock.measure.prescaler --corner CORNER --jobs 3` at commit f0be989, on the grid of 2.0 to
3.5 GHz in 0.25 GHz steps at the least swing over both temperature ends
(doc/notes/divide-bench-drive-grid.md):

| figure | tt, 27 °C | ss, 125 °C | ff, -40 °C |
|---|---|---|---|
| fmax_ghz | 3.5 (top of the grid) | 2.75 | 3.5 (top of the grid) |
| cmos_fmax_ghz | 3.5 (top of the grid) | 2.75 | 3.5 (top of the grid) |
| least swing, V peak to peak a side | 0.3632 | 0.2771 | 0.4870 |
| where | band 15, 0.8 V, 125 °C | band 15, 0.8 V, 125 °C | band 15, 0.8 V, 125 °C |
| prescaler current, ib included (mA) | 7.22 | 6.50 | 8.11 |
| wall time, three workers (s) | 228 | 228 | 291 |
| CPU time (s) | 563 | 570 | 713 |

At ss the output now follows op wherever op counts. At 3.0 GHz the prescaler itself counted 6
in one /7 period, and cnt counted the same. At 3.25 GHz the output stopped for /6 and /7 and
still followed /4 and /5.
Before the change, on the same bench and drive point at 0.279 V, op counted every setting to
2.75 GHz and cnt gave no edge for /6 and /7 at 2.5 and 2.75 GHz (build/scratch/base_ss).

The prescaler's own fmax at ss is 2.75 GHz, the aim, with 3.0 GHz failing on one /7 period.
Which path of the drawn cell limits it there was not traced, and the layout was left as drawn.

The blocks bench's divider part (divider.over_temperatures, bench/divider.sp at 2.3 GHz, N = 16
to 24 one period each, at ss and both temperature ends, drive 0.1386 V peak a side, run from a
scratch script at commit f0be989, build/scratch/blocks_div_ss, 152 s of wall time, 280 s of CPU)
counted every modulus at -40 °C and at 125 °C, with delays of 1304 and 1613 ps and the largest
pair Vbc +0.018 V in the prescaler and -0.006 V in cml2cmos. The crossings' divider rows are in
doc/notes/crossings.md.

## The faster cell taken back

The clean-clone CI run at 120fba4 carried the faster cell (1.3:1 mirror). Every row but the
logic bench's listed miss was met, and bench divide gave fmax and cmos_fmax of 3.5, 2.75 and
3.5 GHz at tt, ss and ff. But the blocks bench's divider at tt 125 °C (2.3 GHz, 0.1816 V peak a
side, one period each) counted 16 for N = 17, 18 and 19, and divider_count_ok was 0 there. The
failing moduli are those with p2 and p3 low and p0 or p1 set, so cell 3's mo reached the
prescaler's mi outside the window in which cell 1 or 2 takes the extra cycle, as with the 1:1
mirror at ff_hot_low. The divider bench alone at tt 125 °C, two periods each
(`python -m convclock.measure.divider --corner tt --temp 125 --amp 0.181596`, outside CI),
stopped on a period that missed its modulus with the faster cell and counted 16 to 24 exactly
with the earlier one (delay 1335 ps).

Two sizings failed the divider's timing (the 1:1 mirror at ff_hot_low, the 1.3:1 mirror at tt
125 °C), and the other faster sizings in the table above failed the loaded tuning deck's
operating point. The 1.4:1 mirror was not run at tt 125 °C. The converter's slow rising edge and cell 3's mo timing pull against each
other through the mirror ratio, so a faster converter needs the modulus path retimed too (mo
taken from an earlier edge, or mi retimed in the prescaler's clock domain), which is a change to
the divider's timing and not to this cell alone. The earlier cell is kept, and pending
divider-margin gives its figure on the 0.25 GHz grid.

