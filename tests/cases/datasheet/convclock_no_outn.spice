* made up for tests/test_datasheet.py: the top level without its outn port
.subckt convclock vdd vdd_lv vss ref en gate preset slow b0 b1 b2 b3 p0 p1 p2 p3 clear
+ div vtune lo hi q0 q1 outp
.ends convclock
