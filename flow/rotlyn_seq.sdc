current_design rotlyn_seq

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n en cmp}]
set outputs [get_ports {en_bias en_amp en_pass discharge pg}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk]
set_load 0.01 $outputs

# rst_n, en and cmp are asynchronous to clk (cmp and the release of en pass the
# synchronisers), so they keep a bound on their delay but no hold check
set_input_delay 0 -clock clk $inputs
set_max_delay -ignore_clock_latency 100 -from $inputs
set_false_path -hold -from $inputs

set_output_delay -max 100 -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
