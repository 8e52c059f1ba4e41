# Loop model and loop measurements

The loop model is a sampled z-domain loop in the method of Perrott, Trott and Sodini ("A
Modeling Approach for Sigma-Delta Fractional-N Frequency Synthesizers Allowing Straightforward
Noise Analysis", IEEE Journal of Solid-State Circuits, 2002). The PFD and pump deliver one
charge a reference cycle, Icp·Δt − Ibleed·T, as in the paper's impulse-train PFD (Section
III-A). The divider is an accumulator of n[k] (Section III-D), and the closed loop is
G(f) = L/(1+L) as in its parameterization (Section V).

## Frequency domain

The filter is any passive RC network, given as nodal G and C matrices with the node voltages
as its state. We sample the loop at the reference edges. A charge q added to the pump node at an edge runs
through the filter's exact state-space solution for one period, and the divider edge moves
earlier by Kvco·∫vtune dt / f_vco. That gives L(z) as an impulse-invariant transform, so it
keeps the aliases that the continuous L(f) = Icp·Kvco·Z(f)/(N·j2πf) drops. With the filter's
C2 the two agree to 0.01° at the crossover. Without C2 the sampled proportional path lags by
about half a period, and a test checks that lag against the closed form.

The phase margin and crossover come from |L| = 1, and the bandwidth is where |G| last falls
through −3 dB. A loop whose closed-loop poles lie outside the unit circle raises an error
instead of returning a margin. That is how a swapped pump sign shows up.

## Time-step simulation

The simulation steps from edge to edge. Between edges the pump current is constant (bleed
alone, or bleed plus ±Icp during a pulse), so each interval is solved exactly in the filter's
modes. The divider edge is where f_vco·t + Kvco·∫(vtune − vtune_lock) dt reaches the count
so far, found by Newton's method inside the interval. The pump pulse can be rectangular
(default) or an impulse at the later of the two edges. We stop and flag a slip when the
divider edge falls more than 0.9 T from its reference edge.

A step response starts from an ideal locked state, runs 1500 cycles so the bleed ripple
settles, and then shifts every later reference edge by the step. A positive step makes the
reference later, so the error first drops by the step.

## Definitions

These apply to the model and to the closed-loop run alike, because the model calls the
measurement code.

| figure | definition |
|---|---|
| phase error | divider edge minus reference edge at each reference edge, in ns, the static offset included |
| settled value | mean phase error over the last 64 reference cycles |
| settling time | from the step to the first reference edge after which every error stays within the band of the settled value; the band is 1 % of the step unless given |
| peak error | the largest deviation from the settled value after the step, signed |
| overshoot | the largest deviation past the settled value, against the sign of the peak and after it |
| lock | every error of the last 64 cycles within ±window of the settled value (0.25 ns unless given), and vtune inside 0.8 to 2.4 V over those cycles |
| count check | VCO rising edges in each divider period equal the modulus set for that period |
| sign check | after the step, vtune over the next 6 edges moves the way that cuts the error (up for a late divider), and the deviation has shrunk |
| agreement | \|model − run\| / \|run\| · 100, for the settling time and for the peak error's magnitude |

For a reference phase step the peak error is the step itself, seen on the first edge after it,
so the peak agreement shows mainly that the step landed where intended. The overshoot is the
figure that depends on the loop's damping and is reported beside it.

## Results

All figures come from the model at the first cut's design values (Icp 0.5 mA, Ibleed 80 µA,
Kvco 30 MHz/V, N 20, fref 100 MHz, and `filter.example()`, the first cut's placement as ideal
elements with 0.3 pF of VCO input), with a 1 ns reference phase step and rectangular pump
pulses. The gain factor scales Kvco. No ngspice run is behind them, and they are a worked
example rather than a corner: at a corner the model takes the filter of the lf cell and every
other figure from fitted.json (see the notes on the filter and the fitted parameters).

| gain | crossover | phase margin | bandwidth | settling, 1 % (10 ps) | settling, 20 ps | peak | overshoot |
|---|---|---|---|---|---|---|---|
| 0.7× | 0.640 MHz | 62.1° | 1.016 MHz | 3.33 µs | 2.77 µs | −1.000 ns | 0.160 ns |
| 1.0× | 0.887 MHz | 59.8° | 1.500 MHz | 3.04 µs | 2.40 µs | −1.000 ns | 0.147 ns |
| 1.35× | 1.158 MHz | 55.8° | 2.048 MHz | 2.74 µs | 2.06 µs | −1.000 ns | 0.167 ns |

Impulse pulses give the same settling time at nominal gain and 0.149 ns of overshoot. The
settled error is 1.600 ns in every case, the bleed offset Ibleed·T/Icp.

With the MASH 1-1-1 reference at word 19.525 driving n[k], the loop holds lock and the error
swings from 0.67 ns to 2.56 ns about the 1.6 ns offset (model, 4000 cycles). The up pulse
therefore never drops below 0.67 ns in the model, which has no reset pulse or pump mismatch.

## Edges

The loop measurements find edges with their own linear interpolation between samples, because
no shared edge function existed when they were written.
