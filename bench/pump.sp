pump up and down currents against the control voltage, in both settings

vsup vdd 0 {vdd}
vwide widesrc 0 0
vnarrow narrowsrc 0 {vdd}
rwide widesrc wide 1k
rnarrow narrowsrc narrow 1k

* steering sources shared by both settings
vupon upon_src 0 {vdd}
vupoff upoff_src 0 0
rupon upon_src upon 1k
rupoff upoff_src upoff 1k

* up asserted, current into vctrl
iibiasup vdd ibiasup dc 10u
xup upon upoff upoff upon ibiasup wide bwbup vctrlup dumpup dumpup vdd 0 cp
vmeterup vctrlup vctrl 0

* down asserted, current out of vctrl
iibiasdn vdd ibiasdn dc 10u
xdn upoff upon upon upoff ibiasdn wide bwbdn vctrldn dumpdn dumpdn vdd 0 cp
vmeterdn vctrl vctrldn 0

* the same two in the narrow setting
iibiasupn vdd ibiasupn dc 10u
xupn upon upoff upoff upon ibiasupn narrow bwbupn vctrlupn dumpupn dumpupn vdd 0 cp
vmeterupn vctrlupn vctrl 0
iibiasdnn vdd ibiasdnn dc 10u
xdnn upoff upon upon upoff ibiasdnn narrow bwbdnn vctrldnn dumpdnn dumpdnn vdd 0 cp
vmeterdnn vctrl vctrldnn 0

vctrl vctrl 0 0.9

.control

* 0.4 V up to 0.37 V below the supply, which the pmos stack needs
op
let top = v(vdd) - 0.37
set top = "$&top"
dc vctrl 0.4 $top 0.01
let iup = i(vmeterup)
let idn = i(vmeterdn)
let iup_narrow = i(vmeterupn)
let idn_narrow = i(vmeterdnn)
set wr_singlescale
set wr_vecnames
wrdata pump.txt v(vctrl) iup idn iup_narrow idn_narrow
.endc
.end
