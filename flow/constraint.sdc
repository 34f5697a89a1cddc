current_design synth_ctrl

# CLOCKS
# fdiv runs at 100 MHz in lock and reaches 135 MHz at the fastest code of the band search.
set ref_period  10.0
set fdiv_period 7.4

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CROSSINGS
# The clocks are unrelated. Every crossing ends in a two-flop synchroniser or
# on the modulator's ratio, which changes only while the sequencer waits with
# the loop open. One fdiv period bounds each crossing so that a bus arrives
# within one edge of the capturing clock, and hold is not checked across.
set_max_delay $fdiv_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fdiv]
set_max_delay $fdiv_period -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks clk_ref]

# PORT ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# APB
# The bus master launches and samples on clk_ref. A read passes from paddr to
# prdata through the read multiplexer alone, so the two budgets leave it 4 ns.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]

set_input_delay -clock clk_ref -max 3.0 $apb_inputs
set_input_delay -clock clk_ref -min 0.5 $apb_inputs
set_output_delay -clock clk_ref -max 3.0 $apb_outputs
set_output_delay -clock clk_ref -min 0.0 $apb_outputs

# RESET
# rst_n is asynchronous and reaches only the reset synchroniser on clk_ref, so
# it is cut. Recovery and removal of every other flop are timed from the
# synchroniser's second flop.
set_false_path -from [get_ports rst_n]

# ANALOG TOP INPUTS
# cal_count is static by the time it is read.
set_input_delay -clock clk_ref -max 3.0 [get_ports {cal_count[*]}]
set_input_delay -clock clk_ref -min 0.5 [get_ports {cal_count[*]}]

# in_window comes from the lock-window cell with no clock and meets only the
# first flop of its synchroniser. The input delay on clk_ref anchors a 2 ns
# bound that keeps this wire short, and hold is not checked.
set_input_delay -clock clk_ref 0.0 [get_ports in_window]
set_max_delay 2.0 -from [get_ports in_window]
set_false_path -hold -from [get_ports in_window]

# ANALOG TOP OUTPUTS
set analog_outputs [get_ports {band[*] hold[*] cal_gate pump_en pd lock}]

set_output_delay -clock clk_ref -max 2.0 $analog_outputs
set_output_delay -clock clk_ref -min 0.0 $analog_outputs

# The divider loads P and S at the start of its next count, about one fdiv
# period after the modulator's edge. div_s is also forced to zero from clk_ref.
set_output_delay -clock fdiv -max 2.0 [get_ports {div_p[*] div_s[*]}]
set_output_delay -clock fdiv -min 0.0 [get_ports {div_p[*] div_s[*]}]
set_output_delay -clock clk_ref -max 2.0 -add_delay [get_ports {div_s[*]}]
set_output_delay -clock clk_ref -min 0.0 -add_delay [get_ports {div_s[*]}]
