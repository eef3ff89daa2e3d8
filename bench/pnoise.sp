vco phase noise estimate from one delay stage at the locked control voltage
vsup vdd 0 {vdd}
vctl vctrl 0 {vctrl_lock}
vin bx 0 dc 0 ac 1
xvco vctrl clk vdd 0 vco
xbuf clk out div_clk vdd 0 outbuf
cout out 0 100f
cw_div div_clk 0 3f
xclkroot div_clk 0 0 vdd vdd clkroot sky130_fd_sc_hd__clkbuf_8

* ring break and probe
* cbreak holds b3 at ac ground, so stage 1 sits at its switching point with stage 2 as its load
cbreak xvco.b3 bx 1
iprobe 0 xvco.vctrlb dc 0

.ic v(xvco.a1)={vdd} v(xvco.x1)={vdd} v(xvco.b1)={vdd} v(xvco.a2)=0 v(xvco.x2)=0 v(xvco.b2)=0 v(xvco.a3)={vdd} v(xvco.x3)={vdd} v(xvco.b3)=0

.control

* switching point
op
let vswitch = v(xvco.b1)
let half = v(vdd)/2
set vswitch = "$&vswitch"
set half = "$&half"
echo "switch_v = $vswitch"

* free-running ring
* cbreak is shrunk for the transients, because at 1 F it would hold b3 at its initial value
alter cbreak = 1e-18
save v(out) v(xvco.b1) v(xvco.vctrlb) v(vdd)
tran 5p 42n
meas tran t1 when v(out)=$half rise=1 from=10n
meas tran t2 when v(out)=$half rise=11 from=10n
meas tran t_up when v(xvco.b1)=$vswitch rise=3 from=10n
meas tran t_down when v(xvco.b1)=$vswitch fall=3 from=10n
let t_a = t_up - 5p
let t_b = t_up + 5p
let t_c = t_down - 5p
let t_d = t_down + 5p
meas tran v_a find v(xvco.b1) at=$&t_a
meas tran v_b find v(xvco.b1) at=$&t_b
meas tran v_c find v(xvco.b1) at=$&t_c
meas tran v_d find v(xvco.b1) at=$&t_d
let f0 = 10/(t2 - t1)
let f_lock_mhz = f0/1e6
let stage_delay_ps = 1e12/(6*f0)
let slew_v_per_ns = (v_b - v_a + v_c - v_d)/0.02
set f0 = "$&f0"
set slew = "$&slew_v_per_ns"
echo "f_lock_mhz = $&f_lock_mhz"
echo "stage_delay_ps = $&stage_delay_ps"
echo "slew_v_per_ns = $&slew_v_per_ns"

* pfet gate sensitivity
* 5 uA into or out of vctrlb moves it by about 20 mV
alter iprobe dc = 5u
tran 5p 42n
meas tran t1 when v(out)=$half rise=1 from=10n
meas tran t2 when v(out)=$half rise=11 from=10n
meas tran vb avg v(xvco.vctrlb) from=10n to=40n
let f_up = 10/(t2 - t1)
set f_up = "$&f_up"
set vb_up = "$&vb"
alter iprobe dc = -5u
tran 5p 42n
meas tran t1 when v(out)=$half rise=1 from=10n
meas tran t2 when v(out)=$half rise=11 from=10n
meas tran vb avg v(xvco.vctrlb) from=10n to=40n
let kb = abs(($f_up - 10/(t2 - t1))/($vb_up - vb))
let kb_mhz_per_v = kb/1e6
set kb = "$&kb"
echo "kb_mhz_per_v = $&kb_mhz_per_v"
alter iprobe dc = 0

* stage noise and gain
alter cbreak = 1
* the save list is dropped first, because .noise writes no data while one is set
delete all
noise v(xvco.b1) vin dec 20 1k 10g
let noise_vrms = onoise_total
set noise_vrms = "$&noise_vrms"
echo "noise_vrms = $&noise_vrms"
ac dec 20 1k 10g
let gain = abs(v(xvco.b1))
let stage_gain = gain[0]
let edge = gain ge stage_gain/sqrt(2)
let stage_bw_mhz = vecmax(edge*real(frequency))/1e6
echo "stage_gain = $&stage_gain"
echo "stage_bw_mhz = $&stage_bw_mhz"

* each device's noise at 1 MHz, for the share of the poly resistors
noise v(xvco.b1) vin dec 1 1meg 1meg 1
print all > stage_noise.txt

* gate drive noise at 1 MHz
noise v(xvco.vctrlb) vin dec 10 1meg 10meg
setplot previous
let drive_noise = onoise_spectrum[0]
set drive_noise = "$&drive_noise"
let drive_noise_nv = drive_noise*1e9
echo "drive_noise_nv = $&drive_noise_nv"

.endc
.end
