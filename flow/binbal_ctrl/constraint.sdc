# binbal_ctrl at 100 MHz
current_design binbal_ctrl

# The platform reads the synthesis target from clk_period, by this name.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {listen low_gain rst_n wake_cycles[*]}]
set_load 0.010 [get_ports {pd lowgain ready}]

set_output_delay -clock clk -max 3.0 [get_ports {pd lowgain ready}]
set_output_delay -clock clk -min 0.0 [get_ports {pd lowgain ready}]

# listen and low_gain are asynchronous and land on two-flop synchronisers, so they get
# the same bound as rst_n and no hold check.
set_input_delay -clock clk 0.0 [get_ports {listen low_gain}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {listen low_gain}]
set_false_path -hold -from [get_ports {listen low_gain}]

# rst_n is asserted asynchronously and its release is taken up by the two-flop
# synchroniser, so only an upper bound on its delay is kept.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# wake_cycles is static and is changed only while pd is high, so it gets the same
# bound instead of a cycle path.
set_input_delay -clock clk 0.0 [get_ports {wake_cycles[*]}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {wake_cycles[*]}]
set_false_path -hold -from [get_ports {wake_cycles[*]}]
