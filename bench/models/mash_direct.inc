* modulator of the settling run, clocked by the behavioural oscillator-divider's digital edge

.subckt mash_direct clk_d rst_n p0 p1 p2 p3 params: word_int=20 word_frac=0

crst rst_n 0 2f

* word bits as logic levels
vwi4 wi4 0 {vdd_lv*(floor(word_int/16)-2*floor(word_int/32))}
vwi3 wi3 0 {vdd_lv*(floor(word_int/8)-2*floor(word_int/16))}
vwi2 wi2 0 {vdd_lv*(floor(word_int/4)-2*floor(word_int/8))}
vwi1 wi1 0 {vdd_lv*(floor(word_int/2)-2*floor(word_int/4))}
vwi0 wi0 0 {vdd_lv*(floor(word_int/1)-2*floor(word_int/2))}
vwf19 wf19 0 {vdd_lv*(floor(word_frac/524288)-2*floor(word_frac/1048576))}
vwf18 wf18 0 {vdd_lv*(floor(word_frac/262144)-2*floor(word_frac/524288))}
vwf17 wf17 0 {vdd_lv*(floor(word_frac/131072)-2*floor(word_frac/262144))}
vwf16 wf16 0 {vdd_lv*(floor(word_frac/65536)-2*floor(word_frac/131072))}
vwf15 wf15 0 {vdd_lv*(floor(word_frac/32768)-2*floor(word_frac/65536))}
vwf14 wf14 0 {vdd_lv*(floor(word_frac/16384)-2*floor(word_frac/32768))}
vwf13 wf13 0 {vdd_lv*(floor(word_frac/8192)-2*floor(word_frac/16384))}
vwf12 wf12 0 {vdd_lv*(floor(word_frac/4096)-2*floor(word_frac/8192))}
vwf11 wf11 0 {vdd_lv*(floor(word_frac/2048)-2*floor(word_frac/4096))}
vwf10 wf10 0 {vdd_lv*(floor(word_frac/1024)-2*floor(word_frac/2048))}
vwf9 wf9 0 {vdd_lv*(floor(word_frac/512)-2*floor(word_frac/1024))}
vwf8 wf8 0 {vdd_lv*(floor(word_frac/256)-2*floor(word_frac/512))}
vwf7 wf7 0 {vdd_lv*(floor(word_frac/128)-2*floor(word_frac/256))}
vwf6 wf6 0 {vdd_lv*(floor(word_frac/64)-2*floor(word_frac/128))}
vwf5 wf5 0 {vdd_lv*(floor(word_frac/32)-2*floor(word_frac/64))}
vwf4 wf4 0 {vdd_lv*(floor(word_frac/16)-2*floor(word_frac/32))}
vwf3 wf3 0 {vdd_lv*(floor(word_frac/8)-2*floor(word_frac/16))}
vwf2 wf2 0 {vdd_lv*(floor(word_frac/4)-2*floor(word_frac/8))}
vwf1 wf1 0 {vdd_lv*(floor(word_frac/2)-2*floor(word_frac/4))}
vwf0 wf0 0 {vdd_lv*(floor(word_frac/1)-2*floor(word_frac/2))}

* bridges in
ain [rst_n wi4 wi3 wi2 wi1 wi0 wf19 wf18 wf17 wf16 wf15 wf14 wf13 wf12 wf11 wf10
+ wf9 wf8 wf7 wf6 wf5 wf4 wf3 wf2 wf1 wf0]
+ [rst_d di4 di3 di2 di1 di0 df19 df18 df17 df16 df15 df14 df13 df12 df11 df10
+ df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] logic_in
.model logic_in adc_bridge in_low={0.5*vdd_lv} in_high={0.5*vdd_lv} rise_delay=1p fall_delay=1p

* p follows the edge within 2 ps, so the next cycle's rate uses its new modulus
amash [clk_d rst_d di4 di3 di2 di1 di0 df19 df18 df17 df16 df15 df14 df13 df12 df11 df10
+ df9 df8 df7 df6 df5 df4 df3 df2 df1 df0]
+ [pd3 pd2 pd1 pd0 nd3 nd2 nd1 nd0] mash_vlog
.model mash_vlog d_cosim simulation="ivlng" sim_args=["mash111.vvp"] delay=1p

aout [pd0 pd1 pd2 pd3] [p0 p1 p2 p3] p_out
.model p_out dac_bridge out_low=0 out_high={vdd_lv} out_undef={0.5*vdd_lv} t_rise=1p
+ t_fall=1p

.ends mash_direct
