VCO tuning input capacitance
.include header.spice
.include params.spice
.include cells.spice

* band code
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)}

* supplies and bias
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

* vtune driven directly for the admittance
Vtune vtune 0 dc 1.6 ac 1

* operating-point start, as in the tuning bench
.nodeset v(ibvco)=1.95 v(ibbuf)=1.95 v(xcore.nmirror)=1.2 v(xbuf.nmirror)=1.2
.nodeset v(xcore.tail)=1.8 v(xbuf.tail)=1.7 v(xcore.vbase)=2.7 v(xbuf.vbase)=2.6
.nodeset v(tp)={vdd} v(tn)={vdd} v(outp)={vdd-0.2} v(outn)={vdd-0.2}

Xcore vddcore 0 tp tn vtune vvar b0 b1 b2 b3 slow ibvco vco_core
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
