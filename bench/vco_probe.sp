PIRL VCO frequency at one control voltage, loaded as in the loop

vsup vdd 0 {vdd}
vctl vctrl 0 {vctrl_probe}

xvco vctrl clk vdd 0 vco
xbuf clk out div_clk vdd 0 outbuf
cout out 0 100f
cw_div div_clk 0 3f
xclkroot div_clk 0 0 vdd vdd clkroot sky130_fd_sc_hd__clkbuf_8

* one stage out of step, as in the tuning testbench
.ic v(xvco.a1)={vdd} v(xvco.x1)={vdd} v(xvco.b1)={vdd} v(xvco.a2)=0 v(xvco.x2)=0 v(xvco.b2)=0 v(xvco.a3)={vdd} v(xvco.x3)={vdd} v(xvco.b3)=0

.save v(out)

.control
set wr_singlescale
set wr_vecnames
tran 5p 42n
wrdata probe.txt v(out)
.endc
.end
