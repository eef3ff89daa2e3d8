PIRL VCO tuning curve for the model, loaded as in the loop

vsup vdd 0 {vdd}
vctl vctrl 0 0

xvco vctrl clk vdd 0 vco
xbuf clk out div_clk vdd 0 outbuf
cout out 0 100f
cw_div div_clk 0 3f
xff1 div_clk 0 vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xff2 div_clk 0 vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xff3 div_clk 0 vdd 0 0 vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
xff4 div_clk 0 vdd 0 0 vdd vdd q4 sky130_fd_sc_hd__dfrtp_1

* one stage out of step, as in the tuning testbench
.ic v(xvco.a1)={vdd} v(xvco.x1)={vdd} v(xvco.b1)={vdd} v(xvco.a2)=0 v(xvco.x2)=0 v(xvco.b2)=0 v(xvco.a3)={vdd} v(xvco.x3)={vdd} v(xvco.b3)=0

.save v(out) v(vctrl)
.csparam sweep_top = {vdd}

* 100 mV steps up to the supply and 20 mV steps from 0.7 to 1.2 V, where every corner locks
.control
set wr_singlescale
set wr_vecnames
let k = 0
let v = 0
let last = 0
while last < 0.5
  if v > sweep_top - 1e-6
    let v = sweep_top
    let last = 1
  end
  alter vctl dc = v
  tran 5p 42n
  let k = k + 1
  set index = "$&k"
  wrdata sweep{$index}.txt v(out) v(vctrl)
  if v > 0.69 & v < 1.199
    let v = v + 0.02
  else
    let v = v + 0.1
  end
end
.endc
.end
