Departures from the architecture, and open points
=================================================

The blocks follow "PIRL architecture": its ports (Blocks), its loop budget (Loop budget), its
power budget (Power and area) and its drawn core (Drawn core). Where the design departs from it,
or where a point is thin, it is written here with its reason. Figures that name "the landing run"
are from the run that the README's results table names; the others come from design runs of the
blocks' own testbenches that are not kept, and say so.

Departures
----------

Pump current and loop filter
   "PIRL architecture" (Loop budget) plans Icp of 20 uA (ibias times 2), R of 9 kOhm, C1 of 20 pF
   and C2 of 1.2 pF. To bring the lock time at ss_cold within its 2.4 us budget, Icp is 30 uA
   (ibias times 3), R is 8.5 kOhm, C1 is 21 pF as twelve 1.75 pF units and C2 is 0.6 pF, about
   0.75 pF with the gates on vctrl (design failures, "Lock time at ss_cold over its budget"). The
   crossover is 2.9 to 3.7 MHz over the three corners instead of 2.5 MHz, and the phase margin
   with the sampling delay is 53.7 to 58.2 degrees by the calculation in pirl/loop.py from the
   extracted ring's Kvco slope at lock and the extracted filter (design review, F1).

Dump-node buffer
   The buffer's output sink is 50 uA with ten output units, so that it keeps 20 uA in its output
   stage while it sinks the 30 uA up current with the down current alone steered.

Pump ports
   cp has two ports more than the architecture lists: dump, the buffer's output and the steering
   switches' dump node, and sense, the buffer's inverting input. The top level joins them. The
   buffer's stability testbench opens the loop between these two ports, which stay apart in the
   extracted cell.

Divider correction path
   "PIRL architecture" (Blocks; Headroom at the slow corner) allows one inverter between flops. The
   self-correcting Johnson counter needs a correction term in front of the first flop; with every
   flop of the reset type (dfrtp_1, the set type being 0.5 ns slower, see the design failures) that
   term is an inverter followed by an and-or-invert gate (a21oi). A flop with both outputs does not
   shorten the path in this kit (design failures, "Ring maximum against the divider"). The path
   against the ring's shortest period is in "Crossings".

Wire loads of the drawn blocks
   cp, lf and vco have lost their estimated wire loads, so that LVS matches, and every testbench
   of signoff/pirl.toml simulates their extracted layouts with capacitance. A run with
   `--schematic` therefore simulates these three blocks without any wire load. pfd and outbuf keep
   their estimates.

Kit cells without junction areas
   Every hand-written MOSFET in ip/ has junction areas. The divider is built from the kit's
   sky130_fd_sc_hd SPICE netlists, which give none; they run as the kit ships them.

Open points
-----------

Lock time at tt against its budget
   "PIRL architecture" (Loop budget) budgets 1.8 us at tt and 2.4 us at ss_cold. In the landing
   run on the extracted core, ss_cold locks in 2220 ns, within its budget, but tt takes 1960 ns
   (1800 ns on the schematic); both rows, at most 3000 ns, are met. The tail is the settling after
   vctrl's first overshoot (39 mV at tt, from vctrl averaged over 20 ns in that run's waveform),
   with a time constant near R C1, about 190 ns, down to the 0.5 mV that the 0.1% window of the
   lock definition allows. Shortening it means a higher zero (smaller R C1) with the crossover
   raised to keep the phase margin, or less overshoot; neither was tried in this landing, and the
   model of the next stage is the place to choose between them before lf is drawn again.

LVS while drawing
   While the blocks were drawn, `signoff extract` wrote the extracted netlists but printed no LVS
   verdict, so the match of each drawn block was read from `signoff run signoff/pump.toml --only
   lvs` (and vco.toml). The LVS items in the README's runs come from the full `signoff run`.

MIM extraction
   Magic's extraction of this kit counts the metal4 over each MIM top plate as coupling to the
   metal3 bottom plate, about 0.08 fF/um2, which the top plate shields in silicon. The extracted
   filter therefore carries about 4.5% more C1 and 5.7% more C2 than drawn, which slows the
   extracted loop slightly. It is left as extracted.

Kit DRC deck and MIM rules
   The kit's KLayout deck names its MIM rules capm.2b, capm.3, capm.5, capm.8 and capm.11 against
   metal2, via2 and via rather than metal3 and via3, so it can miss errors near a MIM. Magic's full
   rules check the right layers and pass every drawn cell.

PFD charge at zero offset under mismatch
   No row of the specification holds the PFD's net charge at zero offset under mismatch. A design
   run of the first PFD and pump gave a spread of about 0.18 fC (one sigma, schematic); it has not
   been run on the extracted pump.
