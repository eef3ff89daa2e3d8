units microns
snap internal
drc off
cellname rename (UNNAMED) cp

proc snapped {v} {
    format %.3f [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snapped [expr {min($x1, $x2)}]] [snapped [expr {min($y1, $y2)}]] \
        [snapped [expr {max($x1, $x2)}]] [snapped [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y halfX halfY} {
    rect $layer [expr {$x - $halfX}] [expr {$y - $halfY}] [expr {$x + $halfX}] [expr {$y + $halfY}]
}

proc hwire {layer x1 x2 y {height 0.26}} {
    rect $layer $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# mcon with its wider metal1 side along x (h) or along y (v)
proc mcon {x y {orient v}} {
    pad locali $x $y 0.085 0.085
    if {$orient eq "h"} {
        pad metal1 $x $y 0.145 0.115
    } else {
        pad metal1 $x $y 0.115 0.145
    }
    pad mcon $x $y 0.085 0.085
}

proc via1 {x y} {
    pad metal1 $x $y 0.13 0.16
    pad metal2 $x $y 0.16 0.13
    pad via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.185 0.185
    pad metal3 $x $y 0.165 0.165
    pad via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.19 0.19
    pad metal4 $x $y 0.165 0.165
    pad via3 $x $y 0.16 0.16
}

proc tap {kind x1 x2 y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect locali [expr {$x1 + 0.07}] [expr {$y - 0.085}] [expr {$x2 - 0.07}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.09}] [expr {$y - 0.145}] [expr {$x2 - 0.09}] [expr {$y + 0.145}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snapped [expr {$x - ($x2 - $x1) / 2.0}]] [snapped [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Every transistor is drawn without a guard ring and with li-only gate contacts, so
# metal1 from the diffusion strips can cross the gate contact rows. Taps are drawn as
# rails along the rows instead.
proc mos {model name w l nf x y} {
    global device
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p viagate 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    place $name $x $y
    # the generator stretches the finger pitch of multi-finger gates shorter than 0.185 um
    set pitch [expr {($nf > 1 && $l < 0.185 ? 0.185 : $l) + 0.29}]
    set device($name) [list $x $y $w $l $nf $pitch [string index $model 0]]
}

proc resistor {name l x y} {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p guard 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    place $name $x $y
}

proc capacitor {name side x y} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $side
    dict set p l $side
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    place $name $x $y
}

proc strip {name k} {
    lassign $::device($name) x y w l nf pitch
    snapped [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

proc finger {name f} {
    lassign $::device($name) x y w l nf pitch
    snapped [expr {$x + ($f + 0.5 - $nf / 2.0) * $pitch}]
}

# centre of the gate contact row, as the generator places it
proc gatey {name side} {
    lassign $::device($name) x y w l nf pitch type
    set offset [expr {$w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    expr {$side eq "top" ? $y + $offset : $y - $offset}
}

# li bar over the gate contacts of fingers f1 to f2
proc gatebar {name f1 f2 side} {
    lassign $::device($name) x y w l
    set half [expr {max($l / 2.0, 0.165)}]
    set gy [gatey $name $side]
    rect locali [expr {[finger $name $f1] - $half}] [expr {$gy - 0.085}] \
        [expr {[finger $name $f2] + $half}] [expr {$gy + 0.085}]
}

# metal1 from the middle of strip k out to y
proc reach {name k y} {
    lassign $::device($name) x y0
    vwire metal1 [strip $name $k] $y0 $y
}

proc contact {name k y} {
    reach $name $k $y
    via1 [strip $name $k] $y
}

# floorplan
# The n row is centred on y = 0 and the p row on y = 12. The bias tracks between the
# rows run from the resistor column on the left to the cascodes.
set vssY -4.125
set vddY 18.0
set bottom -4.78
set top 18.78
set right 129.0
set nbiasY 3.3
set pcascY 3.8
set ibiasY 4.3
set mirrorY 5.3
set stage1Y 5.8
set pbiasY 6.68
set tailY -1.5
set steerY -2.2
set vctrlY -3.3
set dumpY 9.0
set psourceY 9.0
set prefY 15.0
set pswitchY 14.0
set nswitchY 0.5
set switchX 70.2
set vctrlX [expr {$switchX - 0.9}]
set dumpX [expr {$switchX + 0.9}]

# nmos mirror array
# Each 8 um unit is split into two halves of two 2 um fingers, one half in each row.
# Row b is shifted by half a finger pitch, so the drains of both rows reach the tracks
# between the rows side by side.
#   row nma:  dummy  sink  leg  sink  ref  sink  dummy
#   row nmb:  dummy  sink  ref  sink  leg  sink  dummy
mos nfet_01v8 nma 2 2.5 14 24.675 2.275
mos nfet_01v8 nmb 2 2.5 14 26.07 -2.275
set drains(nma) {3 nsource 5 nleg 7 nsource 9 nref 11 nsource}
set drains(nmb) {3 nsource 5 nref 7 nsource 9 nleg 11 nsource}
array set track {nref 0.5 nsource 0.0 nleg -0.5}

# nmos cascodes, buffer tail and input pair, switches, sink
mos nfet_01v8 xm3n 5 0.5 1 47.0 0
mos nfet_01v8 xm6n 5 0.5 1 48.8 0
mos nfet_01v8 xmt 4 2.5 2 53.0 0
mos nfet_01v8 xmab 5 1 4 59.3 0
mos nfet_01v8 xm4n 5 0.5 3 67.5 0
mos nfet_01v8 swn 2 0.3 2 $switchX 0
mos nfet_01v8 xms 5 2.5 8 83.0 0

# pmos mirror row
#   dummy dummy  source source ref source source ref source source  dummy dummy
mos pfet_01v8 pm 10 2 24 33.625 12
set sources {5 7 11 13 17 19}
set references {9 15}

# pmos cascodes, replica switch, switches, buffer loads and output
mos pfet_01v8 xm3p 10 0.5 1 62.4 12
mos pfet_01v8 xm7p 2 0.15 1 63.9 12
mos pfet_01v8 xm4p 7.5 0.5 4 67.0 12
mos pfet_01v8 swp 4 0.15 2 $switchX 13
mos pfet_01v8 xmcd 10 0.25 4 72.88 12
mos pfet_01v8 xmo 10 0.25 20 80.4 12

# passives
resistor xrbn 19 1.0 7.0
resistor xrbp 14 3.2 9.5
resistor xrz 7 96.0 9.5
capacitor xcc 14 105.6 11.2
capacitor xcl 12 121.66 12.2

# wells and taps
rect nwell 5.5 6.2 86.5 18.5
tap nsd 5.8 86.2 $vddY
tap psd 4.6 128.6 $vssY
tap psd 4.6 46.0 4.125
vwire metal1 4.75 $vssY 4.125

# nmos mirror array wiring
foreach row {nma nmb} {
    set outer [expr {$row eq "nma" ? 4.125 : $vssY}]
    set side [expr {$row eq "nma" ? "bottom" : "top"}]
    set gy [gatey $row $side]
    foreach k {0 1 2 4 6 8 10 12 13 14} {
        reach $row $k $outer
    }
    foreach {k net} $drains($row) {
        contact $row $k $track($net)
    }
    # gates of both rows on their own nbias tracks, joined at the reference cascode drain
    gatebar $row 2 11 $side
    for {set f 2} {$f <= 11} {incr f} {
        mcon [finger $row $f] $gy
        via1 [finger $row $f] $gy
    }
    hwire metal2 [expr {[finger $row 2] - 0.16}] [expr {[strip xm3n 1] + 0.16}] $gy

    # dummy gates to the end strips
    gatebar $row 0 1 $side
    gatebar $row 12 13 $side
    foreach f {0 1 12 13} {
        mcon [finger $row $f] $gy h
    }
    rect metal1 [expr {[strip $row 0] - 0.115}] [expr {$gy - 0.115}] [expr {[finger $row 1] + 1.25}] [expr {$gy + 0.115}]
    rect metal1 [expr {[finger $row 12] - 1.25}] [expr {$gy - 0.115}] [expr {[strip $row 14] + 0.115}] [expr {$gy + 0.115}]
    reach $row 0 $gy
    reach $row 14 $gy
}
foreach {net x2} [list nref [strip xm3n 0] nsource [strip xm4n 2] nleg [strip xm6n 0]] {
    set x1 1000
    foreach row {nma nmb} {
        foreach {k name} $drains($row) {
            if {$name eq $net} {
                set x1 [expr {min($x1, [strip $row $k])}]
            }
        }
    }
    hwire metal2 [expr {$x1 - 0.16}] [expr {$x2 + 0.16}] $track($net)
}

# nmos cascodes
via1 [strip xm3n 0] $track(nref)
via1 [strip xm3n 1] [gatey nma bottom]
via1 [strip xm3n 1] [gatey nmb top]
contact xm3n 1 $nbiasY
via1 [strip xm6n 0] $track(nleg)
contact xm6n 1 $pcascY
foreach k {0 2} {
    via1 [strip xm4n $k] $track(nsource)
}
foreach k {1 3} {
    via1 [strip xm4n $k] $nswitchY
}
gatebar xm4n 0 2 top
foreach {name x} [list xm3n [finger xm3n 0] xm6n [finger xm6n 0] xm4n [finger xm4n 1]] {
    set gy [gatey $name top]
    mcon $x $gy
    vwire metal1 $x $gy $ibiasY
    via1 $x $ibiasY
}

# buffer tail
foreach k {0 2} {
    reach xmt $k $vssY
}
contact xmt 1 $tailY
contact xmab 1 $tailY
contact xmab 3 $tailY
hwire metal2 [strip xmt 1] [strip xmab 3] $tailY
gatebar xmt 0 1 top
set gy [gatey xmt top]
foreach f {0 1} {
    mcon [finger xmt $f] $gy
    vwire metal1 [finger xmt $f] $gy $nbiasY
    via1 [finger xmt $f] $nbiasY
}

# buffer sink
foreach k {0 2 4 6 8} {
    reach xms $k $vssY
}
foreach k {1 3 5 7} {
    contact xms $k $steerY
}
hwire metal2 $dumpX [strip xms 7] $steerY
gatebar xms 0 7 top
set gy [gatey xms top]
for {set f 0} {$f < 8} {incr f} {
    mcon [finger xms $f] $gy
    vwire metal1 [finger xms $f] $gy $nbiasY
    via1 [finger xms $f] $nbiasY
}

# input pair, fingers a b b a
contact xmab 0 $mirrorY
contact xmab 4 $mirrorY
contact xmab 2 $stage1Y
set gy [gatey xmab top]
foreach f {0 3} {
    mcon [finger xmab $f] $gy
    via1 [finger xmab $f] $gy
}
hwire metal2 [finger xmab 0] [finger xmab 3] $gy
gatebar xmab 1 2 bottom
set gy [gatey xmab bottom]
mcon [finger xmab 1] $gy
vwire metal1 [finger xmab 1] $gy $steerY
via1 [finger xmab 1] $steerY
hwire metal2 [finger xmab 1] $vctrlX $steerY

# bias tracks
hwire metal2 1.0 [expr {[finger xms 7] + 0.16}] $nbiasY
hwire metal2 3.2 [expr {[finger xm4p 1] + 0.16}] $pcascY
hwire metal2 0.0 [expr {[finger xm4n 1] + 0.16}] $ibiasY
hwire metal2 [strip xmab 0] [strip xmcd 4] $mirrorY
hwire metal2 [strip xmab 2] [expr {96.0 + 0.16}] $stage1Y
hwire metal2 3.2 [strip xm7p 1] $pbiasY

# resistor column
via1 1.0 -3.0
via2 1.0 -3.0
vwire metal3 1.0 -3.0 $nbiasY 0.3
via2 1.0 $nbiasY
via1 1.0 17.5
via2 1.0 17.5
vwire metal3 1.0 $ibiasY 17.5 0.3
via2 1.0 $ibiasY
vwire metal1 3.2 2.4 $pcascY 0.25
via1 3.2 $pcascY
via1 3.2 17.5
via2 3.2 17.5
vwire metal3 3.2 $pbiasY 17.5 0.3
via2 3.2 $pbiasY

# pmos mirror row wiring
foreach k {0 1 2 3 4 6 8 10 12 14 16 18 20 21 22 23 24} {
    reach pm $k $vddY
}
foreach k $sources {
    via1 [strip pm $k] $psourceY
}
foreach k $references {
    via1 [strip pm $k] $prefY
}
hwire metal2 [expr {[strip pm 5] - 0.16}] [expr {[strip xm4p 4] + 0.16}] $psourceY
hwire metal2 [expr {[strip pm 9] - 0.16}] [expr {[strip xm3p 0] + 0.16}] $prefY
set gy [gatey pm bottom]
gatebar pm 4 19 bottom
for {set f 4} {$f <= 19} {incr f} {
    mcon [finger pm $f] $gy
    via1 [finger pm $f] $gy
}
gatebar pm 0 3 bottom
gatebar pm 20 23 bottom
foreach f {0 1 2 3 20 21 22 23} {
    mcon [finger pm $f] $gy h
}
rect metal1 [expr {[strip pm 0] - 0.115}] [expr {$gy - 0.115}] [expr {[finger pm 3] + 1.0}] [expr {$gy + 0.115}]
rect metal1 [expr {[finger pm 20] - 1.0}] [expr {$gy - 0.115}] [expr {[strip pm 24] + 0.115}] [expr {$gy + 0.115}]
reach pm 0 $gy
reach pm 24 $gy

# pmos cascodes and the replica switch
via1 [strip xm3p 0] $prefY
rect metal1 [strip xm3p 1] 11.885 [strip xm7p 0] 12.115
foreach {name x} [list xm3p [finger xm3p 0] xm4p [finger xm4p 1]] {
    set gy [gatey $name bottom]
    mcon $x $gy h
    vwire metal1 $x $gy $pcascY 0.29
    via1 $x $pcascY
}
gatebar xm4p 0 3 bottom
contact xm7p 1 $pbiasY
foreach k {0 2 4} {
    via1 [strip xm4p $k] $psourceY
}
foreach k {1 3} {
    via1 [strip xm4p $k] $pswitchY
}
hwire metal2 [strip xm4p 1] $switchX $pswitchY

# The replica switch gate goes to vss, which is found only at the bottom rail, so a
# metal3 drop runs down from its top gate contact.
set gy [gatey xm7p top]
mcon [finger xm7p 0] $gy h
vwire metal1 [finger xm7p 0] $gy 13.7 0.29
via1 [finger xm7p 0] 13.7
via2 [finger xm7p 0] 13.7
vwire metal3 [finger xm7p 0] $vssY 13.7 0.3
via2 [finger xm7p 0] $vssY
via1 [finger xm7p 0] $vssY

# steering switches
# Both pairs are mirror images about switchX, and vctrl and dump leave them on two
# metal3 columns of the same length, so both steering states load pswitch and nswitch
# alike.
foreach {name y} {swn 0 swp 11.6} {
    via1 [strip $name 0] $y
    hwire metal2 $vctrlX [strip $name 0] $y
    via2 $vctrlX $y
    via1 [strip $name 2] $y
    hwire metal2 [strip $name 2] $dumpX $y
    via2 $dumpX $y
}
vwire metal3 $vctrlX $vctrlY 11.6 0.3
vwire metal3 $dumpX $vctrlY 11.6 0.3
via2 $vctrlX $steerY
via2 $vctrlX $vctrlY
via2 $dumpX $steerY
via2 $dumpX $dumpY
via1 [strip swn 1] $nswitchY
hwire metal2 [strip xm4n 1] [strip swn 1] $nswitchY
via1 [strip swp 1] $pswitchY
hwire metal2 $vctrlX $right $vctrlY

# switch gates out to metal3 columns at the top and bottom edges
foreach {name f side y x y2} [list \
        swn 0 bottom -1.55 [expr {$switchX - 2.0}] $bottom \
        swn 1 top 1.55 [expr {$switchX + 2.0}] $bottom \
        swp 0 bottom 10.3 [expr {$switchX - 2.0}] $top \
        swp 1 top 15.7 [expr {$switchX + 2.0}] $top] {
    set gy [gatey $name $side]
    mcon [finger $name $f] $gy h
    vwire metal1 [finger $name $f] $gy $y 0.29
    via1 [finger $name $f] $y
    hwire metal2 [finger $name $f] $x $y
    via2 $x $y
    vwire metal3 $x $y $y2 0.3
}

# buffer loads
# The load fingers run c d d c. The generator contacts gates this short on alternate
# sides, so the li bars above and below meet a metal1 riser left of the row.
set riser [expr {[strip xmcd 0] - 0.45}]
rect locali [expr {$riser - 0.085}] [expr {[gatey xmcd bottom] - 0.085}] [expr {[finger xmcd 2] + 0.165}] [expr {[gatey xmcd bottom] + 0.085}]
rect locali [expr {$riser - 0.085}] [expr {[gatey xmcd top] - 0.085}] [expr {[finger xmcd 3] + 0.165}] [expr {[gatey xmcd top] + 0.085}]
mcon $riser [gatey xmcd bottom] h
mcon $riser [gatey xmcd top] h
vwire metal1 $riser [gatey xmcd bottom] [gatey xmcd top]
rect metal1 $riser [expr {[gatey xmcd bottom] - 0.115}] [strip xmcd 0] [expr {[gatey xmcd bottom] + 0.115}]
contact xmcd 0 $mirrorY
contact xmcd 4 $mirrorY
contact xmcd 2 $stage1Y
reach xmcd 1 $vddY
reach xmcd 3 $vddY

# buffer output
set riser [expr {[strip xmo 0] - 0.45}]
rect locali [expr {$riser - 0.085}] [expr {[gatey xmo bottom] - 0.085}] [expr {[finger xmo 18] + 0.165}] [expr {[gatey xmo bottom] + 0.085}]
rect locali [expr {$riser - 0.085}] [expr {[gatey xmo top] - 0.085}] [expr {[finger xmo 19] + 0.165}] [expr {[gatey xmo top] + 0.085}]
mcon $riser [gatey xmo bottom] h
mcon $riser [gatey xmo top] h
vwire metal1 $riser $stage1Y [gatey xmo top]
via1 $riser $stage1Y
for {set k 0} {$k <= 20} {incr k 2} {
    reach xmo $k $vddY
}
for {set k 1} {$k < 20} {incr k 2} {
    via1 [strip xmo $k] $dumpY
}
hwire metal2 $dumpX 97.3 $dumpY

# compensation resistor to the miller capacitor top plate
via1 96.0 $stage1Y
via1 96.0 14.0
via2 96.0 14.0
via3 96.0 14.0
pad metal3 96.0 14.0 0.25 0.25
rect metal4 95.835 13.8 98.5 14.2

# dump to the miller capacitor bottom plate and the load capacitor top plate
via2 97.3 $dumpY
rect metal3 97.1 [expr {$dumpY - 0.165}] 97.9 [expr {$dumpY + 0.165}]
rect metal4 113.1 11.8 115.6 12.6

# load capacitor bottom plate to the vss rail
vwire metal3 121.0 $vssY 6.3 0.4
via2 121.0 $vssY
via1 121.0 $vssY

# labels
pin vss metal1 5.0 [expr {$vssY - 0.145}] 6.0 [expr {$vssY + 0.145}]
pin vdd metal1 6.0 [expr {$vddY - 0.145}] 7.0 [expr {$vddY + 0.145}]
pin ibias metal2 0.0 [expr {$ibiasY - 0.13}] 0.5 [expr {$ibiasY + 0.13}]
pin vctrl metal2 [expr {$right - 0.5}] [expr {$vctrlY - 0.13}] $right [expr {$vctrlY + 0.13}]
pin dump metal2 86.5 [expr {$dumpY - 0.13}] 87.5 [expr {$dumpY + 0.13}]
pin sense metal2 [finger xmab 1] 2.645 [finger xmab 2] 2.905
pin dn metal3 [expr {$switchX - 2.15}] $bottom [expr {$switchX - 1.85}] [expr {$bottom + 0.5}]
pin dnb metal3 [expr {$switchX + 1.85}] $bottom [expr {$switchX + 2.15}] [expr {$bottom + 0.5}]
pin upb metal3 [expr {$switchX - 2.15}] [expr {$top - 0.5}] [expr {$switchX - 1.85}] $top
pin up metal3 [expr {$switchX + 1.85}] [expr {$top - 0.5}] [expr {$switchX + 2.15}] $top
pin nbias metal2 30.0 [expr {$nbiasY - 0.13}] 31.0 [expr {$nbiasY + 0.13}]
pin pcasc metal2 30.0 [expr {$pcascY - 0.13}] 31.0 [expr {$pcascY + 0.13}]
pin pbias metal2 30.0 [expr {$pbiasY - 0.13}] 31.0 [expr {$pbiasY + 0.13}]
pin nswitch metal2 68.8 [expr {$nswitchY - 0.13}] 69.0 [expr {$nswitchY + 0.13}]
pin pswitch metal2 68.8 [expr {$pswitchY - 0.13}] 69.0 [expr {$pswitchY + 0.13}]

gds write cp.gds
quit -noprompt
