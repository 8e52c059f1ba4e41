* Bench fixture, not a product cell: vco_core's unit gates held at the levels that bankdrv's
* outputs hold in steady state for a band (unit k high when band > k), through about the
* driver's bypass resistance and onto its slew capacitor, so an oscillator run carries none of
* the decoder's and drivers' devices. Unit kmove, if one is named, sits at vmove instead: the
* frequency against one unit's gate.
.subckt bank_hold vss u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ params: band=0 vhigh=3.3 kmove=-1 vmove=0
Vs0 s0 vss {0==kmove ? vmove : (band>0 ? vhigh : 0)}
Rs0 s0 u0 5k
Cs0 u0 vss 4p
Vs1 s1 vss {1==kmove ? vmove : (band>1 ? vhigh : 0)}
Rs1 s1 u1 5k
Cs1 u1 vss 4p
Vs2 s2 vss {2==kmove ? vmove : (band>2 ? vhigh : 0)}
Rs2 s2 u2 5k
Cs2 u2 vss 4p
Vs3 s3 vss {3==kmove ? vmove : (band>3 ? vhigh : 0)}
Rs3 s3 u3 5k
Cs3 u3 vss 4p
Vs4 s4 vss {4==kmove ? vmove : (band>4 ? vhigh : 0)}
Rs4 s4 u4 5k
Cs4 u4 vss 4p
Vs5 s5 vss {5==kmove ? vmove : (band>5 ? vhigh : 0)}
Rs5 s5 u5 5k
Cs5 u5 vss 4p
Vs6 s6 vss {6==kmove ? vmove : (band>6 ? vhigh : 0)}
Rs6 s6 u6 5k
Cs6 u6 vss 4p
Vs7 s7 vss {7==kmove ? vmove : (band>7 ? vhigh : 0)}
Rs7 s7 u7 5k
Cs7 u7 vss 4p
Vs8 s8 vss {8==kmove ? vmove : (band>8 ? vhigh : 0)}
Rs8 s8 u8 5k
Cs8 u8 vss 4p
Vs9 s9 vss {9==kmove ? vmove : (band>9 ? vhigh : 0)}
Rs9 s9 u9 5k
Cs9 u9 vss 4p
Vs10 s10 vss {10==kmove ? vmove : (band>10 ? vhigh : 0)}
Rs10 s10 u10 5k
Cs10 u10 vss 4p
Vs11 s11 vss {11==kmove ? vmove : (band>11 ? vhigh : 0)}
Rs11 s11 u11 5k
Cs11 u11 vss 4p
Vs12 s12 vss {12==kmove ? vmove : (band>12 ? vhigh : 0)}
Rs12 s12 u12 5k
Cs12 u12 vss 4p
Vs13 s13 vss {13==kmove ? vmove : (band>13 ? vhigh : 0)}
Rs13 s13 u13 5k
Cs13 u13 vss 4p
Vs14 s14 vss {14==kmove ? vmove : (band>14 ? vhigh : 0)}
Rs14 s14 u14 5k
Cs14 u14 vss 4p
.ends bank_hold
