# PUMOB trim logic constraints

current_design pumob_ctrl

# Tester clock
set clk_period 50000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]

# Tester inputs
# The tester changes en, trim_mode, sel and trim_code half a period before the rising edge,
# which gives trim_mode its stated setup time. en and trim_mode are also the asynchronous
# clears, so the same delay times their recovery and removal.
set tester_inputs [get_ports {en trim_mode sel[*] trim_code[*]}]
set_input_delay -max [expr {0.5 * $clk_period}] -clock clk $tester_inputs
set_input_delay -min [expr {0.5 * $clk_period}] -clock clk $tester_inputs

# Comparator input
# cmp settles half a period before the rising edge, but it can start moving as soon as the
# new code reaches the DAC, so its hold is checked from the edge itself.
set_input_delay -max [expr {0.5 * $clk_period}] -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

# Level shifter outputs
# The analog side gets the last quarter of the period to settle on the new decode.
set shifter_outputs [get_ports {ch_en[*] trim enable dac[*]}]
set_output_delay -max [expr {0.25 * $clk_period}] -clock clk $shifter_outputs
set_output_delay -min 0.0 -clock clk $shifter_outputs
set_load 0.01 $shifter_outputs

# Tester output
set_output_delay -max [expr {0.25 * $clk_period}] -clock clk [get_ports {trim_result[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {trim_result[*]}]
set_load 0.05 [get_ports {trim_result[*]}]

# Input drive
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
