Crossings
=========

The three corners of the specification pair slow transistors with low supply, cold and high
passives, and fast transistors with high supply, heat and low passives. The crossings below pair
them the other ways that the specified ranges allow. They are [[corner]] entries of
crossings/pirl.toml, which includes signoff/pirl.toml and adds two testbenches of its own, so CI
never runs them. `make crossings` runs every testbench named below once at each crossing.

Every figure on this page comes from one run: `make crossings` on 2026-12-23 on the working tree
that was then committed unchanged as commit 2307058 (signoff sim on 8 cores, one ngspice thread a
run), with cp, lf and vco as extracted
layouts (capacitance only) and pfd, outbuf and the divider as schematics. Nothing on this page
failed. The divider's paths come from `make divider-path` on commit b5d8bf3, whose divider and
ring are those of 2307058; only C1 differs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - slow_cold_low_passives
     - ss
     - 1.62 V
     - -20 C
     - res and cap low
   * - slow_cold_high_supply
     - ss
     - 1.98 V
     - -20 C
     - res and cap low
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - res and cap high
   * - fast_cold_high_passives
     - ff
     - 1.98 V
     - -20 C
     - res and cap high

Loop from power-up
------------------

The loop testbench of signoff/pirl.toml, from power-up with vctrl at ground, with C1 of ten units.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_low_passives
     - slow_cold_high_supply
     - fast_hot_low_supply
     - fast_cold_high_passives
     - Limit
   * - freq_error_pct (lock)
     - 2.27e-8
     - 6.07e-7
     - 1.17e-4
     - 2.34e-5
     - at most 0.1
   * - lock_time_ns
     - 1680
     - 1520
     - 1900
     - 1900
     - at most 3000
   * - ripple_mv
     - 0.360
     - 0.210
     - 0.155
     - 0.138
     - at most 5
   * - vctrl_v (locked)
     - 0.965
     - 0.923
     - 0.939
     - 0.956
     -
   * - power_mw
     - 0.799
     - 1.100
     - 0.866
     - 1.317
     -
   * - phase_offset_ps, ref to fb
     - -28.1
     - 0.84
     - -3.46
     - 1.84
     -
   * - phase_drift_ps, last 20 cycles
     - 0.0001
     - 0.016
     - 0.49
     - 0.10
     -
   * - duty_pct of out
     - 48.2
     - 48.2
     - 50.1
     - 48.2
     -
   * - spur_dbc at 50 MHz
     - -60.0
     - -67.8
     - -74.4
     - -68.4
     -

The largest filter with the lowest loop gain (fast_hot_low_supply and fast_cold_high_passives)
locks last, in 1900 ns. With twelve C1 units the same crossings took 2200 and 2180 ns and were
still moving by 5 to 6 ps over the last 20 reference cycles (make crossings on commit 51ef4d6).
The smallest filter (slow_cold_low_passives) has the largest ripple and spur.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Testbench and figure
     - slow_cold_low_passives
     - slow_cold_high_supply
     - fast_hot_low_supply
     - fast_cold_high_passives
     - Limit
   * - tuning f_0v3_mhz
     - 196.4
     - 263.4
     - 192.0
     - 218.5
     - at most 340
   * - tuning f_1v5_mhz
     - 630.1
     - 794.6
     - 686.2
     - 789.5
     - at least 460
   * - tuning f_max_mhz, vctrl at vdd
     - 660.6
     - 991.9
     - 734.9
     - 1125.2
     -
   * - cpamp phase_margin_deg
     - 75.6
     - 75.7
     - 84.0
     - 83.7
     - at least 60
   * - deadzone reversals
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - deadzone slope_ratio
     - 1.135
     - 1.140
     - 1.149
     - 1.171
     - at least 0.5
   * - deadzone wrong_sign
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - deadzone reset_delay_ps
     - 257.7
     - 171.3
     - 186.0
     - 130.3
     -
   * - deadzone zero_crossing_ps
     - -4.29
     - 4.64
     - 4.56
     - 4.72
     -
   * - pump_range mismatch_pct, 0.4 V to vdd - 0.37 V
     - 0.723
     - 0.513
     - 0.432
     - 0.204
     -
   * - divider_count cycles per fb period (min and max)
     - 8 and 8
     - 8 and 8
     - 8 and 8
     - 8 and 8
     - exactly 8

The pump's currents are judged from 0.4 V to 0.37 V below the supply (1.25 V at 1.62 V, 1.61 V
at 1.98 V), which holds every crossing's locked vctrl. divider_count drives the synthesised
divider, as the kit's transistors, from the VCO at vctrl = vdd through outbuf, and counts the VCO
cycles in each fb period from 20 ns to 120 ns (8 to 13 periods).

Divider against the ring's maximum
----------------------------------

The kit's cell netlists have no junction areas or wire loads, so divider_count alone does not
prove that the divider counts the ring's fastest clock. The ring's shortest period, at vctrl =
vdd, is therefore set beside the divider's longest path in the kit's Liberty. The path is the
correction path into the first flop (clock to Q of stage 1, clkinv_1, a21oi_1, setup of stage 0)
of the netlist that Yosys maps, timed by OpenSTA with an ideal clock of 0.1 ns slew and a 5%
derate (scripts/divider_path.tcl). The routed divider, with its clock tree and wires, is timed
by the flow testbench (see the datasheet).

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Ring maximum
     - Shortest period
     - Liberty
     - Path, derated
     - Margin
   * - ss_cold (ss, 1.62 V, -20 C)
     - 571.5 MHz
     - 1.750 ns
     - ss_n40C_1v60
     - 1.337 ns
     - 31%
   * - slow_cold_low_passives (ss, 1.62 V, -20 C)
     - 660.6 MHz
     - 1.514 ns
     - ss_n40C_1v60
     - 1.337 ns
     - 13%
   * - slow_cold_high_supply (ss, 1.98 V, -20 C)
     - 991.9 MHz
     - 1.008 ns
     - ss_n40C_1v76
     - 0.957 ns
     - 5%
   * - tt (tt, 1.8 V, 25 C)
     - 854.7 MHz
     - 1.170 ns
     - tt_025C_1v80
     - 0.592 ns
     - 98%
   * - fast_hot_low_supply (ff, 1.62 V, 85 C)
     - 734.9 MHz
     - 1.361 ns
     - ff_100C_1v65
     - 0.492 ns
     - 177%
   * - ff_hot (ff, 1.98 V, 85 C)
     - 1103.2 MHz
     - 0.906 ns
     - ff_100C_1v95
     - 0.388 ns
     - 134%
   * - fast_cold_high_passives (ff, 1.98 V, -20 C)
     - 1125.2 MHz
     - 0.889 ns
     - ff_n40C_1v95
     - 0.372 ns
     - 139%

The ring maxima of the three corners are from the tuning testbench in the run of the README's
results table; those of the crossings are from the run above. Each row compares the ring with the
divider on the same process, at the kit's Liberty of the nearest supply at or below that of the
row, because both run on one die from one supply. The kit has no slow Liberty above 1.76 V, so
slow_cold_high_supply is held to ss_n40C_1v76, which is slower than the divider at 1.98 V.

Against ss_n40C_1v60 alone, as "PIRL architecture" (Crossings) states the rule, the ring's
shortest period exceeds the derated path at both 1.62 V slow rows (1.514 ns at the closest), but
not at the 1.98 V or fast rows, where the ring runs on faster transistors or a higher supply than
that Liberty describes. The flow's slow corner (ss_n40C_1v60) therefore meets the ring at 1.514 ns,
so the flow times the divider at 1.5 ns there, and the 1.98 V slow case stands on the
ss_n40C_1v76 row above. The flow's fast corner (ff_n40C_1v95) is timed again after routing at
0.889 ns, the shortest period of all, at fast_cold_high_passives.
