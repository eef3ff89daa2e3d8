PIRL macro locked in the wide setting, switched to narrow and back, its whole layout extracted

* supply ramp, bias and divider reset
vdd vdd 0 pwl(0 0 20n {vdd})
iibias vdd ibias 10u
vrst rstsrc 0 pwl(0 0 {release} 0 {release + 0.1n} {vdd})
rrst rstsrc rst_n 1k

* reference, 50 MHz
vref refsrc 0 pulse(0 {vdd} 100n 100p 100p 9.9n 20n)
rref refsrc ref 50

* setting, narrow from narrow_start to narrow_stop
vbw bwsrc 0 pwl(0 0 {narrow_start} 0 {narrow_start + 0.1n} {vdd} {narrow_stop} {vdd} {narrow_stop + 0.1n} 0)
rbw bwsrc bw 1k

xdut ref rst_n ibias bw out vdd 0 pirl
cout out 0 100f

* filter precharged at the macro's locked control voltage, every other node at ground
.ic v(xdut.vctrl)={vctrl_lock} v(xdut.xlf_mid)={vctrl_lock}
.tran 10p {stop} uic
.save v(out) v(xdut.vctrl) v(ref) v(xdut.fb) v(bw)

.control
set wr_singlescale
set wr_vecnames
run
wrdata mode.txt v(out) v(xdut.vctrl) v(ref) v(xdut.fb) v(bw)
.endc
.end
