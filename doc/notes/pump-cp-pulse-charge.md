# Charge of short pump pulses

## What failed

With both switches in place, the first transient in bench/pump.sp at tt (since rerun) turned
a 2 ns down pulse into the charge of a 1.01 ns pulse, and a 0.3 ns down pulse into 0.19 ns.
The up pulses came out wider than they went in.

## Cause

Two effects added up. With the switches at the sources, each edge swings the source node
of the current source, and its large gate-source capacitance kicks the shared gate line.
The 50 µA reference diode then needs a few nanoseconds to pull the line back, so the current
sags during the pulse. The second effect came from the shifters, whose out edges are skewed
the other way from their outb edges. The down switch was driven from dnb, so its pulse
narrowed by about 100 ps while the up pulse widened by about 160 ps.

## Fix

We added cap_cmim decoupling on both gate lines, 4 pF from ib to vss and 8 pF from vdd to the
PMOS line, and we drive the down switch from dn through two inverters so that both switches
follow the same shifter edges. The bench now measures the fourth of four identical pulses 10
ns apart, so the switched nodes are in their periodic state. At tt a 2 ns pulse now delivers
the charge of 2.24 ns (up) and 2.18 ns (down), and a 0.3 ns pulse that of 0.65 ns and 0.74 ns.
