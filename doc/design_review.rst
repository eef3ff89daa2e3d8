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
     - f_max_mhz of the tuning testbench; the divider runs as transistors in the loop testbench.
       The divider's slack rows wait for its flow (listed in signoff/pending).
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

Run times
---------

Measured in one run: `.ci/run` on a clean clone of commit afb1f9b on 2026-12-23 with an empty HOME,
on this machine's 8 cores. signoff ran the benches side by side, each ngspice run on one thread
(``set num_threads=1``). A loop run's time is read from signoff's logs for that corner, from the
write of build/signoff/pirl/spec/loop/CORNER/run.sp to the last write of run.log beside it, and
includes the time it shared the cores with the other benches. All three loop runs are on the
schematic; the extracted core is not drawn yet, so R3's 30-minute case has not been run.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Time
   * - loop testbench at tt (3.01 us from power-up)
     - schematic
     - 8 min 16 s, under the 20-minute aim for tt on one thread
   * - loop testbench at ss_cold
     - schematic
     - 8 min 6 s
   * - loop testbench at ff_hot
     - schematic
     - 8 min 25 s
   * - spec check of ``signoff run signoff/pirl.toml`` (every bench at its corners, 30 mismatch
       samples of pump_mc)
     - schematic
     - 696 s, as signoff reported it
   * - faults check (two planted measurement-code slips)
     - none (pytest)
     - 1 s, as signoff reported it
   * - whole CI (``.ci/run``: packages, divider synthesis, pytest, signoff run, pending list)
     - schematic
     - 11 min 40 s wall time (``time``), against R6's 55 minutes once the core is drawn
