.subckt cp up upb dn dnb ibias vctrl dump sense vdd vss
* the level above joins sense to dump, which closes the buffer's loop outside the drawn cell
xcore up upb dn dnb ibias vctrl dump nbias vdd vss cp_core
xbuffer vctrl sense dump nbias vdd vss cp_buffer
.ends cp

.subckt cp_buffer inp inn out nbias vdd vss

* input pair
* 10 um2 each, weak inversion so the pair works down to vctrl near 0.7 v at ss_cold
xma mirror inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one nmos mirror unit, 10 ua
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load
* short l for the lowest pmos threshold, which sets the top of the input range
xmc mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output stage
* ten load units at 5 ua each, so stage1 sits at the mirror voltage and the systematic offset stays below 1 mv
xmoa out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmob out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmoc out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmod out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmoe out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmof out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmog out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmoh out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmoi out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmoj out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 50 ua, so the output stage keeps 20 ua and its margin while the dump node sinks the 30 ua of a steered up current
xms out nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* compensation
* about 8 kohm, keeps the zero in the left half-plane at the lowest output current
xrz stage1 comp vss sky130_fd_pr__res_high_po w=0.35 l=7
* 0.4 pf miller capacitor, unity gain near 40 mhz
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 0.3 pf on the dump node, absorbs the charge of a short pulse that steers one current alone
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends cp_buffer

.subckt cp_core up upb dn dnb ibias vctrl dump nbias vdd vss

* nmos reference
* the resistor lifts the cascode gate about 0.2 v above nbias, which sets the mirror drains near 0.18 v
xrbn ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=19
* cascode unit, 10 ua
xm3n nbias ibias nref vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* mirror unit, 20 um2 at 10 ua, about 0.8% current mismatch a unit
xm1n nref nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos sink
* three mirror units, icp of 30 ua
xm2na nsource nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2nb nsource nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2nc nsource nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* three cascode units in one device, same density as xm3n
xm4n nswitch ibias nsource vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* nmos leg to the pmos reference
* mirror unit
xm5n nleg nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode unit
xm6n pcasc ibias nleg vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos reference
* drops about 0.15 v, which sets the pmos mirror drains that far below vdd
xrbp pbias pcasc vss sky130_fd_pr__res_high_po w=0.35 l=14
* cascode unit, 10 ua
xm3p preplica pcasc pref vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* half a steering switch with its gate low, so the reference cascode drain sits where pswitch does
xm7p pbias vss preplica vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror unit, 80 um2 at 10 ua, about 1.2% current mismatch a unit
xm1p pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pmos source
* three mirror units
xm2pa psource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2pb psource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2pc psource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* three cascode units in one device, kept narrow because pswitch capacitance delays the steered charge
xm4p pswitch pcasc psource vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* steering switches
* w=4 brings an up pulse within 0.1 fc of a down pulse, wider gains little
xsup vctrl upb pswitch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsud dump up pswitch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.6 um2, so vgs mismatch between the pair moves nswitch by only a few mv between states
xsdn vctrl dn nswitch vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdd dump dnb nswitch vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_core
