PIRL loop from power-up

.include ip/pirl.spice

* supply ramp, bias and divider reset
vdd vdd 0 pwl(0 0 50n {vdd})
iibias vdd ibias 10u
vrst rstsrc 0 pwl(0 0 80n 0 80.1n {vdd})
rrst rstsrc rst_n 1k

* reference, 50 MHz
vref refsrc 0 pulse(0 {vdd} 100n 100p 100p 9.9n 20n)
rref refsrc ref 50

* wide setting throughout
vbw bwsrc 0 0
rbw bwsrc bw 1k

xdut ref rst_n ibias bw out vdd 0 pirl
cout out 0 100f

* every node starts at ground, the control node included
.tran 10p 3.01u uic
.save v(out) v(xdut.vctrl) v(vdd) i(vdd) v(ref) v(xdut.fb)

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(out) v(xdut.vctrl) v(vdd) i(vdd) v(ref) v(xdut.fb)
.endc
.end
