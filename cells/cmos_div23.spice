* Static sg13_hv 2/3 cell, cells 3 and 4 of the multi-modulus divider
.subckt cmos_div23 vdd vss ck mi p mo o

* Same logic as the CML cells: a+ = not(a or e and p), e+ = mi and a, both on the
* rising edge of ck. o rises when a falls and clocks the next cell, mo = e.

* Widths are twice the minimum, so mo4 reaches the retimer before its cnt edge at ss 125 C
* with the wire loads. mo is taken from the e flip-flop's slave node through one inverter, and
* that slave is twice as wide, because cell 3's mo closes the prescaler's mode-control loop
* within one period of cnt.

* local clock complement
XMckp ckb ck vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMckn ckb ck vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* next a = not(a or e and p)
XMaa na a vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMae na e nae vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap nae p vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpa nap a vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ two in series
XMpe na e nap vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpp na p nap vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* next e = mi and a
XMnmi nen mi nes vss sg13_hv_nmos w=1.6u l=0.45u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ two in series
XMna nes a vss vss sg13_hv_nmos w=1.6u l=0.45u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMpmi nen mi vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpna nen a vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnep ne nen vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnen ne nen vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* a flip-flop
XMfamn na ckb fax vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfamp na ck fax vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfaxp faxb fax vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfaxn faxb fax vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfafp faxf faxb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMfafn faxf faxb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfamfn faxf ck fax vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfamfp faxf ckb fax vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfasn faxb ck fay vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfasp faxb ckb fay vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfayp a fay vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfayn a fay vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfagp fayf a vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMfagn fayf a vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfasfn fayf ckb fay vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfasfp fayf ck fay vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* e flip-flop
XMfemn ne ckb fex vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfemp ne ck fex vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfexp fexb fex vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ drives the wide slave
XMfexn fexb fex vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfefp fexf fexb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMfefn fexf fexb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfemfn fexf ck fex vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfemfp fexf ckb fex vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfesn fexb ck fey vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2x the a flip-flop's, fey carries mo's driver
XMfesp fexb ckb fey vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfeyp e fey vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfeyn e fey vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfegp feyf e vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMfegn feyf e vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfesfn feyf ckb fey vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfesfp feyf ck fey vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs
XMop o a vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ drives the next cell's clock
XMon o a vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmop mo fey vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ drives mi of the cell before, one stage after the slave
XMmon mo fey vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads, estimated until drawn
cw_ckb ckb vss 5f
cw_na na vss 4f
cw_nae nae vss 3f
cw_nap nap vss 3f
cw_nen nen vss 3f
cw_nes nes vss 3f
cw_ne ne vss 3f
cw_fax fax vss 3f
cw_faxb faxb vss 3f
cw_faxf faxf vss 3f
cw_fay fay vss 3f
cw_fayf fayf vss 3f
cw_a a vss 5f
cw_fex fex vss 3f
cw_fexb fexb vss 3f
cw_fexf fexf vss 3f
cw_fey fey vss 3f
cw_feyf feyf vss 3f
cw_e e vss 4f

.ends cmos_div23
