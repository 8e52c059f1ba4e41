VCO impulse sensitivity: small charge kicks across the tank at spread phases
.include header.spice
.include params.spice
.include cells.spice
.include kicks.spice

* band code
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)}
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

* band bits, slow low
Vb0 b0src 0 {vdd*bit0}
Vb1 b1src 0 {vdd*bit1}
Vb2 b2src 0 {vdd*bit2}
Vb3 b3src 0 {vdd*bit3}
Rb0 b0src b0 1k
Rb1 b1src b1 1k
Rb2 b2src b2 1k
Rb3 b3src b3 1k
Vslow slowsrc 0 0
Rslow slowsrc slow 1k

* vtune held at the window centre through the filter's last resistor and capacitor
Vtune tunesrc 0 {vtune}
Rtune tunesrc vtune 14.4k
Ctune vtune 0 0.2p

.nodeset v(ibvco)=1.95 v(ibbuf)=1.95 v(xcore.nmirror)=1.2 v(xbuf.nmirror)=1.2
.nodeset v(xcore.tail)=1.8 v(xbuf.tail)=1.7 v(xcore.vbase)=2.7 v(xbuf.vbase)=2.6
.nodeset v(tp)={vdd} v(tn)={vdd} v(outp)={vdd-0.2} v(outn)={vdd-0.2}
.ic v(vtune)={vtune}
Xcore vddcore 0 tp tn vtune vvar b0 b1 b2 b3 slow ibvco vco_core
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
