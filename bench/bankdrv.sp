bankdrv codes: every unit output at all 16 band codes, slow low and then slow high
.include header.spice
.include params.spice
.include cells.spice

.option method=trap

* the cell's supply rises from zero, so its reference must start by itself
vdrv vdd_drv 0 pwl(0 0 200n {vdd})
vtank tank 0 {vdd}

* codes 0 15 7 8 3 12 1 14 5 10 6 9 2 13 4 11 for 1 us each with slow low, then code 5 from
* 16 us, slow high from 17 us, and codes 0 8 7 15 2 11 6 13 1 9 4 14 3 10 12 for 250 us each
* from 270 us
vb3 b3 0 pwl(0 0 1000n 0 1001n {vdd} 2000n {vdd} 2001n 0
+ 3000n 0 3001n {vdd} 4000n {vdd} 4001n 0 5000n 0 5001n {vdd}
+ 6000n {vdd} 6001n 0 7000n 0 7001n {vdd} 8000n {vdd} 8001n 0
+ 9000n 0 9001n {vdd} 10000n {vdd} 10001n 0 11000n 0 11001n {vdd}
+ 12000n {vdd} 12001n 0 13000n 0 13001n {vdd} 14000n {vdd} 14001n 0
+ 15000n 0 15001n {vdd} 16000n {vdd} 16001n 0 520000n 0 520001n {vdd}
+ 770000n {vdd} 770001n 0 1020000n 0 1020001n {vdd} 1270000n {vdd} 1270001n 0
+ 1520000n 0 1520001n {vdd} 1770000n {vdd} 1770001n 0 2020000n 0 2020001n {vdd}
+ 2270000n {vdd} 2270001n 0 2520000n 0 2520001n {vdd} 2770000n {vdd} 2770001n 0
+ 3020000n 0 3020001n {vdd} 3270000n {vdd} 3270001n 0 3520000n 0 3520001n {vdd})
vb2 b2 0 pwl(0 0 1000n 0 1001n {vdd} 3000n {vdd} 3001n 0
+ 5000n 0 5001n {vdd} 6000n {vdd} 6001n 0 7000n 0 7001n {vdd}
+ 9000n {vdd} 9001n 0 10000n 0 10001n {vdd} 11000n {vdd} 11001n 0
+ 13000n 0 13001n {vdd} 15000n {vdd} 15001n 0 16000n 0 16001n {vdd}
+ 270000n {vdd} 270001n 0 770000n 0 770001n {vdd} 1270000n {vdd} 1270001n 0
+ 1770000n 0 1770001n {vdd} 2270000n {vdd} 2270001n 0 2770000n 0 2770001n {vdd}
+ 3270000n {vdd} 3270001n 0 3770000n 0 3770001n {vdd})
vb1 b1 0 pwl(0 0 1000n 0 1001n {vdd} 3000n {vdd} 3001n 0
+ 4000n 0 4001n {vdd} 5000n {vdd} 5001n 0 7000n 0 7001n {vdd}
+ 8000n {vdd} 8001n 0 9000n 0 9001n {vdd} 11000n {vdd} 11001n 0
+ 12000n 0 12001n {vdd} 13000n {vdd} 13001n 0 15000n 0 15001n {vdd}
+ 16000n {vdd} 16001n 0 770000n 0 770001n {vdd} 2020000n {vdd} 2020001n 0
+ 3020000n 0 3020001n {vdd} 3770000n {vdd} 3770001n 0)
vb0 b0 0 pwl(0 0 1000n 0 1001n {vdd} 3000n {vdd} 3001n 0
+ 4000n 0 4001n {vdd} 5000n {vdd} 5001n 0 6000n 0 6001n {vdd}
+ 7000n {vdd} 7001n 0 8000n 0 8001n {vdd} 9000n {vdd} 9001n 0
+ 11000n 0 11001n {vdd} 12000n {vdd} 12001n 0 13000n 0 13001n {vdd}
+ 14000n {vdd} 14001n 0 15000n 0 15001n {vdd} 270000n {vdd} 270001n 0
+ 770000n 0 770001n {vdd} 1270000n {vdd} 1270001n 0 1520000n 0 1520001n {vdd}
+ 1770000n {vdd} 1770001n 0 2020000n 0 2020001n {vdd} 2770000n {vdd} 2770001n 0
+ 3270000n 0 3270001n {vdd} 3520000n {vdd} 3520001n 0)
vslow slow 0 pwl(0 0 17u 0 17.001u {vdd})

xdrv vdd_drv 0 b0 b1 b2 b3 slow u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 bankdrv

* One unit of vco_core's bank on each output, tank held at vdd: the gate sees its real switch
* and bleeds. vco_core itself as the load took 25,000 time points for the first 10 us at ss -40 C.
.subckt unit_gate gate tank
XCp tank bankp cap_cmim w=9.55u l=9.55u
XCn tank bankn cap_cmim w=9.55u l=9.55u
XMs bankp gate bankn 0 sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRdp bankp 0 0 rppd w=0.5u l=38.9u
XRdn bankn 0 0 rppd w=0.5u l=38.9u
Cw gate 0 5f
.ends unit_gate
xload0 u0 tank unit_gate
xload1 u1 tank unit_gate
xload2 u2 tank unit_gate
xload3 u3 tank unit_gate
xload4 u4 tank unit_gate
xload5 u5 tank unit_gate
xload6 u6 tank unit_gate
xload7 u7 tank unit_gate
xload8 u8 tank unit_gate
xload9 u9 tank unit_gate
xload10 u10 tank unit_gate
xload11 u11 tank unit_gate
xload12 u12 tank unit_gate
xload13 u13 tank unit_gate
xload14 u14 tank unit_gate

* Strobes of 20 ns (area) end each code. A unit counts as wrong when it is not within 10 %
* of vdd of the rail that band > k asks for.
vstrobe strobe 0 pwl(979n 0 980n 1 999n 1 1000n 0 1979n 0 1980n 1 1999n 1 2000n 0
+ 2979n 0 2980n 1 2999n 1 3000n 0 3979n 0 3980n 1 3999n 1 4000n 0
+ 4979n 0 4980n 1 4999n 1 5000n 0 5979n 0 5980n 1 5999n 1 6000n 0
+ 6979n 0 6980n 1 6999n 1 7000n 0 7979n 0 7980n 1 7999n 1 8000n 0
+ 8979n 0 8980n 1 8999n 1 9000n 0 9979n 0 9980n 1 9999n 1 10000n 0
+ 10979n 0 10980n 1 10999n 1 11000n 0 11979n 0 11980n 1 11999n 1 12000n 0
+ 12979n 0 12980n 1 12999n 1 13000n 0 13979n 0 13980n 1 13999n 1 14000n 0
+ 14979n 0 14980n 1 14999n 1 15000n 0 15979n 0 15980n 1 15999n 1 16000n 0
+ 269979n 0 269980n 1 269999n 1 270000n 0 519979n 0 519980n 1 519999n 1 520000n 0
+ 769979n 0 769980n 1 769999n 1 770000n 0 1019979n 0 1019980n 1 1019999n 1 1020000n 0
+ 1269979n 0 1269980n 1 1269999n 1 1270000n 0 1519979n 0 1519980n 1 1519999n 1 1520000n 0
+ 1769979n 0 1769980n 1 1769999n 1 1770000n 0 2019979n 0 2019980n 1 2019999n 1 2020000n 0
+ 2269979n 0 2269980n 1 2269999n 1 2270000n 0 2519979n 0 2519980n 1 2519999n 1 2520000n 0
+ 2769979n 0 2769980n 1 2769999n 1 2770000n 0 3019979n 0 3019980n 1 3019999n 1 3020000n 0
+ 3269979n 0 3269980n 1 3269999n 1 3270000n 0 3519979n 0 3519980n 1 3519999n 1 3520000n 0
+ 3769979n 0 3769980n 1 3769999n 1 3770000n 0 4019979n 0 4019980n 1 4019999n 1 4020000n 0)
.func e(k, x) {u(v(band) - k - 0.5)*u(0.9*vdd - x) + (1 - u(v(band) - k - 0.5))*u(x - 0.1*vdd)}
bband band 0 v = u(v(b0) - vdd/2) + 2*u(v(b1) - vdd/2) + 4*u(v(b2) - vdd/2) + 8*u(v(b3) - vdd/2)
berr err 0 v = v(strobe)*(
+ e(0, v(u0)) + e(1, v(u1)) + e(2, v(u2)) +
+ e(3, v(u3)) + e(4, v(u4)) + e(5, v(u5)) +
+ e(6, v(u6)) + e(7, v(u7)) + e(8, v(u8)) +
+ e(9, v(u9)) + e(10, v(u10)) + e(11, v(u11)) +
+ e(12, v(u12)) + e(13, v(u13)) + e(14, v(u14)))

.control
* Edges with every unit's sense and follower switching take sub-picosecond steps, which the
* default digits print as equal times.
set numdgt=12
* the slow-low codes again on a fine step, for the settling times
tran 1n 17u 0 2n
set wr_singlescale
set wr_vecnames
wrdata bankdrv_fast.txt v(b0) v(b1) v(b2) v(b3) v(slow) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9) v(u10) v(u11) v(u12) v(u13) v(u14) v(vdd_drv) v(xdrv.nbias) v(xdrv.pbias)

* a 1 us step ran into a time step too small at ff -40 C, where code 2 to 11 starts nine fast rises
tran 10n 4020u 0 0.2u
meas tran q_err integ v(err) from=0 to=4020u
meas tran q_strobe integ v(strobe) from=0 to=4020u
let errors = q_err/20n
let strobes = q_strobe/20n
echo "bank_code_errors = $&errors"
echo "bank_code_strobes = $&strobes"
wrdata bankdrv_codes.txt v(b0) v(b1) v(b2) v(b3) v(slow) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9) v(u10) v(u11) v(u12) v(u13) v(u14)
.endc
.end
