# longest register-to-register path of the mapped divider in each of the kit's liberty corners,
# with an ideal clock of 0.1 ns slew, for comparison with the vco's shortest period

set corners {ss_n40C_1v60 ss_100C_1v60 ss_n40C_1v76 tt_025C_1v80 ff_100C_1v65 ff_100C_1v95 ff_n40C_1v95}
set derate 1.05

foreach corner $corners {
  read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
  read_verilog build/div8.v
  link_design div8
  create_clock -name clk -period 10 [get_ports clk]
  set_input_transition 0.1 [get_ports clk]
  set_load 0.005 [get_ports fb]

  set path [lindex [find_timing_paths -path_delay max -group_path_count 1] 0]
  # the clock is ideal, so the path with its setup time is the period less the slack
  set total [expr {10.0 - [get_property $path slack]}]
  puts [format "path %s: %s to %s, %.3f ns, with %.0f%% derate %.3f ns (%.0f MHz)" \
    $corner [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]] \
    $total [expr {($derate - 1) * 100}] [expr {$total * $derate}] [expr {1e3 / ($total * $derate)}]]
}
