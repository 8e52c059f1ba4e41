# VCO tank loss and Q

The VCO's tank is the 2 nH differential coil (a pi model with 1.142 Ω of series loss a side)
across vco_core's fixed capacitor, its four varactor slices and the 15-unit bank, loaded by the
cross-coupled pair, the CML buffer and the prescaler. We measure its loss with the pair's tail
off, on the loaded tuning deck. `vco.tank_deck` turns bench/vco_tune.sp, which carries the
extracted prescaler, into an AC bench:

- the core's reference input is held at ground, so the tail and the pair carry no current but
  keep their junctions (in the tt run the core draws 0.18 mA, the base divider's current)
- vtune is held at 0.8 V, the bottom of the window, and the start-up kick is removed
- a 1 A differential AC current from tn into tp gives the tank's impedance from 1 to 3.5 GHz in
  1 MHz steps
- a second copy of the coil on nodes of its own, fed the same way, gives the coil alone

From the impedance we take:

| figure | how |
|---|---|
| Rp | the peak of \|Z\|, from a parabola through the three highest samples |
| f0 | the frequency of that peak |
| Q | f0 over the -3 dB bandwidth of \|Z\| |
| Rp/(ω0 L) | with L the lone coil's at f0, a check on Q |
| coil Rp, coil Q | \|Z\|²/Re Z and Im Z/Re Z of the lone coil at the tank's f0 |

The blocks bench runs it at bands 0 and 15 at every corner and the corner's own temperature,
two runs of about 5 s, and prints `tank_rp_ohm_bN`, `tank_f0_mhz_bN`, `tank_q_bN`,
`tank_rp_over_wl_bN`, `coil_rp_ohm_bN`, `coil_q_bN` and `coil_l_nh_bN` for N = 0 and 15. The
same part runs alone with

    env PYTHONPATH=model .venv/bin/python -m convclock.measure.vco --tank --corner tt --out build/tank/tt

## Results

Runs of the command above at each corner, at commit a70ddaf. vco_core, the coil, the buffer
and the bias cell are schematics, the prescaler is its extracted layout (capacitance only).

| corner | band | f0 (MHz) | Rp (Ω) | Q | Rp/(ω0 L) | coil Rp (Ω) | coil Q |
|---|---|---|---|---|---|---|---|
| tt, 27 °C | 0 | 2117.9 | 213.6 | 7.94 | 7.89 | 312.4 | 11.44 |
| tt, 27 °C | 15 | 1836.4 | 171.1 | 7.34 | 7.32 | 235.4 | 9.97 |
| ss, 125 °C | 0 | 2037.4 | 199.2 | 7.69 | 7.66 | 289.3 | 11.02 |
| ss, 125 °C | 15 | 1761.5 | 149.1 | 6.65 | 6.66 | 216.8 | 9.57 |
| ff, -40 °C | 0 | 2211.0 | 229.9 | 8.20 | 8.12 | 340.3 | 11.93 |
| ff, -40 °C | 15 | 1924.0 | 193.1 | 7.92 | 7.87 | 258.2 | 10.43 |

Each corner took 11 to 14 s of CPU. The design review's run (tt, 27 °C, 0.8 V, the same
loaded deck) gave 214 Ω and Q 8.0 at 2.12 GHz for band 0 and 171 Ω and Q 7.4 at 1.84 GHz for
band 15, so Rp and f0 agree. Its Q was Rp/(ω0 · 2 nH), and its coil figures (311 Ω and Q 11.7
at band 0) take the series loss alone. Ours include the winding's capacitance to the
substrate, which raises the coil's effective inductance to 2.03 nH and its effective series
loss by about 4 %, so the coil's Q reads 2 % lower. The coil is a fixed L and R, so its figures
move across corners only with f0.

## Where the loss goes

In conductance, the tank at tt takes 4.68 mS at band 0, of which the coil alone takes 3.20 mS,
and 5.85 mS at band 15, of which the coil takes 4.25 mS. The coil is therefore two thirds to
three quarters of the loss, and even a lossless load would leave Q at the coil's 11.4 (band 0)
or 10.0 (band 15). The rest, 1.48 and 1.60 mS, is the load.

`--split` in place of `--tank` repeats the run with each group of the load taken out of a copy
of the netlist or the deck. A group's share is the load conductance (1/Rp less the coil's own
1/Rp at the run's f0) that goes away with it. Taking a group out moves f0, by as much as
92 MHz for the varactors and 324 MHz for the bank at band 15, so the shares are approximate and
do not add up exactly. Runs at commit a70ddaf, 81 s of CPU at tt and 109 s at ss.

| taken out | tt, band 0 (mS) | tt, band 15 (mS) | ss, band 0 (mS) | ss, band 15 (mS) |
|---|---|---|---|---|
| varactor devices | 0.70 | 0.51 | 0.81 | 0.59 |
| varactor slices (devices, coupling capacitors, gate feeds) | 0.90 | 0.70 | 0.99 | 0.77 |
| bank units | 0.28 | 0.39 | 0.25 | 0.78 |
| bank bleeds | 0.30 | 0.00 | 0.27 | 0.00 |
| buffer | 0.11 | 0.10 | 0.14 | 0.13 |
| base networks | 0.09 | 0.09 | 0.08 | 0.07 |
| pair, tail off | -0.01 | -0.01 | -0.01 | -0.02 |
| prescaler | -0.01 | -0.01 | -0.01 | -0.01 |
| whole load | 1.48 | 1.60 | 1.56 | 2.09 |

The varactor slices are the largest part of the load, about 60 % of it at band 0 and 45 % at
band 15. Most of that is in the devices' 2 µm channels. A scratch run at tt, outside the bench,
with every varactor at half the length and twice the width (the same gate area) took 0.38 mS
(band 0) and 0.32 mS (band 15) off the load and raised Q to 8.66 and 7.78. The bank comes next.
At band 0 its units are off, and its loss is then the 20 kΩ bleeds: each unit's plates follow
the tank through its 0.137 pF capacitor, so the 30 bleeds to vss draw about 0.3 mS. At band 15
the units are on and the loss is the switches' on-resistance, which doubles at ss and 125 °C.
The buffer's inputs and the pair's base networks take about 0.1 mS each, and the pair with its
tail off and the prescaler take nothing measurable.
