pump up and down currents against the control voltage

vsup vdd 0 {vdd}

* up asserted, current into vctrl
iibiasup vdd ibiasup dc 10u
vupa upa_src 0 {vdd}
vupba upba_src 0 0
vdna dna_src 0 0
vdnba dnba_src 0 {vdd}
rupa upa_src upa 1k
rupba upba_src upba 1k
rdna dna_src dna 1k
rdnba dnba_src dnba 1k
xup upa upba dna dnba ibiasup vctrlup dumpup dumpup vdd 0 cp
vmeterup vctrlup vctrl 0

* down asserted, current out of vctrl
iibiasdn vdd ibiasdn dc 10u
vupb upb_src 0 0
vupbb upbb_src 0 {vdd}
vdnb dnb_src 0 {vdd}
vdnbb dnbb_src 0 0
rupb upb_src upb 1k
rupbb upbb_src upbb 1k
rdnb dnb_src dnb 1k
rdnbb dnbb_src dnbb 1k
xdn upb upbb dnb dnbb ibiasdn vctrldn dumpdn dumpdn vdd 0 cp
vmeterdn vctrl vctrldn 0

vctrl vctrl 0 0.9

.control

* 0.4 V up to 0.37 V below the supply, which the pmos stack needs
op
let top = v(vdd) - 0.37
set top = "$&top"
dc vctrl 0.4 $top 0.01
let iup = i(vmeterup)
let idn = i(vmeterdn)
set wr_singlescale
set wr_vecnames
wrdata pump.txt v(vctrl) iup idn
.endc
.end
