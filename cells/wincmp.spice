* window comparators on the tuning voltage
.subckt wincmp vdd vdd_lv vss vtune vlo vhi lo hi ib

* bias, 10 uA in at ib
* long channels for mirror matching
XNb ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb2 pb ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPb pb pb vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hi: NMOS pair, vtune against vhi
XNht ht ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNh1 ha vtune ht vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNh2 hb vhi ht vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPh3 ha ha vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPh4 hb hb vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled at 1.15 times the diodes for hysteresis
XPh5 ha hb vdd vdd sg13_hv_pmos w=1.15u l=1u as=0.39p ad=0.39p ps=2.98u pd=2.98u
XPh6 hb ha vdd vdd sg13_hv_pmos w=1.15u l=1u as=0.39p ad=0.39p ps=2.98u pd=2.98u
XPh7 he ha vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPh8 hc hb vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNh9 he he vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNh10 hc he vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lo: PMOS pair, vtune against vlo
XPlt lt pb vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPl1 la vtune lt vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPl2 lb vlo lt vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNl3 la la vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl4 lb lb vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cross-coupled at 1.15 times the diodes for hysteresis
XNl5 la lb vss vss sg13_hv_nmos w=0.58u l=1u as=0.2p ad=0.2p ps=1.84u pd=1.84u
XNl6 lb la vss vss sg13_hv_nmos w=0.58u l=1u as=0.2p ad=0.2p ps=1.84u pd=1.84u
XNl7 le lb vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl8 lc la vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPl9 le le vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPl10 lc le vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* restore to 3.3 V logic
XPh11 hd hc vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNh11 hd hc vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPl11 ld lc vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNl11 ld lc vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* down to 1.2 V logic, thick-oxide input on the low rail
XPh12 hm hd vdd_lv vdd_lv sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNh12 hm hd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPh13 hi hm vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNh13 hi hm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPl12 lm ld vdd_lv vdd_lv sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNl12 lm ld vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPl13 lo lm vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNl13 lo lm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends wincmp
