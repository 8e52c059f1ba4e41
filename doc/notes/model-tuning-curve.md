# Settling model: the band's tuning curve in place of one Kvco

The loop bench checks the time-step model against the settling run, a schematic run of the
detector, pump and filter with a behavioural VCO and divider. The run's oscillator takes its
frequency from the band's fitted tuning curve (six levels from 0.6 to 2.4 V, linear between
them, and ngspice's `pwl()` carries the end segments on past the last level). The model used to
take one Kvco, the fit's slope at the locked vtune. The 2.5 ns reference step swings vtune by
about 0.75 V, and at ss it goes from 1.99 V to 2.73 V, well past the top level. There the
curve of band 5 rises at 20.4 MHz/V, against the 23.9 MHz/V that the model took.

## What the model does now

`model_step` gives the loop the band's curve as a `TuningCurve`, at the points that fit.spice
writes for the run's oscillator (levels and MHz rounded the same way). Between events the
divider's phase is the integral of f(vtune(t)). We keep the exact linear step for the filter
and for X, the integral of vtune, and add E, the integral of the curve's residual from the
linear gain. The residual is linear in vtune on each segment of the curve, so E follows from X
exactly once the times where vtune crosses a level are known. A step that crosses a level is
split there (a root search on vtune), and the divider edge is found by the same Newton search
as before, now on the curve's frequency.

Every other caller (loop figures, drift, noise, cold start, spur) keeps the linear Kvco. A
loop without a curve runs exactly as before, and so does a curve that is Kvco's own straight
line. The model's time step takes about 0.2 s a corner with the curve, against 0.1 s.

## Where the trajectories parted

We read both trajectories of the CI build's settling runs through the bench's own functions
(`settling_figures` and `model_step`) from a short script that is not kept. The table holds the
8-cycle mean of the phase error at ss, each trajectory less its own settled
value (the mean of its last 64 cycles), at reference edges after the step at 0.9 us. The run is
1.694 ns settled, the model 1.435 ns with one Kvco and 1.395 ns with the curve.

| after step (ns) | vtune, run (V) | run (ns) | one Kvco (ns) | curve (ns) |
|---|---|---|---|---|
| -4 | 1.99 | 0.30 | 0.21 | 0.25 |
| 44 | 2.33 | 1.84 | 1.75 | 1.79 |
| 74 (peak) | 2.57 | 2.69 | 2.58 | 2.63 |
| 164 | 2.73 | 2.21 | 1.97 | 2.11 |
| 324 | 2.50 | 1.04 | 0.65 | 0.91 |
| 524 | 2.18 | 0.25 | -0.01 | 0.16 |
| 804 | 2.02 | -0.08 | -0.14 | -0.11 |

Read this way, the model with one Kvco is 0.09 ns below the run before the step and stays about that far
through the rise to the peak. The two part after the peak, on the tail, while vtune sits
above 2.4 V. The gap grows to 0.39 ns at 324 ns and is still 0.26 ns where the run leaves the
0.25 ns band, so the model left it ten cycles earlier. With the curve the gap after the step is
at most 0.13 ns (at 300 ns) and 0.09 ns where the run leaves the band. At tt and ff the gap
with one Kvco peaks at 0.18 and 0.15 ns, and with the curve at 0.08 and 0.10 ns.

Both trajectories sit about 0.2 ns above their own settled value before the step. The settled
value is the mean of the last 64 cycles, 1.2 to 1.8 us after the step, where the step's slow
tail still undershoots by about that much in the run and in the model. Before the step the run
sits 0.04 to 0.05 ns higher still than the model at every corner (0.5 to 0.9 us, the mean of
each trajectory less its settled value), and this gap is carried into the tail. We have not
traced it. The run closes its loop only 0.75 us before the step, so its own pull-in from
start-up is one candidate, but the model gives the same figures when it warms up on the run's
moduli instead of the held word.

## Figures

From the CI build's loop bench runs (schematic settling run, behavioural VCO and divider),
recomputed without ngspice by
`env PYTHONPATH=model .venv/bin/python -m convclock.loopbench build/loop/C --corner C`.
The limit of both rows is 20 %, and the margin is the limit less the figure.

| corner | run settling (us) | model, one Kvco (us) | model, curve (us) | model_settling before / after | margin after |
|---|---|---|---|---|---|
| tt | 0.413 | 0.373 | 0.383 | 9.7 % / 7.3 % | 12.7 % |
| ss | 0.524 | 0.424 | 0.494 | 19.1 % / 5.7 % | 14.3 % |
| ff | 0.423 | 0.383 | 0.413 | 9.5 % / 2.4 % | 17.6 % |

| corner | run peak (ns) | model, one Kvco (ns) | model, curve (ns) | model_peak before / after | margin after |
|---|---|---|---|---|---|
| tt | 2.599 | 2.526 | 2.542 | 2.8 % / 2.2 % | 17.8 % |
| ss | 2.689 | 2.575 | 2.630 | 4.2 % / 2.2 % | 17.8 % |
| ff | 2.627 | 2.546 | 2.561 | 3.1 % / 2.5 % | 17.5 % |

Settling is read on reference edges, so one cycle is 1.9 % at ss and 2.4 % at tt and ff.

## What remains at ss

The 3 cycles left at ss come from the charge pump's up current, which falls as the pump's
output nears vdd (3.135 V at ss). The model drives the constant currents of the pump bench at
1.6 V. During the step the pump's output node reaches 2.92 V in the model, and there the pump
bench's compliance sweep at ss gives far less up current:

| pump output (V) | 1.6 | 2.4 | 2.7 | 2.8 | 2.9 | 3.0 |
|---|---|---|---|---|---|---|
| up current at ss (uA) | 454 | 452 | 445 | 429 | 371 | 250 |

The up pulses at the top of the excursion are the ones that pull the divider back, so the run
takes longer. At tt (vdd 3.3 V) the up current is still 502 uA of 512 at 2.9 V, and at ff 572
of 579. The bench's `--pump-check` option runs the model once more on the pump bench's currents
from rail to rail (up, down and bleed against the output voltage) and prints its agreement as
`pump_check_*` figures
(`env PYTHONPATH=model .venv/bin/python -m convclock.loopbench build/loop/C --corner C --pump-check`).

| corner | pump_check settling (us) | pump_check_settle_error_pct | pump_check_peak_error_pct |
|---|---|---|---|
| tt | 0.403 | 2.4 % | 2.1 % |
| ss | 0.524 | 0.0 % | 2.1 % |
| ff | 0.423 | 0.0 % | 2.4 % |

From the same script as the trajectories, with the up current's fall alone the model also
settles at 0.524 us at ss, and with the bleed's rise alone (72.5 to 73.5 uA over the excursion) at 0.514 us. Where the run leaves the band, the
gap between the trajectories is 0.088 ns with the constant pump and 0.034 ns with the measured
one at ss. The cycle left at tt with the measured pump goes with a gap of 0.034 ns there, less
than the 0.04 ns between the two before the step. The gated rows still take the constant pump.
