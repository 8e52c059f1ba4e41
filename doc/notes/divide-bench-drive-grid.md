# Divide bench: drive over both temperature ends, 0.25 GHz grid

The divide bench (bench/divide.sp, model/convclock/measure/prescaler.py) judges the drawn
prescaler's row prescaler_fmax at the tank's least swing. It used to take that swing at the
corner's own temperature alone and stepped the clock by 0.5 GHz, so one grid step or a
slightly lower swing could turn a met row into a failed one. It now takes the least swing over
both temperature ends, steps by 0.25 GHz and prints the CMOS output's fmax beside the
prescaler's.

## Drive

The tuning runs (bench/vco_tune.sp held at one vtune level, with the extracted prescaler and
cml2cmos as the tank's load) are made at -40 °C and at 125 °C, at the corner's process and
supply, for band 0 at 2.4 V and band 15 at 0.6, 0.8 and 2.4 V. The least swing of the eight
runs drives every clock run, and the bench prints its band, vtune and temperature
(drive_band, drive_vtune_v, drive_temp_c). The divider runs themselves stay at the corner's
own temperature.

Band 0 at 0.6 V was run too at first. Its swing was 30 % or more above band 15's at every
corner and temperature (0.389 against 0.277 V at ss 125 °C), and its operating point was the
one that the loaded deck lost most often while cml2cmos was being changed
(doc/notes/cml2cmos-speed.md), so it was dropped. Band 0 at 2.4 V still bounds the swing from
above.

Band 15 at 0.8 V was added because the swing there is lower than at 0.6 V. A scan of band 15
at ss (scratch runs of the same level decks, build/scratch/scan/ss) gave:

| vtune (V) | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.2 | 1.6 |
|---|---|---|---|---|---|---|---|
| -40 °C, V peak to peak a side | 0.3322 | 0.3304 | 0.3302 | 0.3325 | 0.3338 | 0.3325 | 0.3348 |
| 125 °C, V peak to peak a side | 0.2790 | 0.2777 | 0.2771 | 0.2776 | 0.2794 | 0.2802 | 0.2844 |

The swing is flat to about 1 % over the bottom half of the range, so the choice of level moves
the drive little. At tt and ff too the least swing is band 15 at 0.8 V and 125 °C (0.3632 and
0.4870 V), not at the corner's own temperature.

## Grid

The grid is 2.0 to 3.5 GHz in 0.25 GHz steps, seven clock runs. fmax_ghz and cmos_fmax_ghz are
each the highest grid frequency that passes with every lower one passing too. A clock run
takes 55 to 77 s of analysis and a tuning run 10 to 18 s. With three workers a corner took 228
to 291 s of wall time and 563 to 713 s of CPU (tt, ss and ff at commit f0be989, figures in
doc/notes/cml2cmos-speed.md). With four, as signoff runs it, the eight tuning runs make two
rounds and the seven clock runs two.

## Faults found on the way

The stop time went into the deck with six significant digits. At 2.25, 2.75 and 3.25 GHz that
rounded it below the schedule's stop, and the analysis refused a record that ended at
101.11 ns before 101.11 ns (ss, build/scratch/new_ss). The deck now gets nine digits.

A tuning run whose operating point fails is run again with KLU from a deck that
vco.level_run writes beside the first one. With two temperatures, two runs at the same level
can do that at once and one may copy the other's half-written file, so every tuning run of
this bench now has a deck of its own. The VCO bench's own sweep and loaded runs share their
level decks in the same way.
