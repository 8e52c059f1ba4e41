# Preset run from power-on

## What failed

The logic bench's plant used to start every case with vtune already at the preset's level,
and took the bias start-up as instant. To measure both, bench/pump_preset.sp got a power-on
run, with en low at the operating point and the preset and the pump's gate high from the
start, as the sequencer holds them in reset. The bias then turns on at 0.2 µs. An earlier
attempt at such a run, whose deck was lost, ran at tt but stopped at ss 125 °C with
"timestep too small".

## Attempts

Each run is the preset deck at the corner (schematic, bias, level shifters, pump and loop
filter, trap, 1 ns steps to 10 µs), one ngspice thread, run by hand from this branch. Times
are from en rising.

| attempt | tt | ss 125 °C | ff -40 °C |
|---|---|---|---|
| 1: operating point with en low and the preset on | ran, vtune starts at 1.069 V | ran, 1.128 V | ran, 1.119 V |
| 2: as 1, with `.ic` holding the filter's four nodes at 0 V for the operating point | ran, within 50 mV after 2.66 µs | ran, 3.94 µs | ran, 1.90 µs |
| 3: as 2, with `uic` | ran, 2.65 µs | ran, 3.94 µs | ran, 1.89 µs |

None of the three stopped, so we could not reproduce the lost deck's failure. Attempt 1 is
no power-on, though. With the bias off, nothing drives the filter, and the operating point
leaves it wherever the 1 GΩ shunts and the leakage of the off switches put it, about 1.1 V.

## Fix

The logic bench runs attempt 2 (convclock.logicbench's power_on_deck adds the `.ic` line).
It starts vtune at 0 V, as a filter discharged by a power-down would be, and it agrees with the
`uic` run to 10 ns. Against the preset run with the bias already up, the bias start-up
delays vtune's arrival within 50 mV of the level by 0.25 µs at tt, 0.35 µs at ss and 0.19 µs
at ff, close to bench/bias.sp's own settling times (0.31, 0.40 and 0.23 µs). Each run took
about 5 s.
