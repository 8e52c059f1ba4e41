wincmp bench: thresholds and hysteresis on a slow vtune ramp
.include header.spice
.include params.spice
.include cells.spice

.option method=trap
.param vlo_set=0.8 vhi_set=2.4

vdd vdd 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* bias block outputs: mirror current and resistor taps
iib vdd ib 10u
vlo_src vlo_tap 0 {vlo_set}
rlo vlo_tap vlo 20k
vhi_src vhi_tap 0 {vhi_set}
rhi vhi_tap vhi 20k

* vtune, slow through each threshold and fast in between
vtune_src vt 0 pwl(0 0.5 1u 0.5 2u {vlo_set-0.15} 12u {vlo_set+0.15} 13u {vhi_set-0.15}
+ 23u {vhi_set+0.15} 24u 3.0 25u 3.0 26u {vhi_set+0.15} 36u {vhi_set-0.15}
+ 37u {vlo_set+0.15} 47u {vlo_set-0.15} 48u 0.1 49u 0.1)
rtune vt vtune 1k
* filter node capacitance
ctune vtune 0 1p

xw vdd vdd_lv 0 vtune vlo vhi lo hi ib wincmp
* logic inputs and wire load
clo lo 0 5f
chi hi 0 5f

.control
tran 1n 49u 0 2n

let hl = v(vdd_lv)[length(v(vdd_lv))-1]/2
meas tran lo_clear_v find v(vtune) when v(lo)=hl fall=1
meas tran lo_set_v find v(vtune) when v(lo)=hl rise=1 td=30u
meas tran hi_set_v find v(vtune) when v(hi)=hl rise=1
meas tran hi_clear_v find v(vtune) when v(hi)=hl fall=1
meas tran lo_start avg v(lo) from=0.5u to=1u
meas tran lo_mid avg v(lo) from=12.5u to=13u
meas tran hi_mid avg v(hi) from=12.5u to=13u
meas tran hi_top avg v(hi) from=24.5u to=25u
meas tran lo_top avg v(lo) from=24.5u to=25u
meas tran lo_end avg v(lo) from=48.5u to=49u
meas tran hi_end avg v(hi) from=48.5u to=49u
meas tran i_vdd avg i(vdd) from=0.5u to=1u
meas tran i_lv avg i(vlv) from=0.5u to=1u
meas tran i_vdd_mid avg i(vdd) from=12.5u to=13u
meas tran i_vdd_top avg i(vdd) from=24.5u to=25u
meas tran v_ib avg v(ib) from=12.5u to=13u
meas tran v_vlo avg v(vlo) from=12.5u to=13u
meas tran v_vhi avg v(vhi) from=12.5u to=13u

let lo_offset_mv = ((lo_clear_v + lo_set_v)/2 - v_vlo)*1e3
let lo_hysteresis_mv = (lo_clear_v - lo_set_v)*1e3
let hi_offset_mv = ((hi_set_v + hi_clear_v)/2 - v_vhi)*1e3
let hi_hysteresis_mv = (hi_set_v - hi_clear_v)*1e3
let logic_ok = (lo_start gt hl) * (lo_mid lt hl) * (hi_mid lt hl) * (hi_top gt hl) * (lo_top lt hl) * (lo_end gt hl) * (hi_end lt hl)
let current_ua = (-min(min(i_vdd, i_vdd_mid), i_vdd_top) - i_lv)*1e6 + 10
let ib_port_v = v_ib

echo "lo_clear_v = $&lo_clear_v"
echo "lo_set_v = $&lo_set_v"
echo "hi_set_v = $&hi_set_v"
echo "hi_clear_v = $&hi_clear_v"
echo "lo_offset_mv = $&lo_offset_mv"
echo "lo_hysteresis_mv = $&lo_hysteresis_mv"
echo "hi_offset_mv = $&hi_offset_mv"
echo "hi_hysteresis_mv = $&hi_hysteresis_mv"
echo "logic_ok = $&logic_ok"
echo "current_ua = $&current_ua"
echo "ib_port_v = $&ib_port_v"
.endc
.end
