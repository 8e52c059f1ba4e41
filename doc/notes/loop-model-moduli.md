# Model against the settling run: the same modulus sequence

## What failed

The first comparison ran the model's step response with the word held constant, while the
settling run's 8-cycle mean still carries the modulator's divider phase. The mean crossed the
0.1 ns settling band late in the run and not in the model, so settling came out at 0.95 us
(model) against 2.66 us (run), 64 % apart, and the peaks were compared without their signs.

## Fix

The loop bench now reads the run's own modulus at every divider edge of the settling run (p
just after the delayed divider edge, which is the modulus of the period that starts there)
and drives the model's time-step simulation with that sequence, edge for edge. The model
holds the word for 1500 cycles from its ideal lock first, so the bleed ripple has settled, and
takes the reference step on the same edge as the run. Both go through one function,
`averaged_step` in model/convclock/measure/loop.py: an 8-cycle mean, its settled value over
the last 64 cycles, the settling time to within 10 % of the step, and the peak with its sign.
A peak of the wrong sign now counts as more than 100 % apart.

## Result

From `make loop CORNER=tt` (equivalent run with `--jobs 2`, tt, band 8, word 19.6, a 1 ns
earlier reference at 1.6 us), settling run on schematic with the fitted VCO and divider:

| figure | run | model | apart |
|---|---|---|---|
| settling time (us) | 2.664 | 2.664 | 0.0 % |
| peak error, signed (ns) | +1.106 | +0.990 | 10.5 % |
| settled phase error (ns) | 1.675 | 1.577 | |

Both crossings of the band come on the same reference edge, because the last excursion of
the 8-cycle mean outside 0.1 ns is the modulator's own pattern, which both now carry. The
settling figure is therefore set by the modulator sequence as much as by the loop's own
response. Note also that the run is still pulling in from its preset when the step comes
(its error sits near 1.9 ns before 1.6 us), while the model starts in lock.
