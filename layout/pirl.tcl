units microns
snap internal
drc off

# the blocks are written back exactly as read, implants included
gds readonly true
foreach block {cp lf vco pfd outbuf div8} {
    gds read $block.gds
}
load pirl

proc snapped {v} {
    format %.3f [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snapped [expr {min($x1, $x2)}]] [snapped [expr {min($y1, $y2)}]] \
        [snapped [expr {max($x1, $x2)}]] [snapped [expr {max($y1, $y2)}]]
    paint $layer
}

# wires run half their width past both ends, so that two of them meet in a full corner
proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# cuts over a rectangle between two metals, each metal around them by the cut's enclosure
set stack {metal1 via1 0.085 metal2 via2 0.085 metal3 via3 0.09 metal4 via4 0.31 metal5}
proc contact {lower upper x1 y1 x2 y2} {
    global stack
    for {set k [lsearch $stack $lower]} {[lindex $stack $k] ne $upper} {incr k 3} {
        lassign [lrange $stack $k [expr {$k + 3}]] bottom cut enclosure top
        foreach layer [list $bottom $top] {
            rect $layer [expr {$x1 - $enclosure}] [expr {$y1 - $enclosure}] [expr {$x2 + $enclosure}] [expr {$y2 + $enclosure}]
        }
        rect $cut $x1 $y1 $x2 $y2
    }
}

proc via {lower upper x y {size 0.32}} {
    set half [expr {$size / 2.0}]
    contact $lower $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {block x y} {
    global origin
    box values 0 0 0 0
    getcell $block child 0 0 parent $x $y
    set origin($block) [list $x $y]
}

# a point of a placed block, from the block's own coordinates
proc at {block x y} {
    global origin
    lassign $origin($block) ox oy
    list [expr {$ox + $x}] [expr {$oy + $y}]
}

proc pin {name layer x1 y1 x2 y2 class use} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port class $class
    port use $use
}

# floorplan
# Two rings, vdd outside and vss inside, have their horizontal sides in metal3 and their
# vertical sides in metal2, so a signal leaves the core on the other layer. The pump lies
# on the bottom side with the filter to its right, and vctrl rises between them to the
# filter's pin, 48 um above the pump's, between vss shields. The divider, the detector,
# the ring and the buffer stand in a row above the pump, fed from two metal3 straps.
set ringWidth 2.0
set vssRing 3.0
set core 7.0
set cpX $core
set cpY [expr {$core + 4.78}]
set cpTop [expr {$cpY + 18.78}]
set lfX [expr {$cpX + 159.72 + 6.28}]
set lfY $core
set vddStrapY [expr {$cpTop + 1.5}]
set vssStrapY [expr {$vddStrapY + 1.2}]
set rowY [expr {$vssStrapY + 1.75}]
set channelLow [expr {$vssStrapY + 1.45}]
set channelHigh [expr {$channelLow + 1.95}]
set pfdX 73.3
set pfdY [expr {$rowY + 2.5}]
set vcoX 140.1
set outbufX 157.0
set outbufY 76.0
set width [expr {$lfX + 146.34 + 7.0}]
set height [expr {$lfY + 95.255 + 7.0}]

place cp $cpX $cpY
place lf $lfX $lfY
place div8 $core $rowY
place pfd $pfdX $pfdY
place vco $vcoX $rowY
place outbuf $outbufX $outbufY

# rings, vdd outside and vss inside
foreach offset [list 0.0 $vssRing] {
    set x1 $offset
    set y1 $offset
    set x2 [expr {$width - $offset}]
    set y2 [expr {$height - $offset}]
    rect metal3 $x1 $y1 $x2 [expr {$y1 + $ringWidth}]
    rect metal3 $x1 [expr {$y2 - $ringWidth}] $x2 $y2
    rect metal2 $x1 $y1 [expr {$x1 + $ringWidth}] $y2
    rect metal2 [expr {$x2 - $ringWidth}] $y1 $x2 $y2
    foreach {cx cy} [list $x1 $y1 [expr {$x2 - $ringWidth}] $y1 $x1 [expr {$y2 - $ringWidth}] \
            [expr {$x2 - $ringWidth}] [expr {$y2 - $ringWidth}]] {
        contact metal2 metal3 [expr {$cx + 0.1}] [expr {$cy + 0.1}] [expr {$cx + $ringWidth - 0.1}] \
            [expr {$cy + $ringWidth - 0.1}]
    }
}

# straps above the pump
hwire metal3 0.35 [expr {$vcoX + 25.0}] $vddStrapY 0.7
via metal2 metal3 1.0 $vddStrapY 0.6
hwire metal3 [expr {$vssRing + 0.35}] [expr {$vcoX + 25.0}] $vssStrapY 0.7
via metal2 metal3 4.0 $vssStrapY 0.6

# pump supplies: vss down to the ring, vdd up to its strap from both ends of the rail
foreach x {20.0 45.0 110.0 150.0} {
    lassign [at cp $x -4.2] px py
    via metal1 metal2 $px $py 0.26
    vwire metal2 $px [expr {$vssRing + 1.0}] $py 0.43
    via metal2 metal3 $px [expr {$vssRing + 1.0}] 0.6
}
foreach {x1 x2 x} {4.7 6.0 5.0 116.5 118.5 118.0} {
    lassign [at cp $x1 17.855] rx1 ry1
    lassign [at cp $x2 18.3] rx2 ry2
    rect metal1 $rx1 $ry1 $rx2 $ry2
    lassign [at cp $x 18.1] px py
    via metal1 metal2 $px $py 0.26
    vwire metal2 $px $py $vddStrapY 0.43
    via metal2 metal3 $px $vddStrapY
}

# bias input at the left edge
lassign [at cp 0.0 4.3] ibiasX ibiasY
hwire metal2 [expr {$ibiasX - 1.0}] [expr {$ibiasX + 0.3}] $ibiasY 0.26
via metal2 metal3 [expr {$ibiasX - 1.0}] $ibiasY
hwire metal3 0.15 [expr {$ibiasX - 1.0}] $ibiasY
pin ibias metal3 0.0 [expr {$ibiasY - 0.15}] 0.6 [expr {$ibiasY + 0.15}] input signal

# pump output to the buffer's sense input, in metal5 above the pump
lassign [at cp 59.3 2.775] senseX senseY
lassign [at cp 118.5 9.0] dumpX dumpY
via metal2 metal4 $senseX $senseY
via metal4 metal5 $senseX [expr {$senseY + 0.7}] 1.2
vwire metal4 $senseX $senseY [expr {$senseY + 0.7}] 0.5
via metal2 metal4 $dumpX $dumpY
via metal4 metal5 $dumpX $dumpY 1.2
hwire metal5 $senseX $dumpX [expr {$senseY + 0.7}] 1.6
vwire metal5 $dumpX [expr {$senseY + 0.7}] $dumpY 1.6

# control voltage
# vctrl climbs at vctrlX between a vss shield on each side, closed above it, and reaches
# the filter and the ring over its right shield and its left one in metal3. bwb crosses it
# in metal3 next to the pump and climbs outside the right shield.
set vctrlX 168.0
set leftShieldX 167.2
set rightShieldX 169.5
set bwbX 171.0
lassign [at cp 159.72 -3.3] cpVctrlX cpVctrlY
lassign [at cp 159.72 1.0] cpBwbX cpBwbY
lassign [at lf 0.0 49.55] lfVctrlX lfVctrlY
lassign [at lf 0.0 38.3] lfBwbX lfBwbY
lassign [at vco 22.2 8.6] vcoVctrlX vcoVctrlY

hwire metal2 [expr {$cpVctrlX - 0.3}] $vctrlX $cpVctrlY
vwire metal2 $vctrlX $cpVctrlY $lfVctrlY
via metal2 metal3 $vctrlX $lfVctrlY
hwire metal3 $vctrlX [expr {$lfVctrlX - 0.4}] $lfVctrlY
via metal2 metal3 [expr {$lfVctrlX - 0.4}] $lfVctrlY
rect metal2 [expr {$lfVctrlX - 0.65}] [expr {$lfVctrlY - 0.6}] [expr {$lfVctrlX + 1.2}] [expr {$lfVctrlY + 0.6}]
via metal2 metal3 $vctrlX $vcoVctrlY
hwire metal3 $vcoVctrlX $vctrlX $vcoVctrlY
via metal2 metal3 $vcoVctrlX $vcoVctrlY
box values [expr {$vctrlX - 0.15}] 20.0 [expr {$vctrlX + 0.15}] 20.3
label vctrl c metal2

set shieldTop [expr {$lfVctrlY + 1.5}]
vwire metal2 $leftShieldX [expr {$cpBwbY + 0.75}] $shieldTop
vwire metal2 $rightShieldX [expr {$vssRing + 1.0}] $shieldTop
hwire metal2 $leftShieldX $rightShieldX $shieldTop
via metal2 metal3 $rightShieldX [expr {$vssRing + 1.0}] 0.6

hwire metal2 [expr {$cpBwbX - 0.3}] [expr {$cpBwbX + 0.3}] $cpBwbY 0.26
via metal2 metal3 [expr {$cpBwbX + 0.3}] $cpBwbY
hwire metal3 [expr {$cpBwbX + 0.3}] $bwbX $cpBwbY
via metal2 metal3 $bwbX $cpBwbY
vwire metal2 $bwbX $cpBwbY $lfBwbY
hwire metal2 $bwbX $lfBwbX $lfBwbY
rect metal2 $lfBwbX [expr {$lfBwbY - 0.4}] [expr {$lfBwbX + 1.2}] [expr {$lfBwbY + 0.4}]

# filter's vss plate down to the ring
lassign [at lf 0.3 1.5] lfVssX lfVssY
rect metal3 [expr {$lfVssX - 1.4}] $vssRing $lfVssX $lfVssY

# divider: supplies from its metal5 straps to the left side of each ring, reset from the left edge
foreach {net y ringX} {vdd 32.64 1.0 vss 19.04 4.0} {
    lassign [at div8 0.0 $y] x0 y0
    hwire metal5 [expr {$ringX - 0.2}] [expr {$x0 + 1.6}] $y0 1.6
    via metal4 metal5 $ringX $y0 1.2
    via metal2 metal4 $ringX $y0 1.2
}
lassign [at div8 0.0 40.46] resetX resetY
hwire metal3 0.15 [expr {$resetX + 0.8}] $resetY
pin rst_n metal3 0.0 [expr {$resetY - 0.15}] 0.6 [expr {$resetY + 0.15}] input signal

# detector supplies, vdd from the left end of its top rail and vss from the left end of its bottom rail
lassign [at pfd 0.0 8.57] pfdLeft pfdVddY
lassign [at pfd 0.0 0.3] pfdLeft pfdVssY
rect metal1 [expr {$pfdLeft - 1.5}] [expr {$pfdVddY - 0.3}] [expr {$pfdLeft + 0.3}] [expr {$pfdVddY + 0.3}]
via metal1 metal2 [expr {$pfdLeft - 1.2}] $pfdVddY
vwire metal2 [expr {$pfdLeft - 1.2}] $vddStrapY $pfdVddY 0.43
via metal2 metal3 [expr {$pfdLeft - 1.2}] $vddStrapY
rect metal1 [expr {$pfdLeft - 0.45}] [expr {$vssStrapY - 0.3}] [expr {$pfdLeft + 0.3}] [expr {$pfdVssY + 0.3}]
via metal1 metal3 [expr {$pfdLeft - 0.1}] $vssStrapY

# feedback from the divider over the detector's left half to its fb pin
lassign [at div8 50.0 9.86] fbX fbY
lassign [at pfd 9.99 8.92] pfdFbX pfdTop
set fbTurnX [expr {$pfdLeft - 3.0}]
set fbOverY [expr {$pfdTop + 1.6}]
hwire metal3 [expr {$fbX - 0.8}] $fbTurnX $fbY
vwire metal3 $fbTurnX $fbY $fbOverY
hwire metal3 $fbTurnX $pfdFbX $fbOverY
via metal2 metal3 $pfdFbX $fbOverY
vwire metal2 $pfdFbX [expr {$pfdTop - 0.15}] $fbOverY 0.28
box values [expr {$fbTurnX - 0.15}] [expr {$fbY + 1.0}] [expr {$fbTurnX + 0.15}] [expr {$fbY + 1.3}]
label fb c metal3

# detector outputs
# All four reach the pump's top pins in metal2 on two tracks of the channel above the
# straps. dn and dnb come from the detector's left end and up and upb from its right
# end, each pair turning down at the pins nearer its own side, so no two wires cross
# and the four are drawn alike.
foreach {net pfdPin cpPin turnY} [list dnb 1.88 82.4 $channelLow dn 3.32 83.7 $channelHigh \
        up 32.88 85.0 $channelHigh upb 34.32 86.3 $channelLow] {
    lassign [at pfd $pfdPin 0.0] fromX fromY
    lassign [at cp $cpPin 18.53] toX toY
    vwire metal2 $fromX $turnY [expr {$fromY + 0.15}] 0.28
    hwire metal2 $fromX $toX $turnY
    vwire metal2 $toX $toY $turnY
    via metal2 metal3 $toX $toY
}

# reference from the top edge
lassign [at pfd 26.21 8.92] refX refY
vwire metal2 $refX [expr {$refY - 0.15}] [expr {$height - 0.15}]
pin ref metal2 [expr {$refX - 0.15}] [expr {$height - 0.6}] [expr {$refX + 0.15}] $height input signal

# loop setting from the top edge down to the pump in metal4, right of the detector, and
# over the straps to the pump's pin, so that it runs along none of the detector's wires
lassign [at cp 99.1 18.53] bwX bwY
lassign [at pfd 36.2 0.0] pfdRight
set bwDownX [expr {$pfdRight + 2.0}]
via metal3 metal4 $bwX $bwY
vwire metal4 $bwX $bwY $vddStrapY
hwire metal4 $bwX $bwDownX $vddStrapY
vwire metal4 $bwDownX $vddStrapY [expr {$height - 0.15}]
pin bw metal4 [expr {$bwDownX - 0.15}] [expr {$height - 0.6}] [expr {$bwDownX + 0.15}] $height input signal

# ring supplies: vss down to its strap, vdd from the left end of its rail
foreach x {1.0 20.0} {
    lassign [at vco $x 0.3] px py
    via metal1 metal2 $px $py
    vwire metal2 $px $vssStrapY $py 0.43
    via metal2 metal3 $px $vssStrapY
}
lassign [at vco 0.3 26.35] vcoLeft vcoVddY
via metal1 metal2 $vcoLeft $vcoVddY
hwire metal2 [expr {$vcoLeft - 0.75}] $vcoLeft $vcoVddY 0.43
vwire metal2 [expr {$vcoLeft - 0.75}] $vddStrapY $vcoVddY 0.43
via metal2 metal3 [expr {$vcoLeft - 0.75}] $vddStrapY

# ring output up and around to the buffer's input on its left edge
lassign [at vco 25.355 39.16] clkX clkY
lassign [at outbuf 0.0 1.4] bufClkX bufClkY
set clkTurnY [expr {$outbufY - 1.2}]
vwire metal2 $clkX $clkY $clkTurnY
hwire metal2 [expr {$bufClkX - 0.6}] $clkX $clkTurnY
vwire metal2 [expr {$bufClkX - 0.6}] $clkTurnY $bufClkY
hwire metal2 [expr {$bufClkX - 0.6}] [expr {$bufClkX + 0.15}] $bufClkY

# divider clock from the buffer's left edge to the divider's right edge
lassign [at outbuf 0.0 4.93] divClkX divClkY
lassign [at div8 50.0 40.46] divPinX divPinY
set divClkTurnX [expr {$divPinX + 0.6}]
via metal2 metal3 [expr {$divClkX - 1.2}] $divClkY
hwire metal2 [expr {$divClkX - 1.2}] [expr {$divClkX + 0.15}] $divClkY
hwire metal3 $divClkTurnX [expr {$divClkX - 1.2}] $divClkY
vwire metal3 $divClkTurnX $divPinY $divClkY
hwire metal3 [expr {$divPinX - 0.6}] $divClkTurnX $divPinY

# buffer supplies: vdd up to the outer ring, vss from the right end of its rail to the inner ring
lassign [at outbuf 0.3 9.7] bufLeft bufVddY
via metal1 metal2 [expr {$bufLeft + 0.3}] $bufVddY
vwire metal2 [expr {$bufLeft - 0.3}] $bufVddY [expr {$height - 1.0}] 0.43
hwire metal2 [expr {$bufLeft - 0.3}] [expr {$bufLeft + 0.3}] $bufVddY 0.43
via metal2 metal3 [expr {$bufLeft - 0.3}] [expr {$height - 1.0}] 0.6
lassign [at outbuf 8.0 0.3] bufRight bufVssY
via metal1 metal2 $bufRight $bufVssY
vwire metal2 $bufRight $bufVssY [expr {$height - $vssRing - 1.0}] 0.43
via metal2 metal3 $bufRight [expr {$height - $vssRing - 1.0}] 0.6

# output at the top edge above the buffer's last stage
lassign [at outbuf 6.7 10.0] outX outY
vwire metal2 $outX [expr {$outY - 0.5}] [expr {$height - 0.5}] 1.0
pin out metal2 [expr {$outX - 0.5}] [expr {$height - 0.6}] [expr {$outX + 0.5}] $height output signal

# supply pins on the left edge
pin vdd metal2 0.0 90.0 $ringWidth 92.0 inout power
rect metal3 0.0 95.0 [expr {$vssRing + $ringWidth}] 96.0
via metal2 metal3 [expr {$vssRing + 1.0}] 95.5 0.6
pin vss metal3 0.0 95.0 0.6 96.0 inout ground

select top cell
gds write pirl.gds
lef write pirl.lef -hide
quit -noprompt
