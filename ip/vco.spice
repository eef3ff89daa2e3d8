.subckt vco vctrl clk vdd vss

* gate drive
* replica units of 8/1 um, long channel for a threshold that moves little over corners
* xrdeg degenerates the replica, so the pfet halves tune gently from about 0.5 V upward
mrep1 vctrlb vctrl vrep vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
mrep2 vctrlb vctrl vrep vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
mrep3 vctrlb vctrl vrep vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
mrep4 vctrlb vctrl vrep vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
mrep5 vctrlb vctrl vrep vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4.5 kOhm, about 50 uA in all at lock
xrdeg vrep vss vss sky130_fd_pr__res_high_po w=0.69 l=8.5
* diode of six 0.42 um fingers at the gate pfets' length, each gate pfet carries about 1.3 times the replica current
* narrow fingers sit 30 to 60 mV below the wide gate pfets in threshold, least at ss_cold, which narrows the spread of the locked vctrl
mdio1 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdio2 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdio3 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdio4 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdio5 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdio6 vctrlb vctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1
* inverter of 5/10 um, about 0.4 ns of delay in the 2.5 ns period at tt
mn1 a1 b3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
mp1 a1 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.6 kOhm in series with the gate, a fixed delay that caps f at vdd on ss_cold below 667 MHz and keeps Kvco near 700 MHz/V
xrs1 a1 x1 vss sky130_fd_pr__res_high_po w=0.69 l=2.3
* gate nfet 3.3/0.5 um, longer than minimum for a lower and steadier threshold
mtn1 x1 vctrl b1 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
* gate pfet 3.2/0.15 um, mirrored from the diode
mtp1 x1 vctrlb b1 vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* weak path of 41 kOhm, floor about 240 MHz at tt and 270 MHz at ff_hot
xrw1 a1 b1 vss sky130_fd_pr__res_high_po w=0.35 l=40

* stage 2, sized as stage 1
mn2 a2 b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
mp2 a2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrs2 a2 x2 vss sky130_fd_pr__res_high_po w=0.69 l=2.3
mtn2 x2 vctrl b2 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
mtp2 x2 vctrlb b2 vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrw2 a2 b2 vss sky130_fd_pr__res_high_po w=0.35 l=40

* stage 3, sized as stage 1
mn3 a3 b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
mp3 a3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrs3 a3 x3 vss sky130_fd_pr__res_high_po w=0.69 l=2.3
mtn3 x3 vctrl b3 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
mtp3 x3 vctrlb b3 vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrw3 a3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=40

* tap
* restoring inverter 0.5/1 um, a few fF on the ring node against about 40 fF
mnt clk a3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mpt clk a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_a1 a1 vss 3f
cw_a2 a2 vss 3f
cw_a3 a3 vss 3f
cw_x1 x1 vss 1f
cw_x2 x2 vss 1f
cw_x3 x3 vss 1f
cw_b1 b1 vss 2f
cw_b2 b2 vss 2f
cw_b3 b3 vss 2f
cw_vrep vrep vss 2f
cw_vctrlb vctrlb vss 5f
cw_clk clk vss 2f
.ends vco
