units microns
snap internal
drc off
load vco

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# tap strip from x1 to x2 centred on y, kind psd or nsd
proc tap {kind x1 x2 y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# single-contact tap centred on (x, y)
proc spot {kind x y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind [expr {$x - 0.17}] [expr {$y - 0.205}] [expr {$x + 0.17}] [expr {$y + 0.205}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# device with its diffusion centred on x, lower left of its box at (x - width/2, y)
# The generator's box reaches 0.13 um past an nfet's diffusion on a side without a
# gate contact, and 0.31 um and 0.5 um past a pfet's on the sides without and with one.
proc device {kind name x y width args} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p guard 0
    foreach {key value} $args {
        dict set p $key $value
    }
    set left [expr {$x - $width / 2.0}]
    box values $left $y $left $y
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
}

proc label_at {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

# floorplan
# Every wire below is placed from these numbers. The resistor implant grows to 1.27 um
# wide, so the weak resistor keeps 0.79 um from n diffusion and the series resistor
# 0.49 um from gate poly, which sets the 4.95 um stage pitch.
set stageX0 9.15
set stagePitch 4.95
set inverterX 0.7
set seriesX 1.72
set gateX 2.82
set weakX 4.32
set nBottom 0.9
set nTop 6.9
set pBottom 15.75
set seriesBottom 7.45
set seriesLength 2.0
set degenLength 4.0
set weakBottom 0.95
set vddY 26.35
set aTopY 37.2
set vctrlY 8.6
set trackPitch 1.35
set vctrlbY [expr {$vctrlY + 4 * $trackPitch}]
set lastStage [expr {$stageX0 + 2 * $stagePitch}]
set trackLeft [expr {$stageX0 + $inverterX - 0.545}]
set trackRight [expr {$lastStage + $gateX + 0.655}]

set driveX 4.95
set degenX 0.6
set riserX [expr {$driveX - 1.935}]
set diodeX [expr {$riserX + 1.2}]
set diodeBottom 24.5
set weakRight [expr {$lastStage + $weakX}]
set tapX [expr {$weakRight + 1.4}]
set tapTop 36.9
set tapNBottom [expr {$tapTop + 0.85}]
set width [expr {$tapX + 1.45}]

# rails
tap psd 0.1 [expr {$width - 0.1}] 0.3
rect metal1 0 0 $width 0.6
rect metal1 0 [expr {$vddY - 0.3}] [expr {$tapX + 0.2}] [expr {$vddY + 0.3}]

# one ring stage
proc stage {index x0 inputY outputY branchEnd} {
    global nBottom nTop pBottom seriesBottom weakBottom vddY aTopY vctrlY vctrlbY tapTop
    global inverterX seriesX gateX weakX seriesLength
    set xi [expr {$x0 + $inverterX}]
    set xs [expr {$x0 + $seriesX}]
    set xg [expr {$x0 + $gateX}]
    set xw [expr {$x0 + $weakX}]

    device nfet_01v8 mn$index $xi [expr {$nBottom + 1.0 - 0.13}] 0.73 w 5 l 0.15 botc 0
    device pfet_01v8 mp$index $xi [expr {$pBottom - 0.5}] 1.09 w 10 l 0.15 topc 0
    device nfet_01v8 mtn$index $xg [expr {$nBottom - 0.13}] 1.08 w 6 l 0.5 botc 0
    device pfet_01v8 mtp$index $xg [expr {$pBottom - 0.5}] 1.09 w 5 l 0.15 topc 0
    device res_high_po_0p69 xrs$index $xs $seriesBottom 0.69 l $seriesLength
    device res_high_po_0p35 xrw$index $xw $weakBottom 0.35 l 34

    # n-well and its tap
    rect nwell [expr {$xi - 0.545}] [expr {$pBottom - 0.5}] [expr {$xg + 0.545}] [expr {$vddY + 0.35}]
    tap nsd [expr {$xi - 0.2}] [expr {$xg + 0.2}] $vddY

    # supplies
    rect metal1 [expr {$xi - 0.335}] 0.5 [expr {$xi - 0.105}] [expr {$nBottom + 1.0}]
    rect metal1 [expr {$xi - 0.335}] [expr {$pBottom + 10.0}] [expr {$xi - 0.105}] $vddY

    # input, both inverter gates
    rect metal1 [expr {$xi - 0.5}] [expr {$nTop + 0.16}] [expr {$xi + 0.145}] [expr {$nTop + 0.39}]
    rect metal1 [expr {$xi - 0.5}] [expr {$nTop + 0.16}] [expr {$xi - 0.34}] [expr {$pBottom - 0.205}]
    rect metal1 [expr {$xi - 0.5}] [expr {$pBottom - 0.435}] [expr {$xi + 0.145}] [expr {$pBottom - 0.205}]
    via1 [expr {$xi - 0.385}] $inputY

    # a: inverter drains, series resistor top, weak resistor top
    rect metal1 [expr {$xi + 0.105}] [expr {$nTop - 0.4}] [expr {$xi + 0.52}] $nTop
    rect metal1 [expr {$xi + 0.36}] [expr {$nTop - 0.4}] [expr {$xi + 0.52}] [expr {$pBottom + 0.4}]
    rect metal1 [expr {$xi + 0.105}] $pBottom [expr {$xi + 0.52}] [expr {$pBottom + 0.4}]
    rect metal1 [expr {$xi + 0.29}] [expr {$seriesBottom + $seriesLength + 2.7}] [expr {$xs - 0.2}] [expr {$seriesBottom + $seriesLength + 3.0}]
    via1 [expr {$xi + 0.22}] [expr {$pBottom + 9.6}]
    rect metal2 [expr {$xi + 0.14}] [expr {$pBottom + 9.47}] [expr {$xi + 0.3}] [expr {$aTopY + 0.08}]
    rect metal2 [expr {$xi + 0.14}] [expr {$aTopY - 0.08}] [expr {$xw + 0.16}] [expr {$aTopY + 0.08}]
    via1 $xw $aTopY
    rect metal1 [expr {$xw - 0.125}] [expr {$tapTop + 0.205}] $branchEnd [expr {$tapTop + 0.435}]

    # x: series resistor bottom to the gate's left side
    rect metal1 [expr {$xs + 0.2}] [expr {$seriesBottom + 0.5}] [expr {$xg - 0.38}] [expr {$seriesBottom + 0.8}]
    rect metal1 [expr {$xg - 0.61}] [expr {$nTop - 0.4}] [expr {$xg - 0.28}] $nTop
    rect metal1 [expr {$xg - 0.61}] [expr {$nTop - 0.4}] [expr {$xg - 0.45}] [expr {$pBottom + 0.4}]
    rect metal1 [expr {$xg - 0.61}] $pBottom [expr {$xg - 0.105}] [expr {$pBottom + 0.4}]

    # b: the gate's right side, weak resistor bottom, output track
    rect metal1 [expr {$xg + 0.28}] [expr {$nTop - 0.4}] [expr {$xg + 0.61}] $nTop
    rect metal1 [expr {$xg + 0.45}] [expr {$nTop - 0.4}] [expr {$xg + 0.61}] [expr {$pBottom + 0.4}]
    rect metal1 [expr {$xg + 0.105}] $pBottom [expr {$xg + 0.61}] [expr {$pBottom + 0.4}]
    rect metal1 [expr {$xg + 0.28}] 1.5 [expr {$xw + 0.125}] 1.8
    via1 [expr {$xg + 0.495}] $outputY

    # gate controls
    rect metal1 [expr {$xg - 0.13}] [expr {$nTop + 0.16}] [expr {$xg + 0.13}] [expr {$vctrlY + 0.16}]
    via1 $xg $vctrlY
    rect metal1 [expr {$xg - 0.13}] [expr {$vctrlbY - 0.16}] [expr {$xg + 0.13}] [expr {$pBottom - 0.205}]
    via1 $xg $vctrlbY

    label_at a$index metal1 [expr {$xi + 0.36}] 10.0 [expr {$xi + 0.52}] 10.0
    label_at x$index metal1 [expr {$xg - 0.61}] 10.0 [expr {$xg - 0.45}] 10.0
}

# b tracks
# The three b tracks run the full width of the row, so the return from b3 is as long
# as the links from b1 and b2. The five tracks share one pitch, so every b track has
# two neighbours at the same distance.
set bY {}
for {set k 1} {$k <= 3} {incr k} {
    lappend bY [expr {$vctrlY + $k * $trackPitch}]
}
# stages
# The tap's gate bar adds about 0.45 fF to a3, so a1 and a2 carry a 4.3 um stub of the
# same load at the same place.
for {set k 1} {$k <= 3} {incr k} {
    set x0 [expr {$stageX0 + ($k - 1) * $stagePitch}]
    set inputY [lindex $bY [expr {($k + 1) % 3}]]
    set branchEnd [expr {$k < 3 ? $x0 + $weakX + 4.2 : $tapX + 0.145}]
    stage $k $x0 $inputY [lindex $bY [expr {$k - 1}]] $branchEnd
}

# vss shields at the stage boundaries
# Every stage, the two ends included, gets the same neighbour on either side. Without
# the shields the input of stage 1 and the weak resistor of stage 3 face open substrate
# where the inner stages face their own nets, and b3 carries 6% more than b1 and b2.
for {set k 0} {$k <= 3} {incr k} {
    set x [expr {$stageX0 + $k * $stagePitch}]
    rect metal1 [expr {$x - 0.295}] 0.5 [expr {$x - 0.155}] [expr {$vddY - 0.44}]
}
for {set k 1} {$k <= 3} {incr k} {
    set y [lindex $bY [expr {$k - 1}]]
    rect metal2 $trackLeft [expr {$y - 0.08}] $trackRight [expr {$y + 0.08}]
    label_at b$k metal2 $trackLeft [expr {$y - 0.08}] [expr {$trackLeft + 0.3}] [expr {$y + 0.08}]
}

# gate drive
device nfet_01v8 mrep $driveX [expr {$nBottom - 0.13}] 6.74 w 8 l 1 nf 5 botc 0
device res_high_po_0p69 xrdeg $degenX $weakBottom 0.69 l $degenLength
device pfet_01v8 mdio $diodeX [expr {$diodeBottom - 0.5}] 3.53 w 0.42 l 0.15 nf 6

# replica gates on vctrl
set gateBarY [expr {$nBottom + 8.0}]
rect metal1 [expr {$driveX - 3.06}] [expr {$gateBarY + 0.16}] [expr {$driveX + 3.06}] [expr {$gateBarY + 0.39}]
via1 [expr {$driveX + 2.58}] [expr {$gateBarY + 0.275}]
rect metal2 [expr {$driveX + 2.42}] [expr {$vctrlY - 0.13}] [expr {$driveX + 2.74}] [expr {$gateBarY + 0.4}]
rect metal2 [expr {$driveX + 2.42}] [expr {$vctrlY - 0.08}] $trackRight [expr {$vctrlY + 0.08}]

# replica sources to vrep and the degeneration resistor
set vrepY 1.6
foreach k {0 2 4} {
    via1 [expr {$driveX - 3.225 + 1.29 * $k}] $vrepY
}
set degenTop [expr {$weakBottom + $degenLength + 2.65}]
via1 $degenX $degenTop
rect metal2 [expr {$degenX - 0.16}] [expr {$vrepY - 0.13}] [expr {$driveX + 2.095}] [expr {$vrepY + 0.13}]
rect metal2 [expr {$degenX - 0.16}] [expr {$vrepY - 0.13}] [expr {$degenX + 0.16}] [expr {$degenTop + 0.13}]
rect metal1 [expr {$degenX - 0.295}] 0.5 [expr {$degenX + 0.295}] 1.1

# replica drains and the diode on vctrlb
# The riser rises on metal2 from the first drain, on the far side of the replica from
# stage 1, so that b3 at the stage 1 input sees no vctrlb wire that b1 and b2 do not.
set drainY 2.5
foreach k {1 3 5} {
    via1 [expr {$driveX - 3.225 + 1.29 * $k}] $drainY
}
rect metal2 [expr {$riserX - 0.16}] [expr {$drainY - 0.13}] [expr {$driveX + 3.385}] [expr {$drainY + 0.13}]
rect metal2 [expr {$riserX - 0.16}] [expr {$drainY - 0.13}] [expr {$riserX + 0.16}] [expr {$diodeBottom - 0.19}]
via1 $riserX [expr {$diodeBottom - 0.32}]
rect metal2 [expr {$riserX - 0.16}] [expr {$vctrlbY - 0.08}] $trackRight [expr {$vctrlbY + 0.08}]

# diode: gates and drains on two bars, sources through metal2 to vdd
set diodeTop [expr {$diodeBottom + 0.42}]
rect metal1 [expr {$diodeX - 1.075}] [expr {$diodeTop + 0.205}] [expr {$diodeX + 1.345}] [expr {$diodeTop + 0.435}]
rect metal1 [expr {$diodeX - 1.345}] [expr {$diodeBottom - 0.435}] [expr {$diodeX + 1.075}] [expr {$diodeBottom - 0.205}]
foreach dx {-0.96 0 0.96} {
    set x [expr {$diodeX + $dx}]
    rect metal1 [expr {$x - 0.115}] [expr {$diodeBottom - 0.3}] [expr {$x + 0.115}] [expr {$diodeTop + 0.3}]
}
foreach dx {-1.44 -0.48 0.48 1.44} {
    via1 [expr {$diodeX + $dx}] [expr {$diodeBottom + 0.21}]
}
rect metal2 [expr {$diodeX - 1.6}] [expr {$diodeBottom + 0.08}] [expr {$diodeX + 1.6}] [expr {$diodeBottom + 0.34}]
rect metal2 [expr {$diodeX + 1.28}] [expr {$diodeBottom + 0.08}] [expr {$diodeX + 1.6}] [expr {$vddY + 0.13}]
via1 [expr {$diodeX + 1.44}] $vddY
rect nwell [expr {$diodeX - 1.865}] [expr {$diodeBottom - 0.6}] [expr {$diodeX + 1.865}] [expr {$vddY + 0.35}]
tap nsd [expr {$diodeX - 1.6}] [expr {$diodeX + 1.6}] $vddY

# tap inverter beside the top of xrw3, gate on a3
# The pfet sits under the nfet and their gates share the pfet's contact, which keeps
# the extra wire on a3 short.
device pfet_01v8 mpt $tapX [expr {$tapTop - 1.31}] 1.09 w 1 l 0.15 botc 0
device nfet_01v8 mnt $tapX [expr {$tapNBottom - 0.13}] 0.73 w 0.5 l 0.15 topc 0 botc 0
rect poly [expr {$tapX - 0.075}] [expr {$tapTop + 0.4}] [expr {$tapX + 0.075}] [expr {$tapNBottom - 0.1}]
rect nwell [expr {$tapX - 0.6}] [expr {$tapTop - 1.9}] [expr {$tapX + 0.6}] [expr {$tapTop + 0.5}]
spot nsd [expr {$tapX - 0.22}] [expr {$tapTop - 1.5}]
rect metal1 [expr {$tapX - 0.335}] $vddY [expr {$tapX - 0.105}] [expr {$tapTop - 1.0}]

# clk, out through the top edge in metal2 for the buffer above
rect metal1 [expr {$tapX + 0.105}] [expr {$tapTop - 0.4}] [expr {$tapX + 0.52}] $tapTop
rect metal1 [expr {$tapX + 0.29}] [expr {$tapTop - 0.4}] [expr {$tapX + 0.76}] [expr {$tapNBottom + 0.4}]
rect metal1 [expr {$tapX + 0.105}] $tapNBottom [expr {$tapX + 0.52}] [expr {$tapNBottom + 0.4}]
via1 [expr {$tapX + 0.525}] [expr {$tapTop + 0.43}]
set clkTop [expr {$tapNBottom + 1.56}]
rect metal2 [expr {$tapX + 0.365}] [expr {$tapTop + 0.3}] [expr {$tapX + 0.685}] $clkTop

# tap nfet source to the vss strap on the right edge
set tapNTop [expr {$tapNBottom + 0.5}]
spot psd [expr {$tapX - 0.22}] [expr {$tapNTop + 0.5}]
rect metal1 [expr {$tapX - 0.335}] $tapNBottom [expr {$tapX - 0.105}] [expr {$tapNTop + 0.8}]
rect metal1 [expr {$tapX - 0.335}] [expr {$tapNTop + 0.5}] $width [expr {$tapNTop + 0.8}]
rect metal1 [expr {$width - 0.4}] 0 $width [expr {$tapNTop + 0.8}]

# ports and inner nets
label_at vdd metal1 0 [expr {$vddY - 0.3}] 0.6 [expr {$vddY + 0.3}]
port make 3
label_at vss metal1 0 0 0.6 0.6
port make 4
label_at vctrl metal1 [expr {$driveX - 3.06}] [expr {$gateBarY + 0.16}] [expr {$driveX - 2.1}] [expr {$gateBarY + 0.39}]
port make 1
label_at clk metal2 [expr {$tapX + 0.365}] [expr {$clkTop - 0.3}] [expr {$tapX + 0.685}] $clkTop
port make 2
label_at vctrlb metal2 [expr {$riserX + 0.2}] [expr {$vctrlbY - 0.08}] [expr {$riserX + 0.5}] [expr {$vctrlbY + 0.08}]
label_at vrep metal2 [expr {$degenX + 0.2}] [expr {$vrepY - 0.13}] [expr {$degenX + 0.5}] [expr {$vrepY + 0.13}]

gds write vco.gds
quit -noprompt
