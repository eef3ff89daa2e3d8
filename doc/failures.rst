Design failures
===============

Each entry is a failure met while the blocks were designed, drawn or verified, with its cause
and the fix that stands in the netlist or script. Figures inside an entry come from `signoff sim`
runs of the block's own testbench (tuning and pnoise for the VCO; pump, pump_mc and cpamp for the
charge pump; deadzone for the PFD; loop for the whole PLL), from calibration decks run while the
block was designed, or from a behavioural model of the loop written for the design and not kept.
None of those runs is kept. Each entry says whether its figures are from the schematic (with the
estimated wire loads, until the block was drawn) or from the extracted layout. The final figures
are in the README's results table, from the run that it names.

VCO
---

Plain transmission-gate ring locked on the threshold knee
   With the gates alone, the ring locked where the NMOS gate just turns on, and Kvco was 1.2 to
   1.4 GHz/V. A 41 kOhm res_high_po path across each gate and a degenerated replica in the gate
   drive brought Kvco to 650 to 715 MHz/V.

Gate drive stopped tracking
   A PMOS diode too small for the replica NMOS pushed the replica into triode, and vctrlb stopped
   moving with vctrl. The diode and the replica were rebalanced.

MOS weak paths loaded the ring
   Weak paths made of an NMOS at vdd and a PMOS at ground added channel capacitance, moved lock to
   1.16 to 1.46 V and stalled the floor. A poly resistor replaced them.

Resistor values from w and l were off
   The kit's res_high_po has an effective width and head resistance, so values worked out from the
   sheet resistance were wrong. Each resistor was sized with a calibration deck.

Ring too fast at the top of the range
   Without a series resistor between each inverter and its gate, f at vctrl = vdd reached about
   900 MHz at ss_cold, above the 667 MHz that the divider's timing allows. A 1.6 kOhm resistor in
   series brought it to 644 MHz.

Ring maximum against the divider
   The ring reached 749 MHz at vctrl = vdd with the slow models at 1.62 V and -20 C and the
   resistors low (schematic), against a derated divider path of 1.337 ns (748 MHz) in the kit's
   ss_n40C_1v60 Liberty. A flip-flop with both outputs (dfrbp_1) was tried first to save the
   inverter of the correction path, but its Q_N arrives 0.97 ns after the clock against 0.82 ns
   for Q and the inverter together, so the path grew. On the schematic the series resistor went
   from 1.6 to 2.1 kOhm and the transmission gates from 3.3 and 3.2 um to 6 and 5 um instead,
   which flattens the tuning curve above lock. After extraction the resistor came back to 1.5
   kOhm (next entries), and the extracted ring's maximum is compared with the divider in
   "Crossings".

Variants without their junction areas
   While the transmission gates were resized, the first variants kept the junction areas of the
   old widths. They ran about 4% fast, and the first netlist built from them locked at 1.114 V at
   ss_cold instead of the expected 1.07 V (schematic). Junction areas are now recomputed with every
   width.

Extraction slowed the ring
   The first drawn ring gave 467 MHz at 1.5 V at ss_cold (extracted), 7 MHz above the 460 MHz of
   tuning_high, and its locked vctrl rose to about 1.2 V. The layout puts 8.4, 4.7 and 8.1 fF on
   the a, x and b nodes against the estimates of 3, 1 and 2 fF. The series resistor went from 2.1
   to 1.5 kOhm and the degeneration resistor from 2.9 to 2.4 kOhm, sized on the schematic with the
   extracted wiring capacitance added, which gave 542 MHz at 1.5 V at ss_cold on the extracted
   ring. The ring's maximum stays below the divider's limit because extraction slowed it too (see
   "Crossings").

Unequal stage loads in the first ring layout
   With equal wire lengths alone, b3 carried 6% more capacitance than b1 and b2, and the tap's
   gate put 6 to 8% more on a3. Thin vss shields at every stage boundary and a dummy metal stub on
   a1 and a2 bring each group within 1.5% (extracted).

Lock at ss_cold above 1.1 V
   A gate-drive diode matched in width to the tuning PFETs put the ss_cold lock at 1.10 to 1.12 V.
   The kit gives narrow PFET fingers a threshold 30 to 60 mV lower, least so at ss_cold, so the
   diode was built from 0.42 um fingers and the lock moved to 1.066 V.

Charge pump
-----------

Lock time at ss_cold over its budget
   With Icp of 20 uA, R of 9 kOhm, C1 of 20 pF and C2 of 1.2 pF, lock took 2660 ns at ss_cold
   (schematic, first landing) against the budget of 2.4 us. A behavioural model of the loop showed
   that, with the phase margin held at 50 degrees or more including the sampling delay and the
   crossover kept under a fifteenth of the reference, no filter for 20 uA brought ss_cold under
   2.3 us, because the slew through the stalled band of the ring is set by Icp over C1. Icp went
   to 30 uA (three mirror units), with R of 8.5 kOhm, C1 of 21 pF and C2 of 0.6 pF, and the dump
   buffer's sink to 50 uA so that it keeps 20 uA in its output stage with the down current alone
   steered. Lock then took 2140 ns at ss_cold on the schematic.

Lock time at tt over its budget
   With twelve C1 units (21 pF) on the extracted core, tt locked in 1960 ns against the 1.8 us
   budget of "PIRL architecture" (Loop budget), although ss_cold met its 2.4 us. vctrl overshot by
   about 39 mV after its slew and settled with a time constant near R C1 (about 190 ns) to within
   the 0.5 mV that the 0.1% lock window allows. The rows (at most 3000 ns) were met. It was mended
   with the model, by C1 of ten units (Model, "C1 chosen with the model").

Buffer offset
   A five-transistor buffer left 5 to 15 mV of systematic offset between the dump node and vctrl,
   from the drain-voltage mismatch of its load at about 35 dB of gain. It became a two-stage
   amplifier whose output PMOS runs at the same current density as the loads.

Buffer input range
   Buffer loads at L = 1 um (PMOS threshold about 1.1 V at ss_cold) ended the input range near
   1.1 V. The loads went to L = 0.25 um.

Mirrors in triode at ss_cold
   The NMOS mirrors sat in triode at ss_cold, and the cascode of the leg that feeds the PMOS
   reference had under 0.1 V, so Iup was 1.25% low. The NMOS mirror moved to W/L 8/2.5 and the
   PMOS bias resistor was trimmed.

Charge held on the switch node
   Wide PMOS cascodes on the switch node stored charge while both switches were off and released
   it with a time constant near 0.3 ns, so up pulses lost about 18% of an edge time (-0.15 fC). The
   output cascode was narrowed and the PMOS switch widened to 4 um. That moved the reference
   cascode's drain, so a replica switch was added to the reference branch.

Cascode density
   Widening the NMOS leg cascode alone raised Iup by 2 to 5%, because its current density no
   longer matched the reference cascode. It was put back.

Switch-node spread under mismatch
   Minimum NMOS switches moved the switch node by 20 mV (sigma) between states under mismatch,
   giving 0.23 fC of charge spread. At W/L 2/0.3 the spread fell to 0.116 fC.

Buffer stability with dn alone asserted
   With a 25 uA output sink, only 5 uA was left in the buffer's output stage when dn alone was
   asserted. The compensation zero moved into the right half-plane and the phase margin was 31
   degrees. A 40 uA sink, about 8 kOhm of nulling resistance and eight output units restored 74 to
   88 degrees in every steering state.

Second setting's steering drive through transmission gates
   The first drive for the split branches fed every steering switch's gate through a
   transmission gate, always on in branch one and opened in the narrow setting in branch two, with
   pulls that then held the switches. At ss_cold both halves of each gate sit near threshold at
   mid-supply, so the switch edges slowed and the net charge at zero offset went to +2.2 fC, with
   the zero crossing at -43.5 ps and one wrong sign beyond 25 ps (deadzone testbench, schematic).
   Each gate became a nand or a nor whose second input holds the setting, driving the switch rail
   to rail at every corner.

Charge at zero offset with the nand and nor drive
   With the nand and nor drive fed straight from the detector, the net charge at zero offset was
   -0.43, -0.42 and -0.59 fC at tt, ss_cold and ff_hot (zero crossing 11.7, 11.4 and 15.8 ps,
   schematic, fb from a source), because both switches to vctrl were then timed by the detector's
   transmission-gate paths. The PFD's mp_dnd at 2.0 um in place of 2.55 um brought it to -0.14,
   +0.35 and -0.41 fC (schematic, fb from the divider's flop).

Runt pulses at the detector's outputs on the extracted pump
   On the first drawn pump each of the detector's outputs drove the gates of both branches' drive
   gates and 7 to 10 fF of wire, with 3.7 fF between dn and dnb, against the single switch gate
   that its final inverters were sized for. At tt the up and dn pulses at zero offset peaked at
   1.30 and 1.32 V of 1.8 V, and the reset delay read at mid-supply fell from 170 to 88 ps
   (deadzone testbench, extracted cp, schematic pfd). The rows still held, but the detector no
   longer switched the pump with full pulses. Each output now drives one 1/2 um inverter beside
   its pin in the pump, which crosses to the complement (upb drives the gates of the switches to
   vctrl, up those to the dump node, and likewise for dn and dnb), so the switches to vctrl are
   again timed by the detector's inverter paths. mp_dnd went to 2.2 um, which gives -0.09, -0.04
   and -0.14 fC at zero offset at tt, ss_cold and ff_hot (schematic).

Mode signal beside vctrl in the first drawn pump
   The first drawing of the pump with its mode logic ran the bwb pin wire beside the vctrl wire
   to the right edge, 4.9 fF of coupling in the extracted cp. Each change of setting swings bwb
   over the whole supply, so vctrl jumped by about 10 mV at every switch (peak excursion of the
   period-averaged vctrl -9.9 and +9.6 mV at tt, against 1.1 and 0.4 mV on the schematic), and
   the largest 20-cycle error after the first switch rose to 0.058, 0.040 and 0.068% at tt,
   ss_cold and ff_hot against 0.1% (mode testbench, extracted core). bwb now leaves the pump away
   from vctrl, with vss between them.

Detector balance on the extracted pump
   With the extracted pump the net charge at zero offset rose to +0.54, +0.92 and +0.34 fC in the
   wide setting and +0.30, +0.31 and +0.24 fC in the narrow one at tt, ss_cold and ff_hot (mp_dnd
   2.2 um, deadzone testbench), a zero crossing of -20 ps in the narrow setting at tt. The wiring
   of the drive gates and the switch nodes had added to the switches' charge. mp_dnd went to
   2.8 um, which gives +0.03, +0.08 and +0.02 fC wide and +0.13, 0.00 and +0.13 fC narrow on the
   extracted pump with fb from the divider's dfrtp_2.

Filter switch's unused gate contact
   The filter's 10/0.15 um switch was first generated with gate contacts at both ends. The unused
   one left an isolated metal1 pad of 0.067 um2, under the minimum area in both decks (m1.6 in
   KLayout's, met1.6 in Magic's). The switch is drawn without it and its gate is wired from the
   other end.

PFD
---

Complementary outputs skewed across corners
   An inverter against a transmission gate, both driving the pump's switches directly, gave 20 to
   60 ps of skew between up and upb at ss_cold and ff_hot, because the gate's delay moves
   differently from an inverter's. The pair was moved one stage back, in front of identical final
   inverters, and the skew fell to 6 ps or less.

Keeper across the complementary pair
   Weak cross-coupled inverters across up and upb made the skew worse (13 to 34 ps), because the
   rising output fights the keeper's NMOS. They were removed.

Reset delay too long
   The first reset chain gave 200 to 228 ps at tt. Only the edges that assert the reset were sized
   up, which gave 176 ps at tt and 261 ps at ss_cold.

Net charge at zero phase offset
   With the first PFD, pfd and cp together gave +0.35 fC at zero offset at tt (17 ps times Icp),
   against a budget of 12 ps. The pump alone, driven with exactly complementary edges, gave
   -0.04 fC. The up pump's switch to vctrl was driven by the inverter path and the down pump's by
   the transmission-gate path, so their timing differences added up, and at the set edge dnb fell
   late against dn, which left the dump switch on and sent about 0.3 fC of down charge to the dump
   node. The down side got one more inverter, so both switches to vctrl are driven by the inverter
   path, and mp_dnd (2.55 um) sets where dn ends. The charge at zero offset was then -0.09, +0.10
   and -0.04 fC at tt, ss_cold and ff_hot (schematic); the README's results give the drawn
   detector's.

Keepers doubled the width spread
   Weak cross-coupled keepers between the complementary nodes, with a faster reset chain, also
   reached 0.09 fC, but doubled the spread of the dn pulse width under mismatch (7.8 ps sigma).
   They were dropped for the change of inverter order above.

Phase offset at ss_cold set by the edge of fb
   The loop settled with fb 24.8 ps ahead of ref at ss_cold (extracted core), while the deadzone
   testbench put the zero of the net charge at -1.04 ps. The testbench drove fb from a source with
   100 ps edges, the loop from the divider's dfrtp_1, whose output at ss_cold rises in 101 ps from
   20 to 80% with a slow tail above 1.3 V, against 60 ps for the source. With fb from that flop
   and its a21oi load, the zero crossing moved from -7.4 to -30.5 ps at ss_cold (schematic), past
   the 25 ps of deadzone_sign, and by -6 and -2.5 ps at tt and ff_hot. Inverters in front of the
   detector's inputs did not help, because their own delay follows the slope of their input.

   A dfrtp_4 in place of the last flop gave an edge of 59 ps and moved the balance by 1.7 ps from
   the source's, but its slower clock to q made its path through the correction term the
   divider's longest, 1.506 ns derated in ss_n40C_1v60 against 1.337 ns, within 8 ps of the
   ring's shortest period at slow_cold_low_passives. The flop that drives fb is the kit's
   dfrtp_2 (scripts/div8.tcl), whose edge rises in 67 ps and moves the balance by 6.1 ps from the
   source's at ss_cold (22.4 ps for the dfrtp_1, schematic pump), and the divider's longest path
   stays 1.337 ns. The deadzone testbench drives fb from that flop with its a21oi load, as in the
   loop.

Reset pulse of the drawn detector
   Drawn and extracted, the detector's reset pulse grew from 171 ps at tt (schematic with its
   estimated wire loads) to 230 ps at tt and 323 ps at ss_cold, over the 300 ps allowed, because
   the nets of the reset loop carry 2 to 5 fF of wire where 1 to 2 fF had been estimated. A new
   order of the columns and tracks gained about 10 ps. The asserting edges were sized up again
   (mp_delay1 from 1.3 to 2.8 um, mn_delay2 from 1.3 to 1.6 um, mp_clear from 2.5 to 2.8 um, and
   mn_state from 1 to 1.6 um, whose falling edge ends the reset), and mp_delay2, on the release
   edge, went from 1.5 to 0.84 um to lighten delay1. The pulse is now 182, 249 and 138 ps at tt,
   ss_cold and ff_hot (extracted detector and pump, deadzone testbench).

Output paths of the drawn detector out of step
   The drawn cell's wiring left upb falling 14 ps after up rose at tt (22 ps at ss_cold), and dn
   14 ps late against dnb on the other edge, so the deadzone testbench found charge of the wrong
   sign at +25 ps at ss_cold in the narrow setting (zero crossing at 35.3 ps, extracted). The
   pmos of the inverters beside the transmission gates (mp_upbp, mp_dnp) went from 1.5 to 2 um,
   which put the zero crossing within 12 ps at every corner in both settings.

Divider
-------

Set flip-flop too slow
   A self-correcting Johnson counter with one gate on each path needs a set-type flip-flop
   (dfstp_1), which is 0.5 ns slower from clock to output at ss_n40C_1v60 and failed setup. Every
   flip-flop is reset-type (dfrtp_1), and the correction term before the first flop is an
   inverter and an and-or-invert gate.

Blackbox cells without directions
   Yosys's check reported the flip-flop outputs as undriven, because the kit cells were read as
   blackboxes without port directions. The Liberty file is now read with read_liberty -lib first.

Hold repair on the reset input
   In the first flow run, hold repair put a 1.09 ns delay chain on rst_n to meet its removal check,
   which took the slow corner's setup slack down to 0.08 ns. The release of rst_n is asynchronous
   and happens once after power-up. From the reset state only stage 0 loads a 1, so a release that
   one flop misses delays fb by one clock and leaves the count legal. The SDC therefore sets a
   false path for hold from rst_n, and recovery is still timed (scripts/flow/div8.sdc).

Core too small for the power grid
   A 30 um square core stopped pdngen with PDN-0185, because no met5 strap fitted. The core is
   40 um square in a 50 um die.

Flow's own synthesis and port buffer on fb
   Run on rtl/div8.sv, the OpenROAD flow synthesised the divider itself and mapped the flop that
   drives fb to a dfrtp_1, and its port buffering put a clkdlybuf4s15_1, weaker than the flop, on
   fb. The flow now starts from the project's Yosys netlist (SYNTH_NETLIST_FILES), which keeps the
   dfrtp_2, and buffers the inputs alone (BUFFER_PORTS_ARGS). Its timing-driven placement still
   puts a buf_4 after the dfrtp_2, so fb leaves through a buf_4.

Divider's pins without drawing metal
   The flow writes its pins on the pin purpose of the metal alone, and the router stops short of
   a pin's far end, so the labels of clk, rst_n and fb sat on no drawn metal and LVS of the routed
   divider failed. scripts/flow/pins.py draws metal under every pin shape of the top cell.

Divider's net _0_ extracted as ground
   With the divider simulated from its extracted layout, fb never toggled in the loop testbench.
   The netlist written from the flow names the correction term's output _0_, and signoff's
   extraction, which carries the schematic's net names, named that net 0, which ngspice takes for
   ground, so the first flop's input was held low. In the macro's flat extraction the same net
   is xdiv__0 and the loop locked. scripts/div8_spice.py now gives every net a name that starts with
   a letter (n_0_).

Macro
-----

Ring's output reachable only in metal1
   The ring's clk left its tap inverter on a 0.23 um strip of metal1 between vss on two sides, with
   no room for a via, so the level above could not reach it. The ring is 0.35 um wider, the strip
   widens to take a via, and clk leaves on metal2 at the ring's top edge, beside the buffer.

Top cell's vias without cuts
   The first top cell inset each via's cut inside the rectangle it was given, so its smallest vias
   were left with no cut, and LVS of the macro found the pump's vdd and its bw input open. Each via
   is now drawn from its cut, with both metals around it by the cut's enclosure.

Straps beside the pump's MIM capacitor
   The first vdd strap above the pump ran 1.2 um from the bottom plate of the pump's MIM capacitor,
   against the 1.34 um that capm.11 needs (Magic) and the 1.2 um of capm.2b_a (KLayout). Both
   straps moved up by 0.5 um.

Stubs that balanced the detector's outputs coupled them
   In the first macro dn and dnb crossed the pump in metal4 to its bottom pins, while up and upb
   reached its top pins in a few micrometres of metal2, so up and upb carried 6.7 and 6.8 fF against
   10.5 and 11.2 fF for dn and dnb (flat extraction of the macro). A metal4 stub on each of up and
   upb, over the pump beside that crossing, brought the four to 11.6 to 12.9 fF, but coupled up to
   dn by 2.7 fF and upb to dnb by 2.2 fF, against 0.3 fF without them. With the stubs the macro's
   loop at tt settled with fb 31.4 ps ahead of ref (a CI run stopped after the macro's configuration
   had passed), without them 27.6 ps ahead (CI run of 8070073), against 6.9 ps for the blocks
   without the wiring between them. The stubs were removed, and the next entry mends the cause.

Dead-zone sign of the drawn macro
   On the flat extraction of the first macro the net charge per reference cycle crossed zero at
   -55.2 ps at ss_cold in the wide setting and at -61.0 ps in the narrow one, with the wrong sign at
   -50 and -25 ps in both, where the detector and pump joined by ideal nodes crossed at -9.3 ps
   (deadzone testbench of macro.toml, vctrl held through a probe port). The macro's loop had
   settled where its charge crosses zero, with fb 27.6 ps ahead at tt, and no row had looked
   at the detector with its wiring. Three causes added up, each measured with the deadzone
   testbench of the blocks and capacitors for the macro's wiring. The final inverters of 1/1.4 um
   rise more slowly than they fall, so each femtofarad on an output widened the up pulse against
   the dn pulse, by about 3 ps of offset per femtofarad at ss_cold. dn and dnb carried 5.3 and
   6.0 fF more wire than the blocks hold, up and upb 2.8 fF more. fb, which the testbench drove
   from the divider's buffer with no wire, carries 6.7 fF inside the divider and in the macro, and
   its slower edge sets the fb flip-flop later, by a further 4 to 14 ps.

   The pump now takes all four outputs on its top edge and the macro joins them by four metal2
   wires drawn alike, 6.8 to 6.9 fF each in all. The final inverters are 1.4/2.8 um, under 1 ps per
   femtofarad at every corner, and the deadzone testbench loads fb with its 6.7 fF. With these
   alone the macro crossed at -10.1, -16.1 and -13.4 ps in the wide setting and -16.1, -9.3 and
   -22.9 ps in the narrow one at tt, ss_cold and ff_hot, within 2.1 ps of the sign clause at
   ff_hot. On the blocks with the wiring as capacitors, mp_dnd at 3.0 um, the most its column
   takes, moved the crossings by only 3 to 7 ps, and mn_upd at 0.7 um with it by 29 to 47 ps, with
   a wrong sign at ss_cold. mn_upd at 0.84 um, which starts the up current later, puts the
   macro's crossings at +3.9, +0.8 and +0.3 ps (wide) and -2.3, +6.0 and -8.3 ps (narrow). These
   are design runs of the macro's deadzone testbench; the README gives the CI run's.

Model
-----

Model locked 100 ns early
   The first model at tt locked in 1860 ns against the transistors' 1960 ns (design with twelve
   C1 units). A 300 ns transistor run of the loop at tt that saved up, dn and vctrl showed up
   asserted from 125 ns while vctrl stayed at ground until about 165 ns, because the pump's source
   bias settles slowly after power-up. The pump alone from power-up (bench/model_startup.sp)
   reaches half its source current at 170 ns at tt. The model testbench now measures each
   current's share of its final value after power-up, and the model scales the pump by it. The
   model's lock at tt moved to 1920 ns.

Tuning sweep short of the supply
   The model's tuning sweep stepped by 100 mV from 0 V and stopped at 1.6 and 1.9 V at the 1.62 and
   1.98 V corners, and the model testbench refused it. The sweep's last point is now the supply.

Fine steps of the tuning sweep missed the schematic's lock at ff_hot
   The model testbench swept the ring in 20 mV steps from 0.7 to 1.2 V only, and refused a lock
   less than 50 mV inside that band. The schematic locks at 0.734 V at ff_hot, so the schematic
   run of the drawn-core landing had no model figure there. The fine steps now cover 110 mV on
   each side of the crossing that the 100 mV steps find (0.64 to 0.84 V at ff_hot on the
   schematic).

C1 chosen with the model
   The lock at tt took 1960 ns on the extracted core against the 1.8 us budget of "PIRL
   architecture" (Loop budget), with a tail near R C1. The model, run on the block figures of the
   tt run of that design with R and C1 scaled, gave 1920 ns as drawn, 1600 ns with C1 at 0.8 times
   (phase margin 51.8 degrees) and 2040 ns with R at 1.2 times. With ten units in place of twelve
   it gave 1700 ns at tt, 1900 ns at ss_cold and 1420 ns at ff_hot, with phase margins of 52.4,
   53.8 and 50.4 degrees from pirl/loop.py. C1 is now ten units, a 4 by 3 array without the ends
   of its middle row, so its centroid stays at the centre. The transistor figures of that design
   are in the README.

Capacitors of the narrow fit stepped vctrl
   The first model with both settings took each setting's own fit of R, C1 and C2 and kept the
   charge on C1 and C2 at a switch. The narrow fit reads C2 about 0.2% larger, because the
   segment's node capacitance sits in series with C1, so each switch stepped vctrl by about
   1.6 mV. C1 and C2 are the same capacitors in both settings, so the model now takes the wide
   fit's C1 and C2 in both and switches R alone.

Testbenches
-----------

Buffer testbench held one steering state
   The first version of the three-state buffer testbench compared the state name as a string in
   ngspice's control language, and created its vectors after the first analysis, where later
   plots cannot see them. Every state ran as the idle one. States are now numbers, and the
   vectors are created before the first analysis.

Resistor noise read from the wrong plot
   After a one-point noise analysis ngspice makes no integrated plot, so `setplot previous`
   selected the operating point and the summary held node voltages. The summary is printed
   straight after the analysis.

Reset-chain fault not caught
   A planted fault that takes the flip-flops' reset straight from the NAND, skipping the delay
   chain, shortened the reset pulse to 115, 169 and 86 ps at tt, ss_cold and ff_hot (schematic),
   and every deadzone row still passed, because the pump settles well within that time. The
   planted PFD fault is therefore the swapped output drivers, which the deadzone_sign row
   catches at every corner.

Falling charge curve crashed the testbench
   The slope ratio raised an error for a charge curve that falls at 100 ps, so the deadzone
   testbench crashed on a PFD with swapped outputs instead of printing its wrong signs. The ratio
   is now computed for any curve that is not flat, and the sign errors are counted by the
   reversals and wrong_sign figures.

Measure results out of reach of the control block
   .meas lines in the netlist printed their results, but the vectors were not available to the
   control block after run, so the pump currents at lock came out empty. The measurements are made
   with meas commands inside the control block.

Parameters inside the control block
   {vdd} is not substituted inside .control. Thresholds there are taken from v(vdd), and steering
   states are set by sources in the netlist.

Last window of a run ending on its last edge
   The mode testbench's run, and the model's mode run, first stopped exactly where their last
   20-cycle window ends, so the window reached past the last rising edge of out and the run
   failed. Both runs now go 10 ns past the last window, as the loop testbench's 3.01 us run does
   for its window ending at 3 us.

CI over its aim with the mode testbench
   The first CI run with both settings (a clean clone of commit a5dd98f, SIGNOFF PASS for every
   configuration) took 51 min 40 s. Its spec check took 1970 s: the mode testbench's runs, whose
   rows come last, started at 985 s, once every earlier testbench had taken its core, and ran
   933 to 981 s; 30 pump_mc samples of about 100 s each had held five cores for 11 minutes
   before them. Its faults check took 1105 s, of which the PFD fault's three deadzone runs took
   1104 s one after another, since signoff gives each of the seven faults one core. Each
   pump_mc sample and each command testbench found the locked vctrl in 12 probes of the ring
   by halving, and read the pump's currents from an 800 ns transient. The search is now false
   position with the Illinois rule to a 0.5 mV bracket (7 or 8 probes, and a locked vctrl
   within a few uV of the ring's 400 MHz point where halving left up to 0.6 mV), and the
   currents are four DC operating points of the same netlist, equal to the transient's to five
   digits. A `signoff sim` of pump_mc and deadzone on the extracted core gave the same pump_mc
   figures to four digits and deadzone figures within 0.01 ps and 0.0004 fC. The CI run of
   commit 1dee479 then took 47 min 46 s: pump_mc samples of 62 to 77 s, the mode testbench's runs
   from 803 s, a spec check of 1770 s and a faults check of 1071 s. The order of the runs and the
   faults' cores are signoff's; the CI time that remains is in "Design review" (L1).

Loop runs stopped at their time limit in CI
   The commits of the tries below did not land; their tree landed as one commit, after the CI
   submitted on it had failed (next note). In the first CI run with the macro's deadzone
   testbench, every
   configuration ran its benches on all 8 cores, so about sixteen ngspice runs shared them. The
   three loop runs of pirl.toml and the macro's loop at tt, which took 27 to 31 minutes a corner
   before, were stopped by signoff at their 60 minutes; the run was stopped after the macro's
   configuration had failed (64 min). The next try gave pirl.toml 6 cores, macro.toml 4 and each
   of the others one, and its CI did not end within the 7200 s that CI allows: signoff starts the
   mode testbench's runs only when a core is free beside the loop runs, and with six cores none had
   started 27 minutes in. The macro's deadzone testbench also swept each setting twice on the flat
   extraction, and 460 ns of a sweep took 318 s alone on one core. A third try swept each
   setting once, read at the lags it measures (fb within 2.5 ps of each offset), and gave pirl.toml
   all 8 cores again. In its CI (macro.toml 4 cores, the others one) the loop runs of pirl and the
   macro again stopped at 60 minutes, and the macro's deadzone run at ff_hot at its 60, because the
   three deadzone runs on the flat extraction (55 to 60 minutes each there) and the detector's three
   runs one after another on one core (54 minutes) shared the cores with the loop runs throughout.
   A fourth try gave macro.toml 2 cores (its loop and one deadzone run at a time) and the others
   all 8, and the loop runs of pirl and the macro again stopped at 60 minutes, with about 2800 s
   of processor time each: with the flat extraction's runs beside them each run went slower for
   the same processor time, while the same macro run alone took 36 s against 39 s that morning.
   make check now runs every configuration but the macro's side by side, and the macro's alone
   after them, and the macro's deadzone runs 90 minutes. The CI so arranged was
   stopped after 3259 s of its loop runs, which had used about 2950 s of processor time and had
   not ended. A 600 ns piece of the loop at tt took 470 s alone, four such runs side by side, and
   the same within 5% with the detector and the pump of the landed macro in place of today's, so a
   loop run costs about 2350 s a corner on this machine on 2026-12-25 whatever the detector. The
   same testbenches ran more slowly here than in the CI of 8070073 on 2026-12-24: pump_mc samples
   62 to 78 s against 41 s, the deadzone testbench 920 s against 452 s, a loop run over 3200 s
   against 1642 to 1858 s.
   On the evening of 2026-12-25 a 200 ns piece of the tt loop took 94 s alone here, 106 s with two
   side by side, 131 to 134 s with four and 169 to 225 s with eight, and the whole tt loop took
   1708 s beside one other run: with the cores full, a run takes about twice its time alone. The
   next CI ran all five configurations side by side from the start, pirl.toml with 10 runs
   at a time, and the PFD fault in detector.toml, where its three runs went side by side (its
   faults check 944 s). The loop runs of pirl and the macro were again stopped at 60 minutes,
   after 2050 to 2065 s of processor time, and the run was stopped at 62 min 48 s. A largest step
   of 20 ps in place of 10 ps took the tt loop from 1708 to 1050 s, but moved ripple_mv from 0.2731
   to 0.2323 mV and the phase offset from 10.28 to 13.59 ps, so the loop keeps its 10 ps. The loop
   and the macro's deadzone runs now stop after 120 minutes and the mode runs after 100, a
   time-out for a run that hangs rather than a bound on a run beside the others.
   The local CI so set passed in 1 h 30 min 57 s on 2026-12-25, every configuration SIGNOFF
   PASS: its loop runs took 4728 to 4811 s a corner and the macro's loop 4800 s.

Deadzone runs at the default time-out in the submitted CI
   The CI submitted on that tree failed (exit 2 after 5660 s), though the local CI of the same
   tree had passed. Only the last lines of its output are on record: vco's SIGNOFF PASS and the
   wall times of the five configurations (pirl 5536 s, macro 5028 s, detector 2157 s, pump
   413 s), so the check that failed is not named there. The local CI of the recovered tree
   (commit d552004, started on 2026-12-25) gave every deadzone figure of the earlier local run to
   the last digit, so the figures do not move from run to run; the run times do. In the
   passing local CI, pirl.toml's deadzone testbench, which had signoff's default 30 minutes a run,
   took 1735, 1667 and 1772 s at tt, ss_cold and ff_hot, and the submitted run's configurations
   took 4 to 11% longer than in that CI, enough to carry a run past 1800 s. In the CI of d552004,
   on a faster day, the same runs took 914 to 947 s and the loop runs 2436 to 2508 s. The
   deadzone testbenches of pirl.toml and detector.toml now have 60 minutes a run, a time-out
   for a run that hangs, as the loop, mode and macro testbenches have. The CI of 1f38898, so set,
   passed in 1 h 2 min 44 s, its blocks' deadzone runs taking 1177 to 1243 s a corner.

Phase of ref while fb was timed
   The macro's deadzone testbench first timed fb with ref at the phase that the release of the
   divider left, 311 ps ahead of fb at ss_cold, and placed the sweep's ref edges on that period.
   The detector's pulses pull fb's period by about 0.1 ps, and by a different amount at each phase
   between the two, so the first sweep missed its offsets by up to 1.7 ps and had to be run again.
   The ring's probes now run the divider, and fb is timed with ref on the edges of the last probe,
   within 10 ps of fb, which brought the first sweep within 0.6 ps at ss_cold.
