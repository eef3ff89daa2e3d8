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
xff1 div_clk 0 vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xff2 div_clk 0 vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xff3 div_clk 0 vdd 0 0 vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
xff4 div_clk 0 vdd 0 0 vdd vdd q4 sky130_fd_sc_hd__dfrtp_1

.control
ac lin 1 10meg 10meg
let y = -i(vdrive)
let load_ff = imag(y) / (2 * pi * 10e6) * 1e15
print load_ff
.endc
.end
