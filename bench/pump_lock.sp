PIRL pump currents at the locked control voltage

vdd vdd 0 {vdd}
iibias vdd ibias 10u

* one pump, steered up for 200 ns and then down, so both currents come from one mismatch draw
vup upsrc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vupb upbsrc 0 pwl(0 0 200n 0 200.1n {vdd})
vdn dnsrc 0 pwl(0 0 200n 0 200.1n {vdd})
vdnb dnbsrc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rup upsrc up 50
rupb upbsrc upb 50
rdn dnsrc dn 50
rdnb dnbsrc dnb 50

xcp up upb dn dnb ibias vctrl dump dump vdd 0 cp
vhold vctrl 0 {vctrl_lock}

.tran 100p 400n
.save i(vhold)

.control
run
meas tran iup avg i(vhold) from=150n to=200n
meas tran idn_neg avg i(vhold) from=350n to=400n
let idn = -idn_neg
echo "iup = $&iup"
echo "idn = $&idn"
.endc
.end
