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

The static input bw selects one of two loop bandwidths, one for each of the sensor's frame rates.
With bw at 0 the loop is the wide one above. With bw at 1 the pump's source and sink, each split
into a branch of one mirror unit and a branch of two, steer the one-unit branch alone, while the
two-unit branch sends both its currents to the dump node, so Icp is 10 uA. A 4.3 kOhm segment
between C1's bottom plates and vss, which an NMOS shorts in the wide setting, raises R to
12.8 kOhm. The crossover falls to about half and the phase margin rises. No mirror, cascode or the
buffer changes its operating point between the settings, and bw may change while the loop is
locked.

Every block is drawn. The detector, pump, filter, oscillator and output buffer are drawn in Magic
from the kit's device generators, and the divider is SystemVerilog mapped to the kit's cells and
placed and routed by the OpenROAD flow. The six layouts are assembled into one macro with its
ports on metal at its edge, a LEF and a Verilog stub ("Macro"). A real-number SystemVerilog model
of the whole loop (model/pirl.sv) runs in Verilator on block figures that ngspice measures at each
corner, with bw as a timed input.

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
   * - bw
     - input
     - CMOS, static
     - loop bandwidth: 0 wide, 1 narrow; may change while the loop is locked
   * - out
     - output
     - CMOS
     - 400 MHz clock into 100 fF
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - one supply for every block

Macro
-----

The macro is one cell of 326.34 by 109.255 um (0.0357 mm2), drawn by layout/pirl.tcl from the six
blocks' layouts. The pump lies along the bottom with the filter to its right, and vctrl climbs
between them from the pump's pin to the filter's between two vss shields, with one branch to the
ring. The divider, the detector, the ring and the output buffer stand in a row above the pump,
fed from two metal3 straps, and the buffer's last stage sits under out at the top edge. The
detector stands over the pump's inputs, and its four outputs reach the pump's top edge on four
metal2 wires drawn alike, dn and dnb from its left end and up and upb from its right end. A vdd
ring outside and a vss ring inside run around the core, with their horizontal sides in metal3 and
their vertical sides in metal2. `make layout` writes build/layout/pirl.gds, its LEF
(build/layout/pirl.lef) and a Verilog stub with the port list (build/layout/pirl.v, written from
the LEF by scripts/macro_stub.py); the real-number model (model/pirl.sv) is its behavioural view.
None of them is committed.

.. image:: figures/macro_layout.png

The ports as the LEF gives them, in um from the macro's lower left corner:

.. list-table::
   :header-rows: 1

   * - Port
     - LEF direction and use
     - Layer
     - Edge
     - Pin shape (x, y)
   * - ref
     - input, signal
     - met2
     - top
     - 99.36 to 99.66, 46.13 to 109.255
   * - rst_n
     - input, signal
     - met3
     - left
     - 0 to 35.61, 75.32 to 75.62
   * - ibias
     - input, signal
     - met3
     - left
     - 0 to 5.84, 15.93 to 16.23
   * - bw
     - input, signal
     - met4
     - top
     - 111.35 to 111.65, 31.91 to 109.255
   * - out
     - output, signal
     - met2
     - top
     - 163.2 to 164.2, 84.43 to 109.255
   * - vdd
     - inout, power
     - met2
     - left, the outer ring's side
     - 0 to 2, 68.25 to 107.355
   * - vss
     - inout, ground
     - met3
     - left, a stub of the inner ring
     - 0 to 3.7, 95 to 96

Each pin shape is the whole wire that carries the port's label on that layer, so some reach far
into the macro; every other shape of the macro is an obstruction in the LEF.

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
   * - bw
     - held at 0 or 1; a change takes effect at once and the loop stays locked through it

The three corners of the specification are tt (typical models, 1.8 V, 25 C), ss_cold (slow
models, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (fast models, 1.98 V, 85 C,
resistors and capacitors low). The other combinations of the ranges (the crossings) are in
"Crossings".

Performance
-----------

Every figure below names its run. "ext" is the CI run of commit 1f38898 on 2026-12-26 (`.ci/run`
on a clean clone with an empty HOME, SIGNOFF PASS for every configuration), in which every block is
its extracted layout with capacitance, the divider its routed layout, and the kit's cells in the
testbenches are extracted from the kit's layouts. "macro" is signoff/macro.toml in that run, on the
flat extraction of the whole macro with the wiring between the blocks: the loop at tt and the
deadzone testbench at the three corners.
"model" is the real-number model of that CI run, on the block figures that the model testbench
measured at the same corner on the same netlists. "sch" is `signoff sim signoff/pirl.toml mode
loop tuning pump pump_mc deadzone cpamp pnoise model --schematic -j 5` on commit 23df83d, in which
every block is its hand-written schematic: it predates the drawn detector, buffer and divider, so
it ran the detector's earlier sizes, their estimated wire loads, the kit's cell netlists of the
Yosys divider and the deadzone testbench's earlier fb (the flop without the flow's buffer).
"records" is `make records JOBS=3` on commit 23df83d, on the netlists of that time, with cp, lf and
vco drawn and the rest schematics ("Records"). A blank cell is a corner that the row does not
hold.

The Dead zone row holds on the extracted blocks joined by ideal nodes (the deadzone testbench of
signoff/pirl.toml and detector.toml) and on the flat extraction of the whole macro, with the wiring
between the detector and the pump (signoff/macro.toml), at each corner in both settings. The
tables below give the blocks' figures; the macro's zero crossings and slope ratios, and its phase
offsets at lock, are in the README's results ("Dead zone and phase offset").

The rows that hold in both settings, side by side:

.. list-table::
   :header-rows: 1

   * - Rows (wide, narrow)
     - Figure
     - Limit
     - tt wide
     - tt narrow
     - ss_cold wide
     - ss_cold narrow
     - ff_hot wide
     - ff_hot narrow
   * - mode_change
     - mode.freq_error_pct (%), the largest error of a 20-cycle window from the first switch
     - at most 0.1
     - ext 0.0138 over both switches
     -
     - ext 0.0080 over both switches
     -
     - ext 0.0156 over both switches
     -
   * - ripple, ripple_narrow
     - loop.ripple_mv, mode.ripple_narrow_mv (mV)
     - at most 5
     - ext 0.273
     - ext 0.252
     - ext 0.285
     - ext 0.168
     - ext 0.232
     - ext 0.226
   * - pump_mismatch, pump_mismatch_narrow
     - pump.mismatch_pct, mismatch_narrow_pct (%), 0.4 to 1.4 V
     - at most 5 at tt
     - ext 0.461, sch 0.634
     - ext 0.465, sch 0.434
     -
     -
     -
     -
   * - pump_mismatch_mc, pump_mismatch_mc_narrow
     - pump_mc.mismatch_pct, mismatch_narrow_pct (%), mean plus three sigma of 30 samples
     - at most 10
     - ext 4.47, sch 3.45
     - ext 4.67, sch 4.36
     -
     -
     -
     -
   * - deadzone_monotonic, deadzone_monotonic_narrow
     - deadzone.reversals, reversals_narrow
     - at most 0
     - ext 0
     - ext 0
     - ext 0
     - ext 0
     - ext 0
     - ext 0
   * - deadzone_slope, deadzone_slope_narrow
     - deadzone.slope_ratio, slope_ratio_narrow
     - at least 0.5
     - ext 1.192
     - ext 1.192
     - ext 1.059
     - ext 1.086
     - ext 1.209
     - ext 1.208
   * - deadzone_sign, deadzone_sign_narrow
     - deadzone.wrong_sign, wrong_sign_narrow
     - at most 0
     - ext 0
     - ext 0
     - ext 0
     - ext 0
     - ext 0
     - ext 0
   * - loop_stability, loop_stability_narrow
     - model.phase_margin_deg, phase_margin_narrow_deg (deg)
     - at least 45
     - model 52.3
     - model 56.8
     - model 53.7
     - model 57.2
     - model 50.4
     - model 53.5
   * - bandwidth_ratio
     - model.crossover_ratio, of the crossovers below
     - at most 0.6
     - model 0.512
     -
     - model 0.513
     -
     - model 0.516
     -
   * - model_lock_time_tt, model_lock_time_slow, model_lock_time_narrow
     - model.lock_time_ns, lock_time_narrow_ns (ns), from power-up
     - at most 3000 at tt and ss_cold (wide), at most 6000 (narrow)
     - model 1700
     - model 3420
     - model 1860
     - model 4100
     - model 1440 (no row)
     - model 3220

The rows of the wide loop and of the blocks:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - tt, macro
     - ss_cold
     - ff_hot
   * - lock_typical, lock
     - loop.freq_error_pct (%)
     - at most 0.1 (lock_typical at tt)
     - ext 1.97e-06
     - macro 5.21e-06
     - ext 3.64e-06
     - ext 1.22e-10
   * - lock_time_tt, lock_time_slow
     - loop.lock_time_ns (ns)
     - at most 3000 at tt and ss_cold
     - ext 1740, model 1700
     - macro 1740
     - ext 1900, model 1860
     - ext 1480, model 1440
   * - tuning_low
     - tuning.f_0v3_mhz (MHz)
     - at most 340 (stretch 300)
     - ext 224.7
     -
     - ext 155.1
     - ext 258.9
   * - tuning_high
     - tuning.f_1v5_mhz (MHz)
     - at least 460 (stretch 500)
     - ext 728.7
     -
     - ext 541.7
     - ext 871.5
   * - phase_noise (estimate)
     - pnoise.l_1mhz_dbc (dBc/Hz)
     - at most -90 at tt
     - ext -99.56
     -
     -
     -
   * - power
     - loop.power_mw (mW), wide
     - at most 2 at tt
     - ext 1.213
     - macro 1.234
     - ext 1.007 (no row)
     - ext 1.830 (no row)
   * - pump_buffer_stability
     - cpamp.phase_margin_deg (deg), five steering states in both settings
     - at least 60
     - ext 78.5
     -
     - ext 79.9
     - ext 73.3
   * - jitter_stretch (estimate)
     - model.jitter_ps (ps), wide
     - stretch: at most 10
     - model 3.99
     -
     - model 4.12
     - model 2.91

On the schematic (sch), every row of both settings is met at every corner, and the model
testbench ran at ff_hot, where the schematic locks at 0.734 V: its fine tuning steps now follow the
coarse lock. The stretch row range_low_stretch is missed on the schematic (305.8 MHz at 0.3 V at
ff_hot against 300) and met on the extracted core (258.9 MHz). The schematic's net charge crosses
zero 10.5 to 15.5 ps after zero offset: mp_dnd was sized against the extracted pump, whose wiring
adds to the switches' charge, and the schematic has no wiring (design failures, "Detector balance
on the extracted pump").

The model's lock time is held to the transistors' by two goals of the CI run:

.. list-table::
   :header-rows: 1

   * - Goal
     - Value
     - Limit
   * - model_agreement_tt_pct, abs(model / loop - 1) times 100 of lock_time_ns at tt
     - 2.30 (1700 ns against 1740 ns)
     - at most 15
   * - model_agreement_slow_pct, the same at ss_cold
     - 2.11 (1860 ns against 1900 ns)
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
     - 0.0940 (ss_n40C_1v60), 0.4829 (ff_n40C_1v95)
     - at least 0
   * - divider_hold
     - flow.hold_slack_ns, same corners
     - 0.2015 (ff_n40C_1v95), 0.6809 (ss_n40C_1v60)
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
   * - crossover wide and narrow, model testbench (MHz)
     - 3.78, 1.94
     - 3.04, 1.56
     - 3.71, 1.92
   * - Iup and Idn at lock, wide, deadzone testbench (uA)
     - 30.05, 30.01
     - 29.83, 29.99
     - 30.17, 30.03
   * - Iup and Idn at lock, narrow, deadzone testbench (uA)
     - 10.016, 10.003
     - 9.943, 9.996
     - 10.056, 10.011
   * - reset delay and skew, deadzone testbench (ps)
     - 184.0, -13.5
     - 271.5, 25.1
     - 139.5, -19.4
   * - zero crossing of the net charge, wide and narrow (ps)
     - 4.70, 1.85
     - 5.72, 16.4
     - -1.13, -6.73
   * - phase offset, ref to fb, loop testbench at lock (ps)
     - 10.28
     - 11.39
     - -1.28
   * - phase offset, ref to fb, mode testbench: wide before the first switch, narrow, wide after
       the second (ps)
     - 11.1, -1.6, 10.3
     - 11.3, 8.9, 11.4
     - -1.9, -16.5, -1.3
   * - peak excursion of vctrl, averaged over each VCO period, at the switch to narrow and back
       (mV)
     - -2.00, -0.33
     - -1.57, -0.70
     - -2.32, -0.49
   * - largest 20-cycle error after the first switch in the model's own mode run (%)
     - 0.0060
     - 0.0065
     - 0.0037
   * - ring maximum at vctrl = vdd (MHz)
     - 854.7
     - 571.4
     - 1103.2
   * - 50 MHz spur on out's edge timing, wide (dBc)
     - -70.7
     - -70.2
     - -65.2
   * - duty cycle of out (%)
     - 49.4
     - 49.8
     - 48.5

Under mismatch (pump_mc, 30 samples at tt, each at its own locked vctrl of 0.9269 to 0.9449 V,
extracted core), the signed mismatch has mean -0.24% and sigma 1.63% in the wide setting and mean
-0.08% and sigma 1.81% in the narrow one.

Headroom
--------

The supply sets the window in which the control voltage may lock. At 1.62 V the pump's PMOS
source, its cascode and the up switch need about 0.37 V between vctrl and vdd, so vctrl must stay
below 1.25 V at ss_cold. The NMOS sink needs about 0.3 V above ground. The dump-node buffer's
NMOS pair is biased in weak inversion, and its input range ends near 0.7 V at ss_cold. The lock
must therefore fall between about 0.7 and 1.25 V at the slow corner. The ring locks at
0.938 V at tt, 1.074 V at ss_cold and 0.846 V at ff_hot, which leaves about 0.18 V to the pump's
ceiling at ss_cold. The narrow setting moves none of this, because the two-unit branch keeps its
mirror, cascode and switch node at the same voltages while it sends its currents to the dump node,
and the locked vctrl differs between the settings by 0.03 mV or less (mode testbench).

The tuning range follows from where the lock has to sit. The inverters' own delay does not tune
and grows at the slow corner, so the transmission gates set about two thirds of the period at
tt. Below about 0.55 V the gates' NMOS half is off and the ring runs at the floor that its
35 kOhm weak paths set (225, 155 and 259 MHz at 0.3 V), so the divider and the detector run from
power-up. Above the lock a 1.5 kOhm resistor in series with each gate flattens the curve, so that
the ring's maximum at vctrl = vdd (571.4 MHz at ss_cold) stays below what the divider's derated path
of 1.337 ns in ss_n40C_1v60 allows, while the ring still reaches 541.7 MHz at 1.5 V against the
460 MHz row.

The reset delay sets how long both pump currents flow together at zero phase error. It must be
long enough that both switches turn fully on before the reset ends, or a dead zone opens. The
net charge's slope within 10 ps of zero is 1.06 to 1.21 times its slope at 100 ps in the wide setting
and 1.09 to 1.21 in the narrow one, so there is none. It must also be short enough that the charge of the
current mismatch and of the up and dn skew stays small against the detector's gain. The reset
chain's delay grows from 184.0 ps at tt to 271.5 ps at ss_cold, under 300 ps, and the net charge crosses zero
within 5.7 ps of zero offset in the wide setting and within 16.4 ps in the narrow one, where the same
charge of the switches weighs three times as much against a third of the current.

The detector balances the pump at its own thresholds, not at the mid-supply crossings of its
inputs, so its balance point moves with the shape of the fb edge. fb comes from the divider's
last flop, a dfrtp_2: with the kit's dfrtp_1 there, whose output at ss_cold rises in 101 ps from
20 to 80% with a slow tail, the loop settled with fb 24.8 ps ahead of ref at ss_cold in the
drawn-core landing, against a zero crossing of -1.04 ps in a deadzone testbench that drove fb
from a 100 ps source. The deadzone testbench now drives fb from the divider's own flop with its
a21oi load, and the loop's phase offset at lock (11.39 ps at ss_cold) lies within 6 ps of the
testbench's zero crossing (5.72 ps). The ripple that the reset pulses leave on vctrl, averaged over
each VCO period, is 0.23 to 0.29 mV at lock in the wide setting and 0.17 to 0.25 mV in the narrow
one, against the 5 mV rows.

The second setting
------------------

In the narrow setting the pump delivers a third of its current and the filter's resistance is 1.5
times larger, so the crossover falls to 0.51 of the wide one and the filter's zero moves down with it.
The phase margin with the sampling delay rises from 50.4 to 53.7 degrees (wide) to 53.5 to 57.2
degrees (narrow). C1 and C2 stay, because a narrower loop by a larger C1 would double the core.
From power-up the narrow loop slews three times more slowly and locks in 3220 to 4100 ns in the
model, against 6 us. On the core of that time at tt (cp, lf and vco drawn, the rest schematics), the
transistors' narrow loop locked from power-up in 3400 ns, against 3420 ns for the model ("Records",
make records on 23df83d).

The filter's switch is an NMOS from C1's bottom plates to vss, with bwb on its gate. Its gate sees
the whole supply at every corner, it needs no well, and the charge it injects when it opens drains
to vss through the segment. The narrow R is read from the filter's impedance between 10 kHz and
25 MHz, where the segment's node capacitance does not yet short it. At a change of setting vctrl
moves by at most 2.3 mV (averaged over each VCO period), and no 20-cycle window after the first
switch is more than 0.017% from 400 MHz at any corner.

The narrow loop passes more of the ring's noise and less of the reference's. The model's jitter
from 10 kHz to 25 MHz, which rests on the .noise estimate of the ring, is 3.93, 4.06 and 2.86 ps rms in the wide setting and 5.67, 5.78
and 4.16 ps rms in the narrow one at tt, ss_cold and ff_hot (mean of 20 seeds, "Records", on 23df83d).

Plots
-----

Every plot below is drawn by scripts/figures.py from the CI run of commit 1f38898 named in its
title. The macro's picture ("Macro") is drawn by scripts/layout_png.py from the GDS of `make
layout` at commit 9e50ea3, whose layout is that of the ext run.

The tuning curves of the loaded ring at the three corners, from the model testbench's sweep
(100 mV steps, and 20 mV steps around each corner's lock), with the tuning rows' bounds:

.. image:: figures/tuning.png

The control voltage from power-up with vctrl at ground in the wide setting, averaged over each
reference period, from the loop testbench on the extracted core (solid) and from the model run on
that corner's block figures (dashed):

.. image:: figures/lock.png

The net charge into vctrl per reference cycle against the phase offset, at each corner's locked
vctrl, in both settings (deadzone testbench):

.. image:: figures/deadzone.png

The closed-loop transfer from the reference's phase to out's phase, over the divide ratio, in both
settings, from the linear loop (pirl/loop.py) on each corner's block figures of the model
testbench:

.. image:: figures/transfer.png


Estimates and what was not run
------------------------------

Phase noise is an estimate. ngspice has no periodic noise analysis and its devices make no
noise in a transient, so L(1 MHz) comes from .noise of one delay stage and of the gate drive at
the locked bias (pnoise testbench), and is carried into the model as a random walk of the ring's
phase. The jitter rows and "Records" rest on that estimate, and the model has no flicker term.

Not run in CI, or not run at all:

- The loop under mismatch. Mismatch is run on the pump alone (pump_mc, 30 samples at tt).
- The narrow loop from power-up on transistors. CI runs the mode testbench, which starts locked
  from a precharged filter; the transistors' narrow lock from power-up is in "Records" at tt.
- Extraction is capacitance only: no wire in a block or between the blocks has resistance. The
  wiring between the blocks is simulated in the macro's loop at tt and its deadzone testbench at
  the three corners, on its flat extraction; every other testbench runs on the extracted blocks
  joined by ideal nodes.
- The crossings of the specified ranges run outside CI (`make crossings`, "Crossings").
- The model's seeds, tuning linearity and long spectrum run outside CI (`make records`,
  "Records").
- No figure of the full-chip supply, substrate or package is modelled. The supply is an ideal
  source with a 50 ns ramp.
