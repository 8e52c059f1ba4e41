# VCO bank: range and centring against the corners

## What failed

With the first bank (LSB 0.185 pF a side) band 0 ran at 2258 MHz and band 15 at 1838 MHz at
vtune 1.6 V (tt, 27 °C, build/runs/vco/q2-tt-27-b0 and q1-tt-27-b15, schematic). The range was
wider than the corners need, and the gain of band 0 reached 48 MHz/V because the gain grows
with f³. Shrinking the bank to 64 % and adding fixed capacitance then left band 15 at ff and
-40 °C starting at 1948.1 MHz at vtune 0.8 V (build/runs/vco/q4-ff--40-b15), a margin of
1.9 MHz against 1950 MHz.

## Cause

Almost all of the tank capacitance is cap_cmim, which moves ±10 % at the cap corners. The
frequency moves with it by about ±4.5 %, and the ss and ff corners add their temperature and
supply shifts on top.

## Fix

The bank units were made 15 % larger again (LSB 0.137 pF a side). Band 15 at ff and -40 °C
then starts at 1914 MHz and band 0 at ss and 125 °C ends at 2073 MHz (build/runs/vco/s1-ff-t-40-b15
and s1-ss-t125-b0), margins of 36 and 23 MHz.
