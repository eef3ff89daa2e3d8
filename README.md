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

cp, lf and vco are drawn in Magic Tcl (layout/), clean in DRC in both of the kit's decks and
matched in LVS. pfd, outbuf and the divider stay schematics. Figures come from these runs, on
2026-12-24:

- **ext**: `.ci/run` on a clean clone of commit 1dee479 with an empty HOME (`make check`, which
  calls `signoff run` on signoff/pirl.toml, pump.toml and vco.toml side by side). cp, lf and vco
  are simulated as their extracted layouts with capacitance (`parasitics = "c"`), pfd, outbuf and
  the divider as schematics. Verdicts: SIGNOFF PASS for pirl, pump and vco. In pirl, signoff's
  table marks "met on the schematic" each row whose testbench also holds pfd, outbuf or a kit
  cell; its notes name only pfd, outbuf and the kit's cells as simulated from the SPICE netlist,
  and the netlists it simulated for cp, lf and vco are the extracted ones.
- **model**: the real-number model (model/pirl.sv) in that CI run, on the block figures that the
  model testbench measured at the same corner on the same netlists, in both settings.
- **sch**: `signoff sim signoff/pirl.toml mode loop tuning pump pump_mc deadzone cpamp pnoise model
  --schematic -j 5` on commit 23df83d, whose circuits and testbenches are those of 1dee479 (it adds
  documents and the Makefile's JOBS). Every block is its hand-written schematic; cp, lf and vco
  carry no wire load, since their estimates were removed when they were drawn. "sch model" is the
  model on that run's block figures.
- **records**: `make records JOBS=3` on commit 23df83d, on the same netlists as ext: the
  transistors' narrow lock from power-up at tt and the model's jitter in each setting over 20
  seeds (doc/records.rst).

tt is 1.8 V at 25 C; ss_cold is the slow models at 1.62 V and -20 C with resistors and capacitors
high; ff_hot is the fast models at 1.98 V and 85 C with resistors and capacitors low. "wide" is
bw = 0 and "narrow" bw = 1. A figure that the setting does not touch (the ring's tuning, the
buffer's phase margin over the five steering states of both settings, the phase noise of the
ring, the divider) stands in the wide column alone; the loop testbench and its power hold bw at 0.

| Figure | Row | Unit | tt wide | tt narrow | ss_cold wide | ss_cold narrow | ff_hot wide | ff_hot narrow | Limit |
|---|---|---|---|---|---|---|---|---|---|
| loop freq_error_pct; mode freq_error_pct (largest 20-cycle window after the first switch) | lock_typical, lock; mode_change | % | 8.86e-07 ext, 5.34e-06 sch | 0.0142 ext, 0.0088 sch | 5.29e-06 ext, 0.000242 sch | 0.0091 ext, 0.0094 sch | 1.87e-08 ext, 1.21e-08 sch | 0.0157 ext, 0.0081 sch | at most 0.1 |
| loop lock_time_ns, model lock_time_ns; model lock_time_narrow_ns (from power-up) | lock_time_tt, lock_time_slow, model_lock_time_tt, model_lock_time_slow; model_lock_time_narrow | ns | 1700 ext, 1620 sch, 1700 model | 3420 model, 3160 sch model | 1840 ext, 2040 sch, 1860 model | 4100 model, 3700 sch model | 1440 ext, 1360 sch, 1440 model | 3220 model, 2940 sch model | at most 3000 at tt and ss_cold (wide), at most 6000 (narrow) |
| loop ripple_mv; mode ripple_narrow_mv | ripple; ripple_narrow | mV | 0.183 ext, 0.212 sch | 0.173 ext, 0.140 sch | 0.278 ext, 0.393 sch | 0.179 ext, 0.192 sch | 0.130 ext, 0.199 sch | 0.199 ext, 0.144 sch | at most 5 |
| loop power_mw (wide) | power | mW | 0.986 ext, 0.850 sch |  | 0.825 ext, 0.697 sch |  | 1.536 ext, 1.410 sch |  | at most 2 at tt |
| loop vctrl_v; mode vctrl_narrow_v, locked control voltage | none | V | 0.938 ext, 0.825 sch, 0.936 model | 0.9384 ext, 0.8250 sch | 1.074 ext, 0.938 sch, 1.069 model | 1.0737 ext, 0.9381 sch | 0.846 ext, 0.736 sch, 0.844 model | 0.8463 ext, 0.7356 sch |  |
| tuning f_0v3_mhz (the ring, either setting) | tuning_low | MHz | 224.7 ext, 271.0 sch |  | 155.1 ext, 199.4 sch |  | 258.9 ext, 305.8 sch |  | at most 340 (stretch 300) |
| tuning f_1v5_mhz | tuning_high | MHz | 728.7 ext, 907.4 sch |  | 541.8 ext, 676.9 sch |  | 871.6 ext, 1082.0 sch |  | at least 460 (stretch 500) |
| tuning f_max_mhz, at vctrl = vdd | none (D3) | MHz | 854.7 ext, 1059.1 sch |  | 571.5 ext, 711.0 sch |  | 1103.2 ext, 1358.6 sch |  | shortest period above the divider's derated path |
| pump mismatch_pct; mismatch_narrow_pct, 0.4 to 1.4 V | pump_mismatch; pump_mismatch_narrow | % | 0.461 ext, 0.634 sch | 0.465 ext, 0.434 sch |  |  |  |  | at most 5 at tt |
| pump_mc mismatch_pct; mismatch_narrow_pct, mean plus three sigma of 30 samples | pump_mismatch_mc; pump_mismatch_mc_narrow | % | 4.47 ext, 3.45 sch | 4.67 ext, 4.36 sch |  |  |  |  | at most 10 |
| deadzone reversals; reversals_narrow | deadzone_monotonic; deadzone_monotonic_narrow |  | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | at most 0 |
| deadzone slope_ratio; slope_ratio_narrow | deadzone_slope; deadzone_slope_narrow |  | 1.337 ext, 1.125 sch | 1.282 ext, 1.090 sch | 1.506 ext, 1.072 sch | 1.498 ext, 1.132 sch | 1.293 ext, 1.099 sch | 1.242 ext, 1.005 sch | at least 0.5 |
| deadzone wrong_sign; wrong_sign_narrow | deadzone_sign; deadzone_sign_narrow |  | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | 0 ext, 0 sch | at most 0 |
| deadzone zero_crossing_ps; zero_crossing_narrow_ps, of the net charge | none | ps | -0.55 ext, 12.80 sch | -9.31 ext, 11.70 sch | -1.63 ext, 15.50 sch | 0.18 ext, 13.70 sch | -0.56 ext, 10.60 sch | -9.85 ext, 10.50 sch |  |
| deadzone reset_delay_ps | none (R4) | ps | 173.9 ext, 178.2 sch | 174.0 ext, 178.1 sch | 242.0 ext, 259.2 sch | 242.0 ext, 259.2 sch | 135.0 ext, 144.4 sch | 135.1 ext, 138.2 sch | 150 to 200 at tt, at most 300 |
| cpamp phase_margin_deg, least of five steering states of both settings | pump_buffer_stability | deg | 78.5 ext, 77.8 sch |  | 79.9 ext, 81.5 sch |  | 73.3 ext, 72.6 sch |  | at least 60 |
| model phase_margin_deg; phase_margin_narrow_deg | loop_stability; loop_stability_narrow | deg | 52.31 model, 50.31 sch model | 56.84 model, 56.88 sch model | 53.71 model, 49.67 sch model | 57.18 model, 58.07 sch model | 50.39 model, 49.76 sch model | 53.49 model, 53.25 sch model | at least 45 |
| model crossover_mhz; crossover_narrow_mhz | none | MHz | 3.78 model | 1.94 model | 3.04 model | 1.56 model | 3.71 model | 1.92 model |  |
| model crossover_ratio, narrow over wide | bandwidth_ratio |  |  | 0.512 model, 0.510 sch model |  | 0.513 model, 0.508 sch model |  | 0.516 model, 0.515 sch model | at most 0.6 |
| model jitter_ps, 10 kHz to 25 MHz (an estimate) | jitter_stretch | ps | 3.97 model |  | 4.13 model |  | 2.92 model |  | stretch: at most 10 |
| pnoise l_1mhz_dbc (an estimate from .noise) | phase_noise | dBc/Hz | -99.56 ext, -98.45 sch |  |  |  |  |  | at most -90 at tt |
| divider failures, unknown_outputs | divider_bench, divider_reset |  | 0, 0 gates |  |  |  |  |  | at most 0 |
| flow setup_slack_ns, hold_slack_ns, route_violations | divider_setup, divider_hold, divider_route | ns | 0.0744, 0.2026, 0 routed |  |  |  |  |  | at least 0, at least 0, at most 0 |
| loop_narrow lock_time_ns, from power-up at tt (records) | none | ns | | 3400 records (transistors), 3420 records (model, mean of 20 seeds) | | | | | |
| model jitter_ps over 20 seeds (records, an estimate) | none | ps | 3.93 records | 5.67 records | 4.06 records | 5.78 records | 2.86 records | 4.16 records | |

The model's lock times lie within 0.0% (tt) and 1.1% (ss_cold) of the transistors' on the
extracted core (goals model_agreement_tt_pct and model_agreement_slow_pct). Both wide lock times
are within their budgets of "PIRL architecture" (Loop budget): 1700 ns at tt against 1.8 us and
1840 ns at ss_cold against 2.4 us. In the narrow setting the model locks from power-up in 3220 to
4100 ns against 6 us, and the transistors at tt in 3400 ns (records). The crossover falls to 0.512
to 0.516 of the wide one and the phase margin with the sampling delay rises from 50.4 to 53.7
degrees to 53.5 to 57.2. Through both switches of the mode testbench no 20-cycle window strays
more than 0.0157% from 400 MHz, vctrl moves by at most 2.2 mV at a switch, and the locked vctrl
differs between the settings by 0.1 mV or less. On the extracted core the narrow setting settles
with fb 8.1 to 18.6 ps ahead of ref, where the wide one settles within 3.4 ps; no row holds the
static phase offset ("Departures from the architecture, and open points"). On the schematic every
row is met, the model testbench now runs at ff_hot (lock at 0.734 V), and only the stretch row
range_low_stretch is missed (305.8 MHz at ff_hot against 300). The flow's setup slack is the slow
corner's (ss_n40C_1v60 at 1.5 ns) and its hold slack the fast corner's (ff_n40C_1v95 at
0.889 ns), both with a 5% derate on the routed parasitics.

doc/datasheet.rst holds the ports, the operating conditions, every row with its figures in both
settings, how the supply's headroom set the tuning range and the reset delay, the second setting,
and the main plots (tuning, lock, dead zone in both settings and the closed-loop transfer of each
setting), which scripts/figures.py draws from the CI run. doc/records.rst holds the records that
are too long for CI (`make records`).

The crossings of the specified ranges, outside CI, are in doc/crossings.rst (`make crossings
JOBS=2` on 23df83d): the loop locks in 1520 to 1920 ns and every block row is met in both settings
at all four.

Core area, the three drawn blocks as signoff measured them in the CI run (signoff/pump.toml and
vco.toml): cp 3763 um2, lf 13940 um2, vco 1019 um2, 18722 um2 = 0.0187 mm2 in all, against the
0.03 mm2 that "PIRL architecture" (Power and area) allows. cp grew from 3039 um2 with the split
branches, their second steering pair and the mode gates.

![The drawn core: cp, lf and vco side by side](doc/figures/core_layout.png)

doc/figures/core_layout.png is made from the GDS of `make layout` by scripts/layout_png.py
(`$PYTHON_EXE scripts/layout_png.py`).

Run times of the CI run, on this machine's 8 cores with each ngspice run on one thread: the whole
of `.ci/run` took 47 min 46 s of wall time, over the aim of 30 minutes, and "Design review" (L1)
keeps it open with its causes. signoff/pirl.toml took 2841 s, pump.toml 103 s and vco.toml 13 s,
side by side; pirl's spec check took 1770 s and its faults check 1071 s. The loop testbench took
1127 to 1185 s a corner, the mode testbench 915 to 953 s, the model testbench 199 to 231 s and the
deadzone testbench 355 to 386 s. signoff starts runs in the order of the specification's rows, so
the mode testbench, whose rows come last, started at 803 s; and its faults check gives each of the
seven faults one core, so the PFD fault's three deadzone runs took 1070 s one after another. The
schematic run above started at nice 19 during the faults check, when CI held two or three cores.

signoff/pending holds one item of this design, with a reason that starts with 'tool:': signoff's
faults check takes no goal, so the planted model fault is caught by tests/test_model.py in place of
the agreement goal. Its other rows are the parts of "The whole macro drawn" that are not built yet
(the drawn pfd, outbuf and divider, the top cell with its LEF, the detector's and the macro's
configurations and their faults), each marked "not built yet". Under doc/, "Departures from the
architecture, and open points" says where the blocks depart from the plan and which points are
still thin, "Design review" holds the review tables and the run times, "Crossings" the runs at the
crossings of the specified ranges, and "Design failures" the failures met on the way.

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
```

The runs outside CI take every core unless given a count, for example `make records JOBS=3`.

`.ci/run` installs the Python packages in requirements.txt and runs `make check`. The datasheet's
plots (tuning, lock, dead zone and closed-loop transfer) are drawn from a signoff run by `python3
scripts/figures.py build/signoff/pirl --label "..."`, and the core's picture by `$PYTHON_EXE
scripts/layout_png.py`.
