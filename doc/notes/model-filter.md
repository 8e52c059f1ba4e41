# Loop filter in the model

The model takes the loop filter from cells/lf.spice, simulated at the corner that it judges.
No element value is typed into the model. A change of an element or an extra section in the
cell reaches the model with no edit to the Python.

## How the values are found

`filter.at_corner(setup, folder)` reads the `lf` subcircuit out of the run's netlist and
accepts kit resistors (rppd, rhigh, rsil), cap_cmim and plain R and C lines, such as
estimated wire loads. Any other device, a second `lf`, a missing `.ends`, a port other than
`in`, `vtune` and `vss`, a node that only one element reaches, or a cell with no resistive
path from `in` to `vtune` stops the run.

Each device is then simulated alone in bench/lf_elements.sp with the corner's models and
temperature. Every terminal but the last is driven in its own copy of the device, all of
them held at 1.6 V (the window centre), and an .ac at 1 MHz gives the admittance matrix. Its
real part is the conductance and its imaginary part over ω the capacitance. The last
terminal's row follows from Kirchhoff's current law. An rppd therefore brings its body
capacitance (about 7 fF at each end of R1) as well as its resistance, and a cap_cmim its
capacitance. The kit puts 55 mΩ in series with every cap_cmim unit. We drop that real part
because a capacitor must not conduct at DC, and we check that it is below 0.1 % of the
susceptance.

The elements are stamped into nodal G and C matrices with vss as ground. The state is the
vector of node voltages, so `a = -C⁻¹G`, `b = C⁻¹e_in` and `vtune = e_vtune·x`. The VCO's
input capacitance, measured by bench/vco_cin.sp at the same corner, is added at vtune by
`.with_vco(cvco)`. The network floats at DC, so it has exactly one zero mode (its total
charge), which the time-step simulation integrates on its own.

Before the model uses the network, bench/lf_ac.sp runs an .ac of the whole cell from 10 kHz
to 100 MHz, and the model's vtune/i_pump must agree within 0.5 % at every point. The deck
drives `in` from a voltage source and divides by the source current. That gives the same
transfer impedance as a current drive and holds every node at the bias, which a current
source into this floating network can't do.

The two decks take about 1 s of CPU time together at each corner.

## Values at the corners

From `filter.at_corner` on cells/lf.spice as committed (schematic, kit models, each corner's
own temperature). The error is the largest deviation from the cell's own .ac over 10 kHz to
100 MHz.

| element | tt, 27 °C | ss, 125 °C | ff, −40 °C |
|---|---|---|---|
| R1 (Ω) | 7938 | 8904 | 7082 |
| C1 (pF) | 142.25 | 156.49 | 128.05 |
| C2 (pF) | 3.476 | 3.823 | 3.130 |
| R3 (Ω) | 10000 | 11210 | 8926 |
| C3 (pF) | 1.446 | 1.590 | 1.302 |
| R4 (Ω) | 14401 | 16151 | 12849 |
| C4 drawn (pF) | 0.2002 | 0.2201 | 0.1803 |
| total capacitance, body included (pF) | 147.40 | 162.15 | 132.69 |
| model against the cell's .ac (%) | 0.005 | 0.006 | 0.005 |

The resistors come out 12.2 % above typical at ss and 10.8 % below at ff. The sheet
resistance alone moves them by 10 %, and the rest is rppd's temperature coefficient at 125 °C
and −40 °C. The capacitors follow the kit's ±10 % exactly.

## What went wrong on the way

The first model paired the corner's pump current with the typical filter values at every
corner. At ss it saw Icp·R1 = 3.60 V where the circuit has 4.04 V, and capacitors 10 % too
small, so the phase margin it reported at ss and ff did not belong to either circuit. The
values now come only from the cell at the corner, and tests/test_filter.py holds the model
against the cell's .ac at tt, ss and ff.

The cell .ac first failed in the full netlist with "Undefined parameter [bias]", though it ran
with the filter cell alone. The bias block is a subcircuit named `bias`, and ngspice would not
take a `.param` of the same name. The decks now use `filter_bias`.
