* CML clock buffer from the tank to the ADC clock input
.subckt cml_buf vdd vss inp inn outp outn ib

* tail mirror, 100 uA in, about 3.5 mA out
XQref ib nmirror eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=0.5u l=7.7u
XQhelp vdd ib nmirror vss npn13G2 Nx=1
XRhelp nmirror vss vss rppd w=0.5u l=96u
XQtail tail nmirror etail vss npn13G2 Nx=8 m=5
XRtail etail vss vss rppd w=5u l=1.94u

* input coupling
* The tank sits at vdd, so the pair takes it through 0.2 pF and its own base bias at 0.79 vdd.
XCinp inp basep cap_cmim w=11.5u l=11.5u
XCinn inn basen cap_cmim w=11.5u l=11.5u
XRbp vbase basep vss rppd w=0.5u l=9.6u
XRbn vbase basen vss rppd w=0.5u l=9.6u
XRtop vdd vbase vss rppd w=1u l=16.6u
XRbot vbase vss vss rppd w=1u l=61.6u
XCbase vbase vss cap_cmim w=36.5u l=36.5u

* switching pair
XQp outn basep tail vss npn13G2 Nx=4
XQn outp basen tail vss npn13G2 Nx=4
* 115 ohm with its contacts, about 0.45 V swing, 23 ps into 200 fF
XRlp vdd outp vss rppd w=5u l=1.94u
XRln vdd outn vss rppd w=5u l=1.94u
.ends cml_buf
