# Drift ramp and cold start in the model

Both figures come from the loop model on one corner's fitted.json. The tuning curves are the
VCO bench's, at -40 °C, the corner's own temperature and 125 °C, and we interpolate linearly
between them. The tracker's hold and settle cycles, the width of its bank_wait and hold-off
registers, the sequencer's bias, settle and count cycles and the lock detector's good and bad
counts are read from the RTL sources, so a change there reaches the model.

## Drift ramp

A ramp from -40 to 125 °C and back at 5 °C/ms takes 66 ms, which is 6.6 million reference
cycles, too many for the edge-by-edge model. We split it in two.

- The slow drift is followed quasi-statically on a 1 µs grid. vtune is where the selected
  band's curve makes the target, and the window comparators (set and clear points from the
  wincmp bench) and the tracker act on it as tracker.sv does: two cycles of synchroniser, 16
  cycles of hold, one band step toward the window, then no look for bank_wait plus 100 cycles.
  A step asked for beyond band 0 or 15 is a range error and the band stays.
- Around each bank step the loop runs in the time domain (convclock.loop.simulate) with the
  modulator's sequence at the word. The step's measured fraction against time, times the
  distance between the two bands' curves at the step's vtune, is a VCO frequency offset. The
  divider counts offset·T fewer VCO cycles each period, so the reference edges stay put. The
  loop takes the smaller of the two bands' slopes at the start and landing vtune.

The figure is the largest distance of the divider phase from its mean in lock before the step,
modulator swing included, plus the phase that the pump's mean current needs to slew the filter
with the drift (below 0.1 ps here). A slip counts one reference period. bank_wait is the
longest measured gate swing of the two temperature ends, rounded up in reference cycles, as we
would program the register.

A bank step of 25 MHz at Kvco 30 MHz/V on the tt filter gives 2.59 ns unslewed, 1.83 ns for a
2 µs frequency ramp and 1.26 ns for 8 µs (tests/test_drift.py).

## Cold start

| phase | cycles | source |
|---|---|---|
| bias | 1 + 200 | seq.sv; the bias bench must settle within it (0.23 to 0.40 µs measured) |
| each search trial | 40 + 128 + 2 + 1 | seq.sv, settle, count, sample and decide |
| loop lock to the locked flag | from the model | first of 64 good cycles in a row, two synchroniser cycles |

The search counts VCO/4 edges in 128 reference cycles at the bias cell's vmid, from the
tuning curves at the corner's temperature. The RTL counts the same or one more, depending on
the window's phase; a test runs seq.sv in Icarus and checks the trials and the band against
the model's search. The loop then closes at vmid with the frequency of the chosen band there,
from eight starting phases of the divider over one period, and the lock time is the worst
phase. A locked flag that is lost later in the 15 µs run does not count.

## Findings

These come from the fitted.json files of a signoff run at tt, ss and ff, with comparator
thresholds and bias figures from the same runs. The same figures came out with a bank step
made up for the test and without one, because no ramp takes a step.

| figure | tt | ss | ff |
|---|---|---|---|
| drift phase error, worst of 19.5 and 20.5 (ns) | 0.771 | 0.771 | 0.772 |
| cycle slips | 0 | 0 | 0 |
| bank steps in the ramp | 0 | 0 | 0 |
| lock time, worst of 19.5, 20.0 and 20.5 (µs) | 9.82 | 11.54 | 9.86 |
| of which the search (µs) | 6.84 | 8.55 | 6.84 |

Between -40 and 125 °C the bands' curves move by at most 2.3, 2.5 and 3.8 MHz from 0.8 to
2.0 V (tt, ss, ff) and by 5 to 6 MHz at 2.4 V, so vtune moves by less than 0.1 V and the
tracker never steps. The drift figure is then the modulator's swing alone.

The bank in cells/vco_core.spice is still binary, and its step is not measured as frequency
against time, so fitted.json has no bank step. The model asks for it only when a ramp takes a
step, and stops with an error then. With no step in any ramp, as above, the figure stands
without it and the blocks output says so. The register bank_wait is now 16 bits and resets
to 16384 cycles, and the model also stops when a measured wait doesn't fit it.

For the worst starting phase the linear model takes vtune as low as -0.25 V (ff) and as high
as 2.76 V while the loop pulls in. The pump can't drive vtune that far and the curves end at 0.6 and
2.4 V, so the first microsecond after the loop closes is an estimate. The locked flag comes
about 1 µs after the loop closes, while the phase is still settling inside the window.

The model now reads the pump's measured currents at its output voltage and keeps the filter
nodes within the supplies (see the note "The pump's compliance in the model").
