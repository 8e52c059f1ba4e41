* Multi-modulus divider, N = 16 + p, four 2/3 cells
.subckt mmd vdd vss ckp ckn p0 p1 p2 p3 ib_pre ib_c2c div cnt

* The modulus bits are registered on the rising edge of div, and the value loaded
* at div edge k sets the period from edge k to k+1. p may therefore change from
* 0.1 ns after a div rising edge until 0.3 ns before the next one. The cells read
* the register from four input cycles after the retiming edge on (p3 first, p0
* last at eleven), after its outputs have settled.

* cells
xpre vdd vss ckp ckn p0r p1r mo3 op on mo1 ib_pre prescaler
xc2c vdd vss op on cnt ib_c2c cml2cmos
xd3 vdd vss cnt mo4 p2r mo3 o3 cmos_div23
xd4 vdd vss o3 vdd p3r mo4 o4 cmos_div23
xsync vdd vss cnt mo4 p0 p1 p2 p3 p0r p1r p2r p3r div divsync

* wire loads, estimated until drawn
cw_op op vss 10f
cw_on on vss 10f
cw_cnt cnt vss 15f
cw_o3 o3 vss 10f
cw_mo3 mo3 vss 10f
cw_mo4 mo4 vss 10f
cw_p0r p0r vss 10f
cw_p1r p1r vss 10f
cw_p2r p2r vss 10f
cw_p3r p3r vss 10f
cw_div div vss 15f

.ends mmd
