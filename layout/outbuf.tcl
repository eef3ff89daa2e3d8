units microns
snap internal
drc off
load outbuf

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pad {layer x y halfX halfY} {
    rect $layer [expr {$x - $halfX}] [expr {$y - $halfY}] [expr {$x + $halfX}] [expr {$y + $halfY}]
}

proc hwire {layer x1 x2 y {height 0.23}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $height / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $height / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc mcon {x y} {
    pad locali $x $y 0.085 0.085
    pad metal1 $x $y 0.145 0.115
    pad mcon $x $y 0.085 0.085
}

proc via1 {x y} {
    pad metal1 $x $y 0.13 0.16
    pad metal2 $x $y 0.16 0.13
    pad via1 $x $y 0.13 0.13
}

proc tap {kind x1 x2 y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

# Every transistor has li-only gate contacts facing the gap between the rows, the nmos
# hanging from nTop and the pmos standing on pBottom. The generator's box reaches 0.44 um
# past an nfet's diffusion and 0.5 um past a pfet's on a side with gate contacts.
proc mos {model name w nf x} {
    global nTop pBottom
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l 0.15
    dict set p nf $nf
    dict set p guard 0
    dict set p viagate 0
    if {$model eq "nfet_01v8"} {
        dict set p botc 0
    } else {
        dict set p topc 0
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set left [expr {$x - ($x2 - $x1) / 2.0}]
    if {$model eq "nfet_01v8"} {
        move to $left [expr {$nTop + 0.44 - ($y2 - $y1)}]
    } else {
        move to $left [expr {$pBottom - 0.5}]
    }
    select clear
}

# source strips of one inverter column to the rails, drains joined across the gap
proc column {x w wp drainSide} {
    global nTop pBottom vssY vddY gapY
    set source [expr {$x - 0.22 * $drainSide}]
    set drain [expr {$x + 0.22 * $drainSide}]
    vwire metal1 $source $vssY [expr {$nTop - $w + 0.1}]
    vwire metal1 $source [expr {$pBottom + $wp - 0.1}] $vddY
    vwire metal1 $drain [expr {$nTop - 0.1}] [expr {$pBottom + 0.1}]

    # gate contacts joined on li, entered from the source side
    set entry [expr {$x - 0.4 * $drainSide}]
    vwire locali $x [expr {$nTop + 0.19}] [expr {$pBottom - 0.235}] 0.17
    hwire locali $x $entry $gapY 0.17
    mcon $entry $gapY
}

# floorplan
# One row of pmos over one row of nmos. The divider's two stages sit at the left edge
# with their drains on the left, so div_clk leaves from the edge, and the output chain
# runs to the right with its last stage under the out pin.
set width 8.2
set height 10.0
set vssY 0.28
set vddY [expr {$height - 0.35}]
set nTop 4.3
set pBottom 5.6
set gapY [expr {$nTop + 0.63}]
set wellBottom 5.0
set clkY 1.4
set d2X 0.9
set d1X 2.1
set o1X 3.5
set o2X 4.7
set o3X 6.7

# devices
# mno3 and mpo3 are two and four fingers of 3.25 um, which LVS merges into the
# schematic's 6.5 and 13 um. mno3 sits half its width left of mpo3, so its drain lines
# up with the first pmos drain and crosses the gap as one strip.
mos nfet_01v8 mnd2 1 1 $d2X
mos pfet_01v8 mpd2 2 1 $d2X
mos nfet_01v8 mnd1 0.42 1 $d1X
mos pfet_01v8 mpd1 0.84 1 $d1X
mos nfet_01v8 mno1 0.5 1 $o1X
mos pfet_01v8 mpo1 1 1 $o1X
mos nfet_01v8 mno2 1.8 1 $o2X
mos pfet_01v8 mpo2 3.6 1 $o2X
mos nfet_01v8 mno3 3.25 2 [expr {$o3X - 0.48}]
mos pfet_01v8 mpo3 3.25 4 $o3X

# rails, well and taps
rect metal1 0 0 $width 0.6
rect metal1 0 [expr {$vddY - 0.25}] $width $height
rect nwell 0 $wellBottom $width $height
tap psd 0.25 [expr {$width - 0.25}] $vssY
tap nsd 0.25 [expr {$width - 0.25}] $vddY

# single-finger columns
column $d2X 1 2 -1
column $d1X 0.42 0.84 -1
column $o1X 0.5 1 1
column $o2X 1.8 3.6 1

# last stage
# With gates this short the generator alternates the gate contacts between the ends of
# the fingers, so a poly bar on the gap side joins every finger of each device to its
# contacts there.
set n3 [expr {$o3X - 0.48}]
foreach k {0 2} {
    vwire metal1 [expr {$n3 + ($k - 1) * 0.48}] $vssY [expr {$nTop - 3.15}]
}
foreach k {0 2 4} {
    vwire metal1 [expr {$o3X + ($k - 2) * 0.48}] [expr {$pBottom + 3.15}] $vddY
}
rect poly [expr {$o3X - 0.795}] [expr {$nTop + 0.11}] [expr {$o3X - 0.075}] [expr {$nTop + 0.3}]
rect poly [expr {$o3X - 0.885}] [expr {$pBottom - 0.3}] [expr {$o3X + 0.795}] [expr {$pBottom - 0.11}]
rect locali [expr {$o3X - 0.885}] [expr {$pBottom - 0.405}] [expr {$o3X + 0.405}] [expr {$pBottom - 0.235}]
vwire locali [expr {$o3X - 0.24}] [expr {$nTop + 0.19}] [expr {$pBottom - 0.235}] 0.17
set entry3 [expr {$o3X - 1.1}]
rect locali [expr {$entry3 - 0.085}] [expr {$gapY - 0.085}] [expr {$o3X - 0.155}] [expr {$pBottom - 0.235}]
mcon $entry3 $gapY
vwire metal1 $n3 [expr {$nTop - 0.1}] [expr {$pBottom + 0.1}]

# stage links across the gap
hwire metal1 [expr {$d1X - 0.22}] [expr {$d2X + 0.4}] $gapY
hwire metal1 [expr {$o1X + 0.22}] [expr {$o2X - 0.4}] $gapY
hwire metal1 [expr {$o2X + 0.22}] $entry3 $gapY

# clk to both first stages
set clkX [expr {($d1X + $o1X) / 2.0}]
hwire metal1 [expr {$d1X + 0.4}] [expr {$o1X - 0.4}] $gapY
via1 $clkX $gapY
vwire metal2 $clkX [expr {$clkY - 0.15}] $gapY 0.3
hwire metal2 0 $clkX $clkY 0.3

# div_clk from the second divider stage's drains
set divX [expr {$d2X - 0.22}]
via1 $divX $gapY
hwire metal2 0 [expr {$divX + 0.16}] $gapY 0.26

# out from the last stage's pmos drains up to the top edge
foreach k {1 3} {
    set x [expr {$o3X + ($k - 2) * 0.48}]
    for {set y [expr {$pBottom + 0.3}]} {$y < $pBottom + 3.2} {set y [expr {$y + 0.6}]} {
        via1 $x $y
    }
    vwire metal2 $x [expr {$pBottom + 0.17}] $height 0.32
}
set outLeft [expr {$o3X - 0.64}]
set outRight [expr {$o3X + 0.64}]
rect metal2 $outLeft [expr {$pBottom + 2.6}] $outRight $height

# ports and inner nets
box values 0 [expr {$clkY - 0.15}] 0.3 [expr {$clkY + 0.15}]
label clk c metal2
port make 1
box values $outLeft [expr {$height - 0.3}] $outRight $height
label out c metal2
port make 2
box values 0 [expr {$gapY - 0.13}] 0.3 [expr {$gapY + 0.13}]
label div_clk c metal2
port make 3
box values 0 [expr {$height - 0.6}] 0.6 $height
label vdd c metal1
port make 4
box values 0 0 0.6 0.6
label vss c metal1
port make 5
box values [expr {$o1X + 0.22}] $gapY [expr {$o1X + 0.22}] $gapY
label o1 c metal1
box values [expr {$o2X + 0.22}] $gapY [expr {$o2X + 0.22}] $gapY
label o2 c metal1
box values [expr {$d1X - 0.22}] $gapY [expr {$d1X - 0.22}] $gapY
label d1 c metal1

gds write outbuf.gds
quit -noprompt
