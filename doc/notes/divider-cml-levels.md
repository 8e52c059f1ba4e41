# Divider CML levels

The prescaler's two-level gates used to take their upper bases straight from collector nodes
at the same level. With 0.3 V swing an on transistor then sat at a Vbc of +0.40 V at ss 125 C
and +0.44 V at ss -40 C (runs base-ss, base-ss-cold), and the cml2cmos pair reached +0.25 V at
ss 125 C. The cells now shift every net that drives an upper base, and each lower level is
shifted far enough below the upper emitters it feeds.

## Level plan

Every latch and gate output that drives an upper base has a copy 0.4 V lower (suffix _s). The
copy hangs from the collector through 8 k of rppd, bypassed by about 100 fF of cap_cmim
(about 50 fF in cell 2), and a 50 uA npn sink from the tail line pulls it down. The sink
current follows 1/R of rppd through the bias cell, so the shift holds over corners, and the
on transistor's Vbc is the swing less the shift, about -0.1 V. A follower at every upper base
would have cost a whole Vbe, which the cold end cannot spare.

The lower levels follow from the shifted upper emitters.

| path | shift below its follower | current |
|---|---|---|
| clock followers to cell 1's clock pairs | 0.85 V, 4.25 k | 200 uA |
| a1 followers to cell 2's clock pairs and cell 1's gates | 0.7 V, 3.5 k | 200 uA |
| a2 followers to cell 2's next-a gate | 0.65 V, 6.5 k | 100 uA |
| cml2cmos followers to its pair | 0.8 V, 16 k | 50 uA |

The sinks draw 1.5 mA more, and their DC current lowers every collector by 80 mV in cell 1
and 160 mV in cell 2. Cell 2's clock pairs see that extra drop, which is why the a1 followers
shift more than cell 1's own gates need.

The cml2cmos pair swings 1.5 V into 7.5 k, so its bases must sit that far below vdd less a
hot Vbe. Its hv NMOS tail did not fit under that at ss -40 C, and we changed its mirror to
npn13G2 with 0.1 V of degeneration, as the prescaler's tails are.

Levels of cell 1's a master latch and of cml2cmos, low to high over a cycle, from a short
transient of the prescaler and cml2cmos alone at 2.3 GHz and the least tank swing, with
ideal 100 uA and 50 uA references (a scratch deck, not a bench), for attempt c3. Attempt d4
puts cell 2's lower bases (al1p) 0.1 V lower than listed:

| node | tt, 3.3 V, 27 C | ss, 3.135 V, -40 C |
|---|---|---|
| upper base, ma1p_s | 2.48 to 2.75 V | 2.28 to 2.55 V |
| upper emitter, edma1 | 1.92 to 2.06 V | 1.66 to 1.78 V |
| lower base, c1p | 1.54 to 1.82 V | 1.24 to 1.49 V |
| tail collector, tma1 | 0.87 to 1.03 V | 0.50 to 0.63 V |
| cell 2 upper emitter, edma2 | 1.85 to 2.02 V | 1.58 to 1.71 V |
| cell 2 lower base, al1p | 1.55 to 1.79 V | 1.24 to 1.49 V |
| cell 2 tail collector, tma2 | 0.87 to 1.02 V | 0.50 to 0.63 V |
| cml2cmos pair base, esp | 1.33 to 1.54 V | 1.00 to 1.24 V |
| cml2cmos tail collector | 0.69 to 0.76 V | 0.29 to 0.38 V |

The tails' emitters sit at 0.24 V in the prescaler and 0.1 V in cml2cmos, so at ss -40 C
the prescaler tails keep about 0.26 V of Vce and the cml2cmos tail about 0.2 V. Both still
carry their current at that temperature, where a forward Vbc of 0.6 V injects nothing, but
this is the least margin in the divider.

Wire loads of 4 fF sit on every latch and gate output, shifted copy, clock and follower net
in both cells, and 3 fF on the static bit complements, until the layout is drawn.

## What failed on the way

| attempt | change | result | cause and fix |
|---|---|---|---|
| a1 | prescaler as above with a 0.8 V clock shift; cml2cmos shift 0.75 V, hv NMOS mirror 4x wider (8 u reference, 32 u tail) | 21 counted at ss 125 C (a1-ss), prescaler pairs -0.027 V, cml2cmos pair +0.057 V; at ss -40 C the first div edge came 2 ns late and the run held 3 of the 4 div edges it needs (a1-ssc); at 2.9 GHz ss 125 C the start was late again and 23 counted 27 (a1-ss-2g9) | the cml2cmos shift was 0.1 V short; the late start we put down to the wide NMOS gates charging from the 50 uA reference, which was not checked further |
| a2 | clock shift 0.85 V; cml2cmos swing cut to 1.3 V with a 0.7 V shift, NMOS mirror 2x wider | at ss -40 C cnt never fell below 1.55 V, no div edge (a2-ssc); at ss 125 C the start was late again (a2-ss) | 1.3 V does not turn the PMOS stage fully at ss -40 C; we went back to 1.5 V |
| c3 | cml2cmos npn mirror, 1.5 V swing, 0.8 V shift | 21 counted at ss 125 C and -40 C with every pair at or under 0 V on the bench before the wire loads of the levels above (c3-ss, c3-ssc); with the wire loads of the levels above and the divsync cell, cell 2's lower pairs reached +0.02 to +0.04 V at tt, ss and ff (m1) | we did not trace which load moved them and shifted their bases deeper (d4) |
| d4 | a1 and a2 followers shift 0.1 V deeper (0.7 and 0.65 V) | every modulus counted at every corner and temperature end, every pair at or under 0 V (m3, below) | the tails under those pairs lose the same 0.1 V of Vce at ss -40 C, where the divider still counts |

The previous design was also run at 2.9 GHz at ss 125 C (base-ss-2g9) and counted 16, 23 and
24 exactly, with pairs at +0.41 V.

## Results

Runs of the whole divider on its bench at the tank's least swing (0.195 V a side through
138 ohm), bias currents from the bias cell, the wire loads of every cell and of mmd, at
2.3 GHz, moduli 16 to 24 with one period each (folders build/m3/, design d4 with the widened
cmos_div23 and retimer of doc/notes/divider-retime-ss.md). The current is the divider's supply
with both bias inputs. The Vbc figures are the largest over each run of every transistor that
shares its emitter with another, so they cover the clock, data, hold and gate pairs.

| corner | temperature | counts | delay | prescaler pair Vbc | cml2cmos pair Vbc | current | run |
|---|---|---|---|---|---|---|---|
| tt | 27 C | exact | 1182 to 1201 ps | -0.028 V | -0.281 V | 5.82 to 5.99 mA | tt |
| tt | -40 C | exact | 1080 to 1096 ps | -0.021 V | -0.337 V | 5.88 to 6.05 mA | tt-cold |
| tt | 125 C | exact | 1322 to 1352 ps | -0.066 V | -0.193 V | 5.87 to 6.04 mA | tt-hot |
| ss | 125 C | exact | 1469 to 1525 ps | -0.070 V | -0.212 V | 5.23 to 5.38 mA | ss |
| ss | -40 C | exact | 1234 to 1264 ps | -0.031 V | -0.342 V | 5.34 to 5.50 mA | ss-cold |
| ff | -40 C | exact | 934 to 945 ps | -0.007 V | -0.330 V | 6.54 to 6.72 mA | ff |
| ff | 125 C | exact | 1153 to 1163 ps | -0.073 V | -0.218 V | 7.70 to 7.88 mA | ff-hot |

Block currents at tt from bench/div_cells.sp (2.3 GHz at the least tank swing through 138 ohm,
ideal bias currents so each block's current is read alone, cell 3 dividing by 3, run
div-cells-tt): prescaler 4.79 mA, cml2cmos 0.59 mA and one cmos_div23 0.22 mA, bias inputs
included, against budgets of 6, 1 and 0.5 mA.

The window check at ss 125 C (`--window`, runs window-ss and, after it took its edge from the
same start run as the stepped run, window2-ss) wrote 16, 23, 24 and 17 at 0.1 ns after and
0.3 ns before the div edges and counted 16, 23, 24, 17 and 17 as written. The crossings are
in doc/notes/crossings.md.

The largest Vbc of a transistor outside the pairs is on the tails under the hv NMOS switches
of the s and next-e gates (xqts1, xqtne2), +0.8 to +0.9 V for the moment a static bit or mi
changes and both switches are half on. The previous design showed the same, and we left it.

The prescaler alone with cml2cmos and cell 3 as its load (a scratch deck, bias cell and tank
drive as on the bench, static p0, p1 and mi) divided its input by 4, 5, 6 and 7 exactly at
op at 2.9 GHz at ss 125 C, run d4-ss. cml2cmos's output followed at 2.9 GHz only for the
division by 5. At 2.9 GHz its output runs at 725 MHz, above the 620 MHz the converter is
designed for, and the VCO tops out near 2.27 GHz. At 2.5 GHz, at ss 125 C, both op and cml2cmos's
output divided by 4, 5, 6 and 7 exactly (run d4-ss-2g5). The drawn block's row prescaler_fmax needs at least 2.5 GHz
after extraction, and the divide bench that judges it is not built yet.

## With the drawn prescaler

The drawn prescaler runs its gates at twice the current with half the load resistance
(doc/notes/prescaler-layout-speed.md), so the swing and the shifts are the same. In the CI run
at commit ef28de1, on the extracted prescaler, the largest pair Vbc over the three
temperatures was +0.041, +0.022 and +0.027 V at tt, ss and ff, each at -40 C, and at most
-0.04 V at 125 C. cml2cmos stayed at or under -0.09 V. A forward Vbc of 0.04 V is far from
the npn's saturation, but the pairs no longer all sit at or under 0 V at the cold end.
