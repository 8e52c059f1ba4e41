* LC oscillator core: npn13G2 pair, switched cap_cmim bank, MOS varactor slices
* vvar wants 2.95 V at vdd 3.3 V (0.894 vdd) and sinks 50 uA into the slice ladder (60 k to vss).
.subckt vco_core vdd vss tp tn vtune vvar b0 b1 b2 b3 slow ib

* tail mirror, 100 uA in, about 3.5 mA out
XQref ib nmirror eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=0.5u l=7.7u
XQhelp vdd ib nmirror vss npn13G2 Nx=1
XRhelp nmirror vss vss rppd w=0.5u l=96u
* 40x the reference in area and current, 0.4 V degeneration for matching and noise
XQtail tail nmirror etail vss npn13G2 Nx=8 m=5
XRtail etail vss vss rppd w=5u l=1.94u

* cross-coupled pair
* Bases are AC-coupled and sit at 0.82 vdd, so the collectors never forward-bias the junction and Vce stays near 1.5 V.
XQa tp basea tail vss npn13G2 Nx=4
XQb tn baseb tail vss npn13G2 Nx=4
XCa tn basea cap_cmim w=18.3u l=18.3u
XCb tp baseb cap_cmim w=18.3u l=18.3u
XRa vbase basea vss rppd w=0.5u l=9.6u
XRb vbase baseb vss rppd w=0.5u l=9.6u

* base bias
XRtop vdd vbase vss rppd w=1u l=12.7u
XRbot vbase vss vss rppd w=1u l=57.7u
XCbase vbase vss cap_cmim w=36.5u l=36.5u

* fixed tank capacitance
XCfix tp tn cap_cmim w=40.1u l=40.1u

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

* slow control
XMip slowb slow vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin slowb slow vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bank bit 0
* 500 k and 5 pF slew a gate step over about 5.5 us (10 to 90 %).
XRs0 b0 gate0 vss rppd w=0.5u l=973u
XCs0 gate0 vss cap_cmim w=57.7u l=57.7u
XMbn0 b0 slowb gate0 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbp0 b0 slow gate0 vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCu0p tp bank0p cap_cmim w=9.55u l=9.55u
XCu0n tn bank0n cap_cmim w=9.55u l=9.55u
XMs0 bank0p gate0 bank0n vss sg13_hv_nmos w=22.4u l=0.45u ng=4 as=5.94p ad=4.26p ps=35.7u pd=23.9u
XRd0p bank0p vss vss rppd w=0.5u l=38.9u
XRd0n bank0n vss vss rppd w=0.5u l=38.9u

* bank bit 1
XRs1 b1 gate1 vss rppd w=0.5u l=973u
XCs1 gate1 vss cap_cmim w=57.7u l=57.7u
XMbn1 b1 slowb gate1 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbp1 b1 slow gate1 vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCu1p tp bank1p cap_cmim w=13.5u l=13.5u
XCu1n tn bank1n cap_cmim w=13.5u l=13.5u
XMs1 bank1p gate1 bank1n vss sg13_hv_nmos w=45u l=0.45u ng=6 as=10.8p ad=8.55p ps=62.9u pd=47.3u
XRd1p bank1p vss vss rppd w=0.5u l=38.9u
XRd1n bank1n vss vss rppd w=0.5u l=38.9u

* bank bit 2
XRs2 b2 gate2 vss rppd w=0.5u l=973u
XCs2 gate2 vss cap_cmim w=57.7u l=57.7u
XMbn2 b2 slowb gate2 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbp2 b2 slow gate2 vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCu2p tp bank2p cap_cmim w=19.1u l=19.1u
XCu2n tn bank2n cap_cmim w=19.1u l=19.1u
XMs2 bank2p gate2 bank2n vss sg13_hv_nmos w=90u l=0.45u ng=12 as=19.4p ad=17.1p ps=110u pd=94.6u
XRd2p bank2p vss vss rppd w=0.5u l=38.9u
XRd2n bank2n vss vss rppd w=0.5u l=38.9u

* bank bit 3
XRs3 b3 gate3 vss rppd w=0.5u l=973u
XCs3 gate3 vss cap_cmim w=57.7u l=57.7u
XMbn3 b3 slowb gate3 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbp3 b3 slow gate3 vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCu3p tp bank3p cap_cmim w=26.9u l=26.9u
XCu3n tn bank3n cap_cmim w=26.9u l=26.9u
* 8 ohm on, bank Q near 20 with the MSB on
XMs3 bank3p gate3 bank3n vss sg13_hv_nmos w=180u l=0.45u ng=24 as=36.4p ad=34.2p ps=205u pd=189u
XRd3p bank3p vss vss rppd w=0.5u l=38.9u
XRd3n bank3n vss vss rppd w=0.5u l=38.9u
.ends vco_core
