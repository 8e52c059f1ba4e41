# The pump's compliance in the model

The cold start and the drift ramps used to run the loop with the pump's currents at 1.6 V
whatever the voltage on its output. Nothing held vtune inside the supplies, so while the
loop pulled in, the model took vtune from -0.16 to 2.83 V at tt and from -0.30 to 2.68 V at
ff. The pump keeps its current only between about 0.3 and 2.8 V. Below that the down switch
and the bleed run out of headroom, and above it the up switch does.

## What the model does now

The pump bench sweeps the up, down and bleed currents from 0 V to vdd, and the blocks bench
stores the sweep in fitted.json as pump/compliance. `fitted_loop.measured_pump` turns it into
a `loop.MeasuredPump`, and `loop_at` gives it to every loop that the cold start and the drift
ramps run. A fitted.json without the sweep stops these runs with an error that names
pump/compliance.

In `loop.simulate` the currents follow the voltage of the filter's input node, where the
pump drives:

- Each pump segment (bleed alone, up pulse, down pulse) first runs whole at the current of
  its start. We keep it when the current at its end is within 0.5 % of the largest up
  current and the node is still between the rails.
- Otherwise the segment runs again in 0.25 ns pieces, each at the mean of the currents at its
  two ends. In the flat part of the sweep this almost never happens, so the cost stays low.
- Every filter node is clipped to 0 V and vdd after each segment and piece. The clip stands
  in for the pump's devices and the ESD diodes, and it only acts when a measured current
  still pushes at the rail.

A loop without a measured pump runs the old constant-current path, unchanged. The phase
margin, bandwidth, noise, one-sided margin and spur sweep still use the constant currents at
1.6 V, because they all run in lock near the window centre.

The drift runs now start where they are: the run with the modulator alone at the ramp's
starting vtune, and a bank step at the vtune where the tracker fired. With constant currents
the starting voltage did not matter.

The cold start adds two figures. `lock_node_min_v` and `lock_node_max_v` are the lowest and
highest voltage of any filter node over every word's closing runs. They are read at the end
of every pulse and every bleed interval, and at every piece where the run is stepped finely.
The comment lines give the node and vtune range for each word.

`make model WORD=...` now also prints the fractional spur at its word, from the spur sweep's
run with that word alone. A word whose spurs all fall below 20 kHz (20.0) or onto half the
reference (19.5) gets a comment line that says so, and no spur figure.

## Results

We ran `python3 -m convclock.drift drift --corner C --rate 5 --fitted F`, the command of
`make drift CORNER=C RATE=5 FITTED=F` with its plots written under build/ instead of doc/.
The new code ran at commit b95ec0d and the old code at 552df6f. Both ran on the same
fitted.json for each corner, made by `make blocks` at 552df6f (model on schematic blocks).

| figure | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| lock_vtune_min_v | -0.161 | 0.187 | -0.132 | 0.204 | -0.301 | 0.170 |
| lock_vtune_max_v | 2.826 | 2.797 | 2.834 | 2.755 | 2.681 | 2.662 |
| lock_node_min_v | | 0.081 | | 0.111 | | 0.061 |
| lock_node_max_v | | 2.970 | | 2.887 | | 2.887 |
| lock_time_us | 10.25 | 10.28 | 11.98 | 12.02 | 10.32 | 10.39 |
| lock_loop_us | 1.40 | 1.43 | 1.42 | 1.46 | 1.47 | 1.54 |
| drift_phase_error_ns | 1.228 | 1.256 | 1.096 | 1.113 | 1.549 | 1.622 |
| drift_hi_phase_error_ns | 1.077 | 1.086 | 1.096 | 1.113 | 1.026 | 1.043 |
| drift_lo_phase_error_ns | 1.228 | 1.256 | 1.090 | 1.107 | 1.549 | 1.622 |
| drift_cycle_slips | 0 | 0 | 0 | 0 | 0 | 0 |
| drift_hi_steps, drift_lo_steps | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| CPU of the command (s) | 13.0 | 14.5 | 12.3 | 13.5 | 11.6 | 14.3 |

The lock detector still fires at every corner and word. vtune now stays between 0.17 and
2.80 V. The low end is where the down current and the bleed fade, and the pump's node
itself goes no lower than 0.06 V. At the top the up current holds 489 µA at 3.0 V at tt, so
the top changes little and the pump's node reaches 2.97 V. At ss, where vdd is 3.135 V, the
up current has fallen to 250 µA at 3.0 V.

Timed on its own, the ramps took 7.6 to 8.6 s of CPU with the old code and 8.5 to 9.5 s
with the new one, and the cold start 2.3 to 3.2 s against 3.1 to 4.1 s. As a check on the
whole segments, the tt cold start ran once more with every segment in 0.25 ns pieces. Lock
times came out the same, vtune and node extremes moved by 0.5 mV at most, and it took
71.6 s of CPU against 3.3 s.

`make model WORD=20.03125 FITTED=F` at b95ec0d gives a fractional spur of -73.9, -76.0 and
-74.2 dBc at 3.125 MHz (tt, ss, ff), with no reading 10 dB over its floor. Each run takes
about 11 s of CPU, 8 s of them in the spur run.

## The bank step run at the low comparator

The lo steps grow by 17 to 73 ps. A step run follows the loop with a straight tuning curve of
the smaller of the two bands' slopes, so its vtune moves by the step over that slope rather
than to the landing on the new band's curve. At ff the step at the low comparator goes from
0.784 V with 7.9 MHz/V for 18.6 MHz. The modelled vtune then runs to about 3.1 V, where the
landing is 1.45 V. After the step the locked phase sits 132 ps later than before, close to
the change of the lock offset Ibleed·T/Iup between 0.78 and 3.14 V (0.12 ns). The old code,
with the currents of 1.6 V, gives 1.549 ns for the same run. The lo steps end at 2.12 V at
tt (landing 1.47 V) and 1.71 V at ss (landing 1.51 V), and the hi steps end within 0.07 V of
their landing. The lo figures, most of all at ff, therefore read the pump at voltages that
the loop does not reach. A step run on the band's own tuning curve would remove this.
