# PIRL

PIRL is a 400 MHz integer-N charge-pump PLL on SKY130 that clocks the column ADCs and the readout
of a CMOS image sensor. It multiplies a 50 MHz reference by 8. A tri-state phase-frequency
detector with a reset delay drives a current-steering charge pump into a passive second-order
filter, whose voltage tunes a three-stage ring oscillator with transmission-gate resistors between
its inverters. An output buffer drives 100 fF, and a divide-by-8 Johnson counter built from
sky130_fd_sc_hd cells closes the loop.

Both pump currents run at all times and are steered either to the control node or to a dump node
that a unity-gain buffer holds at the control voltage. The current sources therefore see the same
drain voltage in both states, and no charge is shared when the switches move, so the control-node
ripple that would become column-to-column timing error stays far below its limit.

The static input bw selects the loop bandwidth for the sensor's two frame rates. With bw at 0 the
loop is the wide one (Icp 30 uA, R 8.5 kOhm). With bw at 1 two of the pump's three unit pairs send
both their currents to the dump node at all times, so Icp falls to 10 uA, and a 4.3 kOhm segment
under C1 is no longer shorted, so R rises to 12.8 kOhm: the crossover falls to about half and the
phase margin rises. No bias node moves between the settings, and bw may change while the loop is
locked.

```
                 +-------+  up, upb   +-------+  vctrl  +-----------------+  clk   +--------+
  ref 50 MHz --->|  pfd  |----------->|  cp   |----+--->|       vco       |------->| outbuf |---> out (100 fF)
                 | reset |  dn, dnb   | steer |    |    | ring, TG tuning |        |        |
            +--->| delay |----------->| + buf |   [lf]  | gate drive, tap |        |        |---+
            |    +-------+            +-------+    |    +-----------------+        +--------+   | div_clk
            |                          ^  ^   |    |                                            |
            |             ibias 10 uA -+  |   +bwb-+                                            |
            |                       bw ---+       vss                                           |
            |  fb 50 MHz                   +------+                                              |
            +------------------------------| div8 |<---------------------------------------------+
                             rst_n ------->+------+
```

| Block | File | Function |
|---|---|---|
| pfd | ip/pfd.spice, layout/pfd.tcl | two resettable flip-flops with D tied high, NAND reset through a delay chain, complementary outputs; the ref and fb halves drawn as mirror images about the NAND |
| cp | ip/cp.spice, layout/cp.tcl | bias mirror fed by ibias, cascoded PMOS source and NMOS sink of 30 uA split into branches of one and two mirror units, each branch with its own steering pair driven through a nand or nor that holds the setting, input inverters for the detector's outputs, dump-node buffer, and the inverter that makes bwb from bw; ports dump and sense, joined at the top level |
| lf | ip/lf.spice, layout/lf.tcl | 8.5 kOhm res_high_po in series with 17.5 pF (ten cap_mim_m3_1 units) and a 4.3 kOhm segment under C1 that a 10/0.15 um NMOS shorts while bwb is high, and 0.6 pF from vctrl to vss |
| vco | ip/vco.spice, layout/vco.tcl | three inverters joined by transmission gates, gate drive for vctrlb, restoring tap to clk |
| outbuf | ip/outbuf.spice, layout/outbuf.tcl | tapered chain to out, separate small chain to div_clk |
| div8 | rtl/div8.sv, scripts/flow/ | self-correcting four-flop Johnson counter, synthesised to sky130_fd_sc_hd (the flop that drives fb a dfrtp_2) and placed and routed by the OpenROAD flow in `make div8`, whose final netlist is the divider's SPICE netlist |
| pirl | ip/pirl.spice, layout/pirl.tcl | top level (ports ref rst_n ibias bw out vdd vss): the six layouts placed and joined by explicit wires inside vdd and vss rings, written with its LEF and a Verilog stub by `make layout` |
| model | model/pirl.sv | real-number model of the loop in Verilator, built by `make model`, run by the model testbench (pirl/model.py) on block figures that ngspice measures at each corner, with bw as a timed input |

| Port | Direction | Description |
|---|---|---|
| ref | input | 50 MHz reference |
| rst_n | input | divider reset, active low, released after the supply has settled |
| ibias | input | 10 uA sunk into the pump's NMOS mirror diode |
| bw | input | loop bandwidth, 0 wide and 1 narrow, static, may change while locked |
| out | output | 400 MHz into 100 fF |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

Every block is drawn: the detector, pump, filter, ring and buffer in Magic Tcl (layout/), the
divider by its OpenROAD flow, and the six are assembled into one macro by layout/pirl.tcl. The
macro and each drawn block are clean in DRC in both of the kit's decks and matched in LVS, and
the macro locks at tt on its flat extraction. Figures come from these runs:

- **ext**: `.ci/run` on a clean clone of commit 1f38898 with an empty HOME on 2026-12-26 (`make check`,
  which calls `signoff run` on signoff/pirl.toml, detector.toml, macro.toml, pump.toml and vco.toml
  side by side). Every block is simulated as its extracted layout with capacitance
  (`parasitics = "c"`), the divider as its routed layout, and the kit's cells in the testbenches
  as the kit's layouts, extracted. Verdicts: SIGNOFF PASS for pirl, detector, macro, pump and
  vco. No configuration's notes name a block as simulated from its SPICE netlist.
- **macro**: signoff/macro.toml in that run, on the flat extraction of the whole macro, every
  block and the wiring between them: the loop at tt (row lock_typical) and the deadzone testbench
  at the three corners in both settings.
- **model**: the real-number model (model/pirl.sv) in that CI run, on the block figures that the
  model testbench measured at the same corner on the same netlists, in both settings.
- **sch**: `signoff sim signoff/pirl.toml mode loop tuning pump pump_mc deadzone cpamp pnoise model
  --schematic -j 5` on commit 23df83d. Every block is its hand-written schematic. The run predates
  the drawn detector, buffer and divider: it ran the detector's earlier sizes, the estimated wire
  loads of the detector and the buffer, the kit's cell netlists of the Yosys divider, and the
  deadzone testbench's earlier fb (the flop without the flow's buffer). "sch model" is the model
  on that run's block figures.
- **records**: `make records JOBS=3` on commit 23df83d, on the netlists of that time (cp, lf and
  vco drawn, the rest schematics): the transistors' narrow lock from power-up at tt and the
  model's jitter in each setting over 20 seeds (doc/records.rst).

tt is 1.8 V at 25 C; ss_cold is the slow models at 1.62 V and -20 C with resistors and capacitors
high; ff_hot is the fast models at 1.98 V and 85 C with resistors and capacitors low. "wide" is
bw = 0 and "narrow" bw = 1. A figure that the setting does not touch (the ring's tuning, the
buffer's phase margin over the five steering states of both settings, the phase noise of the
ring, the divider) stands in the wide column alone; the loop testbench and its power hold bw at 0.

| Figure | Row | Unit | tt wide | tt wide, macro | tt narrow | ss_cold wide | ss_cold narrow | ff_hot wide | ff_hot narrow | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| loop freq_error_pct; mode freq_error_pct (largest 20-cycle window after the first switch) | lock_typical, lock; mode_change | % | 1.97e-06 ext, 5.34e-06 sch | 5.21e-06 macro | 0.0138 ext, 0.0088 sch | 3.64e-06 ext, 0.000242 sch | 0.0080 ext, 0.0094 sch | 1.22e-10 ext, 1.21e-08 sch | 0.0156 ext, 0.0081 sch | at most 0.1 |
| loop lock_time_ns, model lock_time_ns; model lock_time_narrow_ns (from power-up) | lock_time_tt, lock_time_slow, model_lock_time_tt, model_lock_time_slow; model_lock_time_narrow | ns | 1740 ext, 1620 sch, 1700 model | 1740 macro | 3420 model, 3160 sch model | 1900 ext, 2040 sch, 1860 model | 4100 model, 3700 sch model | 1480 ext, 1360 sch, 1440 model | 3220 model, 2940 sch model | at most 3000 at tt and ss_cold (wide), at most 6000 (narrow) |
| loop ripple_mv; mode ripple_narrow_mv | ripple; ripple_narrow | mV | 0.273 ext, 0.212 sch | 0.192 macro | 0.252 ext, 0.140 sch | 0.285 ext, 0.393 sch | 0.168 ext, 0.192 sch | 0.232 ext, 0.199 sch | 0.226 ext, 0.144 sch | at most 5 |
| loop power_mw (wide) | power | mW | 1.213 ext, 0.850 sch | 1.234 macro |  | 1.007 ext, 0.697 sch |  | 1.830 ext, 1.410 sch |  | at most 2 at tt |
| loop vctrl_v; mode vctrl_narrow_v, locked control voltage | none | V | 0.938 ext, 0.825 sch, 0.936 model | 0.939 macro | 0.9384 ext, 0.8250 sch | 1.074 ext, 0.938 sch, 1.069 model | 1.0738 ext, 0.9381 sch | 0.846 ext, 0.736 sch, 0.844 model | 0.8463 ext, 0.7356 sch |  |
| tuning f_0v3_mhz (the ring, either setting) | tuning_low | MHz | 224.7 ext, 271.0 sch |  |  | 155.1 ext, 199.4 sch |  | 258.9 ext, 305.8 sch |  | at most 340 (stretch 300) |
| tuning f_1v5_mhz | tuning_high | MHz | 728.7 ext, 907.4 sch |  |  | 541.7 ext, 676.9 sch |  | 871.5 ext, 1082.0 sch |  | at least 460 (stretch 500) |
| tuning f_max_mhz, at vctrl = vdd | none (D3) | MHz | 854.7 ext, 1059.1 sch |  |  | 571.4 ext, 711.0 sch |  | 1103.2 ext, 1358.6 sch |  | shortest period above the divider's derated path |
| pump mismatch_pct; mismatch_narrow_pct, 0.4 to 1.4 V | pump_mismatch; pump_mismatch_narrow | % | 0.461 ext, 0.634 sch |  | 0.465 ext, 0.434 sch |  |  |  |  | at most 5 at tt |
| pump_mc mismatch_pct; mismatch_narrow_pct, mean plus three sigma of 30 samples | pump_mismatch_mc; pump_mismatch_mc_narrow | % | 4.47 ext, 3.45 sch |  | 4.67 ext, 4.36 sch |  |  |  |  | at most 10 |
| deadzone reversals; reversals_narrow | deadzone_monotonic; deadzone_monotonic_narrow |  | 0 ext, 0 sch |  | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | at most 0 |
| deadzone slope_ratio; slope_ratio_narrow | deadzone_slope; deadzone_slope_narrow |  | 1.192 ext, 1.125 sch |  | 1.192 ext, 1.090 sch | 1.059 ext, 1.072 sch | 1.086 ext, 1.132 sch | 1.209 ext, 1.099 sch | 1.208 ext, 1.005 sch | at least 0.5 |
| deadzone wrong_sign; wrong_sign_narrow | deadzone_sign; deadzone_sign_narrow |  | 0 ext, 0 sch |  | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | at most 0 |
| deadzone zero_crossing_ps; zero_crossing_narrow_ps, of the net charge | none | ps | 4.70 ext, 12.80 sch |  | 1.85 ext, 11.70 sch | 5.72 ext, 15.50 sch | 16.4 ext, 13.70 sch | -1.13 ext, 10.60 sch | -6.73 ext, 10.50 sch |  |
| deadzone reset_delay_ps | none (R4) | ps | 184.0 ext, 178.2 sch |  | 184.1 ext, 178.1 sch | 271.5 ext, 259.2 sch | 271.5 ext, 259.2 sch | 139.5 ext, 144.4 sch | 139.6 ext, 138.2 sch | 150 to 200 at tt, at most 300 |
| cpamp phase_margin_deg, least of five steering states of both settings | pump_buffer_stability | deg | 78.5 ext, 77.8 sch |  |  | 79.9 ext, 81.5 sch |  | 73.3 ext, 72.6 sch |  | at least 60 |
| model phase_margin_deg; phase_margin_narrow_deg | loop_stability; loop_stability_narrow | deg | 52.31 model, 50.31 sch model |  | 56.84 model, 56.88 sch model | 53.71 model, 49.67 sch model | 57.18 model, 58.07 sch model | 50.39 model, 49.76 sch model | 53.49 model, 53.25 sch model | at least 45 |
| model crossover_mhz; crossover_narrow_mhz | none | MHz | 3.78 model |  | 1.94 model | 3.04 model | 1.56 model | 3.71 model | 1.92 model |  |
| model crossover_ratio, narrow over wide | bandwidth_ratio |  |  |  | 0.512 model, 0.510 sch model |  | 0.513 model, 0.508 sch model |  | 0.516 model, 0.515 sch model | at most 0.6 |
| model jitter_ps, 10 kHz to 25 MHz (an estimate) | jitter_stretch | ps | 3.99 model |  |  | 4.12 model |  | 2.91 model |  | stretch: at most 10 |
| pnoise l_1mhz_dbc (an estimate from .noise) | phase_noise | dBc/Hz | -99.56 ext, -98.45 sch |  |  |  |  |  |  | at most -90 at tt |
| divider failures, unknown_outputs | divider_bench, divider_reset |  | 0, 0 gates |  |  |  |  |  |  | at most 0 |
| flow setup_slack_ns, hold_slack_ns, route_violations | divider_setup, divider_hold, divider_route | ns | 0.094, 0.2015, 0 routed |  |  |  |  |  |  | at least 0, at least 0, at most 0 |

The model's lock times lie within 2.3% (tt) and 2.1% (ss_cold) of the
transistors' on the extracted blocks (goals model_agreement_tt_pct and model_agreement_slow_pct).
Both wide lock times are within their budgets of "PIRL architecture" (Loop budget): 1740 ns at tt
against 1.8 us and 1900 ns at ss_cold against 2.4 us. The whole macro, with the wiring between its
blocks, locks at tt in 1740 ns and draws 1.234 mW, against 1740 ns and 1.213 mW for
the blocks alone. In the narrow setting the model locks from power-up in 3220 to 4100 ns against
6 us. The crossover falls to 0.512 to 0.516 of the wide one and the phase margin with the sampling
delay rises from 50.4 to 53.7 degrees to 53.5 to 57.2. Through both switches of the mode testbench
no 20-cycle window strays more than 0.0156% from 400 MHz, vctrl moves by at most 2.3 mV at a
switch, and the locked vctrl differs between the settings by 0.03 mV or less. The drawn
detector's reset pulse is 184.0, 271.5 and 139.5 ps at tt, ss_cold and ff_hot. On the
schematic (sch run) every row is met and only the stretch row range_low_stretch is missed (305.8
MHz at ff_hot against 300). The flow's setup slack is the slow corner's (ss_n40C_1v60 at 1.5 ns)
and its hold slack the fast corner's (ff_n40C_1v95 at 0.889 ns), both with a 5% derate on the
routed parasitics.

### Dead zone and phase offset

A locked loop sits where the net charge per reference cycle crosses zero, so the sign clause of
the Dead zone row holds the static phase offset within 25 ps in each setting. The row holds on the
extracted blocks joined by ideal nodes (signoff/pirl.toml and detector.toml) and on the flat
extraction of the whole macro, with every wire between the blocks (signoff/macro.toml), at each
corner's locked vctrl in both settings. The macro's deadzone testbench holds vctrl through a probe
port and slides fb through ref over one sweep a setting (design failures, "Dead-zone sign of the
drawn macro"). The phase offsets at lock on the macro come from one more run:

- **macro-offsets**: `make macro-offsets JOBS=3` on commit 9e50ea3, whose netlists are those of
  the ext run: the mode testbench on the macro's flat extraction.

Offsets in ps, positive where fb lags ref; a zero crossing is where the loop settles:

| Figure | Run | tt wide | tt narrow | ss_cold wide | ss_cold narrow | ff_hot wide | ff_hot narrow |
|---|---|---|---|---|---|---|---|
| zero crossing of the net charge, extracted blocks | ext | 4.7 | 1.85 | 5.72 | 16.4 | -1.13 | -6.73 |
| zero crossing of the net charge, macro | ext | 3.94 | -2.16 | 0.851 | 6.17 | -0.0111 | -8.37 |
| phase offset, macro's mode testbench (wide before the first switch, narrow) | macro-offsets | 7.28 | -7.70 | 1.37 | 2.57 | -1.91 | -15.84 |
| slope ratio (deadzone_slope, at least 0.5), extracted blocks | ext | 1.192 | 1.192 | 1.059 | 1.086 | 1.209 | 1.208 |
| slope ratio, macro | ext | 1.166 | 1.195 | 1.097 | 1.033 | 1.234 | 1.232 |

Both deadzone testbenches give no reversal and no wrong sign beyond 25 ps (deadzone_monotonic
and deadzone_sign, at most 0) at any corner in either setting. The detector's reset pulse is
184.0, 271.5 and 139.5 ps at tt, ss_cold and ff_hot (ext), under 300 ps. The
macro's mode testbench settles within 0.0166% of 400 MHz in every 20-cycle window from the first
switch (mode_change's 0.1%) with 0.14 to 0.22 mV of narrow ripple (macro-offsets).

Each block's views, and the run or file that shows each (CI is the run named above):

| Block | Schematic | Layout | DRC, both decks | LVS | Extracted and simulated | Model |
|---|---|---|---|---|---|---|
| pfd | ip/pfd.spice | layout/pfd.tcl | clean: detector, macro (CI) | match: detector, macro (CI) | pirl's deadzone, mode, loop and model testbenches, detector's deadzone (CI) | reset delay and skew in model/pirl.sv |
| cp | ip/cp.spice | layout/cp.tcl | clean: pump, detector, macro (CI) | match: pump, detector, macro (CI) | pirl's and pump's testbenches (CI) | Iup and Idn against vctrl |
| lf | ip/lf.spice | layout/lf.tcl | clean: pump, detector, macro (CI) | match: pump, detector, macro (CI) | pirl's loop, mode and model testbenches (CI) | R, C1 and C2 |
| vco | ip/vco.spice | layout/vco.tcl | clean: vco, detector, macro (CI) | match: vco, detector, macro (CI) | pirl's testbenches, vco's tuning (CI) | f(vctrl) with its load |
| outbuf | ip/outbuf.spice | layout/outbuf.tcl | clean: detector, macro (CI) | match: detector, macro (CI) | pirl's testbenches (CI) | inside f(vctrl) |
| div8 | rtl/div8.sv, the flow's final netlist (build/div8.v) | the flow's routed GDS (`make div8`) | clean in the macro (CI); 0 route violations (flow testbench, CI) | match in the macro, against the netlist written from the flow (CI) | pirl's loop and mode testbenches (CI); reset test on the flow's netlist (divider testbench, CI) | the count in model/pirl.sv |
| pirl | ip/pirl.spice | layout/pirl.tcl, with its LEF and Verilog stub | clean: macro (CI) | match: macro (CI) | macro's loop at tt and deadzone testbench at three corners, on the flat extraction (CI) | model/pirl.sv |

The schematics of the blocks are simulated with `--schematic` (sch run above, which predates this
change's detector and buffer netlists).

### The macro

The macro is 326.34 by 109.255 um (0.0357 mm2), all six blocks, rings and wiring. The pump lies
along the bottom with the filter to its right, and vctrl climbs between them from the pump's pin
to the filter's between two vss shields. The divider, the detector, the ring and the buffer stand
in a row above the pump, and the buffer's last stage sits under out at the top edge. The
detector stands over the pump's inputs, and its four outputs reach the pump's top edge on four
metal2 wires drawn alike. vdd and vss rings run around the core. `make layout` writes build/layout/pirl.gds, its LEF (pirl.lef) and a
Verilog stub with the port list (pirl.v, written from the LEF by scripts/macro_stub.py), none of
which is committed; model/pirl.sv is its behavioural view.

![The macro](doc/figures/macro_layout.png)

doc/figures/macro_layout.png is drawn from the GDS of `make layout` by scripts/layout_png.py
(`$PYTHON_EXE scripts/layout_png.py`). The ports as the LEF gives them, in um from the macro's lower
left corner (each pin shape is the whole wire that carries the port's label on that layer):

| Port | Direction, use | Layer | Edge | Pin shape x | Pin shape y |
|---|---|---|---|---|---|
| ref | input, signal | met2 | top | 99.36 to 99.66 | 46.13 to 109.255 |
| rst_n | input, signal | met3 | left | 0 to 35.61 | 75.32 to 75.62 |
| ibias | input, signal | met3 | left | 0 to 5.84 | 15.93 to 16.23 |
| bw | input, signal | met4 | top | 111.35 to 111.65 | 31.91 to 109.255 |
| out | output, signal | met2 | top | 163.2 to 164.2 | 84.43 to 109.255 |
| vdd | inout, power | met2 | left (outer ring) | 0 to 2 | 68.25 to 107.355 |
| vss | inout, ground | met3 | left (inner ring) | 0 to 3.7 | 95 to 96 |

Area as signoff measured it in the CI run: the macro 35654 um2 (signoff/macro.toml), and the
drawn blocks cp 3763, lf 13940, vco 1033, pfd 323 and outbuf 82 um2 (pump.toml, vco.toml and
detector.toml); the divider is the flow's 50 um square die. The core of cp, lf and vco is
18736 um2 = 0.0187 mm2, within the 0.03 mm2 that "PIRL architecture" (Power and area) allows for
it; the ring grew by 14 um2 with the metal2 pin that brings clk to its top edge.

doc/datasheet.rst holds the ports, the operating conditions, the macro, every row with its figures
in both settings, how the supply's headroom set the tuning range and the reset delay, the second
setting, and the main plots (tuning, lock, dead zone in both settings and the closed-loop transfer
of each setting), which scripts/figures.py draws from the CI run. doc/records.rst holds the
records that are too long for CI (`make records`).

The crossings of the specified ranges, outside CI, are in doc/crossings.rst (`make crossings
JOBS=2` on 23df83d, with cp, lf and vco drawn and the rest schematics): the loop locks in 1520 to
1920 ns and every block row is met in both settings at all four.

Run times of the CI run, on this machine's 8 cores with each ngspice run on one thread: the whole
of `.ci/run` took 1 h 2 min 44 s of wall time, within CI's 2 hours but over the aim of 30 minutes,
and "Design review" (L1) keeps it open with its causes. signoff/pirl.toml took 3646 s, macro.toml
3093 s, detector.toml 1488 s, pump.toml 350 s and vco.toml 32 s, side by side; pirl's spec check
took 3236 s and its faults check 409 s. Each run shared the cores with the others (with the cores
full a run took about twice its time alone in a measurement of 2026-12-25): the loop testbench took
2974 to 3227 s a corner, the mode testbench 2222 to 2520 s, the blocks' deadzone testbench 1177 to
1243 s, the macro's loop on its flat extraction 3076 s and its deadzone testbench 2013 to 2101 s a
corner. Run times vary from day to day on this machine (the loop took 4728 to 4811 s a corner in a
local CI of 2026-12-25), so each long testbench has a time-out well past its run: 120 minutes for
the loops and the macro's deadzone testbench, 100 for the mode testbench and 60 for the blocks'
deadzone testbenches.

signoff/pending holds one item of this design, with a reason that starts with 'tool:': signoff's
faults check takes no goal, so the planted model fault is caught by tests/test_model.py in place of
the agreement goal. Every part of "The whole macro drawn" is built, and no row of the
specification is pending. Under doc/, "Departures from the architecture, and open points" says
where the blocks depart from the plan and which points are still thin, "Design review" holds the
review tables and the run times, "Crossings" the runs at the crossings of the specified ranges,
and "Design failures" the failures met on the way.

## Use

The project needs the machine's sign-off command `signoff`, with ngspice, Yosys, Magic,
Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, OpenSTA
(outside CI) and the sky130A PDK under `$PDK_ROOT`, and the Python packages in requirements.txt
(matplotlib only for the plots). Only a verdict of SIGNOFF PASS from `signoff run` is signed off;
SIGNOFF OPEN means that every failure is listed in signoff/pending.

```
make layout         # the blocks drawn by Magic, the divider routed, and the macro's GDS, LEF and Verilog stub,
                    # all in build/layout/ (never committed)
make model          # the real-number model, built by Verilator into build/model/
make lock           # one loop run from power-up at tt, with its lock figures
make check          # divider netlist, layout, model, tests, signoff run on every configuration side by side, open items
make records        # outside CI: the model over 20 seeds in each setting, its tuning linearity, a long spectrum
                    # and the transistors' narrow lock from power-up at tt (doc/records.rst)
make flow           # outside CI: the build's routed divider timed again at both corners
make crossings      # outside CI: the loop and the block testbenches at the four crossings
make divider-path   # outside CI: the divider's longest path in the kit's Liberty corners
make filter-values  # outside CI: the extracted filter's R, C1 and C2 at the three corners, in both settings
make macro-offsets  # outside CI: the mode testbench on the macro's flat extraction at the three corners
```

The runs outside CI take every core unless given a count, for example `make records JOBS=3`.

`.ci/run` installs the Python packages in requirements.txt and runs `make check`. The datasheet's
plots (tuning, lock, dead zone and closed-loop transfer) are drawn from a signoff run by `python3
scripts/figures.py build/signoff/pirl --label "..."`, and the macro's picture by `$PYTHON_EXE
scripts/layout_png.py`.
