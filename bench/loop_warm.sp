convclock detector warm-up, pump output held at the locked tuning voltage
.include header.spice
.include params.spice
.include cells.spice

* supplies and enable as in the loop runs
vsup vdd_pin 0 pwl(0 0 2n {vdd})
rsup vdd_pin vdd 0.1
vsup_lv vdd_lv_pin 0 pwl(0 0 2n {vdd_lv})
rsup_lv vdd_lv_pin vdd_lv 0.1
ven en_src 0 {vdd_lv}
ren en_src en 1k
xlsen vdd vdd_lv 0 en en_hv en_hvb lvshift
xbias vdd 0 en_hv ib_cp ib_bleed ib_vco ib_buf ib_pre ib_c2c ib_cmp vmid vlo vhi vvar bias

* what the oscillator side and the comparators draw
rvco ib_vco 0 8k
rbuf ib_buf 0 8k
rpre ib_pre 0 8k
rc2c ib_c2c 0 16k
rcmp ib_cmp 0 80k
rvvar vvar 0 60k

* detector idle, pump not gated
vup up 0 0
vdn dn 0 0
xlsup vdd vdd_lv 0 up up_hv upb_hv lvshift
xlsdn vdd vdd_lv 0 dn dn_hv dnb_hv lvshift
vgate gate 0 0
xlsgate vdd vdd_lv 0 gate gate_hv gateb_hv lvshift
vpreset preset 0 0
xlspre vdd vdd_lv 0 preset preset_hv presetb_hv lvshift
xcp vdd 0 up_hv upb_hv dn_hv dnb_hv gate_hv ib_cp ib_bleed preset_hv vmid out cp
vout out 0 {vtune0}

* KLU factors the extracted prescaler's matrix about ten times faster than the default solver
.option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 klu
.csparam tstop={tstop}
.control
tran 10p $&tstop 0 0.3n uic
meas tran warm_vbp find v(xbias.vbp) at=$&tstop
meas tran warm_vbn find v(xbias.vbn) at=$&tstop
meas tran warm_vg find v(xbias.vg) at=$&tstop
meas tran warm_ib_cp find v(ib_cp) at=$&tstop
meas tran warm_ib_bleed find v(ib_bleed) at=$&tstop
meas tran warm_pu find v(xcp.pu) at=$&tstop
meas tran warm_vbp_early find v(xbias.vbp) at=$&tstop*0.9
meas tran warm_pu_early find v(xcp.pu) at=$&tstop*0.9
rusage time
.endc
.end
