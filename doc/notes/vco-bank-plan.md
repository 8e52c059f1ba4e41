# Thermometer bank: the plan

This plan replaces the binary bank (second review of the plan, cases S1 and S3; third review,
case G5). It was written before the circuit work and read by one reviewer with no part in it;
the reviewer's cases are in the design review's table.

## Split into two cells

- **vco_core** keeps the tank and the 15 equal units and nothing that decodes or slews. Ports:
  `vdd vss tp tn vtune vvar u0 .. u14 ib`. Unit k is the binary bank's LSB: cap_cmim
  9.55 um square on each side (about 0.14 pF), an sg13_hv_nmos switch of 22.4 um / 0.45 um in
  four fingers between the two bank nodes, and a 20 k rppd bleed from each bank node to vss.
  Its gate is the port u<k>. The bank holds 15 MOS devices, 30 capacitors and 30 resistors,
  where the binary bank with its gate RCs and bypasses held 14, 12 and 12.
- **bankdrv** decodes and slews. Ports: `vdd vss b0 b1 b2 b3 slow u0 .. u14`, all 3.3 V.
  - Decoder: static sg13_hv CMOS, unit k high when the band is greater than k, so band 0 has
    every unit off (fastest) and band 15 every unit on.
  - Driver per unit: a current-starved inverter charges a 4 pF cap_cmim on the unit's gate
    with about 0.1 uA either way. A tracker step changes one decoder output, so one gate ramps
    at about 25 mV/us while the others stay at their rails.
  - Bypass: with slow low (during the search) a transmission gate joins the decoder output to
    the unit's gate, so every gate follows the code within about 100 ns.
  - Slope reference: bankdrv has no ib port, so it makes its own reference with an rppd
    resistor into a diode-connected device and mirrors it into each driver. This holds the slope
    to about the spread of rppd, cap_cmim and vdd. A beta-multiplier copy rises with temperature.
  - Budget: 0.05 mA from vdd, nearly all of it in the reference.

## Numbers the plan expects

- Unit step at the window centre: 18 to 19.3 MHz over corners (trial cell, schematic).
- The switch moves its unit between about 0.5 and 1.2 V of gate, because the bank nodes sit at
  vss. At 25 mV/us that gives a 10 to 90 % frequency change of about 16 us, and at least the
  6.4 us that the drift model needs from the fastest corner.
- Full gate swing 0 to 3.3 V: about 130 us nominal. A falling step moves the frequency only
  late in its swing, so the tracker's wait has to cover the whole swing. The register's reset
  value (16384 cycles, 164 us) rises if the longest measured swing plus 10 % needs more.

## Benches

- **Oscillator runs** (tuning levels, input capacitance, noise, ISF): vco_core's unit gates
  are held at the levels that bankdrv holds in steady state. Each gate sits at vdd or vss
  through 5 k onto 4 pF (bench/bank_hold.inc, a bench fixture). No decoder or driver device is
  in any oscillator run.
- **bankdrv's own bench** (no oscillator): the right code at all 16 codes at ss -40 C, slow
  low and slow high. The unit gate against time for the 7 to 8 and 8 to 7 steps (unit 7
  moves) at every corner and both temperature ends. The gate is loaded with the unit
  switch's gate capacitance, its bank nodes at vss through their bleeds.
- **The step in frequency**: the oscillator's frequency at a staircase of unit 7's gate levels
  (band 7's other units static, vtune at the window centre), one level run each, as the
  tuning runs are counted. Frequency against time comes from the gate against time through
  that curve. The result is the frequency step on transistors, composed from two runs. The
  switch's own time constant, about 64 ohm times 0.1 pF, is about six orders of magnitude faster than the ramp,
  so the oscillator follows the gate quasi-statically. The bench prints the 10 to 90 % time,
  the full swing and the step size, both directions, at every corner and both temperature
  ends. It hands them to the fitted parameters for the drift model and the logic bench's plant.
- **Loop runs**: bankdrv sits in the top level between the band's level shifters and
  vco_core. The band is static in the ten cycles, so the driver cell holds still.

## Cost

The trial's 45 ns runs took 12.9 s for the binary bank and 23.0 s with the 15 units alone,
so each oscillator run costs about 1.8 times as much. The prescaler load makes it more. The
sweep therefore runs fewer levels: 0.8, 1.6 and 2.4 V at the temperature ends for range and
overlap, and the window's five levels at the corner's own temperature for Kvco per window
step.
