# bankdrv: the rising step at ss 125 C starts after 12.8 us

The rising gate's fast path ends where a sense nmos on the gate passes 0.1 uA. That trip is a
Vgs in weak inversion and falls about 1.2 mV/K. The switch's 10 % point falls only about
0.35 mV/K (0.69 to 0.64 V at ss, 0.50 to 0.44 V at ff from -40 to 125 C), because the bank
nodes swing with the tank. The sense device is sized so that at ff -40 C the fast rise ends
below the 10 % point, which keeps the shortest 10 to 90 % time (10.07 us). At ss 125 C the
same device then hands over at about 0.40 V, and the slow slope (20.5 mV/us) takes the gate
the rest of the way to 0.64 V, so the step reaches 10 % after 12.8 us instead of 10 us
(`python3 -m convclock.measure.bankstep --corner ss`, run build/bank_step/ss, schematic). Every
other corner, temperature and direction is within 10 us.

A smaller sense device moves every trip up together and cuts the 10 to 90 % time at ff
-40 C first (9.1 us with 16 um). What would close the gap is a trip with the switch's own drift,
for example a sense current that rises with temperature. This has not been built. The rising
step is the 7 to 8 direction, a unit turning on, which the tracker asks for when vtune passes
lo.
