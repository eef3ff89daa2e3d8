PIRL pump currents at the locked control voltage, in both settings

vdd vdd 0 {vdd}
iibias vdd ibias 10u

* One pump, steered up and then down in the wide setting and again in the narrow one, so every
* current comes from one mismatch draw.
vup upsrc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0)
vupb upbsrc 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd})
vdn dnsrc 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd})
vdnb dnbsrc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0)
vbw bwsrc 0 pwl(0 0 400n 0 400.1n {vdd})
rup upsrc up 50
rupb upbsrc upb 50
rdn dnsrc dn 50
rdnb dnbsrc dnb 50
rbw bwsrc bw 1k

xcp up upb dn dnb ibias bw bwb vctrl dump dump vdd 0 cp
vhold vctrl 0 {vctrl_lock}

.tran 100p 800n
.save i(vhold)

.control
run
meas tran iup avg i(vhold) from=150n to=200n
meas tran idn_neg avg i(vhold) from=350n to=400n
meas tran iup_narrow avg i(vhold) from=550n to=600n
meas tran idn_narrow_neg avg i(vhold) from=750n to=800n
let idn = -idn_neg
let idn_narrow = -idn_narrow_neg
echo "iup = $&iup"
echo "idn = $&idn"
echo "iup_narrow = $&iup_narrow"
echo "idn_narrow = $&idn_narrow"
.endc
.end
