* Divider output retimer and modulus register
.subckt divsync vdd vss cnt mo4 p0 p1 p2 p3 p0r p1r p2r p3r div

* div retimed by the cell 3 clock
* mo4 goes through two hv flip-flops, so we resample it on cnt to take their delay
* and jitter out of the div edge
XMrckp cntb cnt vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrckn cntb cnt vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrtmn mo4 cntb rtx vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrtmp mo4 cnt rtx vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrtxp rtxb rtx vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrtxn rtxb rtx vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrtfp rtxf rtxb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMrtfn rtxf rtxb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrtmfn rtxf cnt rtx vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrtmfp rtxf cntb rtx vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrtsn rtxb cnt rty vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrtsp rtxb cntb rty vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrtyp divq rty vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrtyn divq rty vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrtgp rtyf divq vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMrtgn rtyf divq vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrtsfn rtyf cntb rty vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrtsfp rtyf cnt rty vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb1p divb divq vdd vdd sg13_hv_pmos w=2.0u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdb1n divb divq vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdb2p div divb vdd vdd sg13_hv_pmos w=4.0u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ drives the level shifter and the register
XMdb2n div divb vss vss sg13_hv_nmos w=2.0u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* modulus register
XMpckp divn div vdd vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpckn divn div vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr0mn p0 divn r0x vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr0mp p0 div r0x vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr0xp r0xb r0x vdd vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr0xn r0xb r0x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr0fp r0xf r0xb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMr0fn r0xf r0xb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr0mfn r0xf div r0x vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr0mfp r0xf divn r0x vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr0sn r0xb div r0y vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr0sp r0xb divn r0y vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr0yp p0r r0y vdd vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr0yn p0r r0y vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr0gp r0yf p0r vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMr0gn r0yf p0r vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr0sfn r0yf divn r0y vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr0sfp r0yf div r0y vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1mn p1 divn r1x vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr1mp p1 div r1x vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1xp r1xb r1x vdd vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1xn r1xb r1x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr1fp r1xf r1xb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMr1fn r1xf r1xb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr1mfn r1xf div r1x vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr1mfp r1xf divn r1x vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1sn r1xb div r1y vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr1sp r1xb divn r1y vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1yp p1r r1y vdd vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1yn p1r r1y vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr1gp r1yf p1r vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMr1gn r1yf p1r vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr1sfn r1yf divn r1y vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr1sfp r1yf div r1y vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2mn p2 divn r2x vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2mp p2 div r2x vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2xp r2xb r2x vdd vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2xn r2xb r2x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2fp r2xf r2xb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMr2fn r2xf r2xb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr2mfn r2xf div r2x vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2mfp r2xf divn r2x vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2sn r2xb div r2y vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2sp r2xb divn r2y vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2yp p2r r2y vdd vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2yn p2r r2y vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2gp r2yf p2r vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMr2gn r2yf p2r vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr2sfn r2yf divn r2y vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2sfp r2yf div r2y vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3mn p3 divn r3x vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr3mp p3 div r3x vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3xp r3xb r3x vdd vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3xn r3xb r3x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr3fp r3xf r3xb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMr3fn r3xf r3xb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr3mfn r3xf div r3x vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr3mfp r3xf divn r3x vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3sn r3xb div r3y vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr3sp r3xb divn r3y vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3yp p3r r3y vdd vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3yn p3r r3y vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr3gp r3yf p3r vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak keeper
XMr3gn r3yf p3r vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr3sfn r3yf divn r3y vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr3sfp r3yf div r3y vdd sg13_hv_pmos w=1.0u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads, estimated until drawn
cw_cntb cntb vss 4f
cw_rtx rtx vss 3f
cw_rtxb rtxb vss 3f
cw_rtxf rtxf vss 3f
cw_rty rty vss 3f
cw_rtyf rtyf vss 3f
cw_divq divq vss 3f
cw_divb divb vss 3f
cw_divn divn vss 5f
cw_r0x r0x vss 3f
cw_r0xb r0xb vss 3f
cw_r0xf r0xf vss 3f
cw_r0y r0y vss 3f
cw_r0yf r0yf vss 3f
cw_r1x r1x vss 3f
cw_r1xb r1xb vss 3f
cw_r1xf r1xf vss 3f
cw_r1y r1y vss 3f
cw_r1yf r1yf vss 3f
cw_r2x r2x vss 3f
cw_r2xb r2xb vss 3f
cw_r2xf r2xf vss 3f
cw_r2y r2y vss 3f
cw_r2yf r2yf vss 3f
cw_r3x r3x vss 3f
cw_r3xb r3xb vss 3f
cw_r3xf r3xf vss 3f
cw_r3y r3y vss 3f
cw_r3yf r3yf vss 3f

.ends divsync
