# Testbenches

Plain ngspice decks. The Python runner in model/convclock writes each deck's header (models and
corner), its cells and any generated stimulus into a run folder of its own, and reads back the
figures that the deck prints as `name = value`. Each run uses one ngspice thread.

| deck | what it simulates | figures |
|---|---|---|
| vco_tune.sp | one band's tuning curve, vtune stepped over 0.6 to 2.4 V, the unit gates held by bank_hold.inc; the blocks bench and the loop's fit run it one level a run from the operating point, and the bank step holds unit 7's gate at a staircase of levels on the same deck | frequency per level, currents, swing, the pair's peak Vce and Vbc |
| vco_cin.sp | the VCO's input capacitance at vtune | Cvco at 0.8 to 2.4 V |
| bankdrv.sp | the bank driver through all 16 codes, slow low and then high, each output loaded by one unit switch | wrong outputs, settling with slow low, reference start |
| bankdrv_ramp.sp | the bank driver's 7 to 8 and 8 to 7 steps with slow high, unit 7's gate against time, no oscillator | time to the switch's range, slope, 10 to 90 %, full swing, supply current |
| vco_isf.sp | small charge kicks across the tank at spread phases | phase shift per kick, for the impulse sensitivity |
| vco_noise.sp | .noise of the core at its operating point | tank noise currents at baseband and near four harmonics |
| vco_cycle.sp | the free-running oscillator at the kick bench's band and vtune, up to its first kick | the last cycles of the tank and of every node coupled to it through a capacitor |
| vco_phase_noise.sp | .noise with the tank and its coupled nodes held at one phase of the cycle, one run a phase | noise current into the tank per device, the sign of the tail's, base bias's, ladder's and vtune's paths |
| pump.sp | pump currents over the output range, driven through the level shifters | Icp up and down, bleed, Icp R1, offset |
| pump_charge.sp | net charge a cycle against up width in 50 ps steps, driven by the detector | lock range, deviation from a line, the bend |
| pump_lock.sp | the pump in lock around its zero-charge phase, one mismatch sample a run | one-sided margin over the modulator's swing |
| pump_gate.sp | bias, shifters and pump, gate released with up and then dn asserted | the up and down currents after each release, read for their 10 % and 90 % times |
| pump_preset.sp | the preset switch into the loop filter with the pump gated | settling to vmid |
| pump_noise.sp | .noise of bias, shifters, pump and filter at the pump's lock states | noise currents by device group |
| pump_ripple.sp | the offset's up pulse every period against the bleed, into the filter and Cvco | vtune ripple at 100 MHz |
| pfd.sp | the detector's pulse widths against input phase | reset width, shifter delay, reset over shifter delay, current |
| edge_noise.sp | .noise at rest and the edge slopes of the detector and shifters | edge jitter |
| lockwin.sp | the lock window cell behind the detector, up-minus-down width swept | window_lo_ns, window_hi_ns, power |
| lf_elements.sp | each element of the loop filter alone at the corner | conductance and capacitance per element |
| lf_ac.sp | .ac of the whole loop filter | vtune over pump current, 10 kHz to 100 MHz |
| divider.sp | the multi-modulus divider driven at the tank's least swing through the tank's loss resistance, with its bias from the bias cell and its next stages as loads, stepped through N = 16 to 24 in one run, one period each in the blocks bench at the corner's VCO top (band 0 at 2.4 V); a short run holding the first modulus places the changes, and the window check writes the modulus near the div edges on the same deck | count per modulus, delay, current, largest Vbc of every CML transistor |
| divider_sweep.sp | the same divider, bias and loads as divider.sp at one static modulus, driven at the loaded tank's least swing with its frequency stepped from 1.95 to 2.10 GHz in 10 MHz steps and its phase kept continuous, each frequency held for one expected divider period after a settle of about 15 ns; one run a modulus at -40 and at 125 C (bench divider) | count of every period at the step where its midpoint falls, periods missed |
| divide.sp | the prescaler alone, driven through the tank's loss resistance at the least swing of the corner's own tuning runs, biased by the bias cell and loaded by cml2cmos and two cmos_div23 clock inputs, held at p1 p0 = 00 to 11 with mi high, at 11 with mi low, and at 00 with mi toggling every five input cycles in one run; one run a clock frequency at 2.0, 2.5, 3.0 and 3.5 GHz (signoff/prescaler.toml, bench divide, on the extracted prescaler) | fmax at op and at the CMOS output, counts per modulus, current, the drive used |
| div_cells.sp | the divider's cells on separate supplies, with ideal bias currents so each cell's own current is read | current of each cell |
| lvshift.sp | the 1.2 to 3.3 V level shifter | delay |
| bias.sp | the beta multiplier, the flat reference and start-up | currents, taps, start-up time |
| wincmp.sp | the window comparators on a slow vtune ramp | thresholds and hysteresis |
| searchcnt.sp | the search counter on bursts of known length | count, clear |
| mash_cosim.sp | mash111 in d_cosim on a 100 MHz clk_div | mean modulus over 200 cycles |
| loop_warm.sp | the detector alone from power-up, pump output held at the locked vtune | settled bias lines and the pump's pu, which the loop runs clamp to until 30 ns |
| loop_settle.sp | the closed loop with a fitted oscillator and divider and a 2.5 ns reference step | lock, settling, peak, pulse widths |
| loop_full.sp | the closed loop on transistors alone, the whole top level with the band bits static and slow high, bankdrv's nodes clamped to its operating point until 30 ns, started in lock on its own divider edge, 18 reference cycles with a step each way | count, correction sign, power, unit gate levels |
| loop_bank.sp | bankdrv alone at the loop's band with slow high, operating point | the gate, reference, level and sense nodes that the ten cycles start from, and bankdrv's supply |

models/ holds the modulator as the settling run clocks it, from the digital edge of the fitted
oscillator and divider.

bank_hold.inc is a bench fixture: it holds vco_core's unit gates at the levels that bankdrv's
outputs hold in steady state for a band, so no oscillator bench carries the driver's devices.
The loop's ten cycles carry bankdrv itself.
