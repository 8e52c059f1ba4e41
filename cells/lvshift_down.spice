* 3.3 V to 1.2 V logic level shifter
.subckt lvshift_down vdd vdd_lv vss in out

* thick-oxide input inverter on the low rail
* wide, its only gate drive is vdd_lv
XPin mid in vdd_lv vdd_lv sg13_hv_pmos w=8u l=0.4u ng=4 as=2.04p ad=1.52p ps=12.04u pd=9.52u
* narrow, full 3.3 V drive
XNin mid in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* thin-oxide output inverter
* low trip point to help the slow rise of mid
XPout out mid vdd_lv vdd_lv sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNout out mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends lvshift_down
