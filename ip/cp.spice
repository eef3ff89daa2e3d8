.subckt cp up upb dn dnb ibias bw bwb vctrl dump sense vdd vss
* the level above joins sense to dump, which closes the buffer's loop outside the drawn cell
xcore up upb dn dnb ibias bw bwb vctrl dump nbias vdd vss cp_core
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

.subckt cp_core up upb dn dnb ibias bw bwb vctrl dump nbias vdd vss

* mode inverters
* bwb also drives the filter's 10/0.15 um switch
xmbwn bwb bw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbwp bwb bw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbin bwi bwb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbip bwi bwb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nmos reference
* the resistor lifts the cascode gate about 0.2 v above nbias, which sets the mirror drains near 0.18 v
xrbn ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=19
* cascode unit, 10 ua
xm3n nbias ibias nref vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* mirror unit, 20 um2 at 10 ua, about 0.8% current mismatch a unit
xm1n nref nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos sink, branch one
* one mirror unit and a cascode unit, 10 ua in both settings
xm2n1 nsource1 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4n1 nswitch1 ibias nsource1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nmos sink, branch two
* two mirror units and two cascode units in one device, 20 ua that the narrow setting sends to the dump node
xm2n2a nsource2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2n2b nsource2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4n2 nswitch2 ibias nsource2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

* pmos source, branch one
* one mirror unit and a cascode unit at the reference cascode's density
xm2p1 psource1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm4p1 pswitch1 pcasc psource1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos source, branch two
xm2p2a psource2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2p2b psource2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm4p2 pswitch2 pcasc psource2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* steering switches, branch one
* a third of the 4/0.15 and 2/0.3 um pair that once steered all 30 ua, at the same current density
xsup1 vctrl gup1 pswitch1 vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xsud1 dump gud1 pswitch1 vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xsdn1 vctrl gdn1 nswitch1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xsdd1 dump gdd1 nswitch1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98

* steering switches, branch two, twice branch one
xsup2 vctrl gup2 pswitch2 vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=6.98 ps=6.98
xsud2 dump gud2 pswitch2 vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=6.98 ps=6.98
xsdn2 vctrl gdn2 nswitch2 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsdd2 dump gdd2 nswitch2 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38

* input inverters
* Each of the detector's outputs drives one inverter of 1/2 um next to its pin, which crosses to the
* complement, so the detector sees one light load and the gates below are timed by its paths as before
* its drive went through them: the switches to vctrl by upb and dn, those to the dump node by up and dnb.
xiupn up_buffered upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiupp up_buffered upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiupbn upb_buffered up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiupbp upb_buffered up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidnn dn_buffered dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidnp dn_buffered dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidnbn dnb_buffered dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidnbp dnb_buffered dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering drive, branch one
* Each switch gate is driven by a nand or a nor whose second input holds the setting. Branch one's
* are tied on, so both branches see the detector's edges through the same gates. The nand's series
* nmos and the nor's series pmos are sized for equal edges, so the switch to vctrl turns on as its
* dump twin turns off.
* nand, 0.84 um nmos pair in series against 0.84 um pmos, for the pmos switches' gates
xnaup1 gup1 up_buffered up1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xneup1 up1_mid vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpaup1 gup1 up_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpeup1 gup1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor, 1.68 um pmos pair in series against 0.42 um nmos, the nand's edges for the same load
xpaud1 gud1 upb_buffered ud1_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpeud1 ud1_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnaud1 gud1 upb_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xneud1 gud1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the same pair for the nmos switches, which take a like load
xpadn1 gdn1 dnb_buffered dn1_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpedn1 dn1_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnadn1 gdn1 dnb_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnedn1 gdn1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnadd1 gdd1 dn_buffered dd1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnedd1 dd1_mid vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpadd1 gdd1 dn_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpedd1 gdd1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* steering drive, branch two
* twice branch one for switches of twice the width; bwb low forces both switches to vctrl off
* and both to the dump node on
xnaup2 gup2 up_buffered up2_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xneup2 up2_mid bwb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpaup2 gup2 up_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpeup2 gup2 bwb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpaud2 gud2 upb_buffered ud2_mid vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpeud2 ud2_mid bwi vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xnaud2 gud2 upb_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xneud2 gud2 bwi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpadn2 gdn2 dnb_buffered dn2_mid vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpedn2 dn2_mid bwi vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xnadn2 gdn2 dnb_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnedn2 gdn2 bwi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnadd2 gdd2 dn_buffered dd2_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnedd2 dd2_mid bwb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpadd2 gdd2 dn_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpedd2 gdd2 bwb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends cp_core
