PIRL divider counting the VCO at a control voltage of vdd


vsup vdd 0 {vdd}
vctl vctrl 0 {vdd}
vrst rstsrc 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rstsrc rst_n 1k

xvco vctrl clk vdd 0 vco
xbuf clk out div_clk vdd 0 outbuf
cout out 0 100f
xdiv div_clk rst_n fb vdd 0 div8

* one stage out of step, as in the tuning testbench
.ic v(xvco.a1)={vdd} v(xvco.x1)={vdd} v(xvco.b1)={vdd} v(xvco.a2)=0 v(xvco.x2)=0 v(xvco.b2)=0 v(xvco.a3)={vdd} v(xvco.x3)={vdd} v(xvco.b3)=0

.save v(div_clk) v(fb)

.control
set wr_singlescale
set wr_vecnames
tran 5p 120n
wrdata divider.txt v(div_clk) v(fb)
.endc
.end
