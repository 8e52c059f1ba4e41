* 3.3 V to 1.2 V logic level shifter
.subckt lvshift_down vdd vdd_lv vss in out

* thick-oxide input inverter on the low rail
* wide, its only gate drive is vdd_lv; 12u keeps the falling output under 200 ps at ss -40 C
XPin mid in vdd_lv vdd_lv sg13_hv_pmos w=12u l=0.4u ng=6 as=2.8p ad=2.28p ps=14.8u pd=14.28u
* narrow, full 3.3 V drive; 0.8u holds the rise against the wider pmos
XNin mid in vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* thin-oxide output inverter
* low trip point to help the slow rise of mid
XPout out mid vdd_lv vdd_lv sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNout out mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends lvshift_down
