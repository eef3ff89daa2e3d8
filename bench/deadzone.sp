PIRL dead zone, net pump charge per reference cycle at one phase offset

vdd vdd 0 {vdd}
iibias vdd ibias 10u

* reference leads feedback by offset
vref refsrc 0 pulse(0 {vdd} {5n} 100p 100p 9.9n 20n)
vfb fbsrc 0 pulse(0 {vdd} {5n + offset} 100p 100p 9.9n 20n)
rref refsrc ref 50
rfb fbsrc fb 50

xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ibias vctrl dump dump vdd 0 cp

* control node held at the locked voltage; its current is the pump output
vhold vctrl 0 {vctrl_lock}

.tran 1p 80n 0 5p
.save i(vhold) v(up) v(dn)

.control
set wr_singlescale
set wr_vecnames
run
wrdata deadzone.txt i(vhold) v(up) v(dn)
.endc
.end
