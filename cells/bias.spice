* bias: hv beta multiplier, npn bandgap current for the pump, reference taps
.subckt bias vdd vss en ib_cp ib_bleed ib_vco ib_buf ib_pre ib_c2c ib_cmp vmid vlo vhi vvar

* enable
xn0 enb en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0 enb en vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 vbp en vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 vbn enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 vg en vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* beta multiplier, 10 uA a side
xp3 vbp vbp vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x Lmin and more for flicker and matching
xp4 vbn vbp vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xp3
xn2 vbn vbn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, 10 uA
* 4x, with the degeneration
xn3 vbp vbn rb vss sg13_hv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ K = 4
xrb rb vss vss rppd w=1u l=71.3u $ sets 10 uA at 27 C

* beta start-up
* About 3 uA of pull-up starts the multiplier within 0.4 us of en; 40 um took 1.3 us at ss.
xp5 st1 enb vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn4 st1 vbn vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ beats xp5 once the core runs
xn5 st1 enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn6 vbp st1 vbn vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start-up injector

* bandgap branches, 10 uA each at 27 C
xp6 a vg vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit, 10 uA
xp7 b vg vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit, 10 uA
xq1 a a vss vss npn13G2 Nx=1
xq2 q2 q2 vss vss npn13G2 Nx=8 $ 8:1 for 54 mV at 27 C
xrp b q2 vss rppd w=1u l=69u $ PTAT part
xra a vss vss rppd w=0.5u l=197u $ VBE part, ratio to xrp sets the flat point
xrbb b vss vss rppd w=0.5u l=197u $ equal to xra

* followers lift a and b to where an nmos pair has headroom
xp8 af vbp vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit
xp9 vss a af vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower
xp10 bf vbp vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit
xp11 vss b bf vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xp9

* single-stage amplifier, its output is vg, so vg carries the dominant pole
* half-unit mirror loads sit at the vg the branches need, no systematic offset
xn7 tl vbn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA tail
xn8 dm bf tl vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pair
xn9 vg af tl vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xn8
xp21 dm dm vdd vdd sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half unit at 5 uA
xp22 vg dm vdd vdd sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches xp21
xcc vdd vg cap_cmim w=36u l=36u $ 2 pF dominant pole

* bandgap start-up, pulls vg until the npn conducts
* with the npn off the branches also balance on the resistors alone, so we sense the npn
xp12 st2 vbp vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.3 uA
xq3 st2 a vss vss npn13G2 Nx=1 $ copies Q1
xn11 st2 enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn12 vg st2 vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, only unsticks vg

* flat outputs
xp13 ib_cp vg vdd vdd sg13_hv_pmos w=6u l=2u m=5 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 5 units, 50 uA
xp14 ib_bleed vg vdd vdd sg13_hv_pmos w=6u l=2u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2 units, 20 uA
xp15 vhi vg vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 1 unit, 10 uA

* CML tails, flat so that I R of their rppd loads holds over corners
xp18 ib_pre vg vdd vdd sg13_hv_pmos w=6u l=2u m=10 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 10 units, 100 uA
xp19 ib_c2c vg vdd vdd sg13_hv_pmos w=6u l=2u m=5 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 5 units

* oscillator tail, flat: from the beta multiplier it ran 75 uA at ss -40 C to 160 uA at ff
* 125 C, so the tank swing fell to 0.29 V at ss cold and the pair's Vbc rose to +0.31 V at ff hot
xp16 ib_vco vg vdd vdd sg13_hv_pmos w=6u l=2u m=10 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 10 units, 100 uA

* beta outputs
xp17 ib_buf vbp vdd vdd sg13_hv_pmos w=6u l=2u m=10 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 10 units
xp20 ib_cmp vbp vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 1 unit

* tap string, 10 uA of the flat current
xs1 vlo vss vss rppd w=0.5u l=157.7u $ 80 k, 0.8 V
xs2 vmid vlo vss rppd w=0.5u l=157.7u $ 80 k
xs3 vhi vmid vss rppd w=0.5u l=158.3u $ 80 k

* vvar = vdd * Rl / (Rl + xs4), with Rl the vco's 60 k slice ladder, so it tracks vdd
xp24 vv1 enb vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ about 100 ohm in series with xs4
xs4 vvar vv1 vss rppd w=0.5u l=13.36u $ about 7 k, 2.95 V at 3.3 V
.ends bias
