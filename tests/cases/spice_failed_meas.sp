A measurement that can't be made
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a 0 1k
.tran 0.1n 10n
.meas tran peak_v find v(a) at=3n
.meas tran above_two_s when v(a)=2 rise=1
.end
