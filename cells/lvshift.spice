* 1.2 V to 3.3 V level shifter, cross-coupled with self-timed pull-ups
.subckt lvshift vdd vdd_lv vss in out outb

* input inverter on vdd_lv
xn1 inb in vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the 24u pull-down
xp1 inb in vdd_lv vdd_lv sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2x xn1 for equal edges

* pull-downs, wide because the gate sees only vdd_lv
xn3 xb in vss vss sg13_hv_nmos w=24u l=0.45u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ 63 uA/um at 1.2 V gate, 6 fingers to cut drain area
xn4 x inb vss vss sg13_hv_nmos w=24u l=0.45u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ matches xn3

* strong pull-ups, cut by the delayed node so the next pull-down sees only the keeper
xp3 xb x pb vdd sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ fast rise of xb
xp5 pb xbd vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ matches xp3
xp4 x xb px vdd sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ fast rise of x
xp6 px xd vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ matches xp4

* keepers
xp7 xb x vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, holds xb
xp8 x xb vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds x

* output inverters, trip point low to speed the late edge
xn5 out xb vss vss sg13_hv_nmos w=3u l=0.45u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 20 fF load
xp9 out xb vdd vdd sg13_hv_pmos w=3u l=0.4u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ equal to xn5, trips low
xn6 outb x vss vss sg13_hv_nmos w=3u l=0.45u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 20 fF load
xp10 outb x vdd vdd sg13_hv_pmos w=3u l=0.4u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ equal to xn6

* delayed copies for the pull-up cuts
xn7 xbd out vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, delay only
xp11 xbd out vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xn8 xd outb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, delay only
xp12 xd outb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
.ends lvshift
