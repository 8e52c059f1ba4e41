# The VCO's noise over its cycle

The VCO's device noise is cyclostationary. The cross-coupled pair is noisy only while it
balances, for about 0.13 rad around each zero crossing, and the tail's current reaches the
tank only while the pair steers it to one side. The first estimate took .noise at the
balanced operating point and treated it as stationary over the whole ISF. It is still printed
(vco_pn_1mhz_stationary_dbc), but the free-running spectrum that the jitter and the plot use
now comes from .noise at 16 phases of the cycle, each device weighted by the ISF at its phase.

## Method

**Cycle.** bench/vco_cycle.sp runs the same circuit as the kick bench (vco_core with its coil,
the CML buffer and the stand-in loads, at the band and vtune that the search picks for
2.0 GHz) free-running up to 40 ns, where the kick bench's first kick lands, and writes every
node over the last 2.5 cycles. Phase 0 is the rising crossing of v(tp, tn), as for the kicks.

**Phases.** The 16 phases crowd at the pair's balance, the crossings of its base difference,
which lead the tank's crossings by 0.033 rad at tt through the base coupling:
theta = theta_b + u - 0.45 sin 2u on an even grid of u. Each phase weighs
(1 - 0.9 cos 2u) / 16 in the cycle's mean, so the spacing is 0.04 rad at the balance and
0.75 rad at the peaks. Rerunning the phase decks on the tt cycle with 8, 12, 16, 24 and
32 phases gave a total of -114.1, -116.9, -116.8, -116.9 and -116.9 dBc/Hz at 1 MHz, so
16 phases are within 0.1 dB (this check is not part of the bench).

**Noise at a phase.** bench/vco_phase_noise.sp holds tp and tn with sources at the cycle's
voltages, and every node coupled to the tank through a capacitor (pair bases, varactor gates
and the top slice's channel nodes, bank unit nodes, buffer bases) through 1 MH feeds, which
hold it at DC and are open for the noise. The tail, the mirror, the bias cell and the gate
ladder settle to their own operating point for that phase. The output is half the difference
of the currents into the two tank sources, which is the short-circuit noise current in the
sense of the kicks' test current. The held tank has no resonance, so one sweep from 1 kHz to
10 GHz gives both the baseband and the harmonics. Unit test currents into the nodes that both
sides share (the tail, the base bias, the gate ladder, vtune, the buffer's tail and base bias)
give the sign of those paths at each phase, which turns with the pair's imbalance.

**Integration.** Every noise part that ngspice lists for a device is one source, with density
S(theta, f) into the tank at each phase and sign s(theta). With h(theta) the ISF from the
kicks (four harmonics, its phases kept) and W(theta) the source's level near n f0 weighted by
cn^2, the free-running phase noise is

(2 pi f)^2 S_phi(f) = mean(h s sqrt S(f))^2 + mean(h^2 W) - mean(h s sqrt W)^2.

The first term carries slow noise through the mean of h alpha, the second white noise through
the mean of h^2 alpha^2 (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators", Section IV), and the last keeps the white noise's slow part from being counted
twice. For a source that does not change over the cycle this is the stationary formula. The
sources are summed by group: pair (XQa, XQb and their base network and bias), tail (XQtail,
its emitter resistor, the mirror and the tail filter), bias (the bias cell's line into the
mirror), varactor (slices, gate ladder, bank units), buffer and coil.

**Leeson's figure.** vco_leeson_1mhz_dbc is 10 log10(2 F k T / Ps (f0 / (2 Q df))^2) with
F = 2, the corner's temperature, f0 from the cycle, and Ps = A^2 / (2 Rp). A is the cycle run's
differential peak swing, and Rp and Q come from an AC run of the loaded tank with the tail off
(vco.tank_check) at the same band and vtune.

## Results

Runs build/noise/tt, build/noise/ss and build/noise/ff of
`env PYTHONPATH=model .venv/bin/python -m convclock.noise --corner C --jobs J --plot
/tmp/pn_C.png`, with --bands 1,2,3,4,5 at ss and 10,11,12,13,14 at ff so that the band
matches the CI run's. Model on schematic noise. The loop is the standalone run's own (tuning
subset of bands and its own filter and pump runs at the corner), so its jitter differs from the blocks bench's.

| figure | tt | ss | ff |
|---|---|---|---|
| band, f0 (MHz) | 7, 2002.8 | 3, 2003.4 | 12, 2002.4 |
| VCO phase noise at 1 MHz, over the cycle (dBc/Hz) | -116.8 | -114.6 | -118.4 |
| the same, stationary at the balance (dBc/Hz) | -115.6 | -114.9 | -116.4 |
| pair (dBc/Hz) | -123.2 | -121.2 | -125.0 |
| tail (dBc/Hz) | -130.2 | -128.8 | -131.9 |
| bias cell's line (dBc/Hz) | -119.1 | -116.8 | -120.4 |
| varactors and bank (dBc/Hz) | -130.8 | -128.4 | -133.9 |
| buffer (dBc/Hz) | -142.4 | -139.2 | -144.8 |
| coil (dBc/Hz) | -126.9 | -124.5 | -129.3 |
| Leeson, F = 2 (dBc/Hz) | -122.5 | -120.1 | -125.0 |
| swing A (V), Rp (ohm), Q, Ps (mW) | 0.441, 195.3, 7.68, 0.498 | 0.384, 198.2, 7.79, 0.372 | 0.512, 199.7, 7.87, 0.655 |
| VCO jitter (fs) | 284 | 415 | 232 |
| total jitter, worst word (fs) | 778 | 777 | 799 |
| CPU of the noise and spur decks (s) | 228 | 471 | 325 |

The tt run used the phase deck before its nodesets were added. Rerunning its cycle and phase
decks with the nodesets gave every group's figure to 0.001 dB. At ss the phase runs take 8 to
22 s each against 0.3 s at tt, because each of their seven operating points needs gmin
stepping at 125 C, so the VCO's cycle adds about 260 s of CPU at ss and 45 s at tt.

The stationary figure at tt is close to the new total, but its make-up is not. At the balance
the pair carries 7.2e-22 A^2/Hz into the tank, and once it has switched only 4.4e-24 A^2/Hz,
so over the cycle it falls by 7.6 dB to -123.2 dBc/Hz. The ISF is largest at the balance too,
which is why the fall is not larger. The tail's and the bias cell's current gives no
differential current at the balance and all of it once the pair has switched, so the
stationary estimate left them out. The bias cell's flicker noise, mirrored 35 times into the
tail, is now the largest share at 1 MHz. It reaches the phase through the mean of h s alpha,
which is nonzero mainly because the pair switches 0.033 rad ahead of the tank's crossing.
That residual is sensitive: one standard deviation of the kicks' fit in the ISF's first sine
term (7e9 rad/C) moves the bias share by +1.9 and -2.4 dB and the total by 1.2 dB. The bias
share falls at 27 to 38 dB a decade (-92.2 dBc/Hz at 100 kHz, -156.7 at 10 MHz), so it counts
in the jitter mostly where the loop still suppresses the VCO.

![phase noise by source at tt, the VCO over its cycle](../vco_noise_cycle_tt.png)

## The gap to Leeson's figure

The estimate lies 5.7, 5.5 and 6.6 dB above Leeson's figure at tt, ss and ff. At tt it lies
5.7 dB above Leeson's -122.5 dBc/Hz. The tank's own losses (coil,
varactors and bank, buffer) give -125.3 dBc/Hz, which is Leeson's figure for F = 1
(-125.5 dBc/Hz), so that part agrees. The pair and the tail add 1.9 times the tank's noise,
an effective F of 2.9 (4.7 dB) where Leeson's formula assumes 2, which brings the total to
-120.6 dBc/Hz. The remaining 3.9 dB is the bias cell's flicker, which Leeson's formula has no
term for. At ss and ff the tank's part lies within 0.25 dB of Leeson's F = 1 figure too, and
the pair and tail give an effective F of 4.3 and 5.3 dB. The design review's premise of a Leeson figure near -127 dBc/Hz could not be
reproduced: with 0.385 mW, Q 7.34 and f0 2.0 GHz the formula gives -121.0 dBc/Hz.

## Not in the estimate

- The correlation between the bias cell's VCO line and its pump lines, whose noise the pump's
  bias share already counts.
- The tail node's own capacitance current over the cycle: each phase is taken quasi-static,
  with the tail at the operating point that the held bases give it.
- ISF harmonics above the fourth, and the noise near harmonics above the fourth, which the
  white term takes at the ISF-weighted level of the first four.
