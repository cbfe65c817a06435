# Test-mode counter at 32 MHz
current_design ishwake_test

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

# DOUT comes from the modulator's retiming flop on the falling edge. PD, TEST and
# the reset come from the tester, which drives them on the falling edge too.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports {dout pd test rst_n}]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports {dout pd test rst_n}]

# tester strobe
set_output_delay -clock clk -max 6.0 [get_ports {count_out count_valid}]
set_output_delay -clock clk -min 0.0 [get_ports {count_out count_valid}]

set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
