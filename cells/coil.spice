* Centre-tapped differential coil, pi model
* The kit has no inductor model and the coil lies outside every drawn block, so it is plain L, R and C.
.subckt coil tp tn ct vss
* 2 nH differential, Q = 11 at 2 GHz from the series loss
Lp tp mp 1n
Rp mp ct 1.142
Ln tn mn 1n
Rn mn ct 1.142

* winding to substrate
Ctp tp vss 100f
Ctn tn vss 100f
Cct ct vss 50f
.ends coil
