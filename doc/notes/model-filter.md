# Loop filter values

The loop filter is a fourth-order passive network of rppd and cap_cmim. The pump drives a node
with C2 to ground and R1 in series with C1 to ground. R3 leads from there to a node with C3,
and R4 leads on to vtune, where C4 sits. C4 includes the VCO's vtune input capacitance, so
the drawn capacitor is C4 less that capacitance.

| element | value | note |
|---|---|---|
| R1 | 7.94 kΩ | Icp·R1 = 3.97 V at Icp = 0.5 mA |
| C1 | 141.5 pF | zero at 142 kHz |
| C2 | 3.45 pF | pole at 5.95 MHz |
| R3 | 10 kΩ | |
| C3 | 1.44 pF | R3C3 pole at 11.1 MHz |
| R4 | 14.4 kΩ | |
| C4 | 0.50 pF | total at vtune, R4C4 pole at 22.1 MHz |
| Cvco (assumed) | 0.30 pF | the VCO's share of C4 |
| C4 drawn | 0.20 pF | cap_cmim |

The drawn capacitance is 146.6 pF, which is 0.098 mm² of cap_cmim at 1.5 fF/µm².

## How the values were set

We placed the zero and the poles against the crossover as the architecture asks (zero at
crossover/6, C2 pole at 6×, R3C3 and R4C4 poles near 12× and 25×), then raised the C2 pole to
7× and the R3C3 and R4C4 poles to 13× and 26× of the 0.85 MHz placement frequency, and set R1
so that the closed-loop bandwidth of G(f) comes out at 1.5 MHz. C4 was raised from the first
cut's 0.37 pF to 0.5 pF, because at least 0.2 pF of it must be drawn beside the VCO's 0.3 pF,
and R4 was lowered to keep the R4C4 pole in place.

The first cut (R1 7.65 kΩ, C1 147 pF, C2 4.2 pF, R3 10 kΩ, C3 1.56 pF, R4 20 kΩ, C4 0.37 pF)
gives 59.1° and 1.45 MHz at nominal gain, but only 51.3° at the worst spread (gain 1.35× with
every RC time constant 1.23× longer). With C4 at 0.5 pF and R4 at 15 kΩ that worst case falls
to 50.6°, below the 51° we want. Moving the C2 pole out by 17 % and the R3C3 and R4C4 poles
by 8 % and 4 % buys the margin back. It costs about 1.7 dB of loop attenuation at 20 MHz
against the first placement at the same bandwidth.

The crossover lands at 0.887 MHz rather than 0.85 MHz. That is the price of centring the
bandwidth at 1.5 MHz with this pole placement.

## What the model gives

All figures below come from the model (convclock.loop, the sampled z-domain loop) with
Icp = 0.5 mA, Ibleed = 80 µA, Kvco = 30 MHz/V, N = 20 and fref = 100 MHz. No circuit was
simulated for them. The sampled and the continuous open-loop gain agree to 0.01°, because the
pump's charge impulses make the discretisation impulse-invariant, with no half-period hold.

| case | crossover | phase margin | bandwidth of G(f) |
|---|---|---|---|
| nominal | 0.887 MHz | 59.8° | 1.500 MHz |
| gain 0.7× | 0.640 MHz | 62.1° | 1.016 MHz |
| gain 1.35× | 1.158 MHz | 55.8° | 2.048 MHz |
| Kvco 26 MHz/V | 0.779 MHz | 61.1° | 1.283 MHz |
| Kvco 38 MHz/V | 1.095 MHz | 56.8° | 1.923 MHz |
| worst of the grid below | 1.125 MHz | 52.1° | |

The grid runs the loop gain from 0.7× to 1.35× in 14 steps and the RC time constants from
0.8× to 1.23× in 10 steps, each time-constant factor taken three ways (all in the resistors,
all in the capacitors, split evenly). The pump current follows 1/R of rppd, so Icp·R1 stays
put and the gain factor carries its ±8 % with the Kvco spread. The VCO's 0.3 pF does not move
with the capacitor corner. The worst case is the highest gain with the longest time constants
held in the resistors.

The bandwidth row holds from Kvco ≈ 25.9 MHz/V to ≈ 34.2 MHz/V at the nominal Icp·R1. A band
whose centre gain falls below that range at typical would miss the row, so the VCO's measured
gain at the band that word 20.0 picks decides it.
