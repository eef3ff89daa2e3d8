PIRL datasheet
==============

PIRL is an integer-N charge-pump PLL on SKY130 that multiplies a 50 MHz reference by 8 to clock
the column ADCs and the readout of a CMOS image sensor at 400 MHz. A tri-state phase-frequency
detector with a reset delay drives a current-steering charge pump of 30 uA into a passive
second-order filter (8.5 kOhm res_high_po in series with 17.5 pF, and 0.6 pF across, of
cap_mim_m3_1). The filter's voltage tunes a three-stage ring oscillator whose inverters are
joined by transmission gates. An output buffer drives 100 fF, and a self-correcting Johnson
divide-by-8 built from sky130_fd_sc_hd cells closes the loop. Both pump currents run at all
times and are steered either to the control node or to a dump node that a unity-gain buffer
holds at the control voltage, so the current sources see the same drain voltage in both states
and no charge is shared when the switches move.

The pump, filter and oscillator are drawn in Magic from the kit's device generators. The
detector and the output buffer are hand-written transistor netlists, and the divider is
SystemVerilog mapped to the kit's cells. A real-number SystemVerilog model of the whole loop
(model/pirl.sv) runs in Verilator on block figures that ngspice measures at each corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - ref
     - input
     - CMOS, 0 to vdd
     - 50 MHz reference
   * - rst_n
     - input
     - CMOS, active low
     - divider reset, asynchronous, released once the supply has settled
   * - ibias
     - input
     - 10 uA
     - bias current sunk into the pump's NMOS mirror diode
   * - out
     - output
     - CMOS
     - 400 MHz clock into 100 fF
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - one supply for every block

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - -20 to 85 C
   * - reference
     - 50 MHz, edges of about 100 ps through 50 Ohm
   * - bias current ibias
     - 10 uA
   * - load on out
     - 100 fF
   * - divider reset
     - rst_n low until the supply has settled (80 ns after the start of a 50 ns ramp in the
       testbenches)

The three corners of the specification are tt (typical models, 1.8 V, 25 C), ss_cold (slow
models, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (fast models, 1.98 V, 85 C,
resistors and capacitors low). The other combinations of the ranges (the crossings) are in
"Crossings".

Performance
-----------

Every figure below comes from one of two runs on commit 1b7905a on 2026-12-23. "ext" is the CI
run (`.ci/run` on a clean clone with an empty HOME, SIGNOFF PASS), in which cp, lf and vco are
their extracted layouts with capacitance, and pfd, outbuf and the divider are schematics. "model"
is the real-number model of that CI run, run on the block figures that the model testbench
measured at the same corner on the same netlists. "sch" is `signoff sim signoff/pirl.toml loop
tuning pump pump_mc deadzone cpamp pnoise model --schematic`, run beside CI at low priority, in
which every block is its hand-written schematic and cp, lf and vco carry no wire load. A blank
cell is a corner that the row does not hold.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - lock_typical, lock
     - loop.freq_error_pct (%)
     - at most 0.1 (lock_typical at tt)
     - sch 1.55e-7, ext 1.12e-6
     - sch 2.11e-4, ext 6.50e-6
     - sch 2.28e-6, ext 7.28e-9
   * - lock_time_tt, lock_time_slow
     - loop.lock_time_ns (ns)
     - at most 3000 at tt and ss_cold
     - sch 1600, ext 1680, model 1700
     - sch 2040, ext 1840, model 1900
     - sch 1360, ext 1420, model 1420
   * - tuning_low
     - tuning.f_0v3_mhz (MHz)
     - at most 340 (stretch 300)
     - sch 271.0, ext 224.7
     - sch 199.4, ext 155.1
     - sch 305.8, ext 258.9
   * - tuning_high
     - tuning.f_1v5_mhz (MHz)
     - at least 460 (stretch 500)
     - sch 907.4, ext 728.7
     - sch 676.9, ext 541.8
     - sch 1082.0, ext 871.6
   * - pump_mismatch
     - pump.mismatch_pct (%)
     - at most 5, 0.4 to 1.4 V
     - sch 0.790, ext 0.324
     - 
     - 
   * - pump_mismatch_mc
     - pump_mc.mismatch_pct (%)
     - at most 10, mean plus three sigma of 30 samples
     - sch 3.69, ext 3.14
     - 
     - 
   * - deadzone_monotonic
     - deadzone.reversals
     - at most 0
     - sch 0, ext 0
     - sch 0, ext 0
     - sch 0, ext 0
   * - deadzone_slope
     - deadzone.slope_ratio
     - at least 0.5
     - sch 1.116, ext 1.176
     - sch 1.102, ext 1.138
     - sch 1.111, ext 1.141
   * - deadzone_sign
     - deadzone.wrong_sign
     - at most 0
     - sch 0, ext 0
     - sch 0, ext 0
     - sch 0, ext 0
   * - ripple
     - loop.ripple_mv (mV)
     - at most 5
     - sch 0.189, ext 0.195
     - sch 0.311, ext 0.270
     - sch 0.180, ext 0.162
   * - phase_noise (estimate)
     - pnoise.l_1mhz_dbc (dBc/Hz)
     - at most -90 at tt
     - sch -98.45, ext -99.56
     - 
     - 
   * - power
     - loop.power_mw (mW)
     - at most 2 at tt
     - sch 0.837, ext 0.965
     - sch 0.687, ext 0.809
     - sch 1.392, ext 1.508
   * - pump_buffer_stability
     - cpamp.phase_margin_deg (deg)
     - at least 60
     - sch 77.9, ext 79.6
     - sch 81.5, ext 80.9
     - sch 72.7, ext 74.6
   * - loop_stability
     - model.phase_margin_deg (deg)
     - at least 45
     - model 52.4
     - model 53.8
     - model 50.4
   * - model_lock_time_tt, model_lock_time_slow
     - model.lock_time_ns (ns)
     - at most 3000 at tt and ss_cold
     - model 1700
     - model 1900
     - model 1420
   * - jitter_stretch (estimate)
     - model.jitter_ps (ps)
     - stretch: at most 10
     - model 4.01
     - model 4.16
     - model 2.92

The stretch rows of the VCO's range (at most 300 MHz at 0.3 V and at least 500 MHz at 1.5 V at
every corner) are met on the extracted core (258.9 MHz at ff_hot, 541.8 MHz at ss_cold). On the
schematic, f(0.3 V) is 305.8 MHz at ff_hot and misses the 300 MHz stretch bound, because the
schematic of the drawn ring has no wire load. The model on the schematic's block figures gave a
lock of 1560 and 1780 ns and phase margins of 50.4 and 49.8 degrees at tt and ss_cold. At ff_hot
the model testbench refused the schematic, whose lock at 0.734 V lies below the fine steps of
its tuning sweep (0.7 to 1.2 V). This is listed in "Design failures".

The model's lock time is held to the transistors' by two goals of the CI run:

.. list-table::
   :header-rows: 1

   * - Goal
     - Value
     - Limit
   * - model_agreement_tt_pct, abs(1700 / 1680 - 1) times 100
     - 1.19
     - at most 15
   * - model_agreement_slow_pct, abs(1900 / 1840 - 1) times 100
     - 3.26
     - at most 15

The divider's rows, from the CI run. The self-checking bench and the reset test run in Icarus,
and the flow is the kit's stock OpenROAD flow for sky130hd on rtl/div8.sv:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Value
     - Limit
   * - divider_bench
     - divider.failures, against the bench's own reference count over 92462 comparisons
     - 0
     - at most 0
   * - divider_reset
     - divider.unknown_outputs, of 176264 samples of fb after reset (RTL and gates)
     - 0
     - at most 0
   * - divider_setup
     - flow.setup_slack_ns, worst of ss_n40C_1v60 at 1.5 ns and ff_n40C_1v95 at 0.889 ns, 5% derate
     - 0.0744 (ss_n40C_1v60), 0.4818 (ff_n40C_1v95)
     - at least 0
   * - divider_hold
     - flow.hold_slack_ns, same corners
     - 0.2026 (ff_n40C_1v95), 0.6835 (ss_n40C_1v60)
     - at least 0
   * - divider_route
     - flow.route_violations, detailed router
     - 0
     - at most 0

Other figures of the CI run, which no row holds:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - locked vctrl, loop testbench (V)
     - 0.938
     - 1.074
     - 0.846
   * - Kvco at lock, model testbench (MHz/V)
     - 754
     - 555
     - 811
   * - crossover, model testbench (MHz)
     - 3.75
     - 3.01
     - 3.68
   * - R, C1 and C2 of the extracted filter (kOhm, pF, pF)
     - 8.52, 18.54, 0.65
     - 9.43, 20.70, 0.73
     - 7.57, 16.49, 0.57
   * - pump and ring capacitance on vctrl, model testbench (fF)
     - 180
     - 335
     - 188
   * - Iup and Idn at lock, deadzone testbench (uA)
     - 29.98, 30.01
     - 29.77, 29.99
     - 30.07, 30.03
   * - reset delay and skew, deadzone testbench (ps)
     - 177.4, -8.2
     - 257.7, 6.8
     - 137.4, -13.0
   * - zero crossing of the net charge (ps)
     - 5.43
     - -1.04
     - 7.19
   * - ring maximum at vctrl = vdd (MHz)
     - 854.7
     - 571.5
     - 1103.2
   * - phase offset, ref to fb, at lock (ps)
     - -0.27
     - -24.8
     - 7.19
   * - 50 MHz spur on out's edge timing (dBc)
     - -70.0
     - -63.6
     - -68.7
   * - duty cycle of out (%)
     - 49.2
     - 49.4
     - 48.4

The pump_mc row reads the folded mismatch (the absolute difference over the mean). Its signed
value over the 30 samples has a mean of -0.25% and a standard deviation of 1.23% on the extracted
pump. The core's area is 0.0179 mm2 (cp 3039 um2, lf 13812 um2, vco 1019 um2).

Headroom
--------

The supply sets the window in which the control voltage may lock. At 1.62 V the pump's PMOS
source, its cascode and the up switch need about 0.37 V between vctrl and vdd, so vctrl must stay
below 1.25 V at ss_cold. The NMOS sink needs about 0.3 V above ground. The dump-node buffer's
NMOS pair is biased in weak inversion, and its input range ends near 0.7 V at ss_cold. The lock
must therefore fall between about 0.7 and 1.25 V at the slow corner. The ring locks at 0.938 V at
tt, 1.074 V at ss_cold and 0.846 V at ff_hot (0.92 to 0.97 V at the crossings), which leaves
0.18 V to the pump's ceiling at ss_cold. There the pump's currents at lock are 29.77 and 29.99 uA
(deadzone testbench), and at the 1.62 V crossings they stay within 0.72% of each other from 0.4 V
up to that ceiling ("Crossings").

The tuning range follows from where the lock has to sit. The inverters' own delay does not tune
and grows at the slow corner, so the transmission gates set about two thirds of the period at
tt, and Kvco at lock is 754 MHz/V at tt, 555 at ss_cold and 811 at ff_hot. Below about 0.55 V
the gates' NMOS half is off and the ring runs at the floor that its 35 kOhm weak paths set (225,
155 and 259 MHz at 0.3 V), so the divider and the detector run from power-up. Above the lock a
1.5 kOhm resistor in series with each gate flattens the curve, so that the ring's maximum at
vctrl = vdd (571.5 MHz at ss_cold, a period of 1.750 ns) stays above the divider's derated path
of 1.337 ns in ss_n40C_1v60, while the ring still reaches 541.8 MHz at 1.5 V against the 460 MHz
row. At ss_cold the lock sits just past the peak of Kvco (about 710 MHz/V near 0.93 V), on the
part of the curve that the series resistors flatten ("Records", tuning linearity).

The reset delay sets how long both pump currents flow together at zero phase error. It must be
long enough that both switches turn fully on before the reset ends, or a dead zone opens. The
net charge's slope within 10 ps of zero is 1.14 to 1.18 times its slope at 100 ps at the three
corners, so there is none. It must also be short enough that the charge of the current mismatch
and of the up and dn skew stays small against the detector's gain. (abs(Iup - Idn) times the
delay + skew times Icp) is budgeted at 12 ps times Icp, and the net charge crosses zero within
7.2 ps of zero offset at every corner and within 4.7 ps at the crossings. The reset chain's
delay grows by 1.45 times from tt to ss_cold (177.4 to 257.7 ps), so its tt value was held
between 150 and 200 ps to keep ss_cold under 300 ps. The ripple that the reset pulses leave on
vctrl, averaged over each VCO period, is 0.16 to 0.27 mV at lock against the 5 mV row, and the
50 MHz spur on out's edge timing is -63.6 to -70.0 dBc.

Plots
-----

Every plot below is drawn by scripts/figures.py from the run named in its title, the CI run
of commit 1b7905a, except the core's picture, which scripts/layout_png.py draws from the GDS of
`make layout` at that commit.

The tuning curves of the loaded ring at the three corners, from the model testbench's sweep
(100 mV steps, 20 mV from 0.7 to 1.2 V), with the tuning rows' bounds:

.. image:: figures/tuning.png

The control voltage from power-up with vctrl at ground, averaged over each reference period, from
the loop testbench on the extracted core (solid) and from the model run on that corner's block
figures (dashed):

.. image:: figures/lock.png

The net charge into vctrl per reference cycle against the phase offset, at each corner's locked
vctrl (deadzone testbench):

.. image:: figures/deadzone.png

The drawn core, cp, lf and vco side by side (0.0179 mm2):

.. image:: figures/core_layout.png

Estimates and what was not run
------------------------------

Phase noise is an estimate. ngspice has no periodic noise analysis and its devices make no
noise in a transient, so L(1 MHz) comes from .noise of one delay stage and of the gate drive at
the locked bias (pnoise testbench), and is carried into the model as a random walk of the ring's
phase. The jitter rows and "Records" rest on that estimate, and the model has no flicker term.

Not run in CI, or not run at all:

- The loop under mismatch. Mismatch is run on the pump alone (pump_mc, 30 samples at tt).
- pfd and outbuf are schematics with estimated wire loads, and the divider is the kit's cell
  netlists without junction areas or wire loads. Only cp, lf and vco are drawn and extracted, with
  capacitance only (no resistance).
- The crossings of the specified ranges run outside CI (`make crossings`, "Crossings").
- The model's seeds, tuning linearity and long spectrum run outside CI (`make records`,
  "Records").
- No figure of the full-chip supply, substrate or package is modelled. The supply is an ideal
  source with a 50 ns ramp.
