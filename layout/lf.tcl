units microns
snap internal
load lf

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# metal1 to metal4 stack centred on a point
proc stack {x y} {
    foreach {cut lower upper} {via1 metal1 metal2 via2 metal2 metal3 via3 metal3 metal4} {
        rect $lower [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect $upper [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect $cut [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

# metal1 to metal3 stack centred on a point
proc lowStack {x y} {
    foreach {cut lower upper} {via1 metal1 metal2 via2 metal2 metal3} {
        rect $lower [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect $upper [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect $cut [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

# floorplan
# The generator puts the lower left corner of a MIM bottom plate at the box. A unit
# is 31.46 um wide with its bottom-plate contact column on the right, so the units
# abut in x and the row pitch repeats the same 1.36 um gap between caps in y.
# The array stands 1.34 um clear of c2's plate, because c1's bottom plates are no
# longer vss and a MIM needs that much room to metal3 that does not surround it.
set unitPitchX 31.46
set unitPitchY 30.96
set plateHeight 30.0
set arrayX 20.5
set arrayRight [expr {$arrayX + 4 * $unitPitchX}]
set arrayTop [expr {2 * $unitPitchY + $plateHeight}]
set resX 16.5
set resY 74.5
set spineX 18.0
set switchX [expr {$arrayX + 2.0}]
set switchY 45.0
set segmentX [expr {$arrayX + 6.5}]
set segmentY 46.0
set bwbY 38.3

# c2 beside the array
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 17.3
dict set p l 17.3
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc2 {*}$p

# c1 array, 4 by 3 less the ends of the middle row
# The two empty places sit opposite each other about the centre, so the ten units keep
# their centroid there. The middle row's units join the bottom-plate planes of both gaps.
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 29.6
dict set p l 29.6
set suffixes {a b c d e f g h i j}
set unit 0
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        if {$row == 1 && ($column == 0 || $column == 3)} continue
        set x [expr {$arrayX + $column * $unitPitchX}]
        set y [expr {$row * $unitPitchY}]
        box values $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1[lindex $suffixes $unit] {*}$p
        incr unit
    }
}

# r with its guard ring
# The guard ring's fixed box (2.54 by 41.09 um) goes at the box, and the heads' metal1
# ends 19.95 um from the centre of the body.
set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set p l 35.8
box values [expr {$resX - 1.27}] [expr {$resY - 20.545}] [expr {$resX - 1.27}] [expr {$resY - 20.545}]
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xr {*}$p
set headBottom [expr {$resY - 19.95}]

# bottom-plate planes between rows
for {set row 0} {$row < 2} {incr row} {
    set y [expr {$row * $unitPitchY + $plateHeight}]
    rect metal3 $arrayX $y $arrayRight [expr {$y + $unitPitchY - $plateHeight}]
}

# narrow segment and switch in the empty place at the left of the middle row
# The segment's guard ring (2.54 by 22.76 um) goes at the box, and its heads' metal1
# ends 10.785 um from the centre of the body.
set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set p l 17.47
dict set p viagl 100
box values [expr {$segmentX - 1.27}] [expr {$segmentY - 11.38}] [expr {$segmentX - 1.27}] [expr {$segmentY - 11.38}]
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xrs {*}$p
set segmentTop [expr {$segmentY + 10.785}]
set segmentBottom [expr {$segmentY - 10.785}]

# The switch's guard ring takes metal1 on its left side only, so that the drain can
# leave to the right over bare li. Without the upper gate contact its box is 1.58 by 11.26 um.
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 10
dict set p l 0.15
dict set p topc 0
dict set p viagl 100
box values [expr {$switchX - 0.79}] [expr {$switchY - 5.63}] [expr {$switchX - 0.79}] [expr {$switchY - 5.63}]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 msw {*}$p

# vss spine from c2's plate to the guard rings
lowStack [expr {$spineX + 0.45}] 9.0
rect metal1 $spineX 8.4 [expr {$spineX + 0.9}] [expr {$resY + 1.7}]

# r's guard ring to the spine
rect locali [expr {$resX + 1.185}] [expr {$resY - 2.0}] [expr {$resX + 2.3}] [expr {$resY + 2.0}]
rect viali [expr {$resX + 1.6}] [expr {$resY - 1.6}] [expr {$resX + 2.1}] [expr {$resY + 1.6}]
rect metal1 [expr {$resX + 1.5}] [expr {$resY - 1.7}] [expr {$spineX + 0.9}] [expr {$resY + 1.7}]

# switch source and guard ring to the spine
rect metal1 [expr {$switchX - 0.905}] [expr {$switchY - 4.0}] [expr {$switchX - 0.105}] [expr {$switchY + 4.0}]
rect metal1 $spineX [expr {$switchY - 1.5}] [expr {$switchX - 0.675}] [expr {$switchY + 1.5}]

# segment's vss head and guard ring to the spine
rect metal1 $spineX [expr {$segmentBottom - 1.0}] [expr {$segmentX + 0.655}] [expr {$segmentBottom + 1.0}]

# bottom: the switch's drain and the segment's top head up to the upper plane
set upperPlane [expr {$unitPitchY + $plateHeight}]
set bottomY [expr {$upperPlane - 1.5}]
set drainX [expr {$switchX + 1.5}]
rect metal1 [expr {$switchX + 0.105}] [expr {$switchY + 2.0}] [expr {$drainX + 0.6}] [expr {$switchY + 4.5}]
rect metal1 $drainX [expr {$switchY + 2.0}] [expr {$drainX + 0.6}] [expr {$bottomY + 0.6}]
rect metal1 $drainX [expr {$bottomY - 0.6}] $segmentX [expr {$bottomY + 0.6}]
rect metal1 [expr {$segmentX - 0.655}] [expr {$segmentTop - 1.0}] [expr {$segmentX + 0.655}] $bottomY
lowStack $segmentX $bottomY
rect metal3 [expr {$segmentX - 0.6}] $bottomY [expr {$segmentX + 0.6}] $upperPlane

# bwb from the left edge to the switch's lower gate contact
rect metal1 [expr {$switchX - 0.25}] [expr {$bwbY - 0.4}] [expr {$switchX + 0.25}] [expr {$switchY - 5.005}]
rect via1 [expr {$switchX - 0.15}] [expr {$bwbY - 0.25}] [expr {$switchX + 0.15}] [expr {$bwbY + 0.25}]
rect metal2 0 [expr {$bwbY - 0.4}] [expr {$switchX + 0.25}] [expr {$bwbY + 0.4}]

# mid straps
# Each column strap runs over the top plates and across the row gaps, and a bar above
# the array joins the columns, clear of the bottom-plate contact columns.
set barBottom [expr {$arrayTop + 0.38}]
set barTop [expr {$barBottom + 2.0}]
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$arrayX + $column * $unitPitchX + 13.0}]
    rect metal4 $x 14.0 [expr {$x + 4.0}] $barTop
}
rect metal4 [expr {$resX - 0.8}] $barBottom [expr {$arrayRight - 14.0}] $barTop
stack $resX [expr {$barBottom + 1.0}]

# vctrl to c2 and the left edge
set vctrlY [expr {$headBottom - 5.0}]
rect metal1 [expr {$resX - 0.655}] [expr {$vctrlY - 0.6}] [expr {$resX + 0.655}] [expr {$headBottom + 1.0}]
stack $resX $vctrlY
rect metal4 [expr {$resX - 1.0}] 10.0 [expr {$resX + 1.0}] [expr {$vctrlY + 0.6}]
rect metal2 0 [expr {$vctrlY - 0.6}] $resX [expr {$vctrlY + 0.6}]

# labels
box values 0 [expr {$vctrlY - 0.6}] 1.2 [expr {$vctrlY + 0.6}]
label vctrl c metal2
port make 1
box values 0 [expr {$bwbY - 0.4}] 1.2 [expr {$bwbY + 0.4}]
label bwb c metal2
port make 2
# A label binds only to metal in its own cell, so the edge of c2's bottom plate is
# repeated here in metal3 for vss.
rect metal3 0 1.0 0.3 16.7
label vss c metal3
port make 3
box values [expr {$arrayX + 20.0}] $barBottom [expr {$arrayX + 22.0}] $barTop
label mid c metal4
box values [expr {$segmentX - 0.6}] [expr {$bottomY + 0.6}] [expr {$segmentX + 0.6}] $upperPlane
label bottom c metal3

gds write lf.gds
quit -noprompt
