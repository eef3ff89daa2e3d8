current_design div8

# The ring's shortest period against ss_n40C_1v60 is 1.514 ns ("Crossings", section "Divider
# against the ring's maximum"). The fast corner is timed again after the flow at its own period.
if {[info exists ::env(DIVIDER_PERIOD_NS)]} {
  set period $::env(DIVIDER_PERIOD_NS)
} else {
  set period 1.5
}

# clock
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# reset
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports rst_n]
set_input_delay -clock clk [expr {0.2 * $period}] [get_ports rst_n]

# rst_n is released at any time against clk, so removal is not checked and recovery keeps a bound.
# From the reset state only stage 0 loads a 1, so a release that it misses delays fb by one clock.
set_false_path -hold -from [get_ports rst_n]

# feedback
# fb clocks the pfd's fb flip-flop, and the loop settles its phase against the reference, so fb
# has no output delay. The flip-flop's 2.7 um of gate is about 5 fF, and 10 fF leaves room for the wire.
set_load 0.010 [get_ports fb]
