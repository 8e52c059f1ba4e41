vtune ripple in a lock-like state: the offset's up pulse every period against the bleed
.include header.spice
.include params.spice
.include cells.spice

.csparam tstop={tstop}

vdd vdd 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
ven en_src 0 {vdd}
ren en_src en 200

xbias vdd 0 en ib_cp ib_bleed ib_vco ib_buf ib_pre ib_c2c ib_cmp vmid vlo vhi vvar bias

* loads for the bias outputs the pump does not use
xdvco ib_vco ib_vco 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdpre ib_pre ib_pre 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdcmp ib_cmp ib_cmp 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* detector outputs as in lock, 100 ohm and 40 ps edges: up from the reference edge to the
* end of the reset, down from the divider edge one offset later to the same end
vupl up_lv 0 pulse(0 {vdd_lv} 2n 40p 40p {tup} 10n)
vdnl dn_lv 0 pulse(0 {vdd_lv} {2n+tup-tdn} 40p 40p {tdn} 10n)
rup up_lv up_in 100
rdn dn_lv dn_in 100
xlsup vdd vdd_lv 0 up_in up upb lvshift
xlsdn vdd vdd_lv 0 dn_in dn dnb lvshift
cupw up 0 15f
cdnw dn 0 15f

vgate gate_src 0 0
rgate gate_src gate 200
vpre pre_src 0 0
rpre pre_src preset 200

xcp vdd 0 up upb dn dnb gate ib_cp ib_bleed preset vmid out cp
cout out 0 15f
xlf out vtune 0 lf
cvco vtune 0 {cvco}

.ic v(out)={vlock} v(xlf.n1)={vlock} v(xlf.n3)={vlock} v(vtune)={vlock}

* The line is a fraction of a millivolt on 1.6 V, so the tolerances are tighter than the
* defaults; 1e-5 over a run twice as long gave the same line within 0.1 %.
.option method=trap reltol=1e-4 vntol=1e-8

.control
tran 5p $&tstop 0 10p
rusage time
wrdata ripple.txt v(vtune) v(out)
.endc
.end
