pump buffer loop gain by middlebrook voltage injection

vsup vdd 0 {vdd}
iibias vdd ibias dc 10u
iibias2 vdd ibias2 dc 10u

* steering state, idle to start with: both currents to the dump node
vup upsrc 0 0
vupb upbsrc 0 {vdd}
vdn dnsrc 0 0
vdnb dnbsrc 0 {vdd}
rup upsrc up 1k
rupb upbsrc upb 1k
rdn dnsrc dn 1k
rdnb dnbsrc dnb 1k
vbw bwsrc 0 0
rbw bwsrc bw 1k

vset vctrl 0 0.9

* closed loop, for the offset
xclosed up upb dn dnb ibias2 bw bwb2 vctrl closed closed vdd 0 cp

* loop opened between the buffer output and its sense input, which are ports of the drawn cell
xopen up upb dn dnb ibias bw bwb vctrl dump feedback vdd 0 cp
vinj feedback dump dc 0 ac 1

.control
let worst_pm = 1000
let worst_ugf = 0
let highest_ugf = 0
let worst_offset = 0
let misses = 0
let index = 0
let setting = 0

* vectors made before the first analysis stay visible in every later plot
op
let level = v(vdd)
set supply = "$&level"

* steering states: 0 idle, 1 up alone to vctrl (the buffer sources the down current),
* 2 down alone from vctrl (the buffer sinks the up current), 3 and 4 as 1 and 2 in the narrow setting
foreach state 0 1 2 3 4
  alter vbw dc = 0
  if $state > 2
    alter vbw dc = $supply
  end
  if $state = 0
    alter vup dc = 0
    alter vupb dc = $supply
    alter vdn dc = 0
    alter vdnb dc = $supply
  end
  if $state = 1 | $state = 3
    alter vup dc = $supply
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $supply
  end
  if $state = 2 | $state = 4
    alter vup dc = 0
    alter vupb dc = $supply
    alter vdn dc = $supply
    alter vdnb dc = 0
  end
  let index = 0
  while index < 8
    let setting = 0.6 + 0.1 * index
    alter vset dc = setting
    op
    let offset = abs(v(closed) - v(vctrl)) * 1000
    set offset_mv = "$&offset"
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
      echo "state $state at $&setting V: unity gain at $&ugf Hz, margin $&pm deg, dc gain $&gain0 dB, offset $offset_mv mV"
      if pm < worst_pm
        let worst_pm = pm
        let worst_ugf = ugf
      end
      if ugf > highest_ugf
        let highest_ugf = ugf
      end
    else
      echo "state $state at $&setting V: no unity-gain crossing, dc gain $&gain0 dB"
      let misses = misses + 1
    end
    let index = index + 1
  end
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
