PIRL capacitance on the control node beside the filter, for the model

vsup vdd 0 {vdd}
iibias vdd ibias 10u

* pump idle, both currents steered to the dump node
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* the pump's and the vco's gates and wiring on vctrl, at the ring's dc operating point
vdrive vctrl 0 dc {vctrl_lock} ac 1
vbw bwsrc 0 0
rbw bwsrc bw 1k
xcp up upb dn dnb ibias bw bwb vctrl dump dump vdd 0 cp
xvco vctrl clk vdd 0 vco
xbuf clk out div_clk vdd 0 outbuf
cout out 0 100f
cw_div div_clk 0 3f
xclkroot div_clk 0 0 vdd vdd clkroot sky130_fd_sc_hd__clkbuf_8

.control
ac lin 1 10meg 10meg
let y = -i(vdrive)
let load_ff = imag(y) / (2 * pi * 10e6) * 1e15
print load_ff
.endc
.end
