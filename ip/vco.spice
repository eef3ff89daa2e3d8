.subckt vco vctrl clk vdd vss

* gate drive
* replica units of 8/1 um, long channel for a threshold that moves little over corners
* xrdeg degenerates the replica, so the pfet halves tune gently from about 0.5 V upward
mrep1 vctrlb vctrl vrep vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
mrep2 vctrlb vctrl vrep vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
mrep3 vctrlb vctrl vrep vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
mrep4 vctrlb vctrl vrep vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
mrep5 vctrlb vctrl vrep vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2.4 kOhm, pulls vctrlb low enough near lock that the pfet halves share the tuning
xrdeg vrep vss vss sky130_fd_pr__res_high_po w=0.69 l=4
* diode of six 0.42 um fingers at the gate pfets' length
* narrow fingers sit 30 to 60 mV below the wide gate pfets in threshold, least at ss_cold, which narrows the spread of the locked vctrl
mdio1 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdio2 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdio3 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdio4 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdio5 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdio6 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1
* inverter of 5/10 um, 35 ps from input to output at mid-supply in the 2.5 ns period (schematic, tt, at lock)
mn1 a1 b3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
mp1 a1 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.5 kOhm in series with the gate, a fixed delay that holds f at vdd to 660.6 MHz at ss, 1.62 V, -20 C and low
* resistors (extracted ring, at the crossing slow_cold_low_passives), so that the divider's slow path fits in
* one period, and flattens the curve above lock
xrs1 a1 x1 vss sky130_fd_pr__res_high_po w=0.69 l=2.0
* gate nfet 6/0.5 um, longer than minimum for a lower and steadier threshold
* wide enough to hold the locked vctrl near 1.07 V at ss_cold (extracted core, 0.94 V on the schematic) against
* the series resistor
mtn1 x1 vctrl b1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gate pfet 5/0.15 um, gate from the diode
mtp1 x1 vctrlb b1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* weak path of 35 kOhm, floor at 0.3 V of 225 MHz at tt and 259 MHz at ff_hot (extracted ring; 271 and 306 MHz
* on the schematic)
xrw1 a1 b1 vss sky130_fd_pr__res_high_po w=0.35 l=34

* stage 2, sized as stage 1
mn2 a2 b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
mp2 a2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrs2 a2 x2 vss sky130_fd_pr__res_high_po w=0.69 l=2.0
mtn2 x2 vctrl b2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
mtp2 x2 vctrlb b2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrw2 a2 b2 vss sky130_fd_pr__res_high_po w=0.35 l=34

* stage 3, sized as stage 1
mn3 a3 b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
mp3 a3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrs3 a3 x3 vss sky130_fd_pr__res_high_po w=0.69 l=2.0
mtn3 x3 vctrl b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
mtp3 x3 vctrlb b3 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrw3 a3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=34

* tap
* restoring inverter 0.5/1 um, a few fF on the ring node against about 40 fF
mnt clk a3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mpt clk a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vco
