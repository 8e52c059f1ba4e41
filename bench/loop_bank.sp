convclock bank driver at the loop's band with slow high, operating point
.include header.spice
.include params.spice
.include cells.spice

* band bits and slow at the 3.3 V side of their level shifters
vdrv vdd_drv 0 {vdd}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
vslow slow 0 {vdd}
xbank vdd_drv 0 b0 b1 b2 b3 slow u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 bankdrv

.control
op
let bank_supply_ua = -i(vdrv)*1e6

* unit gates
let bank_u0 = v(u0)
let bank_u1 = v(u1)
let bank_u2 = v(u2)
let bank_u3 = v(u3)
let bank_u4 = v(u4)
let bank_u5 = v(u5)
let bank_u6 = v(u6)
let bank_u7 = v(u7)
let bank_u8 = v(u8)
let bank_u9 = v(u9)
let bank_u10 = v(u10)
let bank_u11 = v(u11)
let bank_u12 = v(u12)
let bank_u13 = v(u13)
let bank_u14 = v(u14)

* slope reference, fast-fall and trip levels
let bank_nbias = v(xbank.nbias)
let bank_pbias = v(xbank.pbias)
let bank_fl = v(xbank.fl)
let bank_vgb = v(xbank.vgb)
let bank_ta = v(xbank.ta)
let bank_vt = v(xbank.vt)
let bank_pt = v(xbank.pt)

* each unit's sense node
let bank_r0 = v(xbank.r0)
let bank_r1 = v(xbank.r1)
let bank_r2 = v(xbank.r2)
let bank_r3 = v(xbank.r3)
let bank_r4 = v(xbank.r4)
let bank_r5 = v(xbank.r5)
let bank_r6 = v(xbank.r6)
let bank_r7 = v(xbank.r7)
let bank_r8 = v(xbank.r8)
let bank_r9 = v(xbank.r9)
let bank_r10 = v(xbank.r10)
let bank_r11 = v(xbank.r11)
let bank_r12 = v(xbank.r12)
let bank_r13 = v(xbank.r13)
let bank_r14 = v(xbank.r14)

print bank_supply_ua
print bank_u0 bank_u1 bank_u2 bank_u3 bank_u4 bank_u5 bank_u6 bank_u7
print bank_u8 bank_u9 bank_u10 bank_u11 bank_u12 bank_u13 bank_u14
print bank_nbias bank_pbias bank_fl bank_vgb bank_ta bank_vt bank_pt
print bank_r0 bank_r1 bank_r2 bank_r3 bank_r4 bank_r5 bank_r6 bank_r7
print bank_r8 bank_r9 bank_r10 bank_r11 bank_r12 bank_r13 bank_r14
.endc
.end
