# MAYTAP control logic constraints

set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins
# The benches move sel, trim and ringdown 60 ns before the edge that registers them, and release rst_n a
# quarter cycle after an edge.
set pins [get_ports -filter "direction == input" {sel* trim* ringdown}]
set_input_delay [expr {$period - 60.0}] -clock clk $pins
set_input_delay [expr {$period / 4}] -clock clk [get_ports rst_n]
set_input_transition 1.0 [all_inputs]

# comparator decision
# The comparator fires on the falling edge and its latch holds the decision within a few nanoseconds.
set_input_delay 10.0 -clock clk -clock_fall [get_ports v]

# lines into the analog cells, each into a kit buffer
# The clock generator's window latches take int_reset, kick, loop_open and dac_cross in the gap before phase 1,
# which opens on the rising edge. The enables, the trim word and bs change on that edge and must settle
# within the 3 ns non-overlap gap, before phase 1 switches turn on.
set late [get_ports {int_reset kick loop_open dac_cross}]
set early [get_ports {en_* trim_q* bs}]
set_load 0.005 [all_outputs]
set_output_delay 5.0 -clock clk $late
set_output_delay 0.0 -clock clk $early
set_max_delay 3.0 -from [get_clocks clk] -to $early
