# Counter constraints: one 20 MHz clock, port budgets counted from the tree's mean clock arrival,
# 5% derates. Read by the flow (SDC_FILE, and again after the tree through COUNTER_SDC) and by
# flow/sta_corner.tcl. Times in ns, loads in pF (the Liberty's units).
current_design counter

set sdc_helper /opt/signoff/sdc.tcl
if {![file exists $sdc_helper]} { error "counter.sdc: $sdc_helper is missing" }
source $sdc_helper

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }

# the column's logic drives the counter through buffers, and its outputs reach switch drivers and
# the readout: drive of a buf_4, 10 fF on each output, Liberty's fanout limit of 8
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# 5% on every cell and net delay, late and early
set_timing_derate -late  1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

set outside [at_mean_arrival clk]

# az, cal, conv and rst_n come from the array's sequencer, which changes them at the falling edge
# (25 ns) and lets them settle within 5 ns; none arrives before the rising edge that launched it.
# rst_n asserts asynchronously, but the counter has no reset synchroniser of its own: its release
# must come from the sequencer like these, and it is timed so, as recovery and removal at every
# flop that rst_n clears (the clear pins of en_sync through rst_n & en too).
set sequenced [get_ports {az cal conv rst_n}]
set_input_delay {*}$outside -max 30.0 $sequenced
set_input_delay {*}$outside -min 0.0 $sequenced

# dec: the latch decides at the falling edge (25 ns); dec is budgeted 20 ns more, which leaves
# 5 ns to reach dec_q.
set_input_delay {*}$outside -max 45.0 [get_ports dec]
set_input_delay {*}$outside -min 0.0 [get_ports dec]

# en is the bias enable, asynchronous to clk: it clears en_sync at once through en_clr_n and its
# release is taken by the two-flop synchroniser (en_sync[0] samples 1, en_sync[1] the cleared
# stage), so no clock relation holds. Its paths keep a bound of a fifth of the clock, counted
# from the pin whatever the tree's latency:
set_input_delay {*}$outside 0.0 [get_ports en]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
# and no hold or removal check, which a signal asynchronous to clk cannot keep
set_false_path -hold -from [get_ports en]

# en_s (en_sync[1]) clears guard, settled, ref_ok and valid asynchronously. It falls at once when
# en or rst_n falls (no check), and rises only at a clock edge, so its release is a register path:
# left as it stands, OpenSTA times it as recovery (late) and removal (early) from en_sync[1]'s
# clock, within one clock, like any other flop-to-flop path. No exception touches it, and
# flow/sta_corner.tcl fails unless each of those clear pins has both checks.

# outputs: azo to the storage switches' drivers, the rest to the readout, both clocked by the
# rising edge: 10 ns left to them, nothing required on hold
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
