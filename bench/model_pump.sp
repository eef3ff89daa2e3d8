PIRL pump currents over the whole control range in both settings, for the model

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

* setting, 0 wide and then the supply for narrow
vbw bwsrc 0 0
rbw bwsrc bw 1k
xcp up upb dn dnb ibias bw bwb vctrl dump dump vdd 0 cp
vhold vctrl 0 0
.csparam sweep_top = {vdd}

.control
set wr_singlescale
set wr_vecnames

* wide, up asserted, current into vctrl
dc vhold 0 $&sweep_top 0.02
let iup = i(vhold)
wrdata pump_up.txt v(vctrl) iup

* wide, down asserted, current out of vctrl
alter vup dc = 0
alter vupb dc = $&sweep_top
alter vdn dc = $&sweep_top
alter vdnb dc = 0
dc vhold 0 $&sweep_top 0.02
let idn = -i(vhold)
wrdata pump_down.txt v(vctrl) idn

* narrow, down asserted
alter vbw dc = $&sweep_top
dc vhold 0 $&sweep_top 0.02
let idn = -i(vhold)
wrdata pump_down_narrow.txt v(vctrl) idn

* narrow, up asserted
alter vup dc = $&sweep_top
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&sweep_top
dc vhold 0 $&sweep_top 0.02
let iup = i(vhold)
wrdata pump_up_narrow.txt v(vctrl) iup
.endc
.end
