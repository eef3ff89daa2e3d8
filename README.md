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

```
                 +-------+  up, upb   +-------+  vctrl  +-----------------+  clk   +--------+
  ref 50 MHz --->|  pfd  |----------->|  cp   |----+--->|       vco       |------->| outbuf |---> out (100 fF)
                 | reset |  dn, dnb   | steer |    |    | ring, TG tuning |        |        |
            +--->| delay |----------->| + buf |   [lf]  | gate drive, tap |        |        |---+
            |    +-------+            +-------+    |    +-----------------+        +--------+   | div_clk
            |                  ibias 10 uA --^    vss                                           |
            |  fb 50 MHz                   +------+                                              |
            +------------------------------| div8 |<---------------------------------------------+
                             rst_n ------->+------+
```

| Block | File | Function |
|---|---|---|
| pfd | ip/pfd.spice | two resettable flip-flops with D tied high, NAND reset through a delay chain, complementary outputs |
| cp | ip/cp.spice, layout/cp.tcl | bias mirror fed by ibias, cascoded PMOS source and NMOS sink of 30 uA (three mirror units each), steering switches, dump-node buffer; ports dump and sense, joined at the top level |
| lf | ip/lf.spice, layout/lf.tcl | 8.5 kOhm res_high_po in series with 21 pF (twelve cap_mim_m3_1 units), and 0.6 pF from vctrl to vss |
| vco | ip/vco.spice, layout/vco.tcl | three inverters joined by transmission gates, gate drive for vctrlb, restoring tap to clk |
| outbuf | ip/outbuf.spice | tapered chain to out, separate small chain to div_clk |
| div8 | rtl/div8.sv | self-correcting four-flop Johnson counter, synthesised to sky130_fd_sc_hd by `make div8` |
| pirl | ip/pirl.spice | top level, included by the testbenches |

## Results

cp, lf and vco are drawn in Magic Tcl (layout/), clean in DRC in both of the kit's decks and
matched in LVS. pfd, outbuf and the divider stay schematics. Figures come from two runs on commit
b5d8bf3, on 2026-12-23:

- **extracted**: `.ci/run` on a clean clone with an empty HOME (`make check`, which calls
  `signoff run` on signoff/pirl.toml, pump.toml and vco.toml). cp, lf and vco are simulated as
  their extracted layouts with capacitance (`parasitics = "c"`), pfd, outbuf and the divider as
  schematics. Verdicts: SIGNOFF OPEN for pirl, every failure on the pending list; SIGNOFF PASS for
  pump and vco. In pirl, signoff's table marks "met on the schematic" each row whose testbench
  also holds pfd, outbuf or a kit cell, and "met" the two (pump_mismatch, pump_buffer_stability)
  whose testbenches hold drawn cells alone; its notes name only pfd, outbuf and the kit's cells as
  simulated from the SPICE netlist, and the netlists it simulated for cp, lf and vco are the
  extracted ones.
- **schematic**: `signoff sim signoff/pirl.toml loop tuning pump pump_mc deadzone cpamp pnoise
  --schematic -j 4`, run beside the CI run at low priority. Every block is its hand-written
  schematic; cp, lf and vco carry no wire load, since their estimates were removed when they were
  drawn (see "Departures from the architecture, and open points").

No figure here is from the model, which is not built yet. tt is 1.8 V at 25 C; ss_cold is the
slow models at 1.62 V and -20 C with resistors and capacitors high; ff_hot is the fast models at
1.98 V and 85 C with resistors and capacitors low. sch is the schematic run, ext the extracted one.

| Figure | Row | Unit | tt sch | tt ext | ss_cold sch | ss_cold ext | ff_hot sch | ff_hot ext | Limit |
|---|---|---|---|---|---|---|---|---|---|
| loop freq_error_pct | lock_typical, lock | % | 1.96e-5 | 6.10e-5 | 0.00279 | 0.00075 | 2.14e-6 | 1.44e-8 | at most 0.1 |
| loop lock_time_ns | lock_time_tt, lock_time_slow | ns | 1800 | 1960 | 2340 | 2220 | 1560 (no row) | 1620 (no row) | at most 3000 (budget 1800 at tt, 2400 at ss_cold) |
| loop ripple_mv | ripple | mV | 0.190 | 0.197 | 0.298 | 0.264 | 0.180 | 0.162 | at most 5 |
| loop power_mw | power | mW | 0.837 | 0.965 | 0.687 (no row) | 0.809 (no row) | 1.392 (no row) | 1.508 (no row) | at most 2 at tt |
| loop vctrl_v, locked control voltage | none | V | 0.825 | 0.938 | 0.938 | 1.074 | 0.736 | 0.846 | |
| loop phase_offset_ps, ref to fb | none (F2) | ps | -0.98 | -0.19 | -22.7 | -22.8 | 1.57 | 7.19 | |
| loop phase_drift_ps, last 20 reference cycles | none (F2) | ps | 0.072 | 0.221 | 11.1 | 2.91 | 0.016 | 0.00006 | |
| loop duty_pct of out | none (F2) | % | 48.6 | 49.2 | 48.6 | 49.4 | 47.8 | 48.4 | |
| loop spur_dbc, 50 MHz from out's edge timing | none (F2) | dBc | -69.7 | -70.2 | -61.3 | -63.8 | -67.4 | -68.7 | |
| tuning f_0v3_mhz | tuning_low | MHz | 271.0 | 224.7 | 199.4 | 155.1 | 305.8 | 258.9 | at most 340 (stretch 300) |
| tuning f_1v5_mhz | tuning_high | MHz | 907.4 | 728.7 | 676.9 | 541.8 | 1082.0 | 871.6 | at least 460 (stretch 500) |
| tuning f_max_mhz, at vctrl = vdd | none (D3) | MHz | 1059.1 | 854.7 | 711.0 | 571.5 | 1358.6 | 1103.2 | shortest period above the divider's derated path ("Crossings") |
| pump mismatch_pct, 0.4 to 1.4 V | pump_mismatch | % | 0.790 | 0.324 | row at tt only | | | | at most 5 at tt |
| pump_mc mismatch_pct, folded, 30 samples | pump_mismatch_mc | % | -1.52 to 3.69 | -1.10 to 3.14 | | | | | at most 10 (mean plus three sigma) |
| pump_mc signed_mismatch_pct, 30 samples | none (F3) | % | mean -0.58, sigma 1.27 | mean -0.25, sigma 1.23 | | | | | |
| deadzone reversals | deadzone_monotonic | | 0 | 0 | 0 | 0 | 0 | 0 | at most 0 |
| deadzone slope_ratio | deadzone_slope | | 1.116 | 1.176 | 1.102 | 1.138 | 1.111 | 1.141 | at least 0.5 |
| deadzone wrong_sign | deadzone_sign | | 0 | 0 | 0 | 0 | 0 | 0 | at most 0 |
| deadzone reset_delay_ps | none (R4) | ps | 178.8 | 177.4 | 262.3 | 257.7 | 138.8 | 137.4 | 150 to 200 at tt, at most 300 |
| deadzone zero_crossing_ps | none (R4) | ps | 3.03 | 5.43 | -4.84 | -1.04 | 1.43 | 7.19 | |
| cpamp phase_margin_deg | pump_buffer_stability | deg | 77.9 | 79.6 | 81.5 | 80.9 | 72.7 | 74.6 | at least 60 |
| pnoise l_1mhz_dbc (an estimate from .noise) | phase_noise | dBc/Hz | -98.45 | -99.56 | row at tt only | | | | at most -90 at tt |
| pnoise resistor_share_pct, poly resistors at 1 MHz | none (F4) | % | 0.575 | 0.575 | | | | | |

The signed mismatch (Iup - Idn over their mean) is the figure that the folded row reads: with the
extracted pump its 30 samples have a mean of -0.25% and a sample standard deviation of 1.23%
(-2.53% to +1.76%), so the folded row's 3.14% is about 2.6 sigma of the signed spread. On the
schematic the mean is -0.58% and the sigma 1.27%.

The loop's phase margin, with the PFD's sampling delay taken as half a reference period, is 55.1,
58.2 and 53.7 degrees at tt, ss_cold and ff_hot, with crossovers of 3.74, 2.88 and 3.68 MHz
(`python3 -m pirl.loop`). Its inputs: Kvco of 753, 520 and 818 MHz/V, the least-squares slope of
the deadzone testbench's last four search points near lock in the extracted run; Icp of 30 uA;
R, C1 and C2 of the extracted filter from `make filter-values` on commit b5d8bf3's design (8.52,
9.43 and 7.57 kOhm; 22.2, 24.8 and 19.8 pF; 0.65, 0.73 and 0.57 pF), with C2 raised by 0.15 pF,
an estimate of the gates on vctrl. This is a calculation from measured figures, not the model
row loop_stability, which waits for the model.

Both lock-time rows are met with 26% margin or more on the extracted core, and ss_cold is within
its 2.4 us budget of "PIRL architecture" (Loop budget), but tt is not within its 1.8 us budget:
1960 ns extracted, 1800 ns on the schematic. In the extracted run's waveform at tt, vctrl (averaged
over 20 ns) first reaches its locked value at about 1.03 us, overshoots it by 39 mV at 1.12 us and
then settles, with a time constant near R times C1 (190 ns), to the 0.5 mV that the 0.1%
frequency window allows. "Departures from the architecture, and open points" keeps this open.

The crossings of the specified ranges, outside CI, are in doc/crossings.rst: the loop locks and
every block row is met at all four (`make crossings`).

Core area, the three drawn blocks as signoff measured them in the extracted run: cp 3039 um2, lf
13812 um2, vco 1019 um2, 17870 um2 = 0.0179 mm2 in all, against the 0.03 mm2 that "PIRL
architecture" (Power and area) allows.

![The drawn core: cp, lf and vco side by side](doc/figures/core_layout.png)

doc/figures/core_layout.png is made from the GDS of `make layout` by scripts/layout_png.py
(`$PYTHON_EXE scripts/layout_png.py`).

Run times of the extracted run, on this machine's 8 cores with each ngspice run on one thread:
the loop testbench from power-up to 3.01 us took 797 s at tt, 792 s at ss_cold and 814 s at
ff_hot (from the write of each run's deck to the last write of its log, while it shared the cores
with the other testbenches); signoff's spec check of pirl took 976 s and its faults check 689 s;
pump and vco took under a minute each; the whole of `.ci/run` took 28 min 24 s of wall time.

The rows that judge the model (loop_stability, model_lock_time_tt, model_lock_time_slow, the stretch
row jitter_stretch) and the divider's bench and flow rows are not measured yet; they stand in
signoff/pending with the parts that are not built (the model, the planted circuit fault that moves
a model figure, the model fault and the logic fault). Under doc/, "Departures from the
architecture, and open points" says where the blocks depart from the plan and which points are
still thin, "Design review" holds the review tables and the run times, "Crossings" the runs at
the crossings of the specified ranges, and "Design failures" the failures met on the way.

## Use

The project needs the machine's sign-off command `signoff`, with ngspice, Yosys, Magic, OpenSTA
(outside CI) and the sky130A PDK under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF
OPEN means that every failure is listed in signoff/pending.

```
make layout         # cp, lf and vco drawn by Magic into build/layout/ (GDS, never committed)
make lock           # one loop run from power-up at tt, with its lock figures
make check          # divider netlist, layout, measurement tests, signoff run on every configuration, open items
make crossings      # outside CI: the loop and the block testbenches at the four crossings
make divider-path   # outside CI: the divider's longest path in the kit's Liberty corners
make filter-values  # outside CI: the extracted filter's R, C1 and C2 at the three corners
```

`.ci/run` installs the Python packages in requirements.txt and runs `make check`.
