PIRL pump currents from power-up for the model

* supply and bias as in the loop testbench
vdd vdd 0 pwl(0 0 50n {vdd})
vbw bwsrc 0 0
rbw bwsrc bw 1k
iibiasup vdd ibiasup 10u
iibiasdn vdd ibiasdn 10u

* source steered to vctrl at ground, as at power-up
vupa upa 0 pwl(0 0 50n {vdd})
vupba upba 0 0
vdna dna 0 0
vdnba dnba 0 pwl(0 0 50n {vdd})
xup upa upba dna dnba ibiasup bw bwbup vctrlup dumpup dumpup vdd 0 cp
vholdup vctrlup 0 0

* sink steered to vctrl at half the supply, where it has headroom
vupb upb 0 0
vupbb upbb 0 pwl(0 0 50n {vdd})
vdnb dnb 0 pwl(0 0 50n {vdd})
vdnbb dnbb 0 0
xdn upb upbb dnb dnbb ibiasdn bw bwbdn vctrldn dumpdn dumpdn vdd 0 cp
vholddn vctrldn 0 {vdd / 2}

.tran 100p 400n uic
.save i(vholdup) i(vholddn)

.control
set wr_singlescale
set wr_vecnames
run
let iup = i(vholdup)
let idn = -i(vholddn)
wrdata startup.txt iup idn
.endc
.end
