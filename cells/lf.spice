* loop filter, 4th order passive, 0.120 mm2 of cap_cmim
.subckt lf in vtune vss

* R1 7.94 k, zero
xr1 in n1 vss rppd w=2u l=61.16u $ 2u wide for less spread
* C1 174.2 pF, 129 units of 1.35 pF
xc1 n1 vss cap_cmim w=29.95u l=29.95u m=129
* C2 4.15 pF, 7 units of 0.59 pF
xc2 in vss cap_cmim w=19.83u l=19.83u m=7

* R3 7.0 k, C3 0.52 pF
xr3 in n3 vss rppd w=1u l=27u
xc3 n3 vss cap_cmim w=18.57u l=18.57u

* R4 6.3 k, C4 0.52 pF drawn beside the vco's input
* The vco adds 0.4 to 1.4 pF at vtune, so the drawn part is kept at 0.5 pF or more to hold
* the last pole within a factor of 2.1.
xr4 n3 vtune vss rppd w=1u l=24.25u
xc4 vtune vss cap_cmim w=18.57u l=18.57u
.ends lf
