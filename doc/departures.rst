Departures from the architecture, and open points
=================================================

The blocks follow "PIRL architecture": its ports (Blocks), its loop budget (Loop budget) and its
power budget (Power and area). Where the first cut departs from it, or where a point is thin, it is
written here with its reason. Figures named "the landing run" are from ``.ci/run`` on a clean clone
of commit afb1f9b on 2026-12-23, on the schematic; the others come from design runs of the blocks'
own testbenches that are not kept, and say so.

Departures
----------

Divider correction path
   "PIRL architecture" (Blocks; Headroom at the slow corner) allows one inverter between flops. The
   self-correcting Johnson counter needs a correction term in front of the first flop; with every
   flop of the reset type (dfrtp_1, the set type being 0.5 ns slower, see the design failures) that
   term is an inverter followed by an and-or-invert gate (a21oi). The path is one gate longer than
   planned. Its slack is not measured yet: the divider's flow rows stand in signoff/pending. In the
   loop the divider runs as the kit's transistors, and the loop locks at all three corners (landing
   run).

Lock time against the budget
   "PIRL architecture" (Loop budget) budgets 1.8 us at tt and 2.4 us at ss_cold. The landing run
   gives 2300 ns at tt and 2660 ns at ss_cold, inside the 3000 ns of "PIRL specification" but over
   the budget, with 340 ns of margin at ss_cold. The model, when built, is to show where the time
   goes (slew through the stalled band or settling).

Pump current drawn
   "PIRL architecture" (Power and area) plans the pump with its bias and dump-node buffer at about
   70 uA. The buffer's output sink went to 40 uA so that it stays stable with dn alone asserted
   (design failures, "Buffer stability with dn alone asserted"), and the pump draws more than
   planned. The loop's total power at lock is 0.798 mW at tt (landing run), under the 1.3 mW budget
   and the 2 mW limit.

Kit cells without junction areas
   Every hand-written MOSFET in ip/ has junction areas. The divider is built from the kit's
   sky130_fd_sc_hd SPICE netlists, which give none; they run as the kit ships them.

Open points
-----------

VCO maximum off the specified corners
   f_max_mhz at ss_cold is 644.0 MHz in the landing run, under the 667 MHz that the divider's timing
   allows. A design run of the tuning testbench at the slow models, 1.62 V and -20 C with the
   resistors at their low corner (a combination that is not one of the corners of "PIRL
   specification") gave about 749 MHz. The divider's flow, when built, decides whether that matters.

PFD charge at zero offset under mismatch
   At the three corners the net charge at zero offset is -0.094, +0.095 and -0.035 fC (landing run,
   deadzone testbench). A design run of the PFD and pump under mismatch gave a spread of about 0.18
   fC (one sigma). No row of the specification holds it; it is written here so that the drawn core
   can be compared with it.

Rows marked extracted core
   lock, tuning_low, tuning_high and ripple are specified on the extracted core. The core is not
   drawn yet, so they run on the schematic with estimated wire loads, and signoff notes each as
   simulated from the SPICE netlist. The key layout in signoff/pending holds this.

Testbench subcells that must survive extraction
   The cpamp testbench breaks the loop at the buffer through the pump's subcells cp_core and
   cp_buffer. The drawn pump must keep that hierarchy, or the testbench must change with it.
