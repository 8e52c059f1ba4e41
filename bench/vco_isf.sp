VCO impulse sensitivity: small charge kicks across the tank at spread phases
.include header.spice
.include params.spice
.include cells.spice
.include bank_hold.inc
.include kicks.spice

* band code
.csparam tstop={tstop}
.csparam tstep={tstep}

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

* vtune held at the window centre through the filter's last resistor and capacitor
Vtune tunesrc 0 {vtune}
Rtune tunesrc vtune 14.4k
Ctune vtune 0 0.2p

.nodeset v(ibvco)=1.95 v(ibbuf)=1.95 v(xcore.nmirror)=1.2 v(xbuf.nmirror)=1.2
.nodeset v(xcore.tail)=1.8 v(xbuf.tail)=1.7 v(xcore.vbase)=2.7 v(xbuf.vbase)=2.6
.nodeset v(tp)={vdd} v(tn)={vdd} v(outp)={vdd-0.2} v(outn)={vdd-0.2}
.ic v(vtune)={vtune}
Xcore vddcore 0 tp tn vtune vvar
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ibvco vco_core
Xcoil tp tn vddcore 0 coil
Xbuf vddbuf 0 tp tn outp outn ibbuf cml_buf

* prescaler input and wire load, ADC clock input and wire load
Cprep tp 0 40f
Cpren tn 0 40f
Cadcp outp 0 170f
Cadcn outn 0 170f

* start-up kick
Ikick 0 tp PULSE(0 1m 0.1n 50p 50p 0.2n 1)

* The charge kicks are a differential current from tn into tp (kicks.spice, Iisf).

.option method=trap
.control
save v(tp) v(tn)
tran $&tstep $&tstop 0 $&tstep
rusage time
let vdiff = v(tp) - v(tn)
wrdata isf.txt vdiff
.endc
.end
