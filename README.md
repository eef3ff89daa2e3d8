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
| cp | ip/cp.spice | bias mirror fed by ibias, cascoded PMOS source and NMOS sink, steering switches, dump-node buffer |
| lf | ip/lf.spice | 9 kOhm res_high_po in series with 20 pF, and 1.2 pF from vctrl to vss (cap_mim_m3_1) |
| vco | ip/vco.spice | three inverters joined by transmission gates, gate drive for vctrlb, restoring tap to clk |
| outbuf | ip/outbuf.spice | tapered chain to out, separate small chain to div_clk |
| div8 | rtl/div8.sv | self-correcting four-flop Johnson counter, synthesised to sky130_fd_sc_hd by `make div8` |
| pirl | ip/pirl.spice | top level, included by the testbenches |

## Results

All figures below are from the schematic (hand-written blocks with estimated wire loads and the
synthesised divider as the kit's transistors); none is from an extracted layout or from the model,
which are not built yet. They were printed by one run: `.ci/run` (`make check`, which calls
`signoff run signoff/pirl.toml`) on a clean clone of commit afb1f9b on 2026-12-23, verdict
SIGNOFF OPEN with every failure on the pending list. tt is 1.8 V at 25 C; ss_cold is the
slow models at 1.62 V and -20 C with resistors and capacitors high; ff_hot is the fast models at
1.98 V and 85 C with resistors and capacitors low.

| Figure | Row | Unit | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| loop freq_error_pct | lock_typical, lock | % | 4.85e-5 | 0.00414 | 5.34e-5 | at most 0.1 |
| loop lock_time_ns | lock_time_tt, lock_time_slow | ns | 2300 | 2660 | 2180 (no row) | at most 3000 |
| loop ripple_mv | ripple | mV | 0.1045 | 0.1734 | 0.0839 | at most 5 |
| loop power_mw | power | mW | 0.798 | 0.636 (no row) | 1.369 (no row) | at most 2 at tt |
| loop vctrl_v, locked control voltage | none | V | 0.943 | 1.067 | 0.867 | |
| tuning f_0v3_mhz | tuning_low | MHz | 239.7 | 178.7 | 268.1 | at most 340 (stretch 300) |
| tuning f_1v5_mhz | tuning_high | MHz | 766.3 | 595.1 | 857.9 | at least 460 (stretch 500) |
| tuning f_max_mhz, at vctrl = vdd | none (R2) | MHz | 957.4 | 644.0 | 1214.5 | below 667 at ss_cold, for the divider |
| pump mismatch_pct | pump_mismatch | % | 0.735 | row at tt only | row at tt only | at most 5 at tt |
| pump_mc mismatch_pct, 30 samples | pump_mismatch_mc | % | -1.42 to 3.69 (mean -/+ 3 sigma) | | | at most 10 |
| deadzone reversals | deadzone_monotonic | | 0 | 0 | 0 | at most 0 |
| deadzone slope_ratio | deadzone_slope | | 1.148 | 1.108 | 1.135 | at least 0.5 |
| deadzone wrong_sign | deadzone_sign | | 0 | 0 | 0 | at most 0 |
| deadzone reset_delay_ps | none (R4) | ps | 178.8 | 262 | 138.4 | 150 to 200 at tt, at most 300 |
| deadzone zero_charge_fc | none (R4) | fC | -0.094 | +0.095 | -0.035 | |
| cpamp phase_margin_deg | pump_buffer_stability | deg | 85.4 | 84.4 | 84.3 | at least 60 |
| pnoise l_1mhz_dbc (an estimate from .noise) | phase_noise | dBc/Hz | -98.57 | row at tt only | row at tt only | at most -90 at tt |

The rows that judge the model (loop_stability, model_lock_time_tt, model_lock_time_slow, the stretch
row jitter_stretch) and the divider's bench and flow rows are not measured yet; they stand in
signoff/pending with the parts that are not built (the drawn core, the model, the planted circuit,
model, layout and logic faults). Under doc/, "Departures from the architecture, and open points" says
where the blocks depart from the plan and which points are still thin, "Design review" holds the
plan's review table and the run times, and "Design failures" the failures met on the way.

## Use

The project needs the machine's sign-off command `signoff`, with ngspice, Yosys and the sky130A
PDK under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF
OPEN means that every failure is listed in signoff/pending.

```
make lock     # one loop run from power-up at tt, with its lock figures
make check    # divider netlist, measurement tests, signoff run on every configuration, open items
```

`.ci/run` installs the Python packages in requirements.txt and runs `make check`.
