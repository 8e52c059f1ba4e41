* CML to 3.3 V rail-to-rail converter for the divider's CMOS cells
.subckt cml2cmos vdd vss inp inn out ib

* bias mirror
* npn rather than hv NMOS: the pair's emitters sit only 0.4 V above vss at ss -40 C, and an
* NMOS tail wide enough for that charges its gate from ib too slowly at start-up.
XQref ib ib teref vss npn13G2 Nx=1
XRref teref vss vss rppd w=0.5u l=3.7u  $ 2 k, 0.1 V degeneration

* followers with a 0.8 V shift so the pair below stays out of saturation
* The pair swings 1.5 V, so its bases must sit that far below vdd less a hot Vbe.
XQfp vdd inp efp vss npn13G2 Nx=1
XRsp efp esp vss rppd w=0.5u l=30.4u  $ 16 k at 50 uA
XCsp efp esp cap_cmim w=7u l=7u  $ speed-up
XQtp esp ib tetp vss npn13G2 Nx=1
XRtp tetp vss vss rppd w=0.5u l=3.7u
XQfn vdd inn efn vss npn13G2 Nx=1
XRsn efn esn vss rppd w=0.5u l=30.4u  $ 16 k at 50 uA
XCsn efn esn cap_cmim w=7u l=7u  $ speed-up
XQtn esn ib tetn vss npn13G2 Nx=1
XRtn tetn vss vss rppd w=0.5u l=3.7u

* pair with 1.5 V swing, enough to turn the PMOS stage fully on and off
XQp c2n esp tail vss npn13G2 Nx=2
XQn c2p esn tail vss npn13G2 Nx=2
XRp vdd c2p vss rppd w=0.5u l=14.3u  $ 7.5 k
XRn vdd c2n vss rppd w=0.5u l=14.3u  $ 7.5 k
XQtail tail ib tetail vss npn13G2 Nx=4  $ 4x the reference, 200 uA
XRtail tetail vss vss rppd w=2u l=3.7u

* PMOS pair into an NMOS mirror, rail-to-rail at mid
XMp1 d1 c2n vdd vdd sg13_hv_pmos w=6.0u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ wide, only 1.5 V of gate drive
XMp2 mid c2p vdd vdd sg13_hv_pmos w=6.0u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMn1 d1 d1 vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2 mid d1 vss vss sg13_hv_nmos w=2.0u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2x so the pull-down wins

* output driver
XMoutp out mid vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.7u pd=12.7u  $ drives two cells, the retiming flop and the counter
XMoutn out mid vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* wire loads, estimated until drawn
Cwefp efp vss 4f
Cwefn efn vss 4f
Cwesp esp vss 4f
Cwesn esn vss 4f
Cwc2p c2p vss 4f
Cwc2n c2n vss 4f
Cwd1 d1 vss 4f
Cwmid mid vss 4f

.ends cml2cmos
