# convclock_logic at 1.2 V: clk_ref, clk_div and the searchcnt cell's q1
source /opt/signoff/sdc.tcl

set ref_period 10.0
set div_period 7.8
set count_period 7.1

# clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]

# q1 is the searchcnt cell's second stage, VCO/16, which is 141 MHz with the VCO at 2.25 GHz
# (above the fastest band at the fast corner). It clocks the count extension on both edges.
create_clock -name q1 -period $count_period [get_ports q1]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads of the analog cells
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# register port and controls
set ref_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set ref_outputs [get_ports {reg_read_data[*] bias_en pump_en preset count_clear band[*] slow locked loss range_error}]
set div_outputs [get_ports {p[*]}]

set ref_edge [at_mean_arrival clk_ref]
set_input_delay {*}$ref_edge -max 2.0 $ref_inputs
set_input_delay {*}$ref_edge -min 0.2 $ref_inputs
set_output_delay {*}$ref_edge -max 2.0 $ref_outputs
set_output_delay {*}$ref_edge -min 0.0 $ref_outputs

set div_edge [at_mean_arrival clk_div]
set_output_delay {*}$div_edge -max 2.0 $div_outputs
set_output_delay {*}$div_edge -min 0.0 $div_outputs

# The comparator flags change at any time. They get an edge only so that the bound can start
# from them, and each goes to the first flop of its synchroniser.
set flags [get_ports {lo hi lockwin}]
set_input_delay 0 -clock clk_ref $flags
set_max_delay -ignore_clock_latency 2.0 -from $flags
set_false_path -hold -from $flags

# rst_n is asynchronous and reaches only the reset synchronisers of clk_ref and clk_div and the
# modulator's reset gate. Its edge only starts the bound, like the flags above. Recovery and
# removal are timed from each synchroniser's output to every flop that it resets.
set_input_delay 0 -clock clk_ref [get_ports rst_n]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# q0 moves with the searchcnt cell's count, so it is launched by q1 and falls under the q1
# crossing below.
set_input_delay 0 -clock q1 [get_ports q0]

# The word crosses by a toggle handshake and every flag through sync2, so the crossings
# between clk_ref and clk_div only need a bound of one clk_div period. Hold is not checked.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]

# The sequencer samples the count extension and q1 q0 on clk_ref. The half that it picks has
# been still for two VCO/4 periods (3.5 ns at 2.25 GHz), so these paths are held to 3 ns.
# The same bound holds count_clear's release to the extension near the cell's own release,
# so the first q1 rise (two VCO/4 periods later) is counted.
set_max_delay -ignore_clock_latency 3.0 -from [get_clocks q1] -to [get_clocks clk_ref]
set_max_delay -ignore_clock_latency 3.0 -from [get_clocks clk_ref] -to [get_clocks q1]
set_false_path -hold -from [get_clocks q1] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks q1]
