# Drift ramp and cold start in the model

Both figures come from the loop model on one corner's fitted.json. The tuning curves are the
VCO bench's, at -40 °C, the corner's own temperature and 125 °C, and we interpolate linearly
between them. The tracker's hold and settle cycles, the width of its bank_wait and hold-off
registers, the sequencer's bias, settle and count cycles and the lock detector's good and bad
counts are read from the RTL sources, so a change there reaches the model.

## Drift ramp

Each corner runs four ramps. Two start from the search's own lock at words 19.5 and 20.5.
The other two start from the worst lock that the logic allows. A lock reached from inside the
window keeps the flag clear up to the set level, so we lock 2 mV inside the hi and the lo set
level, in the band pair with the largest measured step whose lock there is a word of 19.5 to
20.5. Each of these ramps starts from the temperature end whose first leg moves vtune toward
its level. A ramp from a level that takes no bank step stops the run with an error.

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
with the drift (below 0.1 ps here). A slip counts one reference period. bank_wait is its reset
value, read from rtl/regs.sv, because neither the sequencer nor a bench writes the register, so
the tracker holds off for that value plus its own settle cycles after each step. The run prints
beside it the longest measured gate swing of the two temperature ends, rounded up in reference
cycles, and the margin between the two. A reset value that can't be read stops the run.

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

`make blocks` at commit 552df6f at tt, ss and ff (model on schematic blocks, before the pump's
compliance came into the model) gave these figures. Each ramp from a comparator's level took
one bank step, and the ramps from the words' own locks took none.

| figure | tt | ss | ff |
|---|---|---|---|
| drift phase error, worst ramp (ns) | 1.228 | 1.096 | 1.549 |
| modulator alone, worst ramp start (ns) | 0.936 | 0.928 | 0.945 |
| ramp from hi: steps, phase error (ns), step (MHz) | 1, 1.077, 21.3 | 1, 1.096, 23.7 | 1, 1.026, 18.8 |
| ramp from lo: steps, phase error (ns), step (MHz) | 1, 1.228, 20.5 | 1, 1.090, 22.8 | 1, 1.549, 18.6 |
| cycle slips | 0 | 0 | 0 |
| tracker wait, measured gate swing rounded up (cycles) | 11325 | 13120 | 9488 |
| lock time, worst word (µs) | 10.25 | 11.98 | 10.32 |

Between -40 and 125 °C the bands' curves move by 2.3 to 3.8 MHz from 0.8 to 2.0 V, so from a
word's own lock vtune moves by less than 0.1 V and the tracker never steps. From a lock at a
level the same move carries vtune through the set level, and the tracker steps once.

The model now reads the pump's measured currents at its output voltage and keeps the filter
nodes within the supplies (see the note "The pump's compliance in the model").
