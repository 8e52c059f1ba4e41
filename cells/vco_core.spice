* LC oscillator core: npn13G2 pair, switched cap_cmim bank, MOS varactor slices
* vvar wants 2.95 V at vdd 3.3 V (0.894 vdd) and sinks 50 uA into the slice ladder (60 k to vss).
.subckt vco_core vdd vss tp tn vtune vvar
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ib

* tail mirror, 100 uA in, about 3.5 mA out
XQref ib nmirror eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=0.5u l=7.7u
XQhelp vdd ib nmirror vss npn13G2 Nx=1
XRhelp nmirror vss vss rppd w=0.5u l=96u
* The tail's base is filtered: the tail node swings at twice the tank frequency, and through
* XQtail's junctions it rippled nmirror by 0.35 V, which the follower rectified; the pair then
* flipped between unequal states and the frequency wandered by about 2 MHz.
XRtailf nmirror tailbase vss rppd w=0.5u l=3.9u
XCtailf tailbase vss cap_cmim w=57.7u l=57.7u
* 40x the reference in area and current, 0.4 V degeneration for matching and noise
XQtail tail tailbase etail vss npn13G2 Nx=8 m=5
XRtail etail vss vss rppd w=5u l=1.94u

* cross-coupled pair
* Bases are AC-coupled at 0.85 vdd, high enough that the peak Vce stays under 1.5 V at ff
* -40 C and low enough that the collectors' dip keeps Vbc small at 125 C.
XQa tp basea tail vss npn13G2 Nx=4
XQb tn baseb tail vss npn13G2 Nx=4
XCa tn basea cap_cmim w=18.3u l=18.3u
XCb tp baseb cap_cmim w=18.3u l=18.3u
XRa vbase basea vss rppd w=0.5u l=9.6u
XRb vbase baseb vss rppd w=0.5u l=9.6u

* base bias
XRtop vdd vbase vss rppd w=1u l=10.6u
XRbot vbase vss vss rppd w=1u l=59.8u
XCbase vbase vss cap_cmim w=36.5u l=36.5u

* fixed tank capacitance
XCfix tp tn cap_cmim w=39.75u l=39.75u

* varactor gate ladder
* The taps are bypassed and the ladder kept at 60 k: a vtune step pushes charge through the
* varactors into the gate feeds, and a bare 300 k ladder let it relax over 200 ns.
XRl1 vvar tap2 vss rppd w=0.5u l=20.6u
XRl2 tap2 tap3 vss rppd w=0.5u l=20.2u
XRl3 tap3 vss vss rppd w=0.5u l=76u
XCvvar vvar vss cap_cmim w=51.6u l=51.6u
XCtap2 tap2 vss cap_cmim w=51.6u l=51.6u
XCtap3 tap3 vss cap_cmim w=51.6u l=51.6u

* varactor slices, knees near vtune 1.75, 1.35 and 0.95 V
* 10 k gate feeds let a vtune step settle in 5 ns instead of holding a slow tail on the gates.
XCv1p tp gate1p cap_cmim w=20u l=20u
XCv1n tn gate1n cap_cmim w=20u l=20u
XRg1p vvar gate1p vss rppd w=0.5u l=19.5u
XRg1n vvar gate1n vss rppd w=0.5u l=19.5u
* 2x Lmin for a higher Cmax/Cmin; rfmode keeps the channel's NQS delay
XMv1p vtune gate1p vtune vss sg13_hv_nmos w=10u l=2u ng=2 rfmode=1 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMv1n vtune gate1n vtune vss sg13_hv_nmos w=10u l=2u ng=2 rfmode=1 as=3.4p ad=1.9p ps=21.4u pd=10.8u

XCv2p tp gate2p cap_cmim w=20u l=20u
XCv2n tn gate2n cap_cmim w=20u l=20u
XRg2p tap2 gate2p vss rppd w=0.5u l=19.5u
XRg2n tap2 gate2n vss rppd w=0.5u l=19.5u
XMv2p vtune gate2p vtune vss sg13_hv_nmos w=12u l=2u ng=2 rfmode=1 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XMv2n vtune gate2n vtune vss sg13_hv_nmos w=12u l=2u ng=2 rfmode=1 as=4.08p ad=2.28p ps=25.4u pd=12.8u

XCv3p tp gate3p cap_cmim w=20u l=20u
XCv3n tn gate3n cap_cmim w=20u l=20u
XRg3p tap3 gate3p vss rppd w=0.5u l=19.5u
XRg3n tap3 gate3n vss rppd w=0.5u l=19.5u
XMv3p vtune gate3p vtune vss sg13_hv_nmos w=14u l=2u ng=2 rfmode=1 as=4.76p ad=2.66p ps=29.4u pd=14.8u
XMv3n vtune gate3n vtune vss sg13_hv_nmos w=14u l=2u ng=2 rfmode=1 as=4.76p ad=2.66p ps=29.4u pd=14.8u

* top slice, a PMOS with its gate on vtune and its channel side held at vdd
* No gate tap at or below 3.0 V puts an NMOS knee above 1.8 V, so this slice covers the top of the window.
XCv4p tp chan4p cap_cmim w=20u l=20u
XCv4n tn chan4n cap_cmim w=20u l=20u
XRg4p vdd chan4p vss rppd w=0.5u l=19.5u
XRg4n vdd chan4n vss rppd w=0.5u l=19.5u
XMv4p chan4p vtune chan4p vdd sg13_hv_pmos w=28u l=2u ng=4 rfmode=1 as=7.42p ad=5.32p ps=44.1u pd=29.5u
XMv4n chan4n vtune chan4n vdd sg13_hv_pmos w=28u l=2u ng=4 rfmode=1 as=7.42p ad=5.32p ps=44.1u pd=29.5u

* thermometer bank: 15 equal units, unit k on when its gate u<k> is high
* The gates come from bankdrv, which decodes the band and slews one unit at a time; a
* tracker step therefore moves one switch, never a binary carry's several.
* Each unit is the binary bank's LSB: 0.137 pF a side, about 19 MHz at the window centre.
* 22.4 um switch, about 64 ohm on, keeps a unit's Q near 20 like the binary MSB's 8 ohm for 8 units.
* 20 k rppd bleeds hold the switch's source and drain at vss when the unit is off.
XCu0p tp bank0p cap_cmim w=9.55u l=9.55u
XCu0n tn bank0n cap_cmim w=9.55u l=9.55u
XMs0 bank0p u0 bank0n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd0p bank0p vss vss rppd w=0.5u l=38.9u
XRd0n bank0n vss vss rppd w=0.5u l=38.9u
XCu1p tp bank1p cap_cmim w=9.55u l=9.55u
XCu1n tn bank1n cap_cmim w=9.55u l=9.55u
XMs1 bank1p u1 bank1n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd1p bank1p vss vss rppd w=0.5u l=38.9u
XRd1n bank1n vss vss rppd w=0.5u l=38.9u
XCu2p tp bank2p cap_cmim w=9.55u l=9.55u
XCu2n tn bank2n cap_cmim w=9.55u l=9.55u
XMs2 bank2p u2 bank2n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd2p bank2p vss vss rppd w=0.5u l=38.9u
XRd2n bank2n vss vss rppd w=0.5u l=38.9u
XCu3p tp bank3p cap_cmim w=9.55u l=9.55u
XCu3n tn bank3n cap_cmim w=9.55u l=9.55u
XMs3 bank3p u3 bank3n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd3p bank3p vss vss rppd w=0.5u l=38.9u
XRd3n bank3n vss vss rppd w=0.5u l=38.9u
XCu4p tp bank4p cap_cmim w=9.55u l=9.55u
XCu4n tn bank4n cap_cmim w=9.55u l=9.55u
XMs4 bank4p u4 bank4n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd4p bank4p vss vss rppd w=0.5u l=38.9u
XRd4n bank4n vss vss rppd w=0.5u l=38.9u
XCu5p tp bank5p cap_cmim w=9.55u l=9.55u
XCu5n tn bank5n cap_cmim w=9.55u l=9.55u
XMs5 bank5p u5 bank5n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd5p bank5p vss vss rppd w=0.5u l=38.9u
XRd5n bank5n vss vss rppd w=0.5u l=38.9u
XCu6p tp bank6p cap_cmim w=9.55u l=9.55u
XCu6n tn bank6n cap_cmim w=9.55u l=9.55u
XMs6 bank6p u6 bank6n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd6p bank6p vss vss rppd w=0.5u l=38.9u
XRd6n bank6n vss vss rppd w=0.5u l=38.9u
XCu7p tp bank7p cap_cmim w=9.55u l=9.55u
XCu7n tn bank7n cap_cmim w=9.55u l=9.55u
XMs7 bank7p u7 bank7n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd7p bank7p vss vss rppd w=0.5u l=38.9u
XRd7n bank7n vss vss rppd w=0.5u l=38.9u
XCu8p tp bank8p cap_cmim w=9.55u l=9.55u
XCu8n tn bank8n cap_cmim w=9.55u l=9.55u
XMs8 bank8p u8 bank8n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd8p bank8p vss vss rppd w=0.5u l=38.9u
XRd8n bank8n vss vss rppd w=0.5u l=38.9u
XCu9p tp bank9p cap_cmim w=9.55u l=9.55u
XCu9n tn bank9n cap_cmim w=9.55u l=9.55u
XMs9 bank9p u9 bank9n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd9p bank9p vss vss rppd w=0.5u l=38.9u
XRd9n bank9n vss vss rppd w=0.5u l=38.9u
XCu10p tp bank10p cap_cmim w=9.55u l=9.55u
XCu10n tn bank10n cap_cmim w=9.55u l=9.55u
XMs10 bank10p u10 bank10n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd10p bank10p vss vss rppd w=0.5u l=38.9u
XRd10n bank10n vss vss rppd w=0.5u l=38.9u
XCu11p tp bank11p cap_cmim w=9.55u l=9.55u
XCu11n tn bank11n cap_cmim w=9.55u l=9.55u
XMs11 bank11p u11 bank11n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd11p bank11p vss vss rppd w=0.5u l=38.9u
XRd11n bank11n vss vss rppd w=0.5u l=38.9u
XCu12p tp bank12p cap_cmim w=9.55u l=9.55u
XCu12n tn bank12n cap_cmim w=9.55u l=9.55u
XMs12 bank12p u12 bank12n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd12p bank12p vss vss rppd w=0.5u l=38.9u
XRd12n bank12n vss vss rppd w=0.5u l=38.9u
XCu13p tp bank13p cap_cmim w=9.55u l=9.55u
XCu13n tn bank13n cap_cmim w=9.55u l=9.55u
XMs13 bank13p u13 bank13n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd13p bank13p vss vss rppd w=0.5u l=38.9u
XRd13n bank13n vss vss rppd w=0.5u l=38.9u
XCu14p tp bank14p cap_cmim w=9.55u l=9.55u
XCu14n tn bank14n cap_cmim w=9.55u l=9.55u
XMs14 bank14p u14 bank14n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd14p bank14p vss vss rppd w=0.5u l=38.9u
XRd14n bank14n vss vss rppd w=0.5u l=38.9u

* wire loads, estimated until drawn: the bank's rows run 15 units long beside the tank
Cw_tp tp vss 5f
Cw_tn tn vss 5f
Cw_basea basea vss 3f
Cw_baseb baseb vss 3f
Cw_tail tail vss 3f
Cw_bank0p bank0p vss 3f
Cw_bank0n bank0n vss 3f
Cw_u0 u0 vss 5f
Cw_bank1p bank1p vss 3f
Cw_bank1n bank1n vss 3f
Cw_u1 u1 vss 5f
Cw_bank2p bank2p vss 3f
Cw_bank2n bank2n vss 3f
Cw_u2 u2 vss 5f
Cw_bank3p bank3p vss 3f
Cw_bank3n bank3n vss 3f
Cw_u3 u3 vss 5f
Cw_bank4p bank4p vss 3f
Cw_bank4n bank4n vss 3f
Cw_u4 u4 vss 5f
Cw_bank5p bank5p vss 3f
Cw_bank5n bank5n vss 3f
Cw_u5 u5 vss 5f
Cw_bank6p bank6p vss 3f
Cw_bank6n bank6n vss 3f
Cw_u6 u6 vss 5f
Cw_bank7p bank7p vss 3f
Cw_bank7n bank7n vss 3f
Cw_u7 u7 vss 5f
Cw_bank8p bank8p vss 3f
Cw_bank8n bank8n vss 3f
Cw_u8 u8 vss 5f
Cw_bank9p bank9p vss 3f
Cw_bank9n bank9n vss 3f
Cw_u9 u9 vss 5f
Cw_bank10p bank10p vss 3f
Cw_bank10n bank10n vss 3f
Cw_u10 u10 vss 5f
Cw_bank11p bank11p vss 3f
Cw_bank11n bank11n vss 3f
Cw_u11 u11 vss 5f
Cw_bank12p bank12p vss 3f
Cw_bank12n bank12n vss 3f
Cw_u12 u12 vss 5f
Cw_bank13p bank13p vss 3f
Cw_bank13n bank13n vss 3f
Cw_u13 u13 vss 5f
Cw_bank14p bank14p vss 3f
Cw_bank14n bank14n vss 3f
Cw_u14 u14 vss 5f
.ends vco_core
