Crossings
=========

The three corners of the specification pair slow transistors with low supply, cold and high
passives, and fast transistors with high supply, heat and low passives. The crossings below pair
them the other ways that the specified ranges allow. They are [[corner]] entries of
crossings/pirl.toml, which includes signoff/pirl.toml and adds two testbenches of its own, so CI
never runs them. `make crossings` runs every testbench named below once at each crossing.

Every figure on this page comes from one run: `make crossings JOBS=2` on 2026-12-24 on commit
23df83d, whose circuits and testbenches are those of the CI run of 1dee479 (signoff sim on 2
cores beside other runs, one ngspice thread a run), with cp, lf and vco as extracted layouts
(capacitance only) and pfd, outbuf and the divider as schematics. The deadzone and pump_range
testbenches run both settings; the loop holds bw at 0. Nothing on this page failed. The
divider's paths come from `make divider-path` in the same make crossings.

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

The largest filter with the lowest loop gain (fast_hot_low_supply and fast_cold_high_passives)
locks last, in 1920 ns. With twelve C1 units the same crossings took 2200 and 2180 ns and were
still moving by 5 to 6 ps over the last 20 reference cycles (make crossings on commit 51ef4d6).
The smallest filter (slow_cold_low_passives) has the largest ripple. Its phase offset at lock was
-28.1 ps with the dfrtp_1 that drove fb before (make crossings on commit 2307058), and is -3.94 ps
with the dfrtp_2 (design failures, "Phase offset at ss_cold set by the edge of fb").

Blocks
------

* - Figure
     - slow_cold_low_passives
     - slow_cold_high_supply
     - fast_hot_low_supply
     - fast_cold_high_passives
     - Limit
   * - freq_error_pct (lock)
     - 5.04e-12
     - 1.39e-10
     - 0.000119
     - 5.49e-05
     - at most 0.1
   * - lock_time_ns
     - 1660
     - 1520
     - 1920
     - 1900
     - at most 3000
   * - ripple_mv
     - 0.301
     - 0.158
     - 0.145
     - 0.124
     - at most 5
   * - vctrl_v (locked)
     - 0.965
     - 0.923
     - 0.939
     - 0.956
     -
   * - power_mw
     - 0.816
     - 1.126
     - 0.883
     - 1.342
     -
   * - phase_offset_ps, ref to fb
     - -3.94
     - -4.00
     - -1.20
     - -4.20
     -
   * - phase_drift_ps, last 20 cycles
     - 2e-08
     - 4.9e-07
     - 0.46
     - 0.22
     -
   * - duty_pct of out
     - 48.2
     - 48.2
     - 50.1
     - 48.2
     -
   * - spur_dbc at 50 MHz
     - -64.0
     - -70.7
     - -75.6
     - -67.8
     -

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
derate (scripts/divider_path.tcl); in ss_n40C_1v76 the longest path starts instead at the
dfrtp_2 that drives fb (_7_/Q to _4_/D in build/divider_path.log). The routed divider, with its
clock tree and wires, is timed by the flow testbench (see the datasheet).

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
     - 0.965 ns
     - 4%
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
