# adapt: the strobe domain, timed at the kit's slow and fast corners

current_design adapt

# strobe
# The comparators sample at the rising edge and adapt registers at the
# falling one, 4.95 to 5 ns later. The fall is taken at 4.95 ns, which leaves
# the decisions the shorter time.
set period 10.0
set fall 4.95
create_clock -name strobe -period $period -waveform [list 0 $fall] [get_ports strobe]
set_clock_uncertainty -setup 0.1 [get_clocks strobe]
set_clock_uncertainty -hold 0.05 [get_clocks strobe]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# Every output gets the load of the largest code bit, which drives 32 DAC or
# Q-slice switches and their inverters, about 50 fF of gates.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# comparator decisions
# Each SR latch holds its decision from its clock to output after the rising
# edge to the next rising edge. The comparators bench's worst at 1 mV over the
# corners and seeds is 1.04 ns (comp_bp, ss_hot, CI of 9263178), and 2 ns
# leaves about 1 ns for smaller overdrives. No decision comes before the edge
# that starts it, so the least is 0.
set decisions [get_ports {dec_lp dec_bp}]
set_input_delay -clock strobe -max 2.0 $decisions
set_input_delay -clock strobe -min 0.0 $decisions

# transmit bit
# A bit boundary lies 3.33 ns before each rising edge, so data changes
# 6.67 ns after it, 1.67 to 1.72 ns after the fall, and is timed from the
# fall. The strobe's placement adds 0.2 ns each way.
set data_change [expr {$period - 3.33 - $fall}]
set_input_delay -clock strobe -clock_fall -max [expr {$data_change + 0.2}] [get_ports data]
set_input_delay -clock strobe -clock_fall -min [expr {$data_change - 0.05 - 0.2}] [get_ports data]

# reset and presets
# The host drives them from its own registers on the falling strobe edge, as
# the loop bench's wrapper does, with 2 ns for its clock to output and
# wiring. rst_n is asserted at any time and released in the same way.
set host [get_ports {rst_n preset preset_park preset_fo[*] preset_q[*]}]
set_input_delay -clock strobe -clock_fall -max 2.0 $host
set_input_delay -clock strobe -clock_fall -min 0.0 $host

# codes and flags
# They change at the fall and must have settled through the code drivers and
# the DAC before the next sample, 5 ns later. The logic gets 1.5 ns of them,
# which the loop deck was run with by hand (codes delayed 1.5 ns at tt and
# ss_cold), and vcm and the common-mode loops the rest.
set outputs [all_outputs]
set_output_delay -clock strobe -max [expr {$period - $fall - 1.5}] $outputs
set_output_delay -clock strobe -min 0.0 $outputs
