.subckt lf vctrl vss

* 9 kohm, 27 squares at the 1.41 um width
xr vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l=37.9

* c1 as twelve 1.66 pf units for a common-centroid array
xc1a mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1b mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1c mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1d mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1e mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1f mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1g mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1h mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1i mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1j mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1k mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1l mid vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

* c2, 1.2 pf
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35

cw_mid mid vss 5f
cw_vctrl vctrl vss 3f
.ends lf
