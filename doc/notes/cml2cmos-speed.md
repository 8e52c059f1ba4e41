# cml2cmos at the short low phase of /6 and /7

On the divide bench at ss (125 °C, 3.135 V, the least tank swing of 0.279 V peak to peak a
side), the extracted prescaler counted every modulus to 2.75 GHz, but cml2cmos's output gave
no edge at all for /6 and /7 from 2.5 GHz on, and its CMOS fmax was 2.0 GHz on the 0.5 GHz
grid. The converter, not the prescaler, limited the chain.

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

## Fix

| device | before | after | reason |
|---|---|---|---|
| XRp, XRn | 7.5 k | 8.45 k | 1.7 V swing with the same 200 µA tail, for Mp2's drive |
| XRsp, XRsn | 16 k, 0.8 V shift | 16.9 k, 0.85 V shift | keeps the pair out of saturation at the larger swing |
| XMp2 | 6 µm | 8 µm | the rising edge of mid is the slow one |
| XMn2 | 2 µm | 1 µm | a 1:1 mirror, so mid starts to rise as soon as d1 begins to fall |

The tail current, the followers, the output inverter and the wire loads are unchanged. The
converter's own current rises from 0.46 to 0.53 mA at ss (scratch deck alone, 44.8 µA ib,
2.5 GHz, ib included), because Mp1 and the mirror carry more while op is high.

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
| 200 µA, 8.45 k, 16.9 k shift, Mp1 6 µm, Mp2 8 µm, 1:1 (chosen) | follows to 2.75 GHz | pass |

The failures are in the operating point, not in the converter's operation. ngspice reports
that the temperature limiting function received NaN (a self-heating node) and then fails
gmin and source stepping. Turning the converter's own self-heating off did not help, and
neither did nodesets on cnt, mid, op, on or the pair's collectors. Single changes from the old
cell showed how narrow the ridge is at ff, band 15 at 0.8 V: the 8.5 k loads alone or the
17 k shifts alone lost the operating point, while Mp2 at 8 µm alone or Mn2 at 1 µm alone kept
it, and loads of 8.45 k with shifts of 16.9 k kept it where 8.5 k and 17 k did not. The chosen
cell passed the four hardest points (ss and ff, bands 0 and 15 at 0.6 V, band 15 at 0.8 V)
and then every tuning run of the divide bench at tt, ss and ff and both temperature ends
(below). The deck itself needs a sturdier start at 125 °C, for example from zero with a
supply ramp as the divide and divider benches do, before this cell is changed again.

## Results
