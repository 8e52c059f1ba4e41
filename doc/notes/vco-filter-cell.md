# Loop filter cell, second cut

cells/lf.spice holds the second-cut values. Each element is one kit device or an array of
equal units, sized against a .ac of the device at tt rather than from the nominal density,
because cap_cmim carries a perimeter term and rppd an end resistance.

| element | value | kit device | measured at tt |
|---|---|---|---|
| R1 | 7.94 kΩ | rppd w=2u l=61.16u | 7.938 kΩ |
| C1 | 174.2 pF | cap_cmim 29.95 × 29.95 µm, m=129 | 174.19 pF |
| C2 | 4.15 pF | cap_cmim 19.83 × 19.83 µm, m=7 | 4.151 pF |
| R3 | 7.0 kΩ | rppd w=1u l=27u | 7.007 kΩ |
| C3 | 0.52 pF | cap_cmim 18.57 × 18.57 µm | 0.520 pF |
| R4 | 6.3 kΩ | rppd w=1u l=24.25u | 6.300 kΩ |
| C4, drawn | 0.52 pF | cap_cmim 18.57 × 18.57 µm | 0.520 pF |

The drawn cap_cmim area is 0.1192 mm², within the 0.12 mm² we allowed for the filter.

## Check against the planned impedance

We drove the cell's input with a 1 A AC current at tt, 27 °C, with 0.8 pF at vtune standing
for the VCO, and compared v(vtune) from 10 kHz to 100 MHz (10 points a decade) with the
model's impedance of the planned values (convclock.filter.LoopFilter with R1 7.94 kΩ, C1
174.2 pF, C2 4.15 pF, R3 7.0 kΩ, C3 0.52 pF, R4 6.3 kΩ, C4 0.52 + 0.8 pF). The cell stays
within 0.08 dB and 0.24° of the model over the whole range. The largest difference is at
100 MHz, where the rppd's own capacitance starts to show. The zero sits at 115 kHz and the
poles at 4.95 MHz (C2), 43.7 MHz (R3C3) and 19.1 MHz (R4C4), as planned. The run took 0.3 s.

The loop decks preset the filter on n1, n3 and the capacitors' inner nodes. Those names are
unchanged.
