vco tuning at a control of 0.3 V, 1.5 V and vdd, drawn ring alone

vsup vdd 0 {vdd}
vctl_0v3 vctrl_0v3 0 0.3
vctl_1v5 vctrl_1v5 0 1.5
vctl_max vctrl_max 0 {vdd}

* clk carries the first inverter of each output chain, sized and loaded as in outbuf,
* written as devices so that the testbench holds no cell without a layout

* ring at 0.3 V
xvco_0v3 vctrl_0v3 clk_0v3 vdd 0 vco
xmno1_0v3 o1_0v3 clk_0v3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpo1_0v3 o1_0v3 clk_0v3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmno2_0v3 out_0v3 o1_0v3 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmpo2_0v3 out_0v3 o1_0v3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmnd1_0v3 d1_0v3 clk_0v3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1_0v3 d1_0v3 clk_0v3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd2_0v3 dc_0v3 d1_0v3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2_0v3 dc_0v3 d1_0v3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring at 1.5 V
xvco_1v5 vctrl_1v5 clk_1v5 vdd 0 vco
xmno1_1v5 o1_1v5 clk_1v5 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpo1_1v5 o1_1v5 clk_1v5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmno2_1v5 out_1v5 o1_1v5 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmpo2_1v5 out_1v5 o1_1v5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmnd1_1v5 d1_1v5 clk_1v5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1_1v5 d1_1v5 clk_1v5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd2_1v5 dc_1v5 d1_1v5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2_1v5 dc_1v5 d1_1v5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring at vdd
xvco_max vctrl_max clk_max vdd 0 vco
xmno1_max o1_max clk_max 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpo1_max o1_max clk_max vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmno2_max out_max o1_max 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmpo2_max out_max o1_max vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmnd1_max d1_max clk_max 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1_max d1_max clk_max vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd2_max dc_max d1_max 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2_max dc_max d1_max vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one stage out of step, so every ring starts the same way
.ic v(xvco_0v3.a1)={vdd} v(xvco_0v3.x1)={vdd} v(xvco_0v3.b1)={vdd} v(xvco_0v3.a2)=0 v(xvco_0v3.x2)=0 v(xvco_0v3.b2)=0 v(xvco_0v3.a3)={vdd} v(xvco_0v3.x3)={vdd} v(xvco_0v3.b3)=0
.ic v(xvco_1v5.a1)={vdd} v(xvco_1v5.x1)={vdd} v(xvco_1v5.b1)={vdd} v(xvco_1v5.a2)=0 v(xvco_1v5.x2)=0 v(xvco_1v5.b2)=0 v(xvco_1v5.a3)={vdd} v(xvco_1v5.x3)={vdd} v(xvco_1v5.b3)=0
.ic v(xvco_max.a1)={vdd} v(xvco_max.x1)={vdd} v(xvco_max.b1)={vdd} v(xvco_max.a2)=0 v(xvco_max.x2)=0 v(xvco_max.b2)=0 v(xvco_max.a3)={vdd} v(xvco_max.x3)={vdd} v(xvco_max.b3)=0

.save v(out_0v3) v(out_1v5) v(out_max) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 5p 42n
wrdata tuning.txt v(out_0v3) v(out_1v5) v(out_max)
.endc
.end
