current_design huitone_count

# divclk at the top of the oscillator's reach, 2.9 GHz over four
set clk_period 1.379
create_clock -name divclk -period $clk_period [get_ports divclk]
create_clock -name tclk -period 25.0 [get_ports tclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester side
set_input_transition 0.1 [get_ports {tclk divclk tm}]
set_load 0.01 [get_ports {tdo tvalid}]
set_output_delay 5.0 -clock tclk [get_ports {tdo tvalid}]

# tm clears the reset synchroniser asynchronously
set_false_path -from [get_ports tm]

# The gate enters the divclk domain through a two-flip-flop synchroniser.
# Its delay is held to one divclk period so that the first stage keeps its
# resolution time; hold has no meaning across the asynchronous pair.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks tclk] -to [get_clocks divclk]
set_false_path -hold -from [get_clocks tclk] -to [get_clocks divclk]

# At reset release every divclk flip-flop already holds its reset value and
# the gate is low, so the release is not timed against divclk.
set_false_path -from [get_cells reset_sync*] -to [get_clocks divclk]

# The lfsr has stopped at least two tclk cycles before the shift register
# copies it, so the copy is bounded to two tclk periods and has no hold check.
set_max_delay 50.0 -ignore_clock_latency -from [get_clocks divclk] -to [get_clocks tclk]
set_false_path -hold -from [get_clocks divclk] -to [get_clocks tclk]
