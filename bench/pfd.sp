pfd bench: pulse widths against input phase, shifter delay, supply current
.include header.spice
.include params.spice
.include cells.spice

.option method=trap
.param period=10n edge=50p tref=5n

* supplies ramp up from zero, the run starts without an operating point
* the power-up reset ends before the first input edge at 3 ns
vdd vdd 0 pwl(0 0 0.5n {vdd})
vlv vdd_lv 0 pwl(0 0 0.5n {vdd_lv})
vop vdd_op 0 pwl(0 0 0.5n {vdd_lv})
vshift vdd_shift 0 pwl(0 0 0.5n {vdd})

* one detector per phase offset (positive: div lags), each with its own reference
* source so that every input sees the same drive; 100 ohm sources, 50 ps edges
.subckt stage vdd vdd_lv vdd_pfd ref up dn upo dno offset=0
vref ref_src 0 pulse(0 {vdd_lv} {tref} {edge} {edge} {period/2-edge} {period})
rref ref_src ref 100
vdiv div_src 0 pulse(0 {vdd_lv} {tref+offset} {edge} {edge} {period/2-edge} {period})
rdiv div_src div 100
xpfd vdd_pfd 0 ref div up dn pfd
xlsu vdd vdd_lv 0 up upo upb lvshift
xlsd vdd vdd_lv 0 dn dno dnb lvshift
* pump switch gates and wire load
cup upo 0 30f
cupb upb 0 30f
cdn dno 0 30f
cdnb dnb 0 30f
.ends stage

xm2 vdd_shift vdd_lv vdd_lv ref_m2 up_m2 dn_m2 upo_m2 dno_m2 stage offset=-2n
xm05 vdd_shift vdd_lv vdd_lv ref_m05 up_m05 dn_m05 upo_m05 dno_m05 stage offset=-50p
xz vdd_shift vdd_lv vdd_lv ref_z up_z dn_z upo_z dno_z stage offset=0
xp05 vdd_shift vdd_lv vdd_lv ref_p05 up_p05 dn_p05 upo_p05 dno_p05 stage offset=50p
xp16 vdd_shift vdd_lv vdd_op ref_p16 up_p16 dn_p16 upo_p16 dno_p16 stage offset=1.6n
xp3 vdd_shift vdd_lv vdd_lv ref_p3 up_p3 dn_p3 upo_p3 dno_p3 stage offset=3n
* beyond half a period, as in frequency acquisition
xp7 vdd_shift vdd_lv vdd_lv ref_p7 up_p7 dn_p7 upo_p7 dno_p7 stage offset=7n

* divider output through the down shifter into a detector input
vref ref_src 0 pulse(0 {vdd_lv} {tref} {edge} {edge} {period/2-edge} {period})
rref ref_src ref 100
vmmd mmd_src 0 pulse(0 {vdd} {tref} {edge} {edge} {period/2-edge} {period})
rmmd mmd_src mmd 100
xlsdown vdd vdd_lv 0 mmd div_lv lvshift_down
xpfd_lsd vdd_lv 0 ref div_lv up_lsd dn_lsd pfd
cup_lsd up_lsd 0 10f
cdn_lsd dn_lsd 0 10f

.control
tran 1p 35n 0 5p uic

let hl = v(vdd_lv)[length(v(vdd_lv))-1]/2
let hh = v(vdd)[length(v(vdd))-1]/2

* third cycle: ref edge at 25 ns, the second cycle ends before 20 ns
* except the up pulse at 7 ns lag, whose fall is taken after 24 ns
meas tran ur_m2 when v(up_m2)=hl rise=1 td=20n
meas tran uf_m2 when v(up_m2)=hl fall=1 td=20n
meas tran dr_m2 when v(dn_m2)=hl rise=1 td=20n
meas tran df_m2 when v(dn_m2)=hl fall=1 td=20n
meas tran ur_m05 when v(up_m05)=hl rise=1 td=20n
meas tran uf_m05 when v(up_m05)=hl fall=1 td=20n
meas tran dr_m05 when v(dn_m05)=hl rise=1 td=20n
meas tran df_m05 when v(dn_m05)=hl fall=1 td=20n
meas tran ur_z when v(up_z)=hl rise=1 td=20n
meas tran uf_z when v(up_z)=hl fall=1 td=20n
meas tran dr_z when v(dn_z)=hl rise=1 td=20n
meas tran df_z when v(dn_z)=hl fall=1 td=20n
meas tran ur_p05 when v(up_p05)=hl rise=1 td=20n
meas tran uf_p05 when v(up_p05)=hl fall=1 td=20n
meas tran dr_p05 when v(dn_p05)=hl rise=1 td=20n
meas tran df_p05 when v(dn_p05)=hl fall=1 td=20n
meas tran ur_p16 when v(up_p16)=hl rise=1 td=20n
meas tran uf_p16 when v(up_p16)=hl fall=1 td=20n
meas tran dr_p16 when v(dn_p16)=hl rise=1 td=20n
meas tran df_p16 when v(dn_p16)=hl fall=1 td=20n
meas tran ur_p3 when v(up_p3)=hl rise=1 td=20n
meas tran uf_p3 when v(up_p3)=hl fall=1 td=20n
meas tran dr_p3 when v(dn_p3)=hl rise=1 td=20n
meas tran df_p3 when v(dn_p3)=hl fall=1 td=20n
meas tran ur_p7 when v(up_p7)=hl rise=1 td=20n
meas tran uf_p7 when v(up_p7)=hl fall=1 td=24n
meas tran dr_p7 when v(dn_p7)=hl rise=1 td=20n
meas tran df_p7 when v(dn_p7)=hl fall=1 td=20n

* shifted pulses at the pump, offset 1.6 ns
meas tran uor_p16 when v(upo_p16)=hh rise=1 td=20n
meas tran uof_p16 when v(upo_p16)=hh fall=1 td=20n
meas tran dor_p16 when v(dno_p16)=hh rise=1 td=20n
meas tran dof_p16 when v(dno_p16)=hh fall=1 td=20n

* down shifter
meas tran mmd_r when v(mmd)=hh rise=1 td=20n
meas tran mmd_f when v(mmd)=hh fall=1 td=20n
meas tran lsd_r when v(div_lv)=hl rise=1 td=20n
meas tran lsd_f when v(div_lv)=hl fall=1 td=20n

* detector supply, one reference period at offset 1.6 ns
meas tran q_op integ i(vop) from=20n to=30n

let up_m2_ps = (uf_m2 - ur_m2)*1e12
let dn_m2_ps = (df_m2 - dr_m2)*1e12
let up_z_ps = (uf_z - ur_z)*1e12
let dn_z_ps = (df_z - dr_z)*1e12
let up_p16_ps = (uf_p16 - ur_p16)*1e12
let dn_p16_ps = (df_p16 - dr_p16)*1e12
let up_p3_ps = (uf_p3 - ur_p3)*1e12
let dn_p3_ps = (df_p3 - dr_p3)*1e12
let net_m2_ps = ((uf_m2 - ur_m2) - (df_m2 - dr_m2))*1e12
let net_m05_ps = ((uf_m05 - ur_m05) - (df_m05 - dr_m05))*1e12
let net_z_ps = ((uf_z - ur_z) - (df_z - dr_z))*1e12
let net_p05_ps = ((uf_p05 - ur_p05) - (df_p05 - dr_p05))*1e12
let net_p16_ps = ((uf_p16 - ur_p16) - (df_p16 - dr_p16))*1e12
let net_p3_ps = ((uf_p3 - ur_p3) - (df_p3 - dr_p3))*1e12
let net_p7_ps = ((uf_p7 - ur_p7) - (df_p7 - dr_p7))*1e12
let gain_small = (net_p05_ps - net_m05_ps)/100
let dead_zone_error_ps = max(abs(net_m05_ps + 50), abs(net_p05_ps - 50))
let reset_ps = dn_p16_ps
let reset_inphase_ps = min(up_z_ps, dn_z_ps)
let shift_up_rise_ps = (uor_p16 - ur_p16)*1e12
let shift_up_fall_ps = (uof_p16 - uf_p16)*1e12
let shift_dn_rise_ps = (dor_p16 - dr_p16)*1e12
let shift_dn_fall_ps = (dof_p16 - df_p16)*1e12
let shift_delay_ps = max(max(shift_up_rise_ps, shift_up_fall_ps), max(shift_dn_rise_ps, shift_dn_fall_ps))
let dn_at_pump_ps = (dof_p16 - dor_p16)*1e12
let up_at_pump_ps = (uof_p16 - uor_p16)*1e12
let reset_over_shift = reset_ps / shift_delay_ps
let lsd_rise_ps = (lsd_r - mmd_r)*1e12
let lsd_fall_ps = (lsd_f - mmd_f)*1e12
let pfd_current_ua = -q_op/10n*1e6
let pfd_power_uw = pfd_current_ua*hl*2

echo "reset_ps = $&reset_ps"
echo "reset_inphase_ps = $&reset_inphase_ps"
echo "up_inphase_ps = $&up_z_ps"
echo "dn_inphase_ps = $&dn_z_ps"
echo "up_lag_ps = $&up_p16_ps"
echo "up_lag3_ps = $&up_p3_ps"
echo "dn_lag3_ps = $&dn_p3_ps"
echo "up_lead_ps = $&up_m2_ps"
echo "dn_lead_ps = $&dn_m2_ps"
echo "net_lead_ps = $&net_m2_ps"
echo "net_m50_ps = $&net_m05_ps"
echo "net_inphase_ps = $&net_z_ps"
echo "net_p50_ps = $&net_p05_ps"
echo "net_lag_ps = $&net_p16_ps"
echo "net_lag3_ps = $&net_p3_ps"
echo "net_lag7_ps = $&net_p7_ps"
echo "small_signal_gain = $&gain_small"
echo "dead_zone_error_ps = $&dead_zone_error_ps"
echo "shift_up_rise_ps = $&shift_up_rise_ps"
echo "shift_up_fall_ps = $&shift_up_fall_ps"
echo "shift_dn_rise_ps = $&shift_dn_rise_ps"
echo "shift_dn_fall_ps = $&shift_dn_fall_ps"
echo "shift_delay_ps = $&shift_delay_ps"
echo "reset_over_shift = $&reset_over_shift"
echo "up_at_pump_ps = $&up_at_pump_ps"
echo "dn_at_pump_ps = $&dn_at_pump_ps"
echo "lvshift_down_rise_ps = $&lsd_rise_ps"
echo "lvshift_down_fall_ps = $&lsd_fall_ps"
echo "pfd_current_ua = $&pfd_current_ua"
echo "pfd_power_uw = $&pfd_power_uw"

wrdata pfd_waves.txt v(ref_z) v(up_m2) v(dn_m2) v(up_m05) v(dn_m05) v(up_z) v(dn_z) v(up_p05) v(dn_p05) v(up_p16) v(dn_p16) v(up_p3) v(dn_p3) v(up_p7) v(dn_p7)
.endc
.end
