# ht_counter: constraints for the stock flow and for flow/run.sh's report
# 1 MHz reference
create_clock -name clk_ref -period 1000 [get_ports clk_ref]
# ring: its fastest reading is 15.6 MHz (ff, 125 C, code 127); 40 MHz leaves room for the skewed
# corners' higher reach and for a duty cycle far from half (the clock gate's latch works on the low phase)
create_clock -name clk_ring -period 25 [get_ports clk_ring]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# the two clocks are unrelated. Every crossing keeps a bound of one ring period and no hold check: a
# clock group would drop the bounds below. clr_ref and the count cross while the state machine holds
# them still, the window, its answer and the resets by two-flop synchronisers
set_max_delay 25 -ignore_clock_latency -from [get_clocks clk_ref]  -to [get_clocks clk_ring]
set_max_delay 25 -ignore_clock_latency -from [get_clocks clk_ring] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref]  -to [get_clocks clk_ring]
set_false_path -hold -from [get_clocks clk_ring] -to [get_clocks clk_ref]
# the window's edges into the ring domain and the answer back: a fifth of a ring period, so their
# latency stays small beside the window
set_max_delay 5 -ignore_clock_latency -from [get_cells {win_ref*}]  -to [get_cells {win_meta*}]
set_max_delay 5 -ignore_clock_latency -from [get_cells {ring_win*}] -to [get_cells {ack_sync[0]*}]

# each synchroniser's second flop close behind its first: the whole hop is resolution time
set_max_delay 2 -from [get_cells {win_meta*}]    -to [get_cells {ring_win*}]
set_max_delay 2 -from [get_cells {ack_sync[0]*}] -to [get_cells {ack_sync[1]*}]
set_max_delay 2 -from [get_cells {rrst_meta*}]   -to [get_cells {rrst_n*}]
set_max_delay 2 -from [get_cells {grst_meta*}]   -to [get_cells {grst_n*}]

# the reset asserts asynchronously and is released through a synchroniser in each domain
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ports: the microcontroller's registers on clk_ref, a fifth of the period either way; the count is
# read once done is high, two reference cycles after the gate closed: bounded at one ring period
set ht_in  [get_ports {start auto_pd k[*]}]
# en, the analog core's enable, is timed like busy
set ht_out [get_ports {busy done fault en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay  -clock clk_ref -max 200 $ht_in
set_input_delay  -clock clk_ref -min 0   $ht_in
set_output_delay -clock clk_ref -max 200 $ht_out
set_output_delay -clock clk_ref -min 0   $ht_out
set_max_delay 25 -to [get_ports {count[*]}]

# 5 % on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
