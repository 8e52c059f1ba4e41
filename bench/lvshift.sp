lvshift delay bench
.include header.spice
.include params.spice
.include cells.spice

vdd vdd 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* 1.2 V source, 100 ohm, 40 ps edges, then a 0.3 ns pulse
vin src 0 pwl(0 0 1n 0 1.04n {vdd_lv} 3n {vdd_lv} 3.04n 0 5n 0 5.04n {vdd_lv} 5.3n {vdd_lv} 5.34n 0)
rin src in 100
* wire load
cin in 0 5f

xls vdd vdd_lv 0 in out outb lvshift

* next stage input, wire load included
cout out 0 20f
coutb outb 0 20f

.option method=trap
.tran 2p 8n

.control
run
let half_lv = vdd_lv/2
let half = vdd/2
meas tran t_in_rise when v(in)=0.6 rise=1
meas tran t_in_fall when v(in)=0.6 fall=1
meas tran t_out_rise when v(out)=half rise=1
meas tran t_out_fall when v(out)=half fall=1
meas tran t_outb_fall when v(outb)=half fall=1
meas tran t_outb_rise when v(outb)=half rise=1
meas tran t_pulse_in_rise when v(in)=0.6 rise=2
meas tran t_pulse_in_fall when v(in)=0.6 fall=2
meas tran t_pulse_out_rise when v(out)=half rise=2
meas tran t_pulse_out_fall when v(out)=half fall=2
meas tran out_high max v(out) from=5.1n to=5.8n
meas tran q_vdd integ i(vdd) from=0.5n to=8n
let delay_out_rise_ps = (t_out_rise - t_in_rise)*1e12
let delay_out_fall_ps = (t_out_fall - t_in_fall)*1e12
let delay_outb_fall_ps = (t_outb_fall - t_in_rise)*1e12
let delay_outb_rise_ps = (t_outb_rise - t_in_fall)*1e12
let delay_max_ps = max(max(delay_out_rise_ps, delay_out_fall_ps), max(delay_outb_fall_ps, delay_outb_rise_ps))
let pulse_in_ps = (t_pulse_in_fall - t_pulse_in_rise)*1e12
let pulse_out_ps = (t_pulse_out_fall - t_pulse_out_rise)*1e12
let skew_ps = (t_outb_fall - t_out_rise)*1e12
let charge_per_toggle_fc = -q_vdd/3*1e15
echo "delay_out_rise_ps = $&delay_out_rise_ps"
echo "delay_out_fall_ps = $&delay_out_fall_ps"
echo "delay_outb_fall_ps = $&delay_outb_fall_ps"
echo "delay_outb_rise_ps = $&delay_outb_rise_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "skew_ps = $&skew_ps"
echo "pulse_in_ps = $&pulse_in_ps"
echo "pulse_out_ps = $&pulse_out_ps"
echo "charge_per_edge_fc = $&charge_per_toggle_fc"
.endc
.end
