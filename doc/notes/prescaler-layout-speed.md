# Prescaler: the extracted layout was too slow for the loop

## Failure

The first extracted layouts did not divide by 5, 6 or 7 at the loop's frequency. They
divided by 4 (mi low) at 2.5 GHz at tt and ss, but with mi high they counted 4 to 6 where 5 to
7 were set. The division by 7 held only up to 1.5 GHz at ss 125 C and failed at 2.0 GHz at tt
and ss. The schematic, with 4 fF estimated wire loads, divides correctly up to 3.6 GHz at ss.

These runs used a scratch deck, build/scratch/ (not committed): the prescaler alone with
cml2cmos, ideal 100 uA and 50 uA bias currents, 0.2 V a side through 138 ohm, and the
period of op counted over six output cycles.

| Layout | Wiring on a shifted copy | ss, /7 at 2.5 GHz |
|---|---|---|
| One row of 19 columns, 0.46 um pitch | 40 to 215 fF | fails at 2.3 GHz (divider bench) |
| Tracks near their pins, resistors across the columns | 15 to 130 fF | counts 5 |
| Two gates a column, 0.46 um pitch | 16 to 32 fF | counts 5 |
| The same at 0.92 um pitch | 17 to 31 fF | counts 5 |

## Cause

The swallow path (the e latches, the s and ne gates) of each 2/3 cell has to settle within
one clock period. Its inputs are the shifted copies: an 8 k resistor with a 100 fF speed-up
MIM and a 50 uA sink. With 20 to 30 fF of wire on the copy and the reflected load on the
collector node behind it, the 200 uA, 1.5 k stages of cell 1 and the 100 uA, 2.9 k stages of
cell 2 slowed by about a factor of two. Runs on edited copies of the extracted netlist at tt,
/7, 2.5 GHz sorted out the causes:

| Edit of the extracted netlist | /7 at 2.5 GHz, tt |
|---|---|
| none | 5 |
| wire capacitance of al1p and al1n removed | 5 |
| of c1p and c1n removed | 5 |
| coupling of every shifted copy removed | 7 |
| capacitance to ground of every shifted copy removed | 6.8 (mixed counts) |
| shift resistors halved, sink currents doubled | 5 to 6 |
| speed-up MIMs 1.5 times larger | 5.2 to 6.2 |
| gate currents doubled at the same swing (tails and loads) | 6.8, and 5.6 at ss |
| the same, and e2p_s and e2n_s left without wiring | 7 at ss |

So the loading of the shifted copies was the cause, and the longest of them, e2p_s and e2n_s,
which ran from cell 2 to cell 1's mi gate across three columns, was the last to fail.

## Fix

The gate currents of both cells are doubled at the same swing: tails of 400 and 200 uA (twice
the emitters and half the degeneration), loads of 730 ohm and 1.46 k, and the NMOS switches
twice as wide. Cell 1's mi gate takes its own shifted copy of e2p and e2n (mi1p_s, mi1n_s),
placed in its column, so the long wire carries cell 2's low-impedance collector nets. With
both, the extracted layout divides by 5, 6 and 7 at 2.5 GHz at tt and ss on the scratch deck.
The change adds about 2.1 mA, 7 mW at 3.3 V.

## A second failure: mi's edges at -40 C

With the fix above, the divider bench counted 17 for 16 at ss -40 C and 18 at ff -40 C.
The prescaler alone, with mi held high or low, counted right, so bench divide did not see it.
In the divider, mi is cell 3's modulus output and moves while the pair counts. The scratch
deck with mi toggling every 16 cycles and p1 p0 = 00 at 2.3 GHz and -40 C reproduced it, and
the schematic with doubled currents failed the same way at ff (3.7 cycles a period for 4).

| Prescaler, mi toggling, p1 p0 = 00, 2.3 GHz, -40 C | ff | ss |
|---|---|---|
| schematic before the current doubling | 4.0 | |
| schematic with doubled currents | 3.7 | |
| the same, beta helper of Nx=2 and a 100 uA pull-down | 4.0 | |
| extracted, with that helper | 4.7 | 4.1 |
| extracted, with the inverters beside their gates as well | 4.0 | 4.0 |

There were two causes. The beta helper that feeds the bias line nb was sized for the old
tails, and with twice their base current at -40 C the line sagged under mi's edges. It is now
Nx=2 with a 100 uA pull-down. In the layout, mit ran across the block beside al1p, cell 2's
clock, with 24 fF of coupling. The inverters now sit beside ne2 and s2 (p1, mi) and s1 (p0),
and the coupling fell to 4 fF. Bench divide now ends with a setting that toggles mi every five
input cycles with p1 p0 = 00, so that it sees this case.

## A third failure: p0 late at tt 125 C

In the CI run at commit ef28de1 the divider bench at tt 125 C counted 16, 18, 20 and 22 for
the moduli 17, 19, 21 and 23, and every even modulus right. The swallow of cell 1, set by p0,
was lost. ss and ff counted every modulus at both temperature ends. The p0 and p1 bits reach
the switch pairs through two minimum hv inverters, and the doubling made those switches 8 and
4 um wide, so p0t and p0b swung slowly, and at tt 125 C p0 settled after cell 1 had decided.
A divider run at tt 125 C outside CI (amplitude 0.19 V a side, one period a modulus)
reproduced it.

The p0 and p1 inverters are now 2 and 4 times the minimum width (first and second stage).
The mi inverters are 4 times the minimum in both stages since the mode-control loop through
cell 3 was shortened (doc/notes/divider-mode-control.md).
With them the divider bench counted every modulus, one run each outside CI on the extracted
prescaler:

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1 | 1 | 1 |
| ss | 1 | | 1 |
| ff | 1 | | 1 |

The whole CI was not run again after this change. `signoff run signoff/prescaler.toml` was,
on its own: SIGNOFF PASS, with fmax 3.5, 3.0 and 3.5 GHz at tt, ss and ff as before.
