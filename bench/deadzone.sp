PIRL dead zone, net pump charge per reference cycle at one phase offset

vdd vdd 0 {vdd}
iibias vdd ibias 10u

* reference, as in the loop
vref refsrc 0 pulse(0 {vdd} {5n} 100p 100p 9.9n 20n)
rref refsrc ref 50

* Feedback comes from the divider's output flop and the buffer that the flow put after it, with the
* flop's other load, as in the routed divider, because the detector's balance moves with the shape of
* the fb edge. Its clock leads by their own delay, which the testbench measures first, so that fb lags
* ref by offset at mid-supply.
vclk clksrc 0 pulse(0 {vdd} {5n + offset - clock_lead} 100p 100p 4.9n 10n)
rclk clksrc clk 50
vd dsrc 0 pulse({vdd} 0 7n 100p 100p 9.9n 20n)
rd dsrc d 1k
vrst rstsrc 0 pwl(0 0 1n 0 1.1n {vdd})
rrst rstsrc rst_n 1k
xfb clk d rst_n 0 0 vdd vdd fbq sky130_fd_sc_hd__dfrtp_2
xfbload 0 0 fbq 0 0 vdd vdd fbload sky130_fd_sc_hd__a21oi_2
xfbbuf fbq 0 0 vdd vdd fb sky130_fd_sc_hd__buf_4
* the wire that fb runs on from that buffer to the detector, inside the divider and in the macro
* (flat extraction of the macro, less the detector's and the buffer's own)
cw_fb fb 0 6.7f

* setting, 0 wide and 1 narrow
vbw bwsrc 0 {narrow * vdd}
rbw bwsrc bw 1k

xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ibias bw bwb vctrl dump dump vdd 0 cp

* control node held at the locked voltage; its current is the pump output
vhold vctrl 0 {vctrl_lock}

* The net charge is read over the second reference cycle, which the third matches within 0.01 fC, with
* steps of at most 10 ps, which move the zero crossing by under 0.7 ps against 5 ps steps.
.tran 1p 36n 0 10p
.save i(vhold) v(up) v(dn) v(ref) v(fb)

.control
set wr_singlescale
set wr_vecnames
run
wrdata deadzone.txt i(vhold) v(up) v(dn) v(ref) v(fb)
.endc
.end
