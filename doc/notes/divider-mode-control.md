# Divider mode-control loop at ss 125 C

## What failed

At ss (125 C, 3.135 V) the divider lost the prescaler's swallows for N = 17 to 19 inside the
output range. Scratch runs of the divider on the extracted prescaler, driven at the loaded
tank's least swing (0.1386 V a side through 138 ohm) with the modulus held and the input
stepped in frequency with its phase kept continuous, one period a step, counted:

| N | 1.95 to 2.04 GHz | 2.05 GHz | 2.06 GHz | 2.07 GHz | 2.08 to 2.10 GHz |
|---|---|---|---|---|---|
| 17 | 16 (to 2.03) | 17 | 17 | 17 | 17 |
| 19 | 18 | 16 | 19 | 18 | 19 |

A lost count of 1 is cell 1's swallow, a lost count of 3 both cells'. The project's benches had
not shown it, because the blocks bench ran the divider at 2.3 GHz only, where it counted every
modulus in the earlier CI runs.

## Cause

Cell 3's mo closes the mode-control loop back into the prescaler. It changes after cnt rises,
and cell 2 must see it before the next op edge, four input cycles after the one that started
it. At 2.035 GHz the path took 1.72 to 1.76 ns:

| stage | delay at ss 125 C |
|---|---|
| op to cnt, cml2cmos | 0.68 to 0.73 ns |
| cnt to mo3, cell 3's e flip-flop and two output inverters | 0.54 ns |
| mo3 to mit, the prescaler's two minimum mi inverters (1 and 0.5 um) | 0.50 ns |

mit then reached cell 2's e gate 0.17 to 0.33 ns before the next op edge. Written nodes of the
prescaler (scratch run, N = 17 at 2.00 and 2.06 GHz) show what follows. Where mi arrives
inside that window, cell 2's e master takes it late in its transparent half period, e2 rises
slowly, and cell 1's gate sees e2 too late for the input cycle in which it must swallow. Where
mi arrives less than about 0.17 ns before the edge the master misses it cleanly and takes it
one op period later, which counts right, so N = 17 counted right from 2.04 GHz and the 2.3 GHz
runs passed. N = 19 still missed single periods at 2.05 and 2.07 GHz. Where mi arrives more
than about 0.55 ns before the edge, the gate has settled before the master opens.

## Fix

The loop was shortened so that mi arrives early over the whole output range and beyond it.

| cell | change | delay at ss 125 C |
|---|---|---|
| prescaler | both mi inverters 4 and 2 um (PMOS, NMOS), from 1 and 0.5 um | mo3 to mit 0.50 to 0.20 ns |
| cmos_div23 | mo driven from the e flip-flop's slave node through one 4/2 um inverter, the mob stage removed, the slave gate and its driver twice as wide | cnt to mo3 0.54 to 0.28 ns |

The prescaler was redrawn by layout/prescaler.py. DRC, LVS, the extraction and the planted
layout fault stay clean. The new extraction lost the loaded tuning deck's operating point at
ss and ff 125 C, which the runner now recovers (doc/notes/vco-loaded-op.md).

With the fix mi arrives 1.11 ns after op rises at ss 125 C, 0.8 ns before the next op edge at
2.10 GHz. Scratch runs with N = 17 and 19 held counted right from 2.10 to 2.24 GHz at ss
125 C and failed from 2.26 GHz (N = 17) and 2.28 GHz (N = 19), above the VCO's top at ss
125 C (2.081 GHz, band 0 at 2.4 V). At tt and ff 125 C N = 17 counted right to 2.40 GHz, and
so did ss -40 C with the x4 variant without the wider slave. The blocks bench's own divider
check moved from 2.3 GHz to the corner's VCO top.

Attempts on the way, scratch runs at ss 125 C with the devices widened in the old extraction's
netlist, so with the old layout's wiring. The chosen cells were then drawn and extracted, and
the sweeps below run on that extraction.

| variant | mo3 to mit | cnt to mo3 | first miss above 2.10 GHz |
|---|---|---|---|
| mi inverters x4 | 0.20 ns | 0.56 ns | 2.18 GHz |
| mi inverters x8 | 0.15 ns | 0.58 ns | 2.22 GHz |
| x4, mo from the slave node | 0.20 ns | 0.39 ns | 2.26 GHz |
| x4, mo from the slave node through a 6/3 um inverter | 0.20 ns | 0.41 ns | 2.22 GHz |
| x8, mo from the slave node | 0.16 ns | 0.42 ns | 2.24 GHz |
| x4, mo from the slave node, slave twice as wide (chosen) | 0.20 ns | 0.28 ns | 2.26 GHz |

The first miss is for N = 17, stepping up from 2.10 GHz. Twice-wider output inverters on the
old mo stage left cnt to mo3 at 0.56 ns. The upper edge moves less than the delay, because the
master's window grows with the input period, and it depends on the history: the x4 variant
with mo from the slave node missed at 2.22 GHz in a run that started there.

## The sweep

The divider bench (bench/divider_sweep.sp, `make divider CORNER=ss`) now holds each modulus
from 16 to 24 and steps the input from 1.95 to 2.10 GHz in 10 MHz steps, one period a step, at
the loaded tank's least swing, at -40 and 125 C. Row divider_sweep of signoff/convclock.toml
fails on any period that misses its modulus.

Outside CI, `python -m convclock.measure.divider_sweep` with the corner's loaded least swing
from the CI run at 64da989 (0.1816, 0.1386 and 0.2435 V a side) counted every one of the 288
periods at each corner exactly:

| corner | periods missed, -40 and 125 C | CPU | wall, workers |
|---|---|---|---|
| tt | 0 | 3202 s | 1689 s, 2 |
| ss | 0 | 3822 s | 920 s, 5 |
| ff | 0 | 3291 s | 1732 s, 2 |

The loop bench's ten cycles at ss, which now run at word 20.45 (band 1, vtune 1.879 V, a
scratch script calling the loop bench's own functions, outside CI), counted every one of the
17 judged periods, moduli 18 to 23 among them, and corrected both reference steps with the
right sign at 50.7 mW.

