loop filter impedance at vctrl over the loop band, in one setting

* fitted to r in series with c1, with c2 across, by pirl/filter.py
* The sweep stops at 25 MHz, because above the loop band the bottom plates' capacitance to vss
* starts to short the narrow segment.
vdrive vctrl 0 dc {vctrl_lock} ac 1

* setting, 0 wide and 1 narrow, through the output of the pump's bwb inverter
vbwb bwbsrc 0 {vdd * (1 - narrow)}
rbwb bwbsrc bwb 1k

xdut vctrl bwb 0 lf

.control
set num_threads=1
ac dec 50 10k 25meg
let z = 1 / (-i(vdrive))
let zr = real(z)
let zi = imag(z)
set wr_singlescale
set wr_vecnames
wrdata filter.txt zr zi
.endc
.end
