* loop filter, 4th order passive, 0.098 mm2 of cap_cmim
.subckt lf in vtune vss

* R1 7.94 k, zero
xr1 in n1 vss rppd w=2u l=61.16u $ 2u wide for less spread
* C1 141.5 pF, 105 units of 1.35 pF
xc1 n1 vss cap_cmim w=30u l=30u m=105
* C2 3.45 pF, 6 units of 0.58 pF
xc2 in vss cap_cmim w=19.6u l=19.6u m=6

* R3 10 k, C3 1.44 pF
xr3 in n3 vss rppd w=1u l=38.65u
xc3 n3 vss cap_cmim w=21.9u l=21.9u m=2

* R4 14.4 k, C4 0.20 pF drawn beside the vco's input
xr4 n3 vtune vss rppd w=1u l=55.78u
xc4 vtune vss cap_cmim w=11.5u l=11.5u
.ends lf
