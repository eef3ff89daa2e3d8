pump buffer loop gain by middlebrook voltage injection

vsup vdd 0 {vdd}
iibias vdd ibias dc 10u

* idle steering, both currents to the dump node
vup upsrc 0 0
vupb upbsrc 0 {vdd}
vdn dnsrc 0 0
vdnb dnbsrc 0 {vdd}
rup upsrc up 1k
rupb upbsrc upb 1k
rdn dnsrc dn 1k
rdnb dnbsrc dnb 1k

vset vctrl 0 0.9

* closed loop, for the offset
xpump up upb dn dnb ibias2 vctrl vdd 0 cp
iibias2 vdd ibias2 dc 10u

* loop opened between the buffer output and its inverting input
xcore up upb dn dnb ibias vctrl dump nbias vdd 0 cp_core
xbuffer vctrl feedback dump nbias vdd 0 cp_buffer
vinj feedback dump dc 0 ac 1

.control
let worst_pm = 1000
let worst_ugf = 0
let highest_ugf = 0
let worst_offset = 0
let misses = 0
let index = 0
while index < 8
  let setting = 0.6 + 0.1 * index
  alter vset dc = setting
  op
  let offset = abs(v(xpump.dump) - v(vctrl)) * 1000
  echo "at $&setting V: offset $&offset mV"
  if offset > worst_offset
    let worst_offset = offset
  end

  ac dec 40 1k 10g
  let loop = -v(dump) / v(feedback)
  let loopmag = mag(loop)
  let loopphase = cph(loop) * 180 / pi
  let gain0 = db(loopmag[0])
  let ugf = -1
  meas ac ugf when loopmag=1 fall=1
  if ugf > 0
    meas ac phase_at_ugf find loopphase at=ugf
    let pm = 180 + phase_at_ugf
    echo "at $&setting V: unity gain at $&ugf Hz, margin $&pm deg, dc gain $&gain0 dB"
    if pm < worst_pm
      let worst_pm = pm
      let worst_ugf = ugf
    end
    if ugf > highest_ugf
      let highest_ugf = ugf
    end
  else
    echo "at $&setting V: no unity-gain crossing, dc gain $&gain0 dB"
    let misses = misses + 1
  end
  let index = index + 1
end

* a setting without a crossing has no margin to report
if misses > 0
  let worst_pm = 0
end
let ugf_mhz = worst_ugf / 1e6
let ugf_max_mhz = highest_ugf / 1e6
echo "phase_margin_deg = $&worst_pm"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_max_mhz = $&ugf_max_mhz"
echo "buffer_offset_mv = $&worst_offset"
.endc
.end
