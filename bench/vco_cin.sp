VCO tuning input capacitance
.include header.spice
.include params.spice
.include cells.spice
.include bank_hold.inc

* supplies and bias
Vcore vddcore 0 {vdd}
Vbuf vddbuf 0 {vdd}
Iibvco vddcore ibvcosrc 100u
Ribvco ibvcosrc ibvco 1k
Iibbuf vddbuf ibbufsrc 100u
Ribbuf ibbufsrc ibbuf 1k
Vvar vvarsrc 0 {vdd*2.95/3.3}
Rvar vvarsrc vvar 1k

* unit gates held as bankdrv holds them for the band
Xhold 0 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 bank_hold band={band} vhigh={vdd}

* vtune driven directly for the admittance
Vtune vtune 0 dc 1.6 ac 1

* operating-point start, as in the tuning bench
.nodeset v(ibvco)=1.95 v(ibbuf)=1.95 v(xcore.nmirror)=1.2 v(xbuf.nmirror)=1.2
.nodeset v(xcore.tail)=1.8 v(xbuf.tail)=1.7 v(xcore.vbase)=2.7 v(xbuf.vbase)=2.6
.nodeset v(tp)={vdd} v(tn)={vdd} v(outp)={vdd-0.2} v(outn)={vdd-0.2}

Xcore vddcore 0 tp tn vtune vvar
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ibvco vco_core
Xcoil tp tn vddcore 0 coil
Xbuf vddbuf 0 tp tn outp outn ibbuf cml_buf
Cprep tp 0 40f
Cpren tn 0 40f
Cadcp outp 0 170f
Cadcn outn 0 170f

.control
op
let vco_port = v(ibvco)
let buf_port = v(ibbuf)
echo "ib_vco_port_v = $&vco_port"
echo "ib_buf_port_v = $&buf_port"
destroy
foreach level 0.8 1.2 1.6 2.0 2.4
  alter vtune dc = $level
  ac lin 1 1meg 1meg
  let cap = -1e15*imag(i(vtune))/(2*3.14159265*1e6)
  let tag = $level*10
  echo "vtune_cap_ff_$&tag = $&cap"
  destroy
end
.endc
.end
