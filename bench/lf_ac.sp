Loop filter transfer impedance, vtune over pump current
.include header.spice
.include params.spice
.include cells.spice

* A voltage drive gives the same vtune / i_in as a current drive and holds every node at the
* bias, which a pump current alone can't do in an .op of this floating network.
Vin in 0 dc {filter_bias} ac 1
Xlf in vtune 0 lf
.csparam fstart={fstart}
.csparam fstop={fstop}

.control
set numdgt=12
ac dec 20 $&fstart $&fstop
let z = v(vtune)/(-i(vin))
wrdata lf_ac.txt z
.endc
.end
