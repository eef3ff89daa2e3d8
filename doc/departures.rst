Departures from the architecture, and open points
=================================================

The blocks follow "PIRL architecture": its ports (Blocks), its loop budget (Loop budget), its
power budget (Power and area), its drawn core (Drawn core) and its macro (The whole macro drawn). Where the design departs from it,
or where a point is thin, it is written here with its reason. Figures that name "the landing run"
are from the run that the README's results table names; the others come from design runs of the
blocks' own testbenches that are not kept, and say so.

Departures
----------

Pump current and loop filter
   "PIRL architecture" (Loop budget) plans Icp of 20 uA (ibias times 2), R of 9 kOhm, C1 of 20 pF
   and C2 of 1.2 pF. To bring the lock time within its budgets, Icp is 30 uA (ibias times 3), R is
   8.5 kOhm, C1 is 17.5 pF as ten 1.75 pF units and C2 is 0.6 pF, about 0.8 pF at tt with the
   pump's and the ring's gates and wiring on vctrl (design failures, "Lock time at ss_cold over
   its budget" and "C1 chosen with the model"). The crossover is 3.0 to 3.8 MHz over the three
   corners instead of 2.5 MHz, and the phase margin with the sampling delay is 50.4 to 53.7
   degrees (the model testbench's loop_stability row, in the run that the README names).

Dump-node buffer
   The buffer's output sink is 50 uA with ten output units, so that it keeps 20 uA in its output
   stage while it sinks the 30 uA up current with the down current alone steered.

Pump ports
   cp has three ports more than the architecture lists: dump, the buffer's output and the steering
   switches' dump node, sense, the buffer's inverting input, and bwb, the complement of bw that the
   pump makes for the filter's switch. The top level joins dump to sense and bwb to the filter. The
   buffer's stability testbench opens the loop between dump and sense, which stay apart in the
   extracted cell.

Steering drive of the two branches
   "PIRL architecture" (Second loop bandwidth) has the steering drive of both branches pass through
   gates of the same kind and load. Each of the detector's four outputs drives one 1/2 um inverter
   in the pump, and each steering switch's gate is driven by a nand (for the PMOS switch to vctrl and
   the NMOS switch to the dump node) or a nor (for the other two) whose second input holds the
   setting: tied on in branch one, bwb or its complement in branch two. The inverters cross to the
   complement, so the switches to vctrl are still timed by the detector's inverter paths. They were
   added because the drawn pump's drive gates and wiring, fed straight from the detector, left runt
   up and dn pulses of 1.3 V at tt (design failures, "Runt pulses at the detector's outputs on the
   extracted pump"). Each path from the detector's flip-flops to a switch gate now has two more
   stages than before, one rising and one falling edge, which keeps the up and down paths alike
   across corners, and mp_dnd in the PFD was retuned for the new drive (2.8 um).

Feedback flip-flop
   The divider's flop that drives fb is the kit's dfrtp_2, the others dfrtp_1 (scripts/div8.tcl).
   The dfrtp_1's slower output edge at ss_cold put the detector's balance 22 ps away from that of a
   sharp edge (design failures, "Phase offset at ss_cold set by the edge of fb"). The flow starts
   from that netlist (SYNTH_NETLIST_FILES) instead of its own synthesis, which chose a dfrtp_1, and
   buffers the inputs alone, because on fb it chose a clkdlybuf4s15_1, weaker than the flop. Its
   timing-driven placement still puts a buf_4 between the dfrtp_2 and fb, so fb leaves the divider
   through a buf_4. The deadzone testbench drives fb the same way, from a dfrtp_2 with an a21oi_2 on
   its output and a buf_4 after it.

Divider correction path
   "PIRL architecture" (Blocks; Headroom at the slow corner) allows one inverter between flops. The
   self-correcting Johnson counter needs a correction term in front of the first flop; with every
   flop of the reset type (dfrtp_1, the set type being 0.5 ns slower, see the design failures) that
   term is an inverter followed by an and-or-invert gate (a21oi). A flop with both outputs does not
   shorten the path in this kit (design failures, "Ring maximum against the divider"). The path
   against the ring's shortest period is in "Crossings".

Wire loads of the drawn blocks
   Every block is drawn and has lost its estimated wire loads, so that LVS matches, and every
   testbench of signoff/pirl.toml simulates the extracted layouts with capacitance. A run with
   `--schematic` therefore simulates the blocks without any wire load, and the divider as the kit's
   cell netlists without junction areas.

Kit cells in the testbenches
   The divider runs as its routed layout, extracted. The testbenches that load the ring's output
   or drive fb without the whole divider use the kit's cells that the routed divider has there
   (clkbuf_8 as the clock root, dfrtp_2, a21oi_2 and buf_4 on fb), and every configuration
   extracts them from the kit's own layouts, so no cell runs from its SPICE netlist.

Divider clock load in the ring's testbenches
   The ring's probe, tuning, phase-noise and model testbenches load div_clk with the divider's
   clock root buffer and 3 fF for the wire to it. In the macro that wire is about 100 um and
   carries 12.6 fF with the buffer's branch (flat extraction of the macro). The divider's chain in
   outbuf isolates the ring from it, and the drawn buffer moved the ring's frequencies by under
   0.03 MHz, so the estimate is kept.

Open points
-----------

Model fault and the agreement goal
   signoff's faults check takes no goal ("fails = 'goals' is not a check that can catch a
   fault"), so the planted model fault cannot be aimed at model_agreement_tt_pct, which the
   architecture names for it. tests/test_model.py runs the model on the block figures of a tt run
   (tests/cases/model_params_tt.txt) and holds its lock time within 15% of the transistors' lock
   time of the same design, 1680 ns. It catches the planted slip, which moves the model's lock to
   2900 ns, and stands in for the goal in the faults check. The item is listed in signoff/pending
   with a reason that starts with 'tool:'.

What the model leaves out
   The model reads static curves: the ring's f(vctrl) with its load, the pump's Iup(vctrl) and
   Idn(vctrl) at DC, the detector's reset delay and skew at zero offset, the filter's R, C1 and
   C2, and the pump's start-up from power-up. The ring follows vctrl at once, the pump's switching
   edges and charge injection are not modelled, and the capacitance that the pump and the ring add
   to vctrl is read from an AC analysis at the ring's DC operating point, which is an estimate for
   a node that switches. The phase noise is a random walk of the ring's phase sized from the
   .noise estimate, with no flicker term. In the narrow setting it takes the narrow pump curves and
   the narrow filter's R, with the wide fit's C1 and C2, because the switch leaves the capacitors
   alone and the narrow fit differs from the wide one only by the segment node's capacitance, a pole
   far above the loop's band. Its lock time against the transistors' is in the README's results.

Divider reset removal
   The flow's SDC sets a false path for hold from rst_n, so its removal check is not timed, and
   recovery is. The release is asynchronous and happens once after power-up, and from the reset
   state only stage 0 loads a 1, so a release that one flop misses delays fb by one clock (design
   failures, "Hold repair on the reset input").

Divider clock per corner
   The flow's SDC clocks the divider at 1.5 ns, the slow corners' limit (the ring's shortest
   period against ss_n40C_1v60 is 1.514 ns), and both corners of the flow are repaired at that
   period. After routing, the flow testbench times the divider again one corner at a time with the
   routed parasitics: ss_n40C_1v60 at 1.5 ns and ff_n40C_1v95 at 0.889 ns, the ring's shortest
   period at any corner or crossing ("Crossings"). The rows take the worse of the two.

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

Phase offset in the narrow setting
   The narrow setting settles with fb further ahead of ref than the wide one (mode testbench, in
   the README's run), because the switches' own charge, which the detector's tuning leaves near
   zero in the wide setting, weighs three times as much against a third of the current. A locked
   loop sits where the net charge per reference cycle crosses zero, so the sign clause of the Dead
   zone row holds the static phase offset within 25 ps in each setting, on the blocks
   (signoff/pirl.toml and detector.toml) and on the macro (signoff/macro.toml).

Mode signal beside vctrl at the level above
   bwb swings the whole supply at a change of setting, and 4.9 fF of coupling to vctrl in the
   first drawing of the pump stepped vctrl by about 10 mV (design failures, "Mode signal beside
   vctrl in the first drawn pump"). Inside cp and lf it is kept away from vctrl. In the macro, vctrl
   climbs between two vss shields from the pump to the filter, and bwb crosses it once in metal3
   beside the pump's pins and climbs outside the right shield.

Drawing procs of the layout scripts
   The six layout scripts each define their own small drawing procs (rect, vias, taps, pins),
   which `duplicates` flags. A shared file of them is allowed but was not made, because moving the
   drawn blocks onto it would change drawings that this change does not otherwise touch.

What the macro leaves out
   The flat extraction of the macro holds every device and the capacitance of every wire, inside
   the blocks and between them, but no wire resistance: the supply rings, the straps and the
   signal wires are ideal conductors. It also leaves out the package and bond wires, the supply
   network's impedance and its decoupling outside the macro, and the substrate's coupling between
   the divider's and the ring's switching and vctrl. The lock at tt on the flat extraction
   therefore shows that the blocks are wired right and that their wiring capacitance is tolerated,
   not that the supply and substrate of a sensor's top level are quiet enough.

Detector outputs at the level above
   The pump takes all four of the detector's outputs on its top edge, in the order dnb, dn, up,
   upb, and the macro joins them by four metal2 wires of the same shape on two tracks above the
   straps, dn and dnb from the detector's left end and up and upb from its right end, so that no
   two of them cross. Each output carries 6.8 to 6.9 fF of wire in the macro, 2.2 to 2.3 fF more
   than the two blocks hold, and fb carries 9.5 fF, 6.7 fF more than the detector and the divider's
   buffer hold (flat extraction of the macro, gates excluded). The deadzone testbench of pirl.toml
   and detector.toml loads fb with those 6.7 fF and joins the four outputs by ideal nodes, which
   moves the balance by under 1 ps per femtofarad of their wire. The macro's configuration holds
   the three clauses of the Dead zone row in both settings on the flat extraction of the whole
   macro, with every wire, at each corner's locked vctrl (its deadzone testbench holds vctrl
   through a probe port). The crossings of both testbenches and the phase offsets of the macro's
   mode testbench (`make macro-offsets`) are in the README's results. The
   testbench of the blocks carries fb's wire as a capacitor taken from the macro, so a change of
   the divider's route or of the top cell's fb wire needs the macro's run to hold it.

Pump's sense input
   The pump's sense input is joined to its dump node at the level above by a metal5 wire over the
   pump, because the pump's own wiring reaches both pins only from inside.

