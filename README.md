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

RESULTS

## Use

The project needs the machine's sign-off command `signoff`, with ngspice, Yosys and the sky130A
PDK under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF
OPEN means that every failure is listed in signoff/pending.

```
make lock     # one loop run from power-up at tt, with its lock figures
make check    # divider netlist, measurement tests, signoff run on every configuration, open items
```

`.ci/run` installs the Python packages in requirements.txt and runs `make check`.
