# Jitter by source and the reference spur

ngspice has no periodic noise analysis and its devices are silent in transient, so the
jitter here is an estimate. Each source's device noise comes from .noise at an operating
point of its block, a simulated sensitivity carries it to the output phase, and the loop's
G(f) from the model (Perrott, Trott and Sodini, Section III) shapes it. The integrated jitter
runs from 10 kHz to 50 MHz and is the worst of the words 19.5, 19.6, 20.0, 20.25 and 20.5,
which move only N (and with it G and the output frequency).

model/convclock/noise.py holds the model and `figures(setup, folder, jobs, loop,
vco_figures, pump_figures, pfd_figures)` runs the decks at the corner. `python3 -m
convclock.noise --corner tt --plot doc/noise_tt.png` runs it alone (from model/, with
PYTHONPATH set as the Makefile sets it), with the pump, detector and input-capacitance
benches and the tuning runs of the bands around 2.0 GHz that it needs (`--bands`, 6 to 10 at
tt, 0 to 4 at ss and 9 to 13 at ff).

## Sources

| source | bench | how it reaches the output |
|---|---|---|
| VCO | bench/vco_isf.sp, bench/vco_cycle.sp, bench/vco_phase_noise.sp | ISF from charge kicks, tank noise currents from .noise at 16 phases of the cycle, through 1 - G |
| pump | bench/pump_noise.sp, up and reset states | windowed by the pulses, 2 pi N / Icp times G |
| bleed | bench/pump_noise.sp, every state | always on, 2 pi N / Icp times G |
| bias | bench/pump_noise.sp, reference runs | both references with their correlation, 2 pi N / Icp times G |
| filter resistors | bench/pump_noise.sp, filter driven by a current | referred to the pump current, 2 pi N / Icp times G |
| detector and shifter edges | bench/edge_noise.sp | rest noise over edge slope, white at the reference, 2 pi f_vco times G |
| modulator | none | (1/12)(2 sin pi f T)^(2m) with m = 3, summed by the divider, times G |

**VCO.** The kick bench runs vco_core with its coil, the CML buffer and the same loads as the
tuning bench, at the band and vtune that the search picks for 2.0 GHz, at 200 steps a cycle.
32 kicks of 100 fC, alternating in sign and 17 cycles apart, land at phases spread over one
cycle. The lasting phase shift of each kick per coulomb, fitted with four harmonics, is the
ISF h(theta) = c0 + sum cn cos(n theta + psi_n). The tank's differential noise current comes
from .noise of the same circuit at its operating point, referred to a test current between
tp and tn, at baseband and around the first four harmonics. The free-running phase noise is
then (c0^2 S_i(f) + sum cn^2/2 S_i(n f0)) / (2 pi f)^2 (Hajimiri and Lee, "A General Theory
of Phase Noise in Electrical Oscillators", Sections III and IV). The pair at its balanced
operating point is the pair at the zero crossing, where the ISF peaks.

That stationary figure is still printed (vco_pn_1mhz_stationary_dbc), but the jitter and the
plot now take the noise over the cycle: .noise at 16 phases with the tank held, each device's
noise weighted by the ISF at its phase (see the note on the VCO's noise over its cycle).

**Pump, bleed and bias.** The pump bench holds the output at 1.6 V and reads its
short-circuit noise current in three states: off (bleed alone), up, and up with down (the
reset). In lock the up pulse lasts the offset plus the reset, taken from the pump and
detector benches at the corner. The pump's own devices reach the output only during their
pulse, so their noise is windowed: the sum over k of d^2 sinc^2(k d) S(|f + k fref|), which
is d^2 S for slow noise and d S for white noise. The bleed is never gated and counts in full.
The bias feeds the pump and the bleed from one reference, and in lock the up charge equals
the bleed's charge, so their common slow noise cancels. Two sense sources in the pump's bias
inputs and three .noise runs give that correlation (see the note on the bias correlation).

**Filter.** The filter cell with the VCO's measured input capacitance is driven by a current
at its pump node, and its resistors' noise at vtune over |Z|^2 is the equivalent pump current.

**Edges.** The detector, both up and down shifters and the down shifter on the divider output
run one transient in lock (div 1.6 ns after ref) for the edge slopes, and .noise at rest for
each node's integrated noise from 10 kHz to 100 GHz. Every edge that moves the pump's charge
(up and down at the detector and at the shifters, both edges, and the divider's rising edge)
adds (sigma_v / slope)^2, and the sum is a white timing error at the reference rate. This is
an equivalent of the noise at the switching point, not that noise itself: a node at rest
holds about kT/C, as it does mid-edge, but without the gain of the switching stage.

## Reference spur

bench/pump_ripple.sp drives the pump through both shifters with the lock pulses (up for the
offset plus the reset, down for the reset, every 10 ns) into the filter cell with the VCO's
measured input capacitance at vtune, from 1.6 V on every filter node. The 100 MHz line A of
vtune over the last 5 of 16 periods, fitted with a straight line for the drift, gives the
spur as 20 log10(Kvco A / (2 fref)) with the largest window Kvco that the VCO bench measured.

## Results

Runs build/noise/tt, build/noise/ss and build/noise/ff of `python3 -m convclock.noise`, model
on schematic noise. The loop is the model's at word 20 with the VCO gain of the band that
the search picks for 2.0 GHz, the corner's pump currents and the filter at its design
values with the measured VCO capacitance in C4. The spur uses the filter cell at the corner.

| figure | tt | ss | ff |
|---|---|---|---|
| integrated jitter, worst word (fs) | 627 | 664 | 648 |
| worst word | 19.5 | 19.5 | 19.5 |
| VCO (fs) | 300 | 373 | 347 |
| modulator (fs) | 432 | 383 | 461 |
| pump switches and sources (fs) | 233 | 287 | 192 |
| bleed (fs) | 170 | 182 | 151 |
| bias (fs) | 164 | 175 | 149 |
| filter resistors (fs) | 79 | 91 | 66 |
| detector and shifter edges (fs) | 14 | 23 | 9 |
| modulator's share of the jitter power (%) | 48 | 33 | 51 |
| VCO phase noise, free-running, 1 MHz (dBc/Hz) | -116.8 | -115.2 | -115.3 |
| VCO ISF rms (rad/C) | 4.09e11 | 5.12e11 | 4.95e11 |
| band, vtune (V), f0 (MHz) | 6, 1.43, 2003 | 2, 1.38, 2003 | 11, 1.50, 2002 |
| edge timing error a cycle (fs rms) | 69 | 123 | 42 |
| vtune ripple at 100 MHz (uV) | 557 | 371 | 874 |
| largest window Kvco of the tuned bands (MHz/V) | 32.5 | 32.2 | 33.6 |
| reference spur (dBc) | -80.9 | -84.5 | -76.7 |
| CPU of the noise and spur decks (s) | 332 | 393 | 346 |
| CPU of the whole run, block benches included (s) | 894 | 1130 | 1041 |

The jitter limit of the specification (1500 fs at tt) and its stretch (1200 fs) are both met
at tt, and the worst spur (-76.7 dBc at ff, where the vtune ripple is largest) is 37 dB inside
its limit. The modulator is the largest single source at tt and ff, the VCO at ss. At tt the
jitter falls from 627 fs at word 19.5 to 590 fs at 20.5, because the loop gain falls with N.
The CPU times were taken on a shared machine with about twice as many runs as cores.

![phase noise by source at tt](../noise_tt.png)

## Not in the estimate

- The reference input's own noise, which is outside the IP.
- The divider's CML and CMOS 2/3 cells and the CML-to-CMOS converter. Their edges have no
  rest state in a short bench that we could run within the CI budget.
- Noise on the varactor gate feeds, which moves the tank capacitance directly.
