* tristate phase-frequency detector, TSPC flip-flops with a delayed AND reset
.subckt pfd vdd_lv vss ref div up dn

* up flip-flop, clocked by ref
* out buffers sized for the level shifter input, the reset loop sees only upi and dni
XPu1 xu ref vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNu1 xu rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPu2 qbu xu vdd_lv vdd_lv sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNu2 qbu ref su vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNu3 su xu vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPu4 upi qbu vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNu4 upi qbu vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPu6 up qbu vdd_lv vdd_lv sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNu6 up qbu vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* weak keeper, holds qbu through long waits in frequency acquisition
XPu5 qbu upi vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XNu5 qbu upi vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* dn flip-flop, clocked by div
XPd1 xd div vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNd1 xd rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPd2 qbd xd vdd_lv vdd_lv sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNd2 qbd div sd vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNd3 sd xd vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPd4 dni qbd vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNd4 dni qbd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPd6 dn qbd vdd_lv vdd_lv sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNd6 dn qbd vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPd5 qbd dni vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XNd5 qbd dni vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* reset AND
XPa1 nand upi vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPa2 nand dni vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa1 nand upi sa vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa2 sa dni vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset delay, long-channel inverters
* the reset pulse must be at least twice the 1.2 to 3.3 V shifter delay at ss, so the
* down pulse reaches the pump; the channel length of XPr1..XNr2 sets it
XPr1 r1 nand vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.7u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNr1 r1 nand vss vss sg13_lv_nmos w=0.15u l=0.7u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XPr2 r2 r1 vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.7u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNr2 r2 r1 vss vss sg13_lv_nmos w=0.15u l=0.7u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XPr3 rst r2 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNr3 rst r2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
cw1 xu vss 3f
cw2 qbu vss 4f
cw3 su vss 3f
cw4 upi vss 3f
cw5 xd vss 3f
cw6 qbd vss 4f
cw7 sd vss 3f
cw8 dni vss 3f
cw9 nand vss 3f
cw10 sa vss 3f
cw11 r1 vss 3f
cw12 r2 vss 3f
cw13 rst vss 5f
.ends pfd
