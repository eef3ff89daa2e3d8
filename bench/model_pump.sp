PIRL pump currents over the whole control range for the model

vdd vdd 0 {vdd}
iibias vdd ibias 10u

* one pump, so both currents come from one mismatch draw
vup upsrc 0 {vdd}
vupb upbsrc 0 0
vdn dnsrc 0 0
vdnb dnbsrc 0 {vdd}
rup upsrc up 1k
rupb upbsrc upb 1k
rdn dnsrc dn 1k
rdnb dnbsrc dnb 1k

xcp up upb dn dnb ibias vctrl dump dump vdd 0 cp
vhold vctrl 0 0
.csparam sweep_top = {vdd}

.control
set wr_singlescale
set wr_vecnames

* up asserted, current into vctrl
dc vhold 0 $&sweep_top 0.02
let iup = i(vhold)
wrdata pump_up.txt v(vctrl) iup

* down asserted, current out of vctrl
alter vup dc = 0
alter vupb dc = $&sweep_top
alter vdn dc = $&sweep_top
alter vdnb dc = 0
dc vhold 0 $&sweep_top 0.02
let idn = -i(vhold)
wrdata pump_down.txt v(vctrl) idn
.endc
.end
