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
| pfd | ip/pfd.spice | two resettable flip-flops with D tied high, NAND reset through a delay chain, complementary outputs |
| cp | ip/cp.spice, layout/cp.tcl | bias mirror fed by ibias, cascoded PMOS source and NMOS sink of 30 uA split into branches of one and two mirror units, each branch with its own steering pair driven through a nand or nor that holds the setting, input inverters for the detector's outputs, dump-node buffer, and the inverter that makes bwb from bw; ports dump and sense, joined at the top level |
| lf | ip/lf.spice, layout/lf.tcl | 8.5 kOhm res_high_po in series with 17.5 pF (ten cap_mim_m3_1 units) and a 4.3 kOhm segment under C1 that a 10/0.15 um NMOS shorts while bwb is high, and 0.6 pF from vctrl to vss |
| vco | ip/vco.spice, layout/vco.tcl | three inverters joined by transmission gates, gate drive for vctrlb, restoring tap to clk |
| outbuf | ip/outbuf.spice | tapered chain to out, separate small chain to div_clk |
| div8 | rtl/div8.sv | self-correcting four-flop Johnson counter, synthesised to sky130_fd_sc_hd by `make div8`, the flop that drives fb a dfrtp_2 |
| pirl | ip/pirl.spice | top level (ports ref rst_n ibias bw out vdd vss), included by the testbenches |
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
matched in LVS. pfd, outbuf and the divider stay schematics. Figures come from two runs on commit
1b7905a, on 2026-12-23:

- **ext**: `.ci/run` on a clean clone with an empty HOME (`make check`, which calls `signoff run`
  on signoff/pirl.toml, pump.toml and vco.toml). cp, lf and vco are simulated as their extracted
  layouts with capacitance (`parasitics = "c"`), pfd, outbuf and the divider as schematics.
  Verdicts: SIGNOFF PASS for pirl, pump and vco. In pirl, signoff's table marks "met on the
  schematic" each row whose testbench also holds pfd, outbuf or a kit cell; its notes name only
  pfd, outbuf and the kit's cells as simulated from the SPICE netlist, and the netlists it
  simulated for cp, lf and vco are the extracted ones.
- **model**: the real-number model (model/pirl.sv) in that CI run, on the block figures that
  the model testbench measured at the same corner on the same netlists.
- **sch**: `signoff sim signoff/pirl.toml loop tuning pump pump_mc deadzone cpamp pnoise model
  --schematic -j 4`, run beside the CI run at low priority. Every block is its hand-written
  schematic; cp, lf and vco carry no wire load, since their estimates were removed when they were
  drawn.

tt is 1.8 V at 25 C; ss_cold is the slow models at 1.62 V and -20 C with resistors and capacitors
high; ff_hot is the fast models at 1.98 V and 85 C with resistors and capacitors low.

| Figure | Row | Unit | tt sch | tt ext | tt model | ss_cold sch | ss_cold ext | ss_cold model | ff_hot sch | ff_hot ext | ff_hot model | Limit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| loop freq_error_pct | lock_typical, lock | % | 1.55e-7 | 1.12e-6 | | 2.11e-4 | 6.50e-6 | | 2.28e-6 | 7.28e-9 | | at most 0.1 |
| loop lock_time_ns, model lock_time_ns | lock_time_tt, lock_time_slow, model_lock_time_tt, model_lock_time_slow | ns | 1600 | 1680 | 1700 | 2040 | 1840 | 1900 | 1360 | 1420 (no row) | 1420 (no row) | at most 3000 (budget 1800 at tt, 2400 at ss_cold) |
| model agreement | model_agreement_tt_pct, model_agreement_slow_pct (goals) | % | | 1.19 | | | 3.26 | | | | | at most 15 |
| loop ripple_mv | ripple | mV | 0.189 | 0.195 | | 0.311 | 0.270 | | 0.180 | 0.162 | | at most 5 |
| loop power_mw | power | mW | 0.837 | 0.965 | | 0.687 (no row) | 0.809 (no row) | | 1.392 (no row) | 1.508 (no row) | | at most 2 at tt |
| loop vctrl_v, locked control voltage | none | V | 0.825 | 0.938 | 0.936 | 0.938 | 1.074 | 1.069 | 0.736 | 0.846 | 0.844 | |
| tuning f_0v3_mhz | tuning_low | MHz | 271.0 | 224.7 | | 199.4 | 155.1 | | 305.8 | 258.9 | | at most 340 (stretch 300) |
| tuning f_1v5_mhz | tuning_high | MHz | 907.4 | 728.7 | | 676.9 | 541.8 | | 1082.0 | 871.6 | | at least 460 (stretch 500) |
| tuning f_max_mhz, at vctrl = vdd | none (D3) | MHz | 1059.1 | 854.7 | | 711.0 | 571.5 | | 1358.6 | 1103.2 | | shortest period above the divider's derated path ("Crossings") |
| pump mismatch_pct, 0.4 to 1.4 V | pump_mismatch | % | 0.790 | 0.324 | | row at tt only | | | | | | at most 5 at tt |
| pump_mc mismatch_pct, folded, 30 samples | pump_mismatch_mc | % | -1.52 to 3.69 | -1.10 to 3.14 | | | | | | | | at most 10 (mean plus three sigma) |
| deadzone reversals | deadzone_monotonic | | 0 | 0 | | 0 | 0 | | 0 | 0 | | at most 0 |
| deadzone slope_ratio | deadzone_slope | | 1.116 | 1.176 | | 1.102 | 1.138 | | 1.111 | 1.141 | | at least 0.5 |
| deadzone wrong_sign | deadzone_sign | | 0 | 0 | | 0 | 0 | | 0 | 0 | | at most 0 |
| deadzone reset_delay_ps | none (R4) | ps | 178.8 | 177.4 | | 262.3 | 257.7 | | 138.8 | 137.4 | | 150 to 200 at tt, at most 300 |
| cpamp phase_margin_deg | pump_buffer_stability | deg | 77.9 | 79.6 | | 81.5 | 80.9 | | 72.7 | 74.6 | | at least 60 |
| model phase_margin_deg | loop_stability | deg | | | 52.4 | | | 53.8 | | | 50.4 | at least 45 |
| model jitter_ps, 10 kHz to 25 MHz (an estimate) | jitter_stretch | ps | | | 4.01 | | | 4.16 | | | 2.92 | stretch: at most 10 |
| pnoise l_1mhz_dbc (an estimate from .noise) | phase_noise | dBc/Hz | -98.45 | -99.56 | | row at tt only | | | | | | at most -90 at tt |
| divider failures, unknown_outputs | divider_bench, divider_reset | | | 0, 0 | | | | | | | | at most 0 |
| flow setup_slack_ns, hold_slack_ns, route_violations | divider_setup, divider_hold, divider_route | ns | | 0.0744, 0.2026, 0 | | | | | | | | at least 0, at least 0, at most 0 |

The model's lock times lie within 1.2% (tt), 3.3% (ss_cold) and 0% (ff_hot) of the transistors'
on the extracted core. Both lock times are within their budgets of "PIRL architecture" (Loop
budget): 1680 ns at tt against 1.8 us and 1840 ns at ss_cold against 2.4 us. C1 was cut from
twelve units to ten after the model showed that it shortens the settling tail at every corner
("Design failures", "C1 chosen with the model"). The model testbench refused the schematic at
ff_hot, whose lock at 0.734 V lies below the fine steps of its tuning sweep; this is listed in
"Design failures". The flow's setup slack is the slow corner's (ss_n40C_1v60 at 1.5 ns) and its
hold slack the fast corner's (ff_n40C_1v95 at 0.889 ns, the ring's shortest period at any corner
or crossing), both with a 5% derate on the routed parasitics.

doc/datasheet.rst holds the ports, the operating conditions, every row with its figures, how the
supply's headroom set the tuning range and the reset delay, and the main plots, which
scripts/figures.py draws from the CI run. doc/records.rst holds the records that are too long for
CI (`make records`): the model's lock time and jitter over 20 seeds, its tuning linearity and a
2 ms phase-noise spectrum, on a run of the model testbench of commit 2307058, whose design is that
of 1b7905a.

The crossings of the specified ranges, outside CI, are in doc/crossings.rst: the loop locks and
every block row is met at all four (`make crossings`).

Core area, the three drawn blocks as signoff measured them in the CI run: cp 3039 um2, lf
13812 um2, vco 1019 um2, 17870 um2 = 0.0179 mm2 in all, against the 0.03 mm2 that "PIRL
architecture" (Power and area) allows.

![The drawn core: cp, lf and vco side by side](doc/figures/core_layout.png)

doc/figures/core_layout.png is made from the GDS of `make layout` by scripts/layout_png.py
(`$PYTHON_EXE scripts/layout_png.py`).

Run times of the CI run, on this machine's 8 cores with each ngspice run on one thread, while the
schematic run above took the cores that CI left idle at nice 19: the loop testbench from power-up
to 3.01 us took 855 s at tt, 804 s at ss_cold and 824 s at ff_hot, and the model testbench 376,
346 and 376 s (from the write of each run's deck or command to the last write of its log);
signoff's spec check of pirl took 1188 s and its faults check 1000 s; the whole of `.ci/run`
took 37 min 18 s of wall time, over the aim of 30 minutes. The faults check reruns the model
testbench at three corners for the filter fault and the deadzone testbench at three corners for
the PFD fault.

signoff/pending holds one item, with a reason that starts with 'tool:': signoff's faults check
takes no goal, so the planted model fault is caught by tests/test_model.py in place of the
agreement goal. Under doc/, "Departures from the architecture, and open points" says where the
blocks depart from the plan and which points are still thin, "Design review" holds the review
tables and the run times, "Crossings" the runs at the crossings of the specified ranges, and
"Design failures" the failures met on the way.

## Use

The project needs the machine's sign-off command `signoff`, with ngspice, Yosys, Magic,
Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, OpenSTA
(outside CI) and the sky130A PDK under `$PDK_ROOT`, and the Python packages in requirements.txt
(matplotlib only for the plots). Only a verdict of SIGNOFF PASS from `signoff run` is signed off;
SIGNOFF OPEN means that every failure is listed in signoff/pending.

```
make layout         # cp, lf and vco drawn by Magic into build/layout/ (GDS, never committed)
make model          # the real-number model, built by Verilator into build/model/
make lock           # one loop run from power-up at tt, with its lock figures
make check          # divider netlist, layout, model, tests, signoff run on every configuration, open items
make records        # outside CI: the model over 20 seeds, its tuning linearity and a long spectrum (doc/records.rst)
make flow           # outside CI: the divider's OpenROAD flow alone
make crossings      # outside CI: the loop and the block testbenches at the four crossings
make divider-path   # outside CI: the divider's longest path in the kit's Liberty corners
make filter-values  # outside CI: the extracted filter's R, C1 and C2 at the three corners
```

`.ci/run` installs the Python packages in requirements.txt and runs `make check`. The datasheet's
plots are drawn from a signoff run by `python3 scripts/figures.py build/signoff/pirl --label
"..."`, and the core's picture by `$PYTHON_EXE scripts/layout_png.py`.
