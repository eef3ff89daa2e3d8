.subckt lf vctrl bwb vss

* 8.5 kohm, 25 squares at the 1.41 um width
xr vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l=35.8

* c1 of 17.5 pf as ten 1.75 pf units, a 4 by 3 common-centroid array less the ends of its middle row
* the bottom plates are one net, which the segment below puts in series with r
xc1a mid bottom sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1b mid bottom sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1c mid bottom sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1d mid bottom sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1e mid bottom sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1f mid bottom sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1g mid bottom sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1h mid bottom sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1i mid bottom sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1j mid bottom sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6

* narrow segment
* 4.3 kohm at the width of r, so r and the segment track over the resistor corners
xrs bottom vss vss sky130_fd_pr__res_high_po w=1.41 l=17.47
* The switch shorts the segment in the wide setting. Its gate swings the whole supply at every
* corner, about 70 ohm at ss_cold, and the charge it injects when it opens drains through the segment.
msw bottom bwb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* c2 of 0.6 pf, about 0.8 pf at tt with the pump and vco gates and wiring on vctrl
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
.ends lf
