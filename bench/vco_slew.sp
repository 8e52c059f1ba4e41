VCO bank step with slewed gates
.include header.spice
.include params.spice
.include cells.spice

* codes before and after the step
.param from0={from-2*floor(from/2)}
.param from1={floor(from/2)-2*floor(from/4)}
.param from2={floor(from/4)-2*floor(from/8)}
.param from3={floor(from/8)}
.param to0={to-2*floor(to/2)}
.param to1={floor(to/2)-2*floor(to/4)}
.param to2={floor(to/4)-2*floor(to/8)}
.param to3={floor(to/8)}
.csparam tstop={tstop}

* supplies and bias
Vcore vddcore 0 {vdd}
Vbuf vddbuf 0 {vdd}
Iibvco vddcore ibvcosrc 100u
Ribvco ibvcosrc ibvco 1k
Iibbuf vddbuf ibbufsrc 100u
Ribbuf ibbufsrc ibbuf 1k
Vvar vvarsrc 0 {vdd*2.95/3.3}
Rvar vvarsrc vvar 1k

* band bits step at tswitch with 50 ps edges, slow high
Vb0 b0src 0 PWL(0 {vdd*from0} {tswitch} {vdd*from0} {tswitch+50p} {vdd*to0})
Vb1 b1src 0 PWL(0 {vdd*from1} {tswitch} {vdd*from1} {tswitch+50p} {vdd*to1})
Vb2 b2src 0 PWL(0 {vdd*from2} {tswitch} {vdd*from2} {tswitch+50p} {vdd*to2})
Vb3 b3src 0 PWL(0 {vdd*from3} {tswitch} {vdd*from3} {tswitch+50p} {vdd*to3})
Rb0 b0src b0 1k
Rb1 b1src b1 1k
Rb2 b2src b2 1k
Rb3 b3src b3 1k
* slow stays low until the bank gates have settled through the bypass
Vslow slowsrc 0 PWL(0 0 {tswitch-40n} 0 {tswitch-40n+50p} {vdd})
Rslow slowsrc slow 1k

* vtune held at the window centre
Vtune tunesrc 0 1.6
Rtune tunesrc vtune 5k

* operating-point start, as in the tuning bench
.nodeset v(ibvco)=1.95 v(ibbuf)=1.95 v(xcore.nmirror)=1.2 v(xbuf.nmirror)=1.2
.nodeset v(xcore.tail)=1.8 v(xbuf.tail)=1.7 v(xcore.vbase)=2.7 v(xbuf.vbase)=2.6
.nodeset v(tp)={vdd} v(tn)={vdd} v(outp)={vdd-0.2} v(outn)={vdd-0.2}

Xcore vddcore 0 tp tn vtune vvar b0 b1 b2 b3 slow ibvco vco_core
Xcoil tp tn vddcore 0 coil
Xbuf vddbuf 0 tp tn outp outn ibbuf cml_buf
* prescaler input and tank wire load
Cprep tp 0 40f
Cpren tn 0 40f
* ADC clock input and wire load
Cadcp outp 0 170f
Cadcn outn 0 170f

Ikick 0 tp PULSE(0 1m 0.1n 50p 50p 0.2n 1)

.option method=trap
.control
save v(tp) v(tn) v(xcore.gate0) v(xcore.gate3)
tran 10p $&tstop 0 10p
rusage time
let vdiff = v(tp) - v(tn)
wrdata slew.txt vdiff v(xcore.gate0) v(xcore.gate3)
.endc
.end
