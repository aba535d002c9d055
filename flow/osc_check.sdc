current_design osc_check

create_clock -name clk_ref -period 1000 [get_ports clk_ref]
create_clock -name clk_osc -period 100 [get_ports clk_osc]
set_clock_uncertainty 0.2 [all_clocks]

# only the divider's top bit crosses into clk_ref, through a synchroniser, and the
# divider's reset release is asynchronous to clk_osc by design
set_clock_groups -asynchronous -group clk_ref -group clk_osc

# control inputs come from registers clocked by clk_ref; en, tm_margin and tm_bypass
# are synchronised again inside, so for them the budget is only a bound
set control [get_ports {rst_n en tm_margin tm_bypass}]
set_input_delay -max 200 -clock clk_ref $control
set_input_delay -min 0 -clock clk_ref $control
set_output_delay -max 200 -clock clk_ref [get_ports osc_ok]
set_output_delay -min 0 -clock clk_ref [get_ports osc_ok]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
