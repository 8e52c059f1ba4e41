VCO tuning curve of one band
.include header.spice
.include params.spice
.include cells.spice
.include bank_hold.inc

* timing
.param tstop={tfirst+5*tseg}
.csparam tstop={tstop}
.csparam tfirst={tfirst}
.csparam tseg={tseg}

* supplies, split to measure each block
Vcore vddcore 0 {vdd}
Vbuf vddbuf 0 {vdd}
Vpre vddpre 0 {vdd}
Vbias vddbias 0 {vdd}

* bias cell, enabled; the lines the oscillator side does not use get their loads
xbias vddbias 0 vddbias ib_cp ib_bleed ib_vco ib_buf ib_pre ib_c2c ib_cmp vmid vlo vhi vvar bias
Rcp ib_cp 0 8k
Rbleed ib_bleed 0 40k
Rcmp ib_cmp 0 80k
* meters, so the core and buffer currents include their ib
Vmibvco ib_vco ibvco 0
Vmibbuf ib_buf ibbuf 0

* unit gates held as bankdrv holds them for the band
Xhold 0 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 bank_hold band={band} vhigh={vdd}

* tuning staircase through the filter's output resistance
Vtune tunesrc 0 PWL(0 0.6 {tfirst} 0.6 {tfirst+1n} 0.8 {tfirst+tseg} 0.8 {tfirst+tseg+1n} 1.2
+ {tfirst+2*tseg} 1.2 {tfirst+2*tseg+1n} 1.6 {tfirst+3*tseg} 1.6 {tfirst+3*tseg+1n} 2.0
+ {tfirst+4*tseg} 2.0 {tfirst+4*tseg+1n} 2.4)
* 5 k instead of the filter's 20 k to settle each step in 20 ns
Rtune tunesrc vtune 5k

* oscillator, coil, buffer and prescaler
* The nodesets give the operating point a start near the answer. At 125 C the solver
* otherwise lost the self-heating nodes of the pairs in gmin stepping. The bias cell's
* lines are set too, because its beta multiplier also has a solution at zero current.
.nodeset v(xbias.vbp)={vdd-1.15} v(xbias.vbn)=1.06 v(xbias.vg)={vdd-1.15} v(xbias.rb)=0.2
.nodeset v(xbias.a)=0.68 v(xbias.b)=0.68 v(xbias.q2)=0.62 v(xbias.af)={vdd-1.2} v(xbias.bf)={vdd-1.2}
.nodeset v(xbias.tl)=1.16 v(xbias.dm)={vdd-1.15}
* 1 G from every node to ground conditions the solve: without it the operating point ended in
* NaN at ff 125 C and ss -40 C, where the prescaler's latches and the bias cell's loops meet.
.option rshunt=1e9
.nodeset v(ibvco)=1.95 v(ibbuf)=1.95 v(xcore.nmirror)=1.2 v(xcore.tailbase)=1.2 v(xbuf.nmirror)=1.2
.nodeset v(xcore.tail)=1.8 v(xbuf.tail)=1.7 v(xcore.vbase)={0.85*vdd} v(xbuf.vbase)=2.6
.nodeset v(tp)={vdd} v(tn)={vdd} v(outp)={vdd-0.2} v(outn)={vdd-0.2}
Xcore vddcore 0 tp tn vtune vvar
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ibvco vco_core
Xcoil tp tn vddcore 0 coil
Xbuf vddbuf 0 tp tn outp outn ibbuf cml_buf

* prescaler held at divide by 4, its outputs into the CML to CMOS converter as in the divider
Vp0 p0s 0 0
Vp1 p1s 0 0
Vmi mis 0 {vdd}
Rp0 p0s p0 1k
Rp1 p1s p1 1k
Rmi mis mi 1k
Xpre vddpre 0 tp tn p0 p1 mi op on mo ib_pre prescaler
Xc2c vddpre 0 op on cnt ib_c2c cml2cmos

* wire loads between the blocks, as the top level and the divider estimate them
Cw_tp tp 0 15f
Cw_tn tn 0 15f
Cw_op op 0 10f
Cw_on on 0 10f
Cw_mo mo 0 10f
Cw_cnt cnt 0 15f
* clock inputs of cell 3 and the retimer, in place of their cells
Cnext cnt 0 40f
* ADC clock input and wire load
Cadcp outp 0 170f
Cadcn outn 0 170f

* start-up kick
Ikick 0 tp PULSE(0 1m 0.1n 50p 50p 0.2n 1)

* no KLU: with it the operating point ran into NaN at 125 C on a singular gmin step
.option method=trap
.control
save v(tp) v(tn) v(vtune) v(outp) v(outn) v(op) i(vcore) i(vbuf) i(vpre) i(vmibvco) i(vmibbuf)
save v(xcore.tail) v(xcore.basea) v(xcore.baseb)
tran 10p $&tstop 0 10p
rusage time
let tlast = tfirst + 4*tseg
meas tran core_current avg i(vcore) from=$&tlast to=$&tstop
meas tran buf_current avg i(vbuf) from=$&tlast to=$&tstop
meas tran tank_pp pp v(tp) from=$&tlast to=$&tstop
meas tran out_pp pp v(outp) from=$&tlast to=$&tstop
meas tran ibvco_current avg i(vmibvco) from=$&tlast to=$&tstop
meas tran ibbuf_current avg i(vmibbuf) from=$&tlast to=$&tstop
meas tran pre_current avg i(vpre) from=$&tlast to=$&tstop
meas tran pre_pp pp v(op) from=$&tlast to=$&tstop
let vco_ma = 1000*(ibvco_current - core_current)
let buf_ma = 1000*(ibbuf_current - buf_current)
let pre_ma = -1000*pre_current
echo "vco_current_ma = $&vco_ma"
echo "buf_current_ma = $&buf_ma"
echo "tank_swing_v = $&tank_pp"
echo "buf_swing_v = $&out_pp"
echo "pre_current_ma = $&pre_ma"
echo "pre_swing_v = $&pre_pp"

* pair stress over every level after start-up
let vce_a = v(tp) - v(xcore.tail)
let vce_b = v(tn) - v(xcore.tail)
let vbc_a = v(xcore.basea) - v(tp)
let vbc_b = v(xcore.baseb) - v(tn)
meas tran vce_a_max max vce_a from=$&tfirst to=$&tstop
meas tran vce_b_max max vce_b from=$&tfirst to=$&tstop
meas tran vbc_a_max max vbc_a from=$&tfirst to=$&tstop
meas tran vbc_b_max max vbc_b from=$&tfirst to=$&tstop
echo "vce_peak_a_v = $&vce_a_max"
echo "vce_peak_b_v = $&vce_b_max"
echo "vbc_peak_a_v = $&vbc_a_max"
echo "vbc_peak_b_v = $&vbc_b_max"
let vdiff = v(tp) - v(tn)
wrdata tank.txt vdiff v(vtune)
.endc
.end
