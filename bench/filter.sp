loop filter element values from its admittance at vctrl

* the filter is r in series with c1, with c2 across; seen from vctrl its admittance is
* y = s c2 + s c1 / (1 + s r c1)
* at 1 khz (w r c1 near 1.2e-3) im(y)/w is c1 + c2 within 2e-6
* at 1 ghz (w r c1 near 1e3) re(y) is 1/r within 1e-6 and im(y)/w is c2 plus c1/(w r c1)^2
* biased at half the supply, near the locked control voltage of every corner
vdrive vctrl 0 dc {vdd/2} ac 1
xdut vctrl 0 lf

.control
set num_threads=1
* one decade a point from 1 khz to 1 ghz: the first point and the last
ac dec 1 1k 1g
let y = -i(vdrive)
let last = length(y) - 1
let ctotal = imag(y[0]) / (2 * pi * 1e3)
let w = 2 * pi * 1e9
let r = 1 / real(y[last])
let c2 = imag(y[last]) / w
* remove c1's remaining part, c1 / (w r c1)^2, by one fixed-point step from the total
let c1 = ctotal - c2
let c2 = c2 - c1 / (w * r * c1)^2
let c1 = ctotal - c2
let r_kohm = r / 1e3
let c1_pf = c1 * 1e12
let c2_pf = c2 * 1e12
print r_kohm c1_pf c2_pf
.endc
.end
