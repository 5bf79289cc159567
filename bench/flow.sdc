# initap_byte on ASAP7: the word and half-rate clocks, the port budgets and the derate.
# Units are the Liberty's: ps and fF. Read by the stock flow and by bench/flow_timing.tcl.

# related clocks, both rising at 0: the word/half-rate crossings are timed
set word_period 1333.333
set half_period 666.667
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name clk_half -period $half_period [get_ports clk_half]

# on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads of the analog neighbours and the register bus
set reset_port [get_ports rst_n]
set half_inputs [get_ports -quiet {rx_h* rx_m* rx_l*}]
set half_outputs [get_ports -quiet {tx_msb* tx_lsb*}]
set half_names {}
foreach port [concat $half_inputs $half_outputs] { lappend half_names [get_full_name $port] }
set word_inputs {}
foreach port [all_inputs] {
    set name [get_full_name $port]
    if {$name ni {clk_word clk_half rst_n} && $name ni $half_names} { lappend word_inputs $port }
}
set word_outputs {}
foreach port [all_outputs] {
    if {[get_full_name $port] ni $half_names} { lappend word_outputs $port }
}
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# budgets from the mean clock arrival at the registers: 40 % of the period outside, either way
source /opt/signoff/sdc.tcl
set at_word [at_mean_arrival clk_word]
set at_half [at_mean_arrival clk_half]
set_input_delay {*}$at_half -max [expr {0.4 * $half_period}] $half_inputs
set_input_delay {*}$at_half -min 0 $half_inputs
set_output_delay {*}$at_half -max [expr {0.4 * $half_period}] $half_outputs
set_output_delay {*}$at_half -min 0 $half_outputs
set_input_delay {*}$at_word -max [expr {0.4 * $word_period}] $word_inputs
set_input_delay {*}$at_word -min 0 $word_inputs
set_output_delay {*}$at_word -max [expr {0.4 * $word_period}] $word_outputs
set_output_delay {*}$at_word -min 0 $word_outputs

# the asynchronous reset reaches only the synchronisers' clears: bounded to half a clk_half
# period from the port, not from the tree's mean arrival, and no hold check, since its release is
# resynchronised in each domain
set_input_delay -clock clk_word 0 $reset_port
set_max_delay -ignore_clock_latency -from $reset_port [expr {0.5 * $half_period}]
set_false_path -hold -from $reset_port
