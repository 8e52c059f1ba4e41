* Two npn13G2 CML 2/3 cells, the first stages of the multi-modulus divider
.subckt prescaler vdd vss ckp ckn p0 p1 mi op on mo ib

* bias: 100 uA unit, tails scaled by emitter count and degeneration
XQref ib nb teref vss npn13G2 Nx=1  $ diode side of the mirror, ib sits at 2 Vbe + 0.24 V
XRref teref vss vss rppd w=0.5u l=4.5u  $ 2.4 k, 0.24 V degeneration for matching
XQbeta vdd ib nb vss npn13G2 Nx=2  $ beta helper for 14 gate tails at 200 and 400 uA, 8 follower tails and 30 sinks
XRbeta nb vss vss rppd w=0.5u l=19u  $ about 100 uA pull-down; at 50 uA the line sagged at ff -40 C and mi's edges made cell 1 swallow
XCnb nb vss cap_cmim w=15u l=15u  $ quiets the bias line against tail kickback

* clock input followers
* 0.85 V shift, the tank's crest must stay below the shifted upper level
XQinp vdd ckp eip vss npn13G2 Nx=2
XRshp eip c1p vss rppd w=0.5u l=8.1u  $ 4.25 k level shift
XCshp eip c1p cap_cmim w=8u l=8u  $ speed-up, about 100 fF
XQtip c1p nb teip vss npn13G2 Nx=2
XRtip teip vss vss rppd w=1.0u l=4.5u
XQinn vdd ckn ein vss npn13G2 Nx=2
XRshn ein c1n vss rppd w=0.5u l=8.1u  $ 4.25 k level shift
XCshn ein c1n cap_cmim w=8u l=8u  $ speed-up, about 100 fF
XQtin c1n nb tein vss npn13G2 Nx=2
XRtin tein vss vss rppd w=1.0u l=4.5u

* modulus bits and mi to CMOS complements
XMip0ap p0b p0 vdd vdd sg13_hv_pmos w=2.0u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMip0an p0b p0 vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMip0bp p0t p0b vdd vdd sg13_hv_pmos w=4.0u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMip0bn p0t p0b vss vss sg13_hv_nmos w=2.0u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMip1ap p1b p1 vdd vdd sg13_hv_pmos w=2.0u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMip1an p1b p1 vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMip1bp p1t p1b vdd vdd sg13_hv_pmos w=4.0u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMip1bn p1t p1b vss vss sg13_hv_nmos w=2.0u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMimiap mib mi vdd vdd sg13_hv_pmos w=4.0u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4x minimum, mi closes the mode-control loop through cell 3
XMimian mib mi vss vss sg13_hv_nmos w=2.0u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMimibp mit mib vdd vdd sg13_hv_pmos w=4.0u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMimibn mit mib vss vss sg13_hv_nmos w=2.0u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cell 1: 400 uA tails, 730 ohm loads, 0.3 V swing; the drawn wires load every node
* with 15 to 30 fF, which 200 uA into 1.5 k could not drive at 2.5 GHz
* Every upper-level base takes a copy of its net shifted 0.4 V down (suffix _s), so an on
* transistor keeps its base below its own low collector.
* a flip-flop
XQma1c1 edma1 c1n tma1 vss npn13G2 Nx=2
XQma1c2 ehma1 c1p tma1 vss npn13G2 Nx=2
XQma1d1 ma1n na1p_s edma1 vss npn13G2 Nx=2
XQma1d2 ma1p na1n_s edma1 vss npn13G2 Nx=2
XQma1h1 ma1n ma1p_s ehma1 vss npn13G2 Nx=2
XQma1h2 ma1p ma1n_s ehma1 vss npn13G2 Nx=2
XRlma1p vdd ma1p vss rppd w=2u l=5.6u
XRlma1n vdd ma1n vss rppd w=2u l=5.6u
XQtma1 tma1 nb tema1 vss npn13G2 Nx=4
XRtma1 tema1 vss vss rppd w=2.0u l=4.5u
* shifted copies
XRsma1p ma1p ma1p_s vss rppd w=0.5u l=15.2u  $ 8 k, 0.4 V at the sink's 50 uA
XCsma1p ma1p ma1p_s cap_cmim w=8u l=8u  $ speed-up, about 100 fF
XQkma1p ma1p_s nb tekma1p vss npn13G2 Nx=1
XRkma1p tekma1p vss vss rppd w=0.5u l=9u  $ 4.8 k, half the unit current
XRsma1n ma1n ma1n_s vss rppd w=0.5u l=15.2u
XCsma1n ma1n ma1n_s cap_cmim w=8u l=8u
XQkma1n ma1n_s nb tekma1n vss npn13G2 Nx=1
XRkma1n tekma1n vss vss rppd w=0.5u l=9u
XQa1c1 eda1 c1p ta1 vss npn13G2 Nx=2
XQa1c2 eha1 c1n ta1 vss npn13G2 Nx=2
XQa1d1 a1n ma1p_s eda1 vss npn13G2 Nx=2
XQa1d2 a1p ma1n_s eda1 vss npn13G2 Nx=2
XQa1h1 a1n a1p_s eha1 vss npn13G2 Nx=2
XQa1h2 a1p a1n_s eha1 vss npn13G2 Nx=2
XRla1p vdd a1p vss rppd w=2u l=5.6u
XRla1n vdd a1n vss rppd w=2u l=5.6u
XQta1 ta1 nb tea1 vss npn13G2 Nx=4
XRta1 tea1 vss vss rppd w=2.0u l=4.5u
* shifted copies
XRsa1p a1p a1p_s vss rppd w=0.5u l=15.2u
XCsa1p a1p a1p_s cap_cmim w=8u l=8u
XQka1p a1p_s nb teka1p vss npn13G2 Nx=1
XRka1p teka1p vss vss rppd w=0.5u l=9u
XRsa1n a1n a1n_s vss rppd w=0.5u l=15.2u
XCsa1n a1n a1n_s cap_cmim w=8u l=8u
XQka1n a1n_s nb teka1n vss npn13G2 Nx=1
XRka1n teka1n vss vss rppd w=0.5u l=9u
* e flip-flop
XQme1c1 edme1 c1n tme1 vss npn13G2 Nx=2
XQme1c2 ehme1 c1p tme1 vss npn13G2 Nx=2
XQme1d1 me1n ne1p_s edme1 vss npn13G2 Nx=2
XQme1d2 me1p ne1n_s edme1 vss npn13G2 Nx=2
XQme1h1 me1n me1p_s ehme1 vss npn13G2 Nx=2
XQme1h2 me1p me1n_s ehme1 vss npn13G2 Nx=2
XRlme1p vdd me1p vss rppd w=2u l=5.6u
XRlme1n vdd me1n vss rppd w=2u l=5.6u
XQtme1 tme1 nb teme1 vss npn13G2 Nx=4
XRtme1 teme1 vss vss rppd w=2.0u l=4.5u
* shifted copies
XRsme1p me1p me1p_s vss rppd w=0.5u l=15.2u
XCsme1p me1p me1p_s cap_cmim w=8u l=8u
XQkme1p me1p_s nb tekme1p vss npn13G2 Nx=1
XRkme1p tekme1p vss vss rppd w=0.5u l=9u
XRsme1n me1n me1n_s vss rppd w=0.5u l=15.2u
XCsme1n me1n me1n_s cap_cmim w=8u l=8u
XQkme1n me1n_s nb tekme1n vss npn13G2 Nx=1
XRkme1n tekme1n vss vss rppd w=0.5u l=9u
XQe1c1 ede1 c1p te1 vss npn13G2 Nx=2
XQe1c2 ehe1 c1n te1 vss npn13G2 Nx=2
XQe1d1 e1n me1p_s ede1 vss npn13G2 Nx=2
XQe1d2 mo me1n_s ede1 vss npn13G2 Nx=2
XQe1h1 e1n mo_s ehe1 vss npn13G2 Nx=2
XQe1h2 mo e1n_s ehe1 vss npn13G2 Nx=2
XRle1p vdd mo vss rppd w=2u l=5.6u
XRle1n vdd e1n vss rppd w=2u l=5.6u
XQte1 te1 nb tee1 vss npn13G2 Nx=4
XRte1 tee1 vss vss rppd w=2.0u l=4.5u
* shifted copies
XRsmo mo mo_s vss rppd w=0.5u l=15.2u
XCsmo mo mo_s cap_cmim w=8u l=8u
XQkmo mo_s nb tekmo vss npn13G2 Nx=1
XRkmo tekmo vss vss rppd w=0.5u l=9u
XRse1n e1n e1n_s vss rppd w=0.5u l=15.2u
XCse1n e1n e1n_s cap_cmim w=8u l=8u
XQke1n e1n_s nb teke1n vss npn13G2 Nx=1
XRke1n teke1n vss vss rppd w=0.5u l=9u
* a to the lower level, 0.7 V below the follower for cell 2's clock pairs
XQfa1p vdd a1p efa1p vss npn13G2 Nx=2
XRsf1p efa1p al1p vss rppd w=0.5u l=6.73u
XCsf1p efa1p al1p cap_cmim w=8u l=8u
XQtfa1p al1p nb tefa1p vss npn13G2 Nx=2
XRtfa1p tefa1p vss vss rppd w=1.0u l=4.5u
XQfa1n vdd a1n efa1n vss npn13G2 Nx=2
XRsf1n efa1n al1n vss rppd w=0.5u l=6.73u
XCsf1n efa1n al1n cap_cmim w=8u l=8u
XQtfa1n al1n nb tefa1n vss npn13G2 Nx=2
XRtfa1n tefa1n vss vss rppd w=1.0u l=4.5u
* s = e and p0, NMOS switches steered by the static bit
XMs1y1 exs1 p0t ts1 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ wide, its source sits only about 1.3 V below the gate
XMs1y2 s1p p0b ts1 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XQs1x1 s1n mo_s exs1 vss npn13G2 Nx=2
XQs1x2 s1p e1n_s exs1 vss npn13G2 Nx=2
XRls1p vdd s1p vss rppd w=2u l=5.6u
XRls1n vdd s1n vss rppd w=2u l=5.6u
XQts1 ts1 nb tes1 vss npn13G2 Nx=4
XRts1 tes1 vss vss rppd w=2.0u l=4.5u
* shifted copies
XRss1p s1p s1p_s vss rppd w=0.5u l=15.2u
XCss1p s1p s1p_s cap_cmim w=8u l=8u
XQks1p s1p_s nb teks1p vss npn13G2 Nx=1
XRks1p teks1p vss vss rppd w=0.5u l=9u
XRss1n s1n s1n_s vss rppd w=0.5u l=15.2u
XCss1n s1n s1n_s cap_cmim w=8u l=8u
XQks1n s1n_s nb teks1n vss npn13G2 Nx=1
XRks1n teks1n vss vss rppd w=0.5u l=9u
* next a = not(a or s)
XQna1y1 exna1 al1n tna1 vss npn13G2 Nx=2
XQna1y2 na1p al1p tna1 vss npn13G2 Nx=2
XQna1x1 na1n s1n_s exna1 vss npn13G2 Nx=2
XQna1x2 na1p s1p_s exna1 vss npn13G2 Nx=2
XRlna1p vdd na1p vss rppd w=2u l=5.6u
XRlna1n vdd na1n vss rppd w=2u l=5.6u
XQtna1 tna1 nb tena1 vss npn13G2 Nx=4
XRtna1 tena1 vss vss rppd w=2.0u l=4.5u
* shifted copies
XRsna1p na1p na1p_s vss rppd w=0.5u l=15.2u
XCsna1p na1p na1p_s cap_cmim w=8u l=8u
XQkna1p na1p_s nb tekna1p vss npn13G2 Nx=1
XRkna1p tekna1p vss vss rppd w=0.5u l=9u
XRsna1n na1n na1n_s vss rppd w=0.5u l=15.2u
XCsna1n na1n na1n_s cap_cmim w=8u l=8u
XQkna1n na1n_s nb tekna1n vss npn13G2 Nx=1
XRkna1n tekna1n vss vss rppd w=0.5u l=9u
* next e = mi and a
* mi is cell 2's e, shifted beside this gate rather than at cell 2, so that the long wire
* carries the low-impedance collector nets
XQne1y1 exne1 al1p tne1 vss npn13G2 Nx=2
XQne1y2 ne1p al1n tne1 vss npn13G2 Nx=2
XQne1x1 ne1n mi1p_s exne1 vss npn13G2 Nx=2
XQne1x2 ne1p mi1n_s exne1 vss npn13G2 Nx=2
XRlne1p vdd ne1p vss rppd w=2u l=5.6u
XRlne1n vdd ne1n vss rppd w=2u l=5.6u
XQtne1 tne1 nb tene1 vss npn13G2 Nx=4
XRtne1 tene1 vss vss rppd w=2.0u l=4.5u
* shifted copies
XRsne1p ne1p ne1p_s vss rppd w=0.5u l=15.2u
XCsne1p ne1p ne1p_s cap_cmim w=8u l=8u
XQkne1p ne1p_s nb tekne1p vss npn13G2 Nx=1
XRkne1p tekne1p vss vss rppd w=0.5u l=9u
XRsne1n ne1n ne1n_s vss rppd w=0.5u l=15.2u
XCsne1n ne1n ne1n_s cap_cmim w=8u l=8u
XQkne1n ne1n_s nb tekne1n vss npn13G2 Nx=1
XRkne1n tekne1n vss vss rppd w=0.5u l=9u
XRsmi1p e2p mi1p_s vss rppd w=0.5u l=15.2u
XCsmi1p e2p mi1p_s cap_cmim w=8u l=8u
XQkmi1p mi1p_s nb tekmi1p vss npn13G2 Nx=1
XRkmi1p tekmi1p vss vss rppd w=0.5u l=9u
XRsmi1n e2n mi1n_s vss rppd w=0.5u l=15.2u
XCsmi1n e2n mi1n_s cap_cmim w=8u l=8u
XQkmi1n mi1n_s nb tekmi1n vss npn13G2 Nx=1
XRkmi1n tekmi1n vss vss rppd w=0.5u l=9u

* cell 2: half current at half the rate
* a flip-flop
XQma2c1 edma2 al1p tma2 vss npn13G2 Nx=1
XQma2c2 ehma2 al1n tma2 vss npn13G2 Nx=1
XQma2d1 ma2n na2p_s edma2 vss npn13G2 Nx=1
XQma2d2 ma2p na2n_s edma2 vss npn13G2 Nx=1
XQma2h1 ma2n ma2p_s ehma2 vss npn13G2 Nx=1
XQma2h2 ma2p ma2n_s ehma2 vss npn13G2 Nx=1
XRlma2p vdd ma2p vss rppd w=1u l=5.6u
XRlma2n vdd ma2n vss rppd w=1u l=5.6u
XQtma2 tma2 nb tema2 vss npn13G2 Nx=2
XRtma2 tema2 vss vss rppd w=1u l=4.5u
* shifted copies
XRsma2p ma2p ma2p_s vss rppd w=0.5u l=15.2u
XCsma2p ma2p ma2p_s cap_cmim w=6u l=6u
XQkma2p ma2p_s nb tekma2p vss npn13G2 Nx=1
XRkma2p tekma2p vss vss rppd w=0.5u l=9u
XRsma2n ma2n ma2n_s vss rppd w=0.5u l=15.2u
XCsma2n ma2n ma2n_s cap_cmim w=6u l=6u
XQkma2n ma2n_s nb tekma2n vss npn13G2 Nx=1
XRkma2n tekma2n vss vss rppd w=0.5u l=9u
XQa2c1 eda2 al1n ta2 vss npn13G2 Nx=1
XQa2c2 eha2 al1p ta2 vss npn13G2 Nx=1
XQa2d1 op ma2p_s eda2 vss npn13G2 Nx=1
XQa2d2 on ma2n_s eda2 vss npn13G2 Nx=1
XQa2h1 op on_s eha2 vss npn13G2 Nx=1
XQa2h2 on op_s eha2 vss npn13G2 Nx=1
XRla2p vdd on vss rppd w=1u l=5.6u
XRla2n vdd op vss rppd w=1u l=5.6u
XQta2 ta2 nb tea2 vss npn13G2 Nx=2
XRta2 tea2 vss vss rppd w=1u l=4.5u
* shifted copies
XRson on on_s vss rppd w=0.5u l=15.2u
XCson on on_s cap_cmim w=6u l=6u
XQkon on_s nb tekon vss npn13G2 Nx=1
XRkon tekon vss vss rppd w=0.5u l=9u
XRsop op op_s vss rppd w=0.5u l=15.2u
XCsop op op_s cap_cmim w=6u l=6u
XQkop op_s nb tekop vss npn13G2 Nx=1
XRkop tekop vss vss rppd w=0.5u l=9u
* e flip-flop
XQme2c1 edme2 al1p tme2 vss npn13G2 Nx=1
XQme2c2 ehme2 al1n tme2 vss npn13G2 Nx=1
XQme2d1 me2n ne2p_s edme2 vss npn13G2 Nx=1
XQme2d2 me2p ne2n_s edme2 vss npn13G2 Nx=1
XQme2h1 me2n me2p_s ehme2 vss npn13G2 Nx=1
XQme2h2 me2p me2n_s ehme2 vss npn13G2 Nx=1
XRlme2p vdd me2p vss rppd w=1u l=5.6u
XRlme2n vdd me2n vss rppd w=1u l=5.6u
XQtme2 tme2 nb teme2 vss npn13G2 Nx=2
XRtme2 teme2 vss vss rppd w=1u l=4.5u
* shifted copies
XRsme2p me2p me2p_s vss rppd w=0.5u l=15.2u
XCsme2p me2p me2p_s cap_cmim w=6u l=6u
XQkme2p me2p_s nb tekme2p vss npn13G2 Nx=1
XRkme2p tekme2p vss vss rppd w=0.5u l=9u
XRsme2n me2n me2n_s vss rppd w=0.5u l=15.2u
XCsme2n me2n me2n_s cap_cmim w=6u l=6u
XQkme2n me2n_s nb tekme2n vss npn13G2 Nx=1
XRkme2n tekme2n vss vss rppd w=0.5u l=9u
XQe2c1 ede2 al1n te2 vss npn13G2 Nx=1
XQe2c2 ehe2 al1p te2 vss npn13G2 Nx=1
XQe2d1 e2n me2p_s ede2 vss npn13G2 Nx=1
XQe2d2 e2p me2n_s ede2 vss npn13G2 Nx=1
XQe2h1 e2n e2p_s ehe2 vss npn13G2 Nx=1
XQe2h2 e2p e2n_s ehe2 vss npn13G2 Nx=1
XRle2p vdd e2p vss rppd w=1u l=5.6u
XRle2n vdd e2n vss rppd w=1u l=5.6u
XQte2 te2 nb tee2 vss npn13G2 Nx=2
XRte2 tee2 vss vss rppd w=1u l=4.5u
* shifted copies
XRse2p e2p e2p_s vss rppd w=0.5u l=15.2u
XCse2p e2p e2p_s cap_cmim w=6u l=6u
XQke2p e2p_s nb teke2p vss npn13G2 Nx=1
XRke2p teke2p vss vss rppd w=0.5u l=9u
XRse2n e2n e2n_s vss rppd w=0.5u l=15.2u
XCse2n e2n e2n_s cap_cmim w=6u l=6u
XQke2n e2n_s nb teke2n vss npn13G2 Nx=1
XRke2n teke2n vss vss rppd w=0.5u l=9u
* a to the lower level, 0.65 V below the follower
XQfa2p vdd on efa2p vss npn13G2 Nx=1
XRsf2p efa2p al2p vss rppd w=0.5u l=12.5u
XCsf2p efa2p al2p cap_cmim w=6u l=6u
XQtfa2p al2p nb tefa2p vss npn13G2 Nx=1
XRtfa2p tefa2p vss vss rppd w=0.5u l=4.5u
XQfa2n vdd op efa2n vss npn13G2 Nx=1
XRsf2n efa2n al2n vss rppd w=0.5u l=12.5u
XCsf2n efa2n al2n cap_cmim w=6u l=6u
XQtfa2n al2n nb tefa2n vss npn13G2 Nx=1
XRtfa2n tefa2n vss vss rppd w=0.5u l=4.5u
* s = e and p1, NMOS switches steered by the static bit
XMs2y1 exs2 p1t ts2 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ wide, its source sits only about 1.3 V below the gate
XMs2y2 s2p p1b ts2 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQs2x1 s2n e2p_s exs2 vss npn13G2 Nx=1
XQs2x2 s2p e2n_s exs2 vss npn13G2 Nx=1
XRls2p vdd s2p vss rppd w=1u l=5.6u
XRls2n vdd s2n vss rppd w=1u l=5.6u
XQts2 ts2 nb tes2 vss npn13G2 Nx=2
XRts2 tes2 vss vss rppd w=1u l=4.5u
* shifted copies
XRss2p s2p s2p_s vss rppd w=0.5u l=15.2u
XCss2p s2p s2p_s cap_cmim w=6u l=6u
XQks2p s2p_s nb teks2p vss npn13G2 Nx=1
XRks2p teks2p vss vss rppd w=0.5u l=9u
XRss2n s2n s2n_s vss rppd w=0.5u l=15.2u
XCss2n s2n s2n_s cap_cmim w=6u l=6u
XQks2n s2n_s nb teks2n vss npn13G2 Nx=1
XRks2n teks2n vss vss rppd w=0.5u l=9u
* next a = not(a or s)
XQna2y1 exna2 al2n tna2 vss npn13G2 Nx=1
XQna2y2 na2p al2p tna2 vss npn13G2 Nx=1
XQna2x1 na2n s2n_s exna2 vss npn13G2 Nx=1
XQna2x2 na2p s2p_s exna2 vss npn13G2 Nx=1
XRlna2p vdd na2p vss rppd w=1u l=5.6u
XRlna2n vdd na2n vss rppd w=1u l=5.6u
XQtna2 tna2 nb tena2 vss npn13G2 Nx=2
XRtna2 tena2 vss vss rppd w=1u l=4.5u
* shifted copies
XRsna2p na2p na2p_s vss rppd w=0.5u l=15.2u
XCsna2p na2p na2p_s cap_cmim w=6u l=6u
XQkna2p na2p_s nb tekna2p vss npn13G2 Nx=1
XRkna2p tekna2p vss vss rppd w=0.5u l=9u
XRsna2n na2n na2n_s vss rppd w=0.5u l=15.2u
XCsna2n na2n na2n_s cap_cmim w=6u l=6u
XQkna2n na2n_s nb tekna2n vss npn13G2 Nx=1
XRkna2n tekna2n vss vss rppd w=0.5u l=9u
* next e = mi and a
XMne2y1 exne2 mit tne2 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ wide, its source sits only about 1.3 V below the gate
XMne2y2 ne2p mib tne2 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQne2x1 ne2n on_s exne2 vss npn13G2 Nx=1
XQne2x2 ne2p op_s exne2 vss npn13G2 Nx=1
XRlne2p vdd ne2p vss rppd w=1u l=5.6u
XRlne2n vdd ne2n vss rppd w=1u l=5.6u
XQtne2 tne2 nb tene2 vss npn13G2 Nx=2
XRtne2 tene2 vss vss rppd w=1u l=4.5u
* shifted copies
XRsne2p ne2p ne2p_s vss rppd w=0.5u l=15.2u
XCsne2p ne2p ne2p_s cap_cmim w=6u l=6u
XQkne2p ne2p_s nb tekne2p vss npn13G2 Nx=1
XRkne2p tekne2p vss vss rppd w=0.5u l=9u
XRsne2n ne2n ne2n_s vss rppd w=0.5u l=15.2u
XCsne2n ne2n ne2n_s cap_cmim w=6u l=6u
XQkne2n ne2n_s nb tekne2n vss npn13G2 Nx=1
XRkne2n tekne2n vss vss rppd w=0.5u l=9u

.ends prescaler
