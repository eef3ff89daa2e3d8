.subckt pfd ref fb up upb dn dnb vdd vss

* ref flip-flop, master
* arm is set while ref is low, held while it is high and cleared by rst
* minimum nmos, the master has half a reference period to arm
mn_arm_ref arm_ref rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mn_armclk_ref arm_ref ref arm_mid_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mn_armhold_ref arm_mid_ref armb_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pmos twice the nmos, two in series
mp_arm_ref arm_top_ref rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
mp_armclk_ref arm_ref ref arm_top_ref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
mp_armhold_ref arm_ref armb_ref arm_top_ref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, feedback only
mn_armb_ref armb_ref arm_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mp_armb_ref armb_ref arm_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ref flip-flop, slave
* 1 um, three in series on the set edge
mn_set_ref stateb_ref rstb set_mid_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mn_setclk_ref set_mid_ref ref set_low_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mn_setarm_ref set_low_ref arm_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.8 um, the clear edge is inside the reset loop
mp_clear_ref stateb_ref rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* minimum, static hold of either state
mn_sethold_ref set_mid_ref state_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mp_holdclk_ref hold_top_ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mp_holdarm_ref hold_top_ref arm_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mp_hold_ref stateb_ref state_ref hold_top_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the nand, the output stage and the hold devices; the nmos's falling
* edge ends the reset, so it is 1.6 um against the pmos's 2
mn_state_ref state_ref stateb_ref vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
mp_state_ref state_ref stateb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fb flip-flop, master
* arm is set while fb is low, held while it is high and cleared by rst
* minimum nmos, the master has half a reference period to arm
mn_arm_fb arm_fb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mn_armclk_fb arm_fb fb arm_mid_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mn_armhold_fb arm_mid_fb armb_fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pmos twice the nmos, two in series
mp_arm_fb arm_top_fb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
mp_armclk_fb arm_fb fb arm_top_fb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
mp_armhold_fb arm_fb armb_fb arm_top_fb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, feedback only
mn_armb_fb armb_fb arm_fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mp_armb_fb armb_fb arm_fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fb flip-flop, slave
* 1 um, three in series on the set edge
mn_set_fb stateb_fb rstb set_mid_fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mn_setclk_fb set_mid_fb fb set_low_fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mn_setarm_fb set_low_fb arm_fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.8 um, the clear edge is inside the reset loop
mp_clear_fb stateb_fb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* minimum, static hold of either state
mn_sethold_fb set_mid_fb state_fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mp_holdclk_fb hold_top_fb fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mp_holdarm_fb hold_top_fb arm_fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mp_hold_fb stateb_fb state_fb hold_top_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the nand, the output stage and the hold devices; the nmos's falling
* edge ends the reset, so it is 1.6 um against the pmos's 2
mn_state_fb state_fb stateb_fb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
mp_state_fb state_fb stateb_fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset nand
* strong series nmos for the falling edge that starts the reset
mn_nand_ref nand_out state_ref nand_mid vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
mn_nand_fb nand_mid state_fb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 0.84 um, the rising edge is not timed
mp_nand_ref nand_out state_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
mp_nand_fb nand_out state_fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset delay chain
* Only the asserting edges are sized for speed (delay1 rising, rstb falling).
* They set the reset pulse, 182 ps at tt and 249 ps at ss_cold on the drawn cell,
* where the first sizes gave 230 and 323 ps. The release is left slow, and
* mp_delay2 at 0.84 um also lightens delay1, so rstb stays low for longer than
* the pulse, and an edge that arrives then is lost.
mn_delay1 delay1 nand_out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
mp_delay1 delay1 nand_out vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
mn_delay2 rstb delay1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
mp_delay2 rstb delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, clears the masters within the reset pulse
mn_rst rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mp_rst rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* up outputs
* upb leaves through two inverters and up through the transmission gate and one
* inverter, so both outputs have the same final stage and load.
* Drives the two output paths. The nmos's falling edge starts the up current, and at 0.84 um
* it balances the dn path with the wiring of the macro on fb and on the four outputs.
mn_upd up_drive state_ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
mp_upd up_drive state_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Sized against the transmission gate below for equal delay at all three corners.
* The pmos is 2 um, not 1.5, because the drawn cell's wiring left upb falling
* 14 ps after up rose at tt (22 ps at ss_cold), and the deadzone testbench then
* found charge of the wrong sign at +25 ps at ss_cold in the narrow setting.
mn_upbp upb_pre up_drive vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
mp_upbp upb_pre up_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* always on, matches the inverter above
mn_upp up_pre vdd up_drive vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mp_upp up_pre vss up_drive vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Equal final inverters, each into the pump's input inverter and about 7 fF of wire in the macro.
* At 1.4/2.8 um an output rises about as fast as it falls, so a femtofarad of wire moves the
* balance by under 1 ps at every corner.
mn_up up up_pre vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
mp_up up up_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
mn_upb upb upb_pre vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
mp_upb upb upb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18

* dn outputs
* The down side has one inverter more than the up side, so dn leaves through the
* inverter path and dnb through the transmission gate, the reverse of up and upb.
* The switch to vctrl of each pump is then driven by the inverter path and the
* dump switch by the transmission gate.
* 1 and 2 um, drives the two output paths
mn_dnbuf dn_buffer state_fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mp_dnbuf dn_buffer state_fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pmos sets when dn_drive rises, which starts the pump's down current, as
* mn_upd starts the up current. The two offset the charge that the steering
* switches and their drive gates leave at zero phase, and the wiring of the
* macro, so check the macro's net charge at zero offset (its deadzone
* testbench) after any change to the outputs, their wiring, the reset chain,
* the divider's fb or the pump's drive.
mn_dnd dn_drive dn_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mp_dnd dn_drive dn_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* same as the up side, where dn fell 14 ps after dnb rose with a 1.5 um pmos
mn_dnp dn_pre dn_drive vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
mp_dnp dn_pre dn_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mn_dnbp dnb_pre vdd dn_drive vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mp_dnbp dnb_pre vss dn_drive vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* equal final inverters, as on the up side
mn_dn dn dn_pre vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
mp_dn dn dn_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
mn_dnb dnb dnb_pre vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
mp_dnb dnb dnb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
.ends
