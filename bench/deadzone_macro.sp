PIRL macro dead zone, net pump charge into the control node held through a probe port

vdd vdd 0 {vdd}
iibias vdd ibias 10u

* The testbench script writes vref: held low while the ring is probed, and a 50 MHz clock with
* its edges placed against fb's while fb is timed and for the sweep.
rref refsrc ref 50

* divider released at {release}
vrst rstsrc 0 pwl(0 0 {release} 0 {release + 100p} {vdd})
rrst rstsrc rst_n 1k

* setting, 0 wide and 1 narrow
vbw bwsrc 0 {narrow * vdd}
rbw bwsrc bw 50

* The probe port is vctrl itself, so the whole macro, its wiring included, runs as extracted. The
* operating point starts C1 at the held voltage.
xdut ref rst_n ibias bw out vdd 0 vctrl pirl_probe
cout out 0 100f
vhold vctrl 0 {vctrl_lock}

* one stage out of step, as in the ring's own probe
.ic v(xdut.xvco_a1)={vdd} v(xdut.xvco_x1)={vdd} v(xdut.xvco_b1)={vdd} v(xdut.xvco_a2)=0 v(xdut.xvco_x2)=0
+ v(xdut.xvco_b2)=0 v(xdut.xvco_a3)={vdd} v(xdut.xvco_x3)={vdd} v(xdut.xvco_b3)=0

.tran 1p {stop} 0 10p
.save i(vhold) v(out) v(ref) v(xdut.fb)

.control
set wr_singlescale
set wr_vecnames
run
wrdata deadzone_macro.txt i(vhold) v(out) v(ref) v(xdut.fb)
.endc
.end
