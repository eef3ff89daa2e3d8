Design review
=============

The findings R1 to R7 are those of "Design review of the plan", made before design work started;
that review says its reviewers had no part in the plan and worked concrete cases by reading and
computing, without simulation. Each finding changed the plan, and this project builds to the
changed plan. The last column names the testbench, test or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold (1.62 V, -20 C) a ring whose fixed inverter delay takes most of the period
       reaches only about 400 MHz at a control of 1.5 V, and cannot reach 400 MHz below the
       pump's 1.25 V ceiling, so the loop cannot lock.
     - high
     - The tuning gates set about two thirds of the period at tt (inverter delay at most 0.9 ns),
       Kvco near 700 MHz/V, locked control 0.8 to 1.1 V at every corner. R 9 kOhm, C1 20 pF,
       C2 1.2 pF keep the crossover near 2.5 MHz.
     - tuning testbench at every corner, loop testbench at ss_cold
   * - R2
     - A binary divide-by-8 has a carry path of 1.60 to 1.81 ns in the slow Liberty, which misses
       a 1.5 ns clock with a 5% derate and limits counting to 550 to 600 MHz, near the VCO's
       maximum at ss_cold.
     - high
     - div8 is a four-flop Johnson counter with self-correction and asynchronous reset, with one
       gate before the first flop. The tuning testbench prints the VCO's maximum (f_max_mhz),
       which must stay below 667 MHz at ss_cold.
     - f_max_mhz of the tuning testbench; the divider runs as transistors in the loop testbench;
       divider_setup and divider_hold from the flow testbench
   * - R3
     - The loop testbench on the extracted core needs about 30 minutes on one thread, which equals
       signoff's default limit for a run, and a time-out fails four rows at that corner.
     - high
     - The loop testbench gets minutes = 60 and saves only the nodes that its figures use.
     - loop run times, recorded below
   * - R4
     - A reset delay of 300 ps at tt grows to 420 to 525 ps at ss_cold, and with 5% pump mismatch
       the net charge crosses zero at 21 to 26 ps, against the 25 ps of deadzone_sign.
     - medium
     - Reset delay 150 to 200 ps at tt and at most 300 ps at ss_cold. The deadzone testbench prints
       Iup, Idn, the reset delay, the up/down skew, the net charge at zero offset and the offset
       where the charge crosses zero, at the locked control voltage.
     - deadzone testbench at every corner
   * - R5
     - At a control of 0.3 V the ring may stall. A measure sized for 300 to 600 MHz then finds no
       edges, prints nothing, and fails tuning_low although the row is met.
     - medium
     - Frequencies are counted from rising edges in a fixed window after a kick from a defined
       state. A window with fewer than two edges prints its bound and says so. The search for
       the locked control voltage fails unless the target is bracketed.
     - tests of the measurement code (a window with no edges, a search that does not bracket)
   * - R6
     - The planted faults rerun their rows at every corner after every other check, so CI takes
       about 55 minutes once the core is drawn.
     - medium
     - Planted faults aim at the measurement code's own tests and at one-corner rows, never at the
       loop testbench.
     - CI wall time, recorded below
   * - R7
     - From power-up at ss_cold, with both capacitors at their high corner and the pump's mean
       current near half once the divider runs, lock takes 2.2 to 2.4 us.
     - medium
     - Lock budget 1.8 us at tt and 2.4 us at ss_cold. A floor frequency of the stalled ring is
       allowed, to shorten acquisition.
     - lock_time_tt and lock_time_slow rows of the loop testbench


Review of the first loop as built
---------------------------------

The findings F1 to F4 are those of "Design review of the plan" (Review of the first loop as built),
made by reading the first landing and re-measuring its waveforms. Each is answered in the design
and covered as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Lock at ss_cold took 2660 ns against 3000 on the schematic, over the 2.4 us budget, and
       extraction slows the ring.
     - high
     - Icp 30 uA, R 8.5 kOhm, C1 21 pF, C2 0.6 pF (design failures, "Lock time at ss_cold over its
       budget"), and the ring retuned on its extracted wiring. Later C1 became 17.5 pF in ten
       units, after the model showed a shorter settling tail with it (design failures, "C1 chosen
       with the model"). Lock at ss_cold takes 1840 ns on the extracted core in the README's
       run. The phase margin with the sampling delay is the model testbench's loop_stability row:
       52.4, 53.8 and 50.4 degrees at tt, ss_cold and ff_hot, with crossovers of 3.75, 3.01 and
       3.68 MHz, from the Kvco slope at lock, Icp at lock and the extracted filter with the pump's
       and the ring's capacitance on vctrl, each measured at that corner.
     - lock_time_tt, lock_time_slow and loop_stability on the extracted core (README);
       tests/test_loop.py
   * - F2
     - At ss_cold the phase was still moving at 3 us, and no figure showed it.
     - medium
     - The loop's post script prints the static phase offset from ref to fb (phase_offset_ps),
       its peak-to-peak drift over the last 20 reference cycles (phase_drift_ps), out's duty cycle
       (duty_pct) and the 50 MHz spur from out's edge timing (spur_dbc), as figures with no row.
     - tests of phase_offsets, duty_cycle and timing_spur_dbc on synthetic clocks with a known
       offset, drift, duty and modulation, and of the loop post script on tests/cases/loop.txt
   * - F3
     - The folded mismatch of pump_mc reads about 2.6 sigma of the signed spread as three sigma.
     - low
     - The locked row is unchanged; pump_mc also prints signed_mismatch_pct, whose mean and sigma
       the README states.
     - test_signed_mismatch_keeps_the_sign
   * - F4
     - Nothing showed that the ring's res_high_po devices make noise in .noise.
     - low
     - The pnoise testbench prints the share of the delay stage's noise at 1 MHz that the ring's
       poly resistors make (resistor_share_pct), from ngspice's noise summary, and fails if the
       contributions do not add up to the total within 1%.
     - tests of noise_share and read_printed on tests/cases/stage_noise.txt

Review of the drawn-core plan
-----------------------------

The findings D1 to D5 are those of "Design review of the plan" (Review of the drawn-core plan).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A fault in the schematic of a drawn block is never seen by signoff/pirl.toml, which
       simulates the extracted layout and runs no LVS.
     - high
     - The circuit fault goes into the PFD, which stays schematic (tests/faults/
       pfd_outputs_swapped.patch, caught by deadzone_sign). The layout fault goes into
       layout/cp.tcl (tests/faults/cp_mirror_gate.patch, built by make and caught by LVS).
     - faults check of signoff/pirl.toml and signoff/pump.toml
   * - D2
     - A tuning testbench that loads the VCO with outbuf and kit flip-flops has cells without a
       layout, which fails every row of kind analog.
     - high
     - bench/tuning_vco.sp holds only the drawn VCO, with the first inverter of each outbuf chain
       and its next stage written as devices in the deck.
     - tuning rows of signoff/vco.toml
   * - D3
     - The ring's maximum at ss, 1.62 V, -20 C with low resistors came within 0.5% of the
       divider's derated path in ss_n40C_1v60.
     - high
     - The tuning curve was flattened above lock and the ring retuned after extraction; the
       ring's shortest period at every corner and crossing is set beside the divider's path in the
       Liberty of the same process in "Crossings".
     - make divider-path and make crossings (divider_count), recorded in "Crossings"
   * - D4
     - The filter was never simulated at a crossing.
     - medium
     - make crossings runs the loop from power-up at each of the four crossings.
     - "Crossings"
   * - D5
     - The pump's range at a 1.62 V crossing ends at 1.4 V, beyond the PMOS stack's headroom.
     - low
     - The pump testbench sweeps 0.4 V to vdd - 0.37 V; pump_mismatch judges 0.4 to 1.4 V at tt,
       and the crossing record judges 0.4 V to vdd - 0.37 V (pump_range).
     - test_pump_mismatch_below_the_supply; "Crossings"

Review of the second-bandwidth and macro plan
---------------------------------------------

The findings M1 to M5 are those of "Design review of the plan" (Review of the second-bandwidth
and macro plan). M1, M2 and M5 bear on the second loop bandwidth, M3 and M4 on the whole macro
drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A filter switch beside vctrl at ss_cold (1.074 V locked, 1.62 V supply) has both halves of a
       transmission gate at or below threshold, and a gate large enough injects 190 to 245 fC, which
       moves a 20-cycle window by 0.32 to 0.54% against mode_change's 0.1%.
     - high
     - The 4.3 kOhm segment sits between C1's bottom plates and vss, shorted in the wide setting by
       a 10/0.15 um NMOS to vss with bwb on its gate (ip/lf.spice, layout/lf.tcl). It needs no
       well and no vdd.
     - mode_change at every corner on the extracted core (mode testbench, README); the filter's fit
       in both settings (filter values in the model testbench)
   * - M2
     - The filter testbench read R from the admittance at 1 GHz, where the segment's node
       capacitance shorts the segment, so the narrow R would read 8.6 kOhm for 12.8.
     - high
     - bench/filter.sp writes the impedance at vctrl from 10 kHz to 25 MHz at the corner's locked
       vctrl in each setting, and pirl/filter.py fits R, C1 and C2 to it by least squares.
     - tests/test_filter.py (the narrow R within 1% with 0.3 pF across the segment, a factor of 2
       seen, bad inputs refused); loop_stability_narrow and bandwidth_ratio from those values
   * - M3
     - The macro's LVS compares the flow's routed divider with the Yosys netlist, but the flow
       buffers the ports, inserts clock buffers and resizes cells, so the device counts differ and
       LVS cannot match.
     - high
     - The flow runs once in the build (`make div8`, `python3 -m pirl.flow build`), starting from the
       project's Yosys netlist, and scripts/div8_spice.py writes the divider's SPICE netlist from the
       flow's final netlist (build/div8.v, its 6_final.v) with every instance the flow added: three
       clkbuf_8 of the clock tree, the buf_2 on rst_n, the buf_4 on fb and the resized a21oi_2. The
       loop, LVS and the gate-level reset test use that netlist, and the flow testbench times the
       same routed result instead of running the flow again.
     - macro.toml's LVS (match, CI run of 1f38898); divider_reset on the flow's netlist (divider
       testbench, 0 unknown outputs, same run); the flow testbench's rows on the build's result
   * - M4
     - Once pfd is drawn, pirl.toml simulates its extracted GDS, so the planted PFD fault, which
       patches ip/pfd.spice alone, changes nothing that is simulated and is no longer caught.
     - high
     - tests/faults/pfd_outputs_swapped.patch patches ip/pfd.spice and layout/pfd.tcl alike, so the
       patched drawing still matches the patched schematic in LVS, and its build remakes
       build/layout/pfd.gds alone (`make -B build/layout/pfd.gds`).
     - the faults check of signoff/detector.toml (deadzone_sign failed under the fault, CI run of
       1f38898)
   * - M5
     - A mode testbench from power-up through both switches would take about 21 minutes a corner
       and bring CI to 75 to 80 minutes.
     - medium
     - The mode testbench finds the locked vctrl by a search on the ring (false position),
       starts the loop with the filter precharged there (2.5 us in all, switches at 1.0 and
       1.7 us) and has minutes of its own; the configurations run side by side.
     - mode run times and CI wall time, below

Review of the model, logic and datasheet as built
-------------------------------------------------

The findings L1 to L4 are those of "Design review of the plan" (Review of the model, logic and
datasheet as built).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - CI took 37 min 23 s against the aim of 30, the faults check alone 972 s.
     - medium
     - `make check` runs every configuration side by side and records each one's wall time.
       The filter fault's build remakes lf alone and the new mode-logic fault's cp alone. The new
       fault is aimed at pump_mismatch, a row of one corner whose testbench runs in seconds. The
       model testbench runs its tuning sweep in two sessions (coarse, then fine around the lock).
       The command testbenches find the locked vctrl by false position in 7 or 8 probes of the
       ring instead of 12 halvings, and solve the pump's currents at lock as DC operating points
       instead of an 800 ns transient (the same currents to five digits, the same pump_mc figures
       to four). The PFD fault runs in detector.toml, where its three deadzone runs go side by
       side, and pirl.toml takes 10 runs at a time so that its mode runs start sooner. Not met: the
       CI run of 1f38898, with the macro's deadzone testbench beside the rest, took 1 h 2 min 44 s
       (55 min 46 s for 8070073 on 2026-12-24, 1 h 30 min 57 s for a local CI on the slower
       2026-12-25). signoff/pirl.toml took 3646 s of it, and a loop run 50 to 54 minutes; with the
       cores full a run took about twice its time alone in a measurement of 2026-12-25.
       signoff starts pirl.toml's runs in the order of the specification's rows, which puts the
       mode runs last, and runs the faults after every other check.
     - CI wall time and each configuration's time, below (open, with its causes)
   * - L2
     - The loop's phase offset at lock was -24.8 ps at ss_cold, while the deadzone testbench put the
       zero of the net charge at -1.04 ps.
     - low
     - A run with fb from the divider's dfrtp_1 in the deadzone testbench moved the zero from -7.4
       to -30.5 ps at ss_cold (schematic): the flop's slower output edge, not the detector, set the
       offset. The flop that drives fb is now a dfrtp_2, which moves the balance by 6 ps from that
       of a sharp edge, and the deadzone testbench drives fb from it with its a21oi load, as the
       loop does (design failures, "Phase offset at ss_cold set by the edge of fb"; datasheet,
       Headroom).
     - deadzone rows at every corner with fb from the flop; the loop's and the mode testbench's
       phase offsets in the README
   * - L3
     - pirl/post.py also served bench, model, flow and divider as their helper module.
     - low
     - The run-folder, supply, report and error-guard helpers and the lock measure's constants are
       in pirl/run.py.
     - pytest, which imports every module
   * - L4
     - ip/vco.spice's comments gave the ring's maximum and floors without naming the view.
     - low
     - Each figure in those comments names its view and corner (the extracted ring at the
       crossing slow_cold_low_passives for the maximum, the extracted ring and the schematic at tt
       and ff_hot for the floors).
     - reading of ip/vco.spice against the README's tuning figures

The drawn macro
---------------

A simulation of the landed macro's flat extraction with vctrl held found the failing case below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The drawn macro's net charge crossed zero at -55 ps at ss_cold, two wrong signs beyond 25 ps.
     - high
     - All four pump inputs on its top edge, 1.4/2.8 um final inverters, fb's wire in the
       testbench, mn_upd 0.84 um.
     - macro.toml's deadzone rows

Run times
---------

Measured in one run: `.ci/run` on a clean clone of commit 1f38898 on 2026-12-26 with an empty HOME,
on this machine's 8 cores. `make check` built the divider (its flow), the layouts and the model,
ran pytest, and then ran signoff on signoff/pirl.toml (10 runs at a time), detector.toml,
macro.toml, pump.toml and vco.toml side by side; signoff ran each configuration's benches side by
side, each ngspice run on one thread (``set num_threads=1``). A run's time is read from signoff's
files for that corner, from the write of its first file to the last write of its log, and includes
the time it shared the cores with the other runs. Every block is its extracted layout (capacitance
only) in every run, and the macro's loop and deadzone testbenches run on the flat extraction of
the whole macro. Nothing else ran beside CI but a process listing every 30 s.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Time
   * - loop testbench at tt, ss_cold and ff_hot (3.01 us from power-up)
     - extracted blocks and divider
     - 3131 s, 2974 s and 3227 s, from the start
   * - mode testbench at tt, ss_cold and ff_hot
     - extracted blocks and divider
     - 2520 s, 2262 s and 2222 s, started at 475 to 807 s
   * - deadzone testbench at tt, ss_cold and ff_hot (pirl.toml, both settings)
     - extracted blocks
     - 1243 s, 1177 s and 1227 s
   * - deadzone testbench of detector.toml (wide), and the PFD fault's runs of it
     - extracted blocks
     - 675 s, 638 s and 743 s; the fault's 652 s, 630 s and 715 s, side by side
   * - model testbench at tt, ss_cold and ff_hot
     - extracted blocks
     - 374 s, 298 s and 362 s
   * - pump_mc, 30 samples
     - extracted blocks
     - 66 s each on average, 373 s from the first start to the last end
   * - macro's loop at tt and its deadzone testbench at tt, ss_cold and ff_hot
     - the macro's flat extraction
     - 3076 s; 2013 s, 2023 s and 2101 s
   * - spec and faults checks of signoff/pirl.toml
     - extracted
     - 3236 s and 409 s, as signoff reported them; the filter fault's model runs took 124 to 275 s
       a corner
   * - signoff/pirl.toml, macro.toml, detector.toml, pump.toml and vco.toml, each as a whole
       (`make check`'s build/check/NAME.time)
     - extracted; the macro flat
     - 3646 s, 3093 s, 1488 s, 350 s and 32 s, side by side
   * - whole CI (``.ci/run``: packages, the divider's flow, layouts, model, pytest, five signoff runs
       side by side, pending list)
     - extracted
     - 1 h 2 min 44 s wall time (``/usr/bin/time``), over R6's 55 minutes and the aim of 30 (L1)

On this machine on 2026-12-25 a 200 ns piece of the tt loop took 94 s alone, 106 s with two side
by side, 131 to 134 s with four and 169 to 225 s with eight, and the whole tt loop 1708 s beside
one other run: with the cores full each run took about twice its time alone, and the long runs of
pirl.toml and macro.toml, which start together, set the CI time (design failures, "Loop runs
stopped at their time limit in CI").
