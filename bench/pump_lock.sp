PIRL pump currents at the locked control voltage, in both settings

vdd vdd 0 {vdd}
iibias vdd ibias 10u

* One pump, held up and then down in the wide setting and again in the narrow one, each state
* solved as a DC operating point, so every current comes from one mismatch draw.
vup upsrc 0 {vdd}
vupb upbsrc 0 0
vdn dnsrc 0 0
vdnb dnbsrc 0 {vdd}
vbw bwsrc 0 0
rup upsrc up 50
rupb upbsrc upb 50
rdn dnsrc dn 50
rdnb dnbsrc dnb 50
rbw bwsrc bw 1k

xcp up upb dn dnb ibias bw bwb vctrl dump dump vdd 0 cp
vhold vctrl 0 {vctrl_lock}

.control
* each state's current is kept as a variable, since every op makes a new plot
op
let now = v(vdd)
set supply = "$&now"
let now = i(vhold)
set iup = "$&now"
alter vup = 0
alter vupb = $supply
alter vdn = $supply
alter vdnb = 0
op
let now = -i(vhold)
set idn = "$&now"
alter vbw = $supply
op
let now = -i(vhold)
set idn_narrow = "$&now"
alter vup = $supply
alter vupb = 0
alter vdn = 0
alter vdnb = $supply
op
let now = i(vhold)
set iup_narrow = "$&now"
echo "iup = $iup"
echo "idn = $idn"
echo "iup_narrow = $iup_narrow"
echo "idn_narrow = $idn_narrow"
.endc
.end
