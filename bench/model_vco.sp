PIRL VCO tuning curve for the model, loaded as in the loop

vsup vdd 0 {vdd}
vctl vctrl 0 0

xvco vctrl clk vdd 0 vco
xbuf clk out div_clk vdd 0 outbuf
cout out 0 100f
cw_div div_clk 0 3f
xclkroot div_clk 0 0 vdd vdd clkroot sky130_fd_sc_hd__clkbuf_8

* one stage out of step, as in the tuning testbench
.ic v(xvco.a1)={vdd} v(xvco.x1)={vdd} v(xvco.b1)={vdd} v(xvco.a2)=0 v(xvco.x2)=0 v(xvco.b2)=0 v(xvco.a3)={vdd} v(xvco.x3)={vdd} v(xvco.b3)=0

.save v(out) v(vctrl)
.csparam low = {sweep_low}
.csparam high = {sweep_high}
.csparam step = {sweep_step}
.csparam first = {first_index}

* from low to high in steps of step, the last point at high, each point to its own file
* A sweep in steps finer than 100 mV leaves out the points on the 100 mV grid, which the coarse
* sweep has run already.
.control
set wr_singlescale
set wr_vecnames
let k = first - 1
let v = low
let last = 0
while last < 0.5
  if v > high - 1e-6
    let v = high
    let last = 1
  end
  let tenths = v * 10
  if step > 0.099 | abs(tenths - floor(tenths + 0.5)) > 1e-6
    alter vctl dc = v
    * steps of at most 10 ps: within 10 ppm of 2.5 ps near lock and 0.03% at 1 GHz, in half the time of 5 ps
    tran 10p 42n
    let k = k + 1
    set index = "$&k"
    wrdata sweep{$index}.txt v(out) v(vctrl)
  end
  let v = v + step
end
.endc
.end
