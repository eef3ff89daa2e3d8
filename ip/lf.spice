.subckt lf vctrl vss

* 8.5 kohm, 25 squares at the 1.41 um width
xr vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l=35.8

* c1 of 17.5 pf as ten 1.75 pf units, a 4 by 3 common-centroid array less the ends of its middle row
xc1a mid vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1b mid vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1c mid vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1d mid vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1e mid vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1f mid vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1g mid vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1h mid vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1i mid vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc1j mid vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6

* c2 of 0.6 pf, about 0.8 pf at tt with the pump and vco gates and wiring on vctrl
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
.ends lf
