# Divider retiming at ss 125 C

## What failed

With the redesigned prescaler, the wire loads in every divider cell and the bench at the tank's
least swing, the divider miscounted at ss 125 C and 2.3 GHz: 17 counted 13, 20 counted 24 and
24 counted 20, while the other moduli and every other corner and temperature counted exactly
(run m1/ss, one period a modulus, schematic).

## Cause

The failing periods are the ones whose modulus changes p3 or p2 while the prescaler divides by
4, so cnt has its shortest period (1.74 ns). A run that saved the cells' nodes (diag-ss) showed
the chain for the period of 24. Cell 3 put o3 out 0.84 ns after its cnt edge, cell 4's e rose
0.4 ns later, and mo4 reached the retimer only 0.5 ns before the next cnt edge. The retimer's
master did not settle in that time, so it caught mo4 one cnt period late. div then rose 0.1 ns
before the o3 edge at which cell 4 reads p3, and the register's new p3 came 0.4 ns after that
edge. Cell 4 counted with the old p3 and p2, and the next period took up the difference.

Before the wire loads the same chain met its cnt edge at ss 125 C. The loads on o3, mo4, cnt
and inside cmos_div23 and divsync took the margin.

## Fix

cmos_div23, the retimer's devices in divsync and the cml2cmos output driver were given twice
their widths. The keepers stay weak. A trial with cmos_div23 alone at twice its widths also
counted every modulus at ss 125 C, with the divider's delay unchanged at 1.75 ns, and the
chosen version brings it to 1.5 ns. Both trials are scratch runs (var/v1-ss, var/v2-ss) of the
divider bench, one period a modulus. The corner runs after the fix are in the note on the CML
levels.
