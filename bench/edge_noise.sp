detector and shifter edge noise: node noise at rest and edge slopes in lock
.include header.spice
.include params.spice
.include cells.spice

.option method=trap
vdd vdd 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* reference at 1.2 V and the divider output at 3.3 V one offset later, 100 ohm, 50 ps edges
vref ref_src 0 dc 0 ac 1 pulse(0 {vdd_lv} 5n 50p 50p 4.95n 10n)
rref ref_src ref 100
vmmd mmd_src 0 pulse(0 {vdd} {5n+offset} 50p 50p 4.95n 10n)
rmmd mmd_src mmd 100
cmmd mmd 0 10f

xlsd vdd vdd_lv 0 mmd div lvshift_down
cdiv div 0 10f
xpfd vdd_lv 0 ref div up dn pfd
cupw up 0 10f
cdnw dn 0 10f
xlsu vdd vdd_lv 0 up upo upb lvshift
xlsn vdd vdd_lv 0 dn dno dnb lvshift
* pump switch gates and wire load
cup upo 0 30f
cupb upb 0 30f
cdn dno 0 30f
cdnb dnb 0 30f

.control
set sqrnoise
op
foreach node up dn upo dno div
  noise v($node) vref dec 10 10k 100g
  let total = onoise_total
  echo "rest_noise_$node = $&total"
  destroy all
end

tran 2p 30n 0 5p
set wr_singlescale
wrdata edges.txt v(up) v(dn) v(upo) v(dno) v(div)
rusage time
.endc
.end
