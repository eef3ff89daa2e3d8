vco tuning at a control of 0.3 V, 1.5 V and vdd
vsup vdd 0 {vdd}
vctl_0v3 vctrl_0v3 0 0.3
vctl_1v5 vctrl_1v5 0 1.5
vctl_max vctrl_max 0 {vdd}

* ring at 0.3 V
xvco_0v3 vctrl_0v3 clk_0v3 vdd 0 vco
xbuf_0v3 clk_0v3 out_0v3 div_0v3 vdd 0 outbuf
cout_0v3 out_0v3 0 100f
cw_div_0v3 div_0v3 0 3f
xclkroot_0v3 div_0v3 0 0 vdd vdd clkroot_0v3 sky130_fd_sc_hd__clkbuf_8

* ring at 1.5 V
xvco_1v5 vctrl_1v5 clk_1v5 vdd 0 vco
xbuf_1v5 clk_1v5 out_1v5 div_1v5 vdd 0 outbuf
cout_1v5 out_1v5 0 100f
cw_div_1v5 div_1v5 0 3f
xclkroot_1v5 div_1v5 0 0 vdd vdd clkroot_1v5 sky130_fd_sc_hd__clkbuf_8

* ring at vdd
xvco_max vctrl_max clk_max vdd 0 vco
xbuf_max clk_max out_max div_max vdd 0 outbuf
cout_max out_max 0 100f
cw_div_max div_max 0 3f
xclkroot_max div_max 0 0 vdd vdd clkroot_max sky130_fd_sc_hd__clkbuf_8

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
