# Fitted parameters

`make blocks CORNER=...` (and the command bench `blocks` under signoff) writes every block
figure that the model needs to fitted.json in its run folder, then reads that file back and
runs the model on it alone. The file is the model's only source at that corner, so a figure
that is missing or not a number stops the model instead of falling back to a design value.

| key | contents | from |
|---|---|---|
| corner | name, temperature, supplies | the limits file |
| vco.frequency_mhz | frequency per temperature, band and tuning level | bench/vco_tune.sp at −40 °C, the corner's own temperature and 125 °C |
| vco.kvco_mhz_per_v | gain of every window step (0.8 to 2.4 V in 0.4 V steps), per temperature and band | the same curves |
| vco.kvco_centre_mhz_per_v | gain over 1.2 to 2.0 V, per temperature and band | the same curves |
| vco.drift | centre frequency and centre gain drift per °C from −40 to 125 °C, per band | the same curves |
| vco.input_capacitance | Cvco at vtune 0.8 to 2.4 V, band 8 | bench/vco_cin.sp |
| pump | up and down current, their mismatch, bleed, Icp·R1, static offset | bench/pump.sp |
| divider | delay | bench/divider.sp |
| filter | every element of the lf cell as conductance and capacitance matrices over its terminals, with its value | bench/lf_elements.sp, checked by bench/lf_ac.sp |
| noise | pump noise and VCO phase noise, null until their benches exist | |

Temperatures and bands are JSON keys, written as `"27"`, `"-40"` and `"0"` to `"15"`.

The phase margin is judged at every band and window step at the corner's own temperature.
Each step takes its own gain and the Cvco interpolated at the step's middle (1.0, 1.4, 1.8 and
2.2 V), with the corner's filter and pump current. The worst step is printed with its band,
vtune and gain (`phase_margin_band`, `phase_margin_vtune_v`, `phase_margin_kvco_mhz_per_v`).
The bandwidth is judged at the band that the search picks for word 20.0, at its window-centre
gain and the Cvco at 1.6 V.

Beside the sampled z-domain figures, the continuous loop L(s) = Icp·Kvco·Z(s)/(N·s) is built
in python-control and its margin (`control.margin`) and the −3 dB frequency of
G = L/(1+L) (`control.bandwidth`) are printed as `phase_margin_continuous_deg` and
`loop_bw_continuous_mhz`. The two agree within 0.01° when C2 is present, because the pump's
charge impulses make the sampled loop impulse-invariant. A large gap between them points at a
filter without a capacitor on the pump node.

## Results at the three corners

These come from the model on fitted parameters that the single bench functions wrote at each
corner: the VCO tuning bench at the corner's own temperature (16 bands), bench/vco_cin.sp,
the pump and bias benches, and the filter at the corner, all schematic. The divider bench and
the tuning runs at −40 and 125 °C were not part of these runs, so the drift and divider
entries stayed empty. A full `make blocks` run was not made for them.

| figure | tt | ss | ff |
|---|---|---|---|
| phase margin, worst band and step, sampled (°) | 49.67 | 48.56 | 50.54 |
| the same, continuous loop in python-control (°) | 49.67 | 48.56 | 50.54 |
| worst step: band, vtune, Kvco (MHz/V) | 0, 1.0 V, 34.5 | 0, 1.0 V, 32.2 | 0, 1.0 V, 36.8 |
| Cvco at that step (pF) | 1.18 | 1.11 | 1.24 |
| bandwidth at word 20.0, sampled / continuous (MHz) | 1.437 / 1.436 | 1.401 / 1.399 | 1.389 / 1.388 |
| band for word 20.0 and its centre Kvco (MHz/V) | 6, 27.5 | 2, 27.0 | 11, 26.4 |
| crossover (MHz) | 0.820 | 0.787 | 0.812 |
| one-sided margin over words (ps) | 669 | 676 | 661 |
| window-step Kvco, least to most (MHz/V) | 19.3 to 35.3 | 15.7 to 32.2 | 18.0 to 42.2 |
| Cvco from 0.8 to 2.4 V (pF) | 1.32 to 0.58 | 1.25 to 0.52 | 1.38 to 0.63 |

The worst step is the bottom of the window in the fastest band at every corner, where the VCO
loads vtune with its largest capacitance. The bench runs took 1144 s (tt), 1267 s (ss) and
1353 s (ff) of CPU time, nearly all of it the VCO tuning. The model figures took 20 to 26 s a
corner.
