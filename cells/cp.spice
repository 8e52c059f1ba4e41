* charge pump: switched sources, bleed sink, gate and preset
.subckt cp vdd vss up upb dn dnb gate ib ib_bleed preset vmid out

* logic gates, one per port so the shifters see equal loads
* Both switches are gated at their drivers, so the references run while gated and each
* current returns with its first pulse after a release.
* dnbl is a load only
xn1 upd up upn vss sg13_hv_nmos w=3.5u l=0.45u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ drives the 24u up switch, 3.5u to make up for xn27 in series
xn27 upn gateb vss vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ wide, so little series drop
xp1 upd up vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp21 upd gateb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 upbd upb upbn vss sg13_hv_nmos w=3.5u l=0.45u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ same load on upb as on up
xn28 upbn gateb vss vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xp2 upbd upb vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp22 upbd gateb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 dnbl dnb vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same load on dnb as on dn
xp3 dnbl dnb vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn4 dnbd dn vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the dummy and the next two stages
xp4 dnbd dn vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* down switch driven from dn through two stages, so up and down see the same shifter edges
xn24 dnd dnbd vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the 16u down switch
xp17 dnd dnbd dnp vdd sg13_hv_pmos w=7u l=0.4u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ 7u to make up for xp24 in series
xp24 dnp gate vdd vdd sg13_hv_pmos w=24u l=0.4u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ wide, so little series drop
xn29 dnd gate vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the same gated stage again, for xc3 alone, so its load does not slow dnd
xn30 dnc dnbd vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp25 dnc dnbd dnq vdd sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp26 dnq gate vdd vdd sg13_hv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xn31 dnc gate vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn5 gateb gate vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
xp5 gateb gate vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn6 presetb preset vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
xp6 presetb preset vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 50 uA reference, 2 units of 10u/2u
* its source sees a tenth of the down switch and gate switch so the mirror ratio holds
xn7 ib ib rs1 vss sg13_hv_nmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 2x Lmin and more for flicker
xn21 rs1 vdd rs2 vss sg13_hv_nmos w=1.6u l=0.45u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 1/10 of xn9
xn22 rs2 vdd vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1/10 of xn11

* down source, 20 units for 0.5 mA, switch at its source
xn8 out ib sdn vss sg13_hv_nmos w=10u l=2u m=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ x10 of xn7, Vdsat 0.3 V leaves margin at 0.55 V
xn9 sdn dnd sgn vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ about 60 ohm, 30 mV at 0.5 mA
* half-size dummy on the opposite phase cancels the switch charge
xn10 sdn dnbd sdn vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* tied on, it keeps the drop that xn22 copies into the reference
xn11 sgn vdd vss vss sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ about 25 mV at 0.5 mA

* up reference, 100 uA into the pmos diode, never gated
xn12 pu ib pn1 vss sg13_hv_nmos w=10u l=2u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ x2 of xn7
xn23 pn1 vdd png vss sg13_hv_nmos w=3.2u l=0.45u as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 1/5 of xn9
xn13 png vdd vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1/5 of xn11
* a fifth of the up switch, always on
xp7 pu pu pp1 vdd sg13_hv_pmos w=8u l=0.8u m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2x Lmin, 100 uA
xp16 pp1 vss vdd vdd sg13_hv_pmos w=4.8u l=0.4u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ 1/5 of xp10

* up source, 40 units for 0.5 mA, switch at its source
xp9 out pu sup vdd sg13_hv_pmos w=8u l=0.8u m=40 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ x5 of xp7, wide for low Vdsat, holds at 2.65 V out at ss
xp10 sup upd vdd vdd sg13_hv_pmos w=24u l=0.4u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ about 200 ohm, 0.1 V at 0.5 mA
xp11 sup upbd sup vdd sg13_hv_pmos w=12u l=0.4u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* bias lines held against the kick of the switched sources
xc1 ib vss cap_cmim w=52u l=52u $ 4 pF
xc2 vdd pu cap_cmim w=90u l=90u $ 12 pF, 8 pF bowed the charge of short up pulses at ff
* When the down switch closes, sdn falls and xn8 draws its channel charge from ib. dnc
* rises with dnd and returns about the same charge through xc3, so the down current does
* not sag.
xc3 ib dnc cap_cmim w=7.6u l=7.6u $ 85 fF, with 4 pF alone the current sagged by 20 %

* bleed, 4 x ib_bleed, never gated
xn14 ib_bleed ib_bleed vss vss sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ long for output resistance, Vdsat 0.3 V
xn15 out ib_bleed vss vss sg13_hv_nmos w=16u l=4u m=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ x4 of xn14

* preset follower, on only with preset
xn16 tail ib ten vss sg13_hv_nmos w=10u l=2u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 200 uA tail
xn17 ten preset vss vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ static
xn18 fd vmid tail vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide for gain at the small offset
xn19 fo out tail vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ matches xn18
xp12 fd fd vdd vdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 100 uA a side
xp13 fo fd vdd vdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matches xp12
xp14 fd preset vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
xp18 fo preset vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
* a copy of the bleed into fo, so the follower itself carries no load current
xn25 bc ib_bleed bcn vss sg13_hv_nmos w=16u l=4u m=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ equal to the bleed sink
xn26 bcn preset vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ static
xp19 bc bc vdd vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 80 uA
xp20 fo bc vdd vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xp19
xp23 bc preset vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
xn20 out preset fo vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ transmission gate, a few hundred ohm
xp15 out presetb fo vdd sg13_hv_pmos w=20u l=0.4u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ transmission gate

* wire loads
cw1 upd vss 4f
cw2 upbd vss 4f
cw3 dnbl vss 3f
cw4 dnbd vss 4f
cw5 dnd vss 4f
cw6 gateb vss 5f
cw7 presetb vss 5f
cw8 rs1 vss 3f
cw9 rs2 vss 3f
cw10 sdn vss 4f
cw11 sgn vss 5f
cw12 pu vss 5f
cw13 pn1 vss 3f
cw14 png vss 3f
cw15 pp1 vss 3f
cw16 sup vss 4f
cw17 ib_bleed vss 5f
cw18 tail vss 3f
cw19 ten vss 3f
cw20 fd vss 3f
cw21 fo vss 4f
cw22 bc vss 3f
cw23 bcn vss 3f
cw24 upn vss 3f
cw25 upbn vss 3f
cw26 dnp vss 3f
cw27 dnc vss 3f
cw28 dnq vss 3f
.ends cp
