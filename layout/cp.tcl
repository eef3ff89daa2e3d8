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

# metal2 short along y (h) where buses run at their smallest pitch
proc via2 {x y {orient square}} {
    pad metal2 $x $y 0.185 [expr {$orient eq "h" ? 0.14 : 0.185}]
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
    # the generator stretches the finger pitch of multi-finger gates shorter than 0.19 um
    set pitch [expr {($nf > 1 && $l < 0.19 ? 0.19 : $l) + 0.29}]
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

# li from the gate contact at (x1, y) on to an mcon at x2
proc gatetap {x1 x2 y {orient h}} {
    rect locali [expr {min($x1 - 0.165, $x2 - 0.085)}] [expr {$y - 0.085}] \
        [expr {max($x1 + 0.165, $x2 + 0.085)}] [expr {$y + 0.085}]
    mcon $x2 $y $orient
}

# floorplan
# The n row is centred on y = 0 and the p row on y = 12. The bias tracks between the
# rows run from the resistor column on the left to the cascodes and the buffer. The
# steering block sits in the upper half between the cascodes and the buffer loads, as
# a row of nmos over a local vss rail and a row of pmos above them, with the buffer
# sink below it.
set vssY -4.125
set vddY 18.0
set bottom -4.78
set top 18.78
set nbiasY 3.3
set pcascY 3.8
set ibiasY 4.3
set mirrorY 5.3
set stage1Y 5.8
set pbiasY 6.68
set tailY -1.5
set steerY -2.2
set bwbY 1.0
set shieldY -2.7
set vctrlY -3.3
set dumpY 9.0
set psourceY(1) 10.3
set psourceY(2) 10.7
set prefY 15.0
set pswitchY(1) 13.7
set pswitchY(2) 14.4
set nswitchY(1) 8.55
set nswitchY(2) 8.05
set nrefY 2.275

# steering block rows
# The nmos of the block hang from nTop and the pmos stand on pBottom, so every wire
# that carries an edge runs in the gap between the rows and is the same in both
# branches, whatever their widths. The static enables run above and below the rows.
set railY 6.6
set nTop 9.6
set pBottom 12.7
set blockWellY 10.6
set enorBottom 7.15
set enandBottom 7.55
set enorTop 16.85
set enandTop 17.25
set linkY 9.92
set bwbDropY 9.0

# Each buffered detector signal crosses the gap on its own bus. Neighbours switch
# together (up beside dn, upb beside dnb) and the other pairs keep a free track between
# them, where the input inverters take the detector's outputs.
array set busY {up 12.38 dn 11.97 upb 11.15 dnb 10.74}
set inputY 11.56

# block columns
set blockLeft 71.0
set blockRight 101.8
set branchX(1) 72.6
set branchX(2) 88.6
set inverterX(1) 99.6
set inverterX(2) 100.9

# buffer loads, output stage and passives, right of the steering block
set shift 30.72
set right [expr {129.0 + $shift}]

# nmos mirror array
# Each 8 um unit is split into two halves of two 2 um fingers, one half in each row.
# Row b is shifted by half a finger pitch, so the drains of both rows reach the tracks
# between the rows side by side.
#   row nma:  dummy  sink2  leg  sink1  ref  sink2  dummy
#   row nmb:  dummy  sink2  ref  sink1  leg  sink2  dummy
# nref leaves both rows on metal3 over their middles, because three metal2 tracks are
# all that fit between the gate tracks of the two rows.
mos nfet_01v8 nma 2 2.5 14 24.675 2.275
mos nfet_01v8 nmb 2 2.5 14 26.07 -2.275
set drains(nma) {3 nsource2 5 nleg 7 nsource1 11 nsource2}
set drains(nmb) {3 nsource2 7 nsource1 9 nleg 11 nsource2}
array set track {nsource1 0.5 nsource2 0.0 nleg -0.5}

# nmos cascodes, buffer tail and input pair, sink
mos nfet_01v8 xm3n 5 0.5 1 47.0 0
mos nfet_01v8 xm6n 5 0.5 1 48.8 0
mos nfet_01v8 xmt 4 2.5 2 53.0 0
mos nfet_01v8 xmab 5 1 4 59.3 0
mos nfet_01v8 xm4n1 5 0.5 1 64.8 0
mos nfet_01v8 xm4n2 5 0.5 2 67.0 0
mos nfet_01v8 xms 5 2.5 8 79.6 0

# pmos mirror row
#   dummy dummy  source2 source2 ref source1 source1 ref source2 source2  dummy dummy
mos pfet_01v8 pm 10 2 24 33.625 12
set sources(1) {11 13}
set sources(2) {5 7 17 19}
set references {9 15}

# pmos cascodes, replica switch, buffer loads and output
mos pfet_01v8 xm3p 10 0.5 1 62.4 12
mos pfet_01v8 xm7p 2 0.15 1 63.9 12
mos pfet_01v8 xm4p1 5 0.5 2 65.8 12.5
mos pfet_01v8 xm4p2 5 0.5 4 69.0 12.5
mos pfet_01v8 xmcd 10 0.25 4 [expr {72.88 + $shift}] 12
mos pfet_01v8 xmo 10 0.25 20 [expr {80.4 + $shift}] 12

# passives
resistor xrbn 19 1.0 7.0
resistor xrbp 14 3.2 9.5
resistor xrz 7 [expr {96.0 + $shift}] 9.5
capacitor xcc 14 [expr {105.6 + $shift}] 11.2
capacitor xcl 12 [expr {121.66 + $shift}] 12.2

# wells and taps
rect nwell 5.5 6.2 $blockLeft 18.5
rect nwell $blockLeft $blockWellY $blockRight 18.5
rect nwell $blockRight 6.2 [expr {86.5 + $shift}] 18.5
tap nsd 5.8 [expr {86.2 + $shift}] $vddY
tap psd 4.6 [expr {$right - 0.4}] $vssY
tap psd 4.6 46.0 4.125
tap psd [expr {$blockLeft + 0.4}] [expr {$blockRight - 0.4}] $railY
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
foreach {net x2} [list nsource1 [strip xm4n1 0] nsource2 [strip xm4n2 2] nleg [strip xm6n 0]] {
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

# reference drains on metal3
foreach {name k y} [list nma 9 $nrefY nmb 5 [expr {-$nrefY}] xm3n 0 $nrefY] {
    via1 [strip $name $k] $y
    via2 [strip $name $k] $y
}
vwire metal3 [strip nmb 5] [expr {-$nrefY}] [expr {$nrefY + 0.15}] 0.3
hwire metal3 [expr {[strip nmb 5] - 0.15}] [strip xm3n 0] $nrefY 0.3

# nmos cascodes
via1 [strip xm3n 1] [gatey nma bottom]
via1 [strip xm3n 1] [gatey nmb top]
contact xm3n 1 $nbiasY
via1 [strip xm6n 0] $track(nleg)
contact xm6n 1 $pcascY
via1 [strip xm4n1 0] $track(nsource1)
foreach k {0 2} {
    via1 [strip xm4n2 $k] $track(nsource2)
}
gatebar xm4n2 0 1 top
foreach {name x} [list xm3n [finger xm3n 0] xm6n [finger xm6n 0] xm4n1 [finger xm4n1 0] xm4n2 [finger xm4n2 0]] {
    set gy [gatey $name top]
    mcon $x $gy
    vwire metal1 $x $gy $ibiasY
    via1 $x $ibiasY
}

# The cascode drains rise on metal3 to the switch tracks, which enter the block below
# the pmos cascodes.
foreach {name branch} {xm4n1 1 xm4n2 2} {
    set x [strip $name 1]
    via1 $x 1.5
    via2 $x 1.5
    vwire metal3 $x 1.5 $nswitchY($branch) 0.3
    via2 $x $nswitchY($branch)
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
# The source strips under the block also carry its local vss rail.
foreach k {0 2 4 6 8} {
    reach xms $k $vssY
}
foreach k {2 4 6 8} {
    vwire metal1 [strip xms $k] 0 $railY
}
foreach k {1 3 5 7} {
    contact xms $k $steerY
}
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
vwire metal1 [finger xmab 1] $gy $vctrlY
via1 [finger xmab 1] $vctrlY

# bias tracks
hwire metal2 1.0 [expr {[finger xms 7] + 0.16}] $nbiasY
hwire metal2 3.2 [expr {[finger xm4p2 0] + 0.16}] $pcascY
hwire metal2 0.0 [expr {[finger xm4n2 0] + 0.16}] $ibiasY
hwire metal2 [strip xmab 0] [strip xmcd 4] $mirrorY
hwire metal2 [strip xmab 2] [expr {96.0 + $shift + 0.16}] $stage1Y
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
foreach branch {1 2} {
    foreach k $sources($branch) {
        via1 [strip pm $k] $psourceY($branch)
    }
}
foreach k $references {
    via1 [strip pm $k] $prefY
}
hwire metal2 [expr {[strip pm 11] - 0.16}] [expr {[strip xm4p1 2] + 0.16}] $psourceY(1)
hwire metal2 [expr {[strip pm 5] - 0.16}] [expr {[strip xm4p2 4] + 0.16}] $psourceY(2)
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
gatebar xm4p1 0 1 bottom
gatebar xm4p2 0 3 bottom
foreach {name x} [list xm3p [finger xm3p 0] xm4p1 [finger xm4p1 0] xm4p2 [finger xm4p2 0]] {
    set gy [gatey $name bottom]
    mcon $x $gy h
    vwire metal1 $x $gy $pcascY 0.29
    via1 $x $pcascY
}
contact xm7p 1 $pbiasY
foreach {name branch sourceStrips switchStrips} {xm4p1 1 {0 2} {1} xm4p2 2 {0 2 4} {1 3}} {
    foreach k $sourceStrips {
        via1 [strip $name $k] $psourceY($branch)
    }
    foreach k $switchStrips {
        via1 [strip $name $k] $pswitchY($branch)
    }
}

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

# two-input drive gate
# The pmos pair stands on pBottom and the nmos pair hangs from nTop, shifted left by a
# finger pitch, so the input poly and the output strips line up across the gap. The
# input a takes the fingers facing the gap, the enable e the fingers facing the rails.
proc gate {name kind x wp wn a} {
    global pBottom nTop vddY railY busY enorTop enandTop enorBottom enandBottom
    set xn [expr {$x - 0.48}]
    mos pfet_01v8 ${name}p $wp 0.15 2 $x [expr {$pBottom + $wp / 2.0}]
    mos nfet_01v8 ${name}n $wn 0.15 2 $xn [expr {$nTop - $wn / 2.0}]

    # input through the gap
    set padY [gatey ${name}p bottom]
    set ax [finger ${name}p 0]
    rect poly [expr {$ax - 0.1}] [gatey ${name}n top] [expr {$ax + 0.1}] $padY
    set contactX [expr {$kind eq "nand" ? $x - 0.48 : $x}]
    gatetap $ax $contactX $padY
    vwire metal1 $contactX $busY($a) $padY 0.29
    via1 $contactX $busY($a)
    lappend ::busUsers($a) $contactX

    # output through the gap
    set outX [expr {$kind eq "nand" ? $x : $x - 0.48}]
    vwire metal1 $outX $nTop $pBottom

    # enable above and below the rows
    set trackTop [expr {$kind eq "nand" ? $enandTop : $enorTop}]
    set trackBottom [expr {$kind eq "nand" ? $enandBottom : $enorBottom}]
    set y [gatey ${name}p top]
    gatetap [finger ${name}p 1] $x $y
    vwire metal1 $x $y $trackTop 0.29
    via1 $x $trackTop
    set y [gatey ${name}n bottom]
    gatetap [finger ${name}n 0] $xn $y
    vwire metal1 $xn $y $trackBottom 0.29
    via1 $xn $trackBottom

    # rails
    if {$kind eq "nand"} {
        reach ${name}p 0 $vddY
        reach ${name}p 2 $vddY
        reach ${name}n 0 $railY
    } else {
        reach ${name}p 2 $vddY
        reach ${name}n 0 $railY
        reach ${name}n 2 $railY
    }
    return $outX
}

# steering branches
# Each branch is drawn alike from its own origin, in the order dn up switches ud dd:
#   gdn   nor of buffered dnb and the enable, to the nmos switch to vctrl
#   gup   nand of buffered up and the enable, to the pmos switch to vctrl
#   gud   nor of buffered upb and the enable, to the pmos switch to dump
#   gdd   nand of buffered dn and the enable, to the nmos switch to dump
# Each switch is its own single-finger device with its gate contact in the gap. The
# vctrl and dump strips leave on metal3 columns of the same length, so both steering
# states load the switch nodes alike.
foreach branch {1 2} {
    set scale [expr {$branch == 1 ? 1.0 : 2.0}]
    set x0 $branchX($branch)
    set xdn $x0
    set xup [expr {$x0 + 1.7}]
    set xs [expr {$x0 + 3.7}]
    set xud [expr {$x0 + 6.15}]
    set xdd [expr {$x0 + 7.85}]
    set xnor [expr {$x0 + 8.75}]
    set xnand [expr {$x0 + 9.25}]

    set outdn [gate dn$branch nor $xdn [expr {1.68 * $scale}] [expr {0.42 * $scale}] dnb]
    set outup [gate up$branch nand $xup [expr {0.84 * $scale}] [expr {0.84 * $scale}] up]
    set outud [gate ud$branch nor $xud [expr {1.68 * $scale}] [expr {0.42 * $scale}] upb]
    set outdd [gate dd$branch nand $xdd [expr {0.84 * $scale}] [expr {0.84 * $scale}] dn]

    # switches
    set wp [expr {1.35 * $scale}]
    set wn [expr {0.7 * $scale}]
    set xa [expr {$xs - 0.6}]
    set xb [expr {$xs + 0.6}]
    mos pfet_01v8 sup$branch $wp 0.15 1 $xa [expr {$pBottom + $wp / 2.0}]
    mos pfet_01v8 sud$branch $wp 0.15 1 $xb [expr {$pBottom + $wp / 2.0}]
    mos nfet_01v8 sdn$branch $wn 0.3 1 $xa [expr {$nTop - $wn / 2.0}]
    mos nfet_01v8 sdd$branch $wn 0.3 1 $xb [expr {$nTop - $wn / 2.0}]

    # gate links: the pmos switches on metal1 beside their drivers, the nmos switches
    # over the inner drivers on metal2
    set padY [gatey sup$branch bottom]
    mcon $xa $padY h
    mcon $xb $padY h
    hwire metal1 $outup $xa $padY 0.23
    hwire metal1 $xb $outud $padY 0.23
    set padY [gatey sdn$branch top]
    foreach {x out} [list $xa $outdn $xb $outdd] {
        mcon $x $padY h
        vwire metal1 $x $padY $linkY
        via1 $x $linkY
        via1 $out $linkY
        hwire metal2 [expr {min($x, $out) - 0.16}] [expr {max($x, $out) + 0.16}] $linkY
    }

    # switch nodes, joined over the pmos pair and under the nmos pair
    set y $pswitchY($branch)
    vwire metal1 [strip sup$branch 1] $pBottom [expr {$y + 0.16}]
    vwire metal1 [strip sud$branch 0] $pBottom [expr {$y + 0.16}]
    hwire metal1 [expr {[strip sup$branch 1] - 0.115}] [expr {[strip sud$branch 0] + 0.115}] $y 0.32
    via1 $xs $y
    hwire metal2 [expr {[strip xm4p$branch 1] - 0.16}] [expr {$xs + 0.16}] $y
    set y $nswitchY($branch)
    vwire metal1 [strip sdn$branch 1] [expr {$y - 0.16}] $nTop
    vwire metal1 [strip sdd$branch 0] [expr {$y - 0.16}] $nTop
    hwire metal1 [expr {[strip sdn$branch 1] - 0.115}] [expr {[strip sdd$branch 0] + 0.115}] $y 0.32
    via1 $xs $y
    hwire metal2 [expr {[strip xm4n$branch 1] - 0.185}] [expr {$xs + 0.16}] $y

    # vctrl and dump columns
    set py [expr {$pBottom + 0.35}]
    set ny [expr {$nTop - 0.35}]
    foreach {name k} [list sup$branch 0 sdn$branch 0 sud$branch 1 sdd$branch 1] {
        set y [expr {[string index $name 1] eq "u" ? $py : $ny}]
        via1 [strip $name $k] $y
        via2 [strip $name $k] $y
    }
    set xv [expr {$xs - 0.86}]
    set xd [expr {$xs + 0.86}]
    vwire metal3 $xv [expr {$vctrlY - 0.165}] [expr {$py + 0.165}] 0.3
    vwire metal3 $xd [expr {$vctrlY - 0.165}] [expr {$py + 0.165}] 0.3
    hwire metal3 $xv [strip sup$branch 0] $py 0.3
    hwire metal3 $xv [strip sdn$branch 0] $ny 0.3
    hwire metal3 $xd [strip sud$branch 1] $py 0.3
    hwire metal3 $xd [strip sdd$branch 1] $ny 0.3
    via2 $xv $vctrlY
    via2 $xd $steerY

    # enable tracks and their risers at the branch's right end
    hwire metal2 [expr {$xdn - 0.16}] [expr {$xnor + 0.16}] $enorTop
    hwire metal2 [expr {$xup - 0.16}] [expr {$xnand + 0.16}] $enandTop
    hwire metal2 [expr {$xdn - 0.48 - 0.16}] [expr {$xnor + 0.16}] $enorBottom
    hwire metal2 [expr {$xup - 0.48 - 0.16}] [expr {$xnand + 0.16}] $enandBottom
    foreach y [list $enorTop $enorBottom] {
        via1 $xnor $y
    }
    foreach y [list $enandTop $enandBottom] {
        via1 $xnand $y
    }
    if {$branch == 1} {
        # branch one is always on: nand enables to vdd, nor enables to vss
        vwire metal1 $xnor $railY $enorTop
        vwire metal1 $xnand $enandBottom $vddY
    } else {
        vwire metal1 $xnor $enorBottom $enorTop
        vwire metal1 $xnand $enandBottom $enandTop
    }
    set enableRiser($branch) [list $xnor $xnand]
}

# input inverters
# All four of the detector's outputs come down from the top edge on metal3, each to the
# inverter between the branches that makes its complement for the drive gates. The
# order (dnb dn up upb) faces the detector's pins, so no wire of the level above crosses
# another.
foreach {name input output x} {idn dnb dn 82.9 idnb dn dnb 84.2 iupb up upb 85.5 iup upb up 86.8} {
    mos pfet_01v8 ${name}p 2 0.15 1 $x [expr {$pBottom + 1.0}]
    mos nfet_01v8 ${name}n 1 0.15 1 $x [expr {$nTop - 0.5}]
    set padY [gatey ${name}p bottom]
    rect poly [expr {$x - 0.1}] [gatey ${name}n top] [expr {$x + 0.1}] $padY
    set inputX($input) [expr {$x - 0.5}]
    gatetap $x $inputX($input) $padY
    vwire metal1 $inputX($input) $inputY $padY 0.29
    via1 $inputX($input) $inputY
    via2 $inputX($input) $inputY h
    vwire metal3 $inputX($input) $inputY $top 0.3
    set outX [strip ${name}p 1]
    vwire metal1 $outX $nTop $pBottom
    via1 $outX $busY($output)
    lappend busUsers($output) $outX
    reach ${name}p 0 $vddY
    reach ${name}n 0 $railY
}

# buses of the buffered signals, each spanning only the gates it feeds
foreach net {up upb dn dnb} {
    set xs $busUsers($net)
    hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $busY($net)
}

# mode inverters
# bw to bwb, then bwb to bwi, in the same rows as the drive gates
foreach {index wp wn} {1 2 1 2 0.84 0.42} {
    set x $inverterX($index)
    mos pfet_01v8 mbp$index $wp 0.15 1 $x [expr {$pBottom + $wp / 2.0}]
    mos nfet_01v8 mbn$index $wn 0.15 1 $x [expr {$nTop - $wn / 2.0}]
    set padY [gatey mbp$index bottom]
    rect poly [expr {$x - 0.1}] [gatey mbn$index top] [expr {$x + 0.1}] $padY
    gatetap $x [expr {$x - 0.5}] $padY
    vwire metal1 [strip mbp$index 1] $nTop $pBottom
    reach mbp$index 0 $vddY
    reach mbn$index 0 $railY
}
set padY [gatey mbp1 bottom]
set bwbX [strip mbp1 1]
set bwiX [strip mbp2 1]
lassign $enableRiser(2) bwiRiser bwbRiser

# bw from the top edge
set x [expr {$inverterX(1) - 0.5}]
vwire metal1 $x $busY(dnb) $padY 0.29
via1 $x $busY(dnb)
via2 $x $busY(dnb) h
vwire metal3 $x $busY(dnb) $top 0.3

# bwb to the second inverter, to branch two's nand enables and down to the bwb pin
# bwb swings the whole supply at each change of setting, so its pin wire runs well
# clear of vctrl, with a vss shield on the track between them.
hwire metal1 $bwbX [expr {$inverterX(2) - 0.5}] $padY 0.23
via1 $bwbX $busY(up)
via1 $bwbRiser $busY(up)
hwire metal2 [expr {$bwbRiser - 0.16}] [expr {$bwbX + 0.16}] $busY(up)
via1 $bwbRiser $bwbDropY
via2 $bwbRiser $bwbDropY
vwire metal3 $bwbRiser $bwbY $bwbDropY 0.3
via2 $bwbRiser $bwbY
hwire metal2 $bwbRiser $right $bwbY

# bwi to branch two's nor enables
via1 $bwiX $busY(upb)
via1 $bwiRiser $busY(upb)
hwire metal2 [expr {$bwiRiser - 0.16}] [expr {$bwiX + 0.16}] $busY(upb)

# vctrl and dump buses under the sink
hwire metal2 [finger xmab 1] $right $vctrlY
hwire metal2 [expr {[strip xms 1] - 0.16}] [expr {[strip xmo 1] + 0.185}] $steerY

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
hwire metal2 [expr {[strip xmo 1] - 0.16}] [expr {97.3 + $shift}] $dumpY

# compensation resistor to the miller capacitor top plate
set x [expr {96.0 + $shift}]
via1 $x $stage1Y
via1 $x 14.0
via2 $x 14.0
via3 $x 14.0
pad metal3 $x 14.0 0.25 0.25
rect metal4 [expr {95.835 + $shift}] 13.8 [expr {98.5 + $shift}] 14.2

# dump to the miller capacitor bottom plate and the load capacitor top plate
via2 [expr {97.3 + $shift}] $dumpY
rect metal3 [expr {97.1 + $shift}] [expr {$dumpY - 0.165}] [expr {97.9 + $shift}] [expr {$dumpY + 0.165}]
rect metal4 [expr {113.1 + $shift}] 11.8 [expr {115.6 + $shift}] 12.6

# the output drains down to the bus under the sink
set x [strip xmo 1]
via2 $x $dumpY
vwire metal3 $x $steerY $dumpY 0.3
via2 $x $steerY

# load capacitor bottom plate to the vss rail
set x [expr {121.0 + $shift}]
vwire metal3 $x $vssY 6.3 0.4
via2 $x $vssY
via1 $x $vssY

# vss shield above vctrl, tied to the load capacitor's vss column
hwire metal2 [expr {$bwbRiser - 0.16}] $right $shieldY
via2 $x $shieldY

# labels
pin vss metal1 5.0 [expr {$vssY - 0.145}] 6.0 [expr {$vssY + 0.145}]
pin vdd metal1 6.0 [expr {$vddY - 0.145}] 7.0 [expr {$vddY + 0.145}]
pin ibias metal2 0.0 [expr {$ibiasY - 0.13}] 0.5 [expr {$ibiasY + 0.13}]
pin vctrl metal2 [expr {$right - 0.5}] [expr {$vctrlY - 0.13}] $right [expr {$vctrlY + 0.13}]
pin bwb metal2 [expr {$right - 0.5}] [expr {$bwbY - 0.13}] $right [expr {$bwbY + 0.13}]
pin dump metal2 [expr {86.5 + $shift}] [expr {$dumpY - 0.13}] [expr {87.5 + $shift}] [expr {$dumpY + 0.13}]
pin sense metal2 [finger xmab 1] 2.645 [finger xmab 2] 2.905
foreach {net x} [list up $inputX(up) upb $inputX(upb) dn $inputX(dn) dnb $inputX(dnb) bw [expr {$inverterX(1) - 0.5}]] {
    pin $net metal3 [expr {$x - 0.15}] [expr {$top - 0.5}] [expr {$x + 0.15}] $top
}
pin nbias metal2 30.0 [expr {$nbiasY - 0.13}] 31.0 [expr {$nbiasY + 0.13}]
pin pcasc metal2 30.0 [expr {$pcascY - 0.13}] 31.0 [expr {$pcascY + 0.13}]
pin pbias metal2 30.0 [expr {$pbiasY - 0.13}] 31.0 [expr {$pbiasY + 0.13}]
foreach branch {1 2} {
    set x [expr {$branchX($branch) - 0.3}]
    pin pswitch$branch metal2 $x [expr {$pswitchY($branch) - 0.13}] [expr {$x + 0.2}] [expr {$pswitchY($branch) + 0.13}]
    pin nswitch$branch metal2 $x [expr {$nswitchY($branch) - 0.13}] [expr {$x + 0.2}] [expr {$nswitchY($branch) + 0.13}]
}
pin bwi metal2 [expr {$inverterX(2) - 0.3}] [expr {$busY(upb) - 0.13}] [expr {$inverterX(2) + 0.1}] [expr {$busY(upb) + 0.13}]

gds write cp.gds
quit -noprompt
