* CML to 3.3 V rail-to-rail converter for the divider's CMOS cells
.subckt cml2cmos vdd vss inp inn out ib

* bias mirror
* npn rather than hv NMOS: the pair's emitters sit only 0.4 V above vss at ss -40 C, and an
* NMOS tail wide enough for that charges its gate from ib too slowly at start-up.
XQref ib ib teref vss npn13G2 Nx=1
XRref teref vss vss rppd w=0.5u l=3.7u  $ 2 k, 0.1 V degeneration

* followers with a 0.85 V shift so the pair below stays out of saturation
* The pair swings 1.7 V, so its bases must sit that far below vdd less a hot Vbe. A deeper
* shift would take Vce from the tail, which keeps only about 0.3 V at ss -40 C.
XQfp vdd inp efp vss npn13G2 Nx=1
XRsp efp esp vss rppd w=0.5u l=32.0u  $ 16.9 k at 50 uA
XCsp efp esp cap_cmim w=7u l=7u  $ speed-up
XQtp esp ib tetp vss npn13G2 Nx=1
XRtp tetp vss vss rppd w=0.5u l=3.7u
XQfn vdd inn efn vss npn13G2 Nx=1
XRsn efn esn vss rppd w=0.5u l=32.0u  $ 16.9 k at 50 uA
XCsn efn esn cap_cmim w=7u l=7u  $ speed-up
XQtn esn ib tetn vss npn13G2 Nx=1
XRtn tetn vss vss rppd w=0.5u l=3.7u

* pair with 1.7 V swing
* The PMOS stage's current, and so the speed of mid, rises steeply with this swing. With
* 1.5 V, mid could not follow the two-cycle low phase of op at /6 and /7 at 2.5 GHz at ss.
* A 300 or 400 uA tail into smaller loads was faster still, but the loaded tuning deck then
* lost its operating point at tt 125 C, so the tail stays at 200 uA. That operating point is
* sensitive to this cell at 125 C (16.1 and 32.3 um for the loads and shifts lost it at ff),
* so the VCO bench's loaded runs must be repeated after any change here.
XQp c2n esp tail vss npn13G2 Nx=2
XQn c2p esn tail vss npn13G2 Nx=2
XRp vdd c2p vss rppd w=0.5u l=16.0u  $ 8.45 k
XRn vdd c2n vss rppd w=0.5u l=16.0u  $ 8.45 k
XQtail tail ib tetail vss npn13G2 Nx=4  $ 4x the reference, 200 uA
XRtail tetail vss vss rppd w=2u l=3.7u

* PMOS pair into an NMOS mirror, rail-to-rail at mid
* mid rises only as d1 decays through the diode, so the rise is the slow edge, and mid's fall
* is cnt's rising edge, which clocks cell 3. At 2:1, d1 had to fall to half its current
* before mid could rise, too slow for /6 and /7 at ss. At 1:1, mid fell 100 ps later at
* ff 125 C 3.135 V, cell 3's mo reached mi too late and every odd N lost a cycle. At 1.4:1
* and 1.5:1 the loaded tuning deck lost its operating point at ss -40 C or ff 125 C.
XMp1 d1 c2n vdd vdd sg13_hv_pmos w=6.0u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ wide, only 1.7 V of gate drive
XMp2 mid c2p vdd vdd sg13_hv_pmos w=8.0u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ pull-up of the slow edge
XMn1 d1 d1 vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2 mid d1 vss vss sg13_hv_nmos w=1.3u l=0.45u as=0.442p ad=0.442p ps=3.28u pd=3.28u  $ 1.3:1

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
