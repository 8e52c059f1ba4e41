VCO noise currents into the tank held at one phase of its cycle
.include header.spice
.include params.spice
.include cells.spice
.include bank_hold.inc
.include held.spice

* supplies, split to measure each block
Vcore vddcore 0 {vdd}
Vbuf vddbuf 0 {vdd}
Vpre vddpre 0 {vdd}
Vbias vddbias 0 {vdd}

* bias cell, enabled; the lines the oscillator side does not use get their loads
xbias vddbias 0 vddbias ib_cp ib_bleed ib_vco ib_buf ib_pre ib_c2c ib_cmp vmid vlo vhi vvar bias
Rcp ib_cp 0 8k
Rbleed ib_bleed 0 40k
Rcmp ib_cmp 0 80k
* meters, so the core and buffer currents include their ib
Vmibvco ib_vco ibvco 0
Vmibbuf ib_buf ibbuf 0

* unit gates held as bankdrv holds them for the band
Xhold 0 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 bank_hold band={band} vhigh={vdd}

* vtune held as in the kick bench
Vtune tunesrc 0 {vtune}
Rtune tunesrc vtune 14.4k
Ctune vtune 0 0.2p

* oscillator, coil, buffer and prescaler, as in the tuning bench
* The nodesets give the operating point a start near the answer. At 125 C the solver
* otherwise lost the self-heating nodes of the pairs in gmin stepping. The bias cell's
* lines are set too, because its beta multiplier also has a solution at zero current.
.nodeset v(xbias.vbp)={vdd-1.15} v(xbias.vbn)=1.06 v(xbias.vg)={vdd-1.15} v(xbias.rb)=0.2
.nodeset v(xbias.a)=0.68 v(xbias.b)=0.68 v(xbias.q2)=0.62 v(xbias.af)={vdd-1.2} v(xbias.bf)={vdd-1.2}
.nodeset v(xbias.tl)=1.16 v(xbias.dm)={vdd-1.15}
* 1 G from every node to ground conditions the solve: without it the operating point ended in
* NaN at ff 125 C and ss -40 C, where the prescaler's latches and the bias cell's loops meet.
.option rshunt=1e9
.nodeset v(ibvco)=1.95 v(ibbuf)=1.95 v(xcore.nmirror)=1.2 v(xcore.tailbase)=1.2 v(xbuf.nmirror)=1.2
.nodeset v(xcore.tail)=1.8 v(xbuf.tail)=1.7 v(xcore.vbase)={0.85*vdd} v(xbuf.vbase)=2.6
.nodeset v(tp)={vdd} v(tn)={vdd} v(outp)={vdd-0.2} v(outn)={vdd-0.2}
Xcore vddcore 0 tp tn vtune vvar
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ibvco vco_core
Xcoil tp tn vddcore 0 coil
Xbuf vddbuf 0 tp tn outp outn ibbuf cml_buf

* stand-in for the prescaler's input, about its load at tt; the loaded tuning runs carry the cell
Cpre_p tp 0 5f
Cpre_n tn 0 5f
Rpre_s ib_pre 0 8k
Rc2c_s ib_c2c 0 16k

* wire loads between the blocks, as the top level estimates them
Cw_tp tp 0 15f
Cw_tn tn 0 15f

* ADC clock input and wire load
Cadcp outp 0 170f
Cadcn outn 0 170f

* The tank and its capacitively coupled nodes are held by held.spice: tp and tn by sources,
* the others through 1 MH feeds, open for the noise, at the cycle's voltages for this phase.
* v(sense) is half the difference of the currents into tp's and tn's sources (1 V per A), the
* noise current that the same test current from tn into tp would stand for.
Hsp sp 0 Vhp 0.5
Hsense sense sp Vhn -0.5
Iinj tn tp dc 0 ac 1

* unit currents into the shared nodes, one at a time, for the sign of their path to the tank
Isig_tail 0 xcore.tail dc 0 ac 0
Isig_vbase 0 xcore.vbase dc 0 ac 0
Isig_vvar 0 vvar dc 0 ac 0
Isig_vtune 0 vtune dc 0 ac 0
Isig_buftail 0 xbuf.tail dc 0 ac 0
Isig_bufvbase 0 xbuf.vbase dc 0 ac 0

.control
set sqrnoise
set filetype=ascii
noise v(sense) iinj dec 20 1k 10g 1
setplot noise1
write phase_noise.raw
destroy all
alter @iinj[acmag]=0
alter @isig_tail[acmag]=1
ac lin 1 100k 100k
let tr = real(v(sense))
echo "transfer_tail = $&tr"
alter @isig_tail[acmag]=0
destroy all
alter @isig_vbase[acmag]=1
ac lin 1 100k 100k
let tr = real(v(sense))
echo "transfer_vbase = $&tr"
alter @isig_vbase[acmag]=0
destroy all
alter @isig_vvar[acmag]=1
ac lin 1 100k 100k
let tr = real(v(sense))
echo "transfer_vvar = $&tr"
alter @isig_vvar[acmag]=0
destroy all
alter @isig_vtune[acmag]=1
ac lin 1 100k 100k
let tr = real(v(sense))
echo "transfer_vtune = $&tr"
alter @isig_vtune[acmag]=0
destroy all
alter @isig_buftail[acmag]=1
ac lin 1 100k 100k
let tr = real(v(sense))
echo "transfer_buftail = $&tr"
alter @isig_buftail[acmag]=0
destroy all
alter @isig_bufvbase[acmag]=1
ac lin 1 100k 100k
let tr = real(v(sense))
echo "transfer_bufvbase = $&tr"
alter @isig_bufvbase[acmag]=0
destroy all
rusage time
.endc
.end
