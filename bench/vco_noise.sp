VCO noise currents at the tank from its operating point
.include header.spice
.include params.spice
.include cells.spice
.include bank_hold.inc

* band code
.csparam f0={f0}

* supplies and bias, as in the tuning bench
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

* vtune held as in the kick bench
Vtune tunesrc 0 {vtune}
Rtune tunesrc vtune 14.4k
Ctune vtune 0 0.2p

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

* differential test current from tn into tp; the noise is read back as a current there
Iinj tn tp dc 0 ac 1

.control
set sqrnoise
set filetype=ascii
op
noise v(tp,tn) iinj dec 20 1k 100meg 1
setplot noise1
write vco_noise_base.raw
destroy all

* the first four harmonics, a narrow sweep around each
let n = 1
while n <= 4
  let fa = 0.98*n*$&f0
  let fb = 1.02*n*$&f0
  noise v(tp,tn) iinj lin 5 $&fa $&fb 1
  setplot noise1
  write vco_noise_h{$&n}.raw
  destroy all
  let n = n + 1
end
rusage time
.endc
.end
