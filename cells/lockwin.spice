* lock window: flags a detector cycle whose up-minus-dn width leaves the lock window
.subckt lockwin vdd_lv vss up dn ref out

* input inverters, upb is a load only so that up and dn see equal gates
XPi1 upb up vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNi1 upb up vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi2 dnb dn vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNi2 dnb dn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* high side, up-only delayed about 0.9 ns and sampled on the falling ref edge
* The edge sits at half a reference period less the delay. An RC alone spread it by 2 ns
* over corners.
* nand(up, dnb) is low while up is high and dn low
XPh1 hob up vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well below R
XPh2 hob dnb vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNh1 hob up hn1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNh2 hn1 dnb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the same R charges and discharges C, so both edges see one delay
XRh hob hdel vss rppd w=0.5u l=18.9u $ 10 k
XCh hdel vss cap_cmim w=5.3u l=5.3u $ 42 fF
* long channel, so the slow ramp draws little crossing current
XPh3 hi hdel vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNh3 hi hdel vss vss sg13_lv_nmos w=0.25u l=0.5u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPh4 hib hi vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNh4 hib hi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* low side, ramps while dn is high and up low, trips about 0.6 ns in
XPl1 ls1 dnb vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPl2 ls2 up ls1 vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRl ls2 ramp_lo vss rppd w=0.5u l=19.2u $ 10 k
XCl ramp_lo vss cap_cmim w=4.1u l=4.1u $ 25 fF
XNl1 ramp_lo dnb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNl2 ramp_lo up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPl3 trip_lo ramp_lo vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl3 trip_lo ramp_lo vss vss sg13_lv_nmos w=0.25u l=0.5u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPl4 set_lo trip_lo vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNl4 set_lo trip_lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* low-side flag latch, cleared after the capture
XPs1 sq1 set_lo vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPs2 flagb flag sq1 vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNs1 flagb set_lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNs2 flagb flag vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr1 rq1 clear vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPr2 flag flagb rq1 vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr1 flag clear vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr2 flag flagb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* capture input, high when the low side is flagged or the delayed up-only is still high
XPx1 d flagb vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPx2 d hib vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNx1 d flagb xn1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNx2 xn1 hib vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference buffer and clocks
XPc1 refb ref vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNc1 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPc2 ck refb vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNc2 ck refb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clear pulse, from two gate delays after ref falls for three slow gate delays
* it must start after the capture's clock edge, so it is taken from ck and not from ref
XPd1 cd1 ck vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd1 cd1 ck vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPd2 cd2 cd1 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd2 cd2 cd1 vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPd3 cd3 cd2 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow, sets the clear width
XNd3 cd3 cd2 vss vss sg13_lv_nmos w=0.25u l=0.4u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPd4 cd4 cd3 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd4 cd4 cd3 vss vss sg13_lv_nmos w=0.25u l=0.4u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPd5 cd5 cd4 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd5 cd5 cd4 vss vss sg13_lv_nmos w=0.25u l=0.4u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* clear = nor(cd2, cd5): high while cd2 is low and cd5 has not yet risen
XPn1 cn1 cd2 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPn2 clear cd5 cn1 vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNn1 clear cd2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNn2 clear cd5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* capture flip-flop on the falling ref edge, master open while ref is high
XNm1 d ck m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPm1 d refb m vdd_lv sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPm2 mb m vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNm2 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPm3 mf mb vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNm3 mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XNm4 mf refb m vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPm4 mf ck m vdd_lv sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* slave, open while ref is low
XNq1 mb refb sl vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPq1 mb ck sl vdd_lv sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPq2 slb sl vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNq2 slb sl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPq3 sf slb vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNq3 sf slb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XNq4 sf ck sl vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPq4 sf refb sl vdd_lv sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* output, drives the logic's input over the wire between blocks
XPo out sl vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNo out sl vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
Cw1 upb vss 3f
Cw2 dnb vss 3f
Cw3 hi vss 3f
Cw4 set_lo vss 3f
Cw5 flag vss 4f
Cw6 flagb vss 3f
Cw7 ck vss 5f
Cw8 refb vss 5f
Cw9 clear vss 3f
Cw10 m vss 3f
Cw11 sl vss 3f
Cw12 slb vss 3f
Cw13 hdel vss 3f
Cw15 d vss 3f
Cw14 ramp_lo vss 3f
.ends lockwin
