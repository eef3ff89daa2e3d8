units microns
snap internal
drc off
load pfd

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pad {layer x y halfX halfY} {
    rect $layer [expr {$x - $halfX}] [expr {$y - $halfY}] [expr {$x + $halfX}] [expr {$y + $halfY}]
}

proc hwire {layer x1 x2 y {height 0.16}} {
    rect $layer $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via1 {x y} {
    pad metal1 $x $y 0.13 0.16
    pad metal2 $x $y 0.16 0.13
    pad via1 $x $y 0.13 0.13
}

proc mcon {x y} {
    pad viali $x $y 0.085 0.085
    pad metal1 $x $y 0.13 0.16
}

proc tap {kind x1 x2 y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# floorplan
# Every device has one finger and its own column. The nmos hangs from nTop, the pmos
# stands on pBottom, and their shared gate crosses the channel between them on poly.
# Each strip reaches the channel on a metal1 lane and the nets run along it on five
# metal2 tracks. The lanes are narrow and 0.27 um off the gate, which keeps the
# gate's coupling to its own output low.
set pitch 1.0
set axis 18.1
set width [expr {2 * $axis}]
set vssY 0.3
set nTop 2.6
set trackBottom 2.9
set trackPitch 0.46
set tracks 5
set pBottom [expr {$trackBottom + ($tracks - 1) * $trackPitch + 0.35}]
set strapY [expr {$pBottom + 1.46}]
set pinViaY 1.2
set vddY [expr {$pBottom + 3.48}]
set top [expr {$vddY + 0.35}]
set lane 0.22
set channelLane 0.27
set channelWire 0.14

# device widths, l is 0.15 throughout
array set size {
    mn_arm 0.42 mn_armclk 0.42 mn_armhold 0.42 mn_armb 0.42 mp_arm 0.84 mp_armclk 0.84 mp_armhold 0.84 mp_armb 0.42
    mn_set 1 mn_setclk 1 mn_setarm 1 mn_sethold 0.42 mn_state 1.6 mp_clear 2.8 mp_holdclk 0.42 mp_holdarm 0.42
    mp_hold 0.42 mp_state 2
    mn_nand_ref 1.6 mn_nand_fb 1.6 mp_nand_ref 0.84 mp_nand_fb 0.84 mn_delay1 0.65 mp_delay1 2.8
    mn_delay2 1.6 mp_delay2 0.84 mn_rst 0.42 mp_rst 0.84
    mn_upd 0.84 mp_upd 2 mn_upbp 1.2 mp_upbp 2 mn_upp 1 mp_upp 1.3 mn_up 1.4 mp_up 2.8 mn_upb 1.4 mp_upb 2.8
    mn_dnbuf 1 mp_dnbuf 2 mn_dnd 1 mp_dnd 2.8 mn_dnp 1.2 mp_dnp 2 mn_dnbp 1 mp_dnbp 1.3
    mn_dn 1.4 mp_dn 2.8 mn_dnb 1.4 mp_dnb 2.8
}

# channel tracks, shared by a net of the ref half and its mirror image
array set track {
    arm_mid 0 armb 0 rst 0 set_low 0 set_mid 0 up_drive 0 dn_buffer 0 dnb_pre 0
    arm 1 nand_mid 1 upb_pre 1 dn_drive 1
    state 2 nand_out 2 up_pre 2 dn_pre 2
    arm_top 3 delay1 3
    hold_top 4 stateb 4 rstb 4
}

proc trackY {net} {
    global track trackBottom trackPitch
    set base [regsub {_(ref|fb)$} $net ""]
    if {![info exists track($base)]} {
        return ""
    }
    expr {$trackBottom + $track($base) * $trackPitch}
}

# one finger centred on x
# The generator's box reaches 0.13 um below an nmos's diffusion (0.44 um with a gate
# contact) and 0.31 um below a pmos's.
proc mos {name x contact} {
    global size nTop pBottom
    set w [expr {[info exists size($name)] ? $size($name) : $size([regsub {_(ref|fb)$} $name ""])}]
    set model [expr {[string index $name 1] eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l 0.15
    dict set p guard 0
    dict set p viagate 0
    dict set p topc [expr {$contact eq "top"}]
    dict set p botc [expr {$contact eq "bottom"}]
    if {$model eq "nfet_01v8"} {
        set left [expr {$x - 0.365}]
        set bottom [expr {$nTop - $w - ($contact eq "bottom" ? 0.44 : 0.13)}]
    } else {
        set left [expr {$x - 0.545}]
        set bottom [expr {$pBottom - 0.31}]
    }
    box values $left $bottom $left $bottom
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    return $w
}

# lane to track, or the pin's place for a net with no track
proc connect {net x lx} {
    global points pinX
    set y [trackY $net]
    if {$y eq ""} {
        set pinX($net) $x
        return
    }
    via1 $lx $y
    lappend points($net) $lx
}

proc column {position nName nNets pName pNets gate tap} {
    global axis pitch lane channelLane channelWire nTop pBottom vssY vddY strapY points
    set x [expr {$axis + $position * $pitch}]
    set nWidth [mos $nName $x [expr {$tap eq "tg" ? "bottom" : ""}]]
    set pWidth [mos $pName $x [expr {$tap in {top tg} ? "top" : ""}]]
    set nMiddle [expr {$nTop - $nWidth / 2.0}]
    set pMiddle [expr {$pBottom + $pWidth / 2.0}]
    set nEdge [expr {$nTop - 0.1}]
    set pEdge [expr {$pBottom + 0.1}]

    # strips
    foreach sign {-1 1} nNet $nNets pNet $pNets {
        set sx [expr {$x + $sign * $lane}]
        set lx [expr {$x + $sign * $channelLane}]
        if {$nNet eq "vss"} {
            vwire metal1 $sx $vssY $nMiddle
        }
        if {$pNet eq "vdd"} {
            vwire metal1 $sx $pMiddle $vddY
        }
        if {$nNet eq $pNet} {
            vwire metal1 $lx $nEdge $pEdge $channelWire
            connect $nNet $sx $lx
            continue
        }
        if {$nNet ne "vss"} {
            vwire metal1 $lx $nEdge [trackY $nNet] $channelWire
            connect $nNet $sx $lx
        }
        if {$pNet ne "vdd"} {
            vwire metal1 $lx [trackY $pNet] $pEdge $channelWire
            connect $pNet $sx $lx
        }
    }

    # The transmission gate's gates are tied outside the channel, the nmos to vdd
    # below and the pmos to vss above, on the cell's outer side.
    if {$tap eq "tg"} {
        set tieX [expr {$x + ($position > 0 ? 0.7 : -0.7)}]
        set low [expr {$nTop - $nWidth - 0.575}]
        vwire locali $x $low [expr {$low + 0.3}] 0.17
        mcon $x $low
        via1 $x $low
        hwire metal2 $x $tieX $low 0.26
        vwire metal2 $tieX $low $vddY 0.26
        via1 $tieX $vddY
        set high [expr {$pBottom + $pWidth + 0.62}]
        vwire locali $x [expr {$high - 0.3}] $high 0.17
        mcon $x $high
        hwire metal1 $x $tieX $high 0.23
        vwire metal1 $tieX $vssY $high
        return
    }

    # the gate on poly across the channel
    rect poly [expr {$x - 0.075}] $nTop [expr {$x + 0.075}] $pBottom

    # The input gates are taken over the pmos to the input strap, on the side where
    # the pmos has no vdd strip.
    if {$tap eq "top"} {
        set contactY [expr {$pBottom + $pWidth + 0.32}]
        set vx $x
        if {[lindex $pNets 0] eq "vdd"} {
            set vx [expr {$x + $lane}]
        } elseif {[lindex $pNets 1] eq "vdd"} {
            set vx [expr {$x - $lane}]
        }
        rect locali [expr {min($x, $vx) - 0.085}] [expr {$contactY - 0.085}] [expr {max($x, $vx) + 0.085}] [expr {$contactY + 0.085}]
        vwire locali $vx $contactY $strapY 0.17
        mcon $vx $strapY
        via1 $vx $strapY
        lappend points(strap_$gate) $vx
        return
    }

    # gate tap on the channel side with no strip in the way
    set y [trackY $gate]
    set lx [expr {$x + ($tap eq "left" ? -$channelLane : $channelLane)}]
    pad poly $x $y 0.165 0.165
    pad polycont $x $y 0.085 0.085
    rect locali [expr {min($x - 0.165, $lx - 0.085)}] [expr {$y - 0.085}] [expr {max($x + 0.165, $lx + 0.085)}] [expr {$y + 0.085}]
    mcon $lx $y
    via1 $lx $y
    lappend points($gate) $lx
}

# flip-flop columns of the ref half from the axis outwards, the fb half is their mirror
#   position  nmos  strips  pmos  strips  gate  tap
set half {
    3  arm     {vss arm}          arm     {vdd arm_top}      rst    left
    4  set     {set_mid stateb}   clear   {vdd stateb}       rstb   left
    5  state   {vss state}        state   {vdd state}        stateb left
    6  sethold {set_mid vss}      hold    {stateb hold_top}  state  right
    7  setclk  {set_mid set_low}  holdclk {vdd hold_top}     clock  top
    8  setarm  {set_low vss}      holdarm {hold_top vdd}     arm    left
    9  armclk  {arm arm_mid}      armclk  {arm arm_top}      clock  top
    10 armhold {arm_mid vss}      armhold {arm_top arm}      armb   right
    11 armb    {vss armb}         armb    {vdd armb}         arm    left
}

# The reset nand and delay chain sit about the axis. The output paths are drawn alike
# from the axis outwards, the dn side with one inverter more where the up side has an
# empty column.
set shared {
    -2  mn_nand_fb  {vss nand_mid}       mp_nand_fb  {vdd nand_out}       state_fb  left
    -1  mn_delay1   {vss delay1}         mp_delay1   {vdd delay1}         nand_out  left
    0   mn_delay2   {vss rstb}           mp_delay2   {vdd rstb}           delay1    left
    1   mn_rst      {rst vss}            mp_rst      {vdd rst}            rstb      left
    2   mn_nand_ref {nand_out nand_mid}  mp_nand_ref {nand_out vdd}       state_ref right
    12  mn_upd      {vss up_drive}       mp_upd      {vdd up_drive}       state_ref left
    14  mn_upbp     {vss upb_pre}        mp_upbp     {vdd upb_pre}        up_drive  left
    15  mn_up       {up vss}             mp_up       {up vdd}             up_pre    right
    16  mn_upb      {vss upb}            mp_upb      {vdd upb}            upb_pre   left
    17  mn_upp      {up_drive up_pre}    mp_upp      {up_drive up_pre}    {}        tg
    -12 mn_dnbuf    {dn_buffer vss}      mp_dnbuf    {dn_buffer vdd}      state_fb  right
    -13 mn_dnd      {dn_drive vss}       mp_dnd      {dn_drive vdd}       dn_buffer right
    -14 mn_dnp      {dn_pre vss}         mp_dnp      {dn_pre vdd}         dn_drive  right
    -15 mn_dn       {vss dn}             mp_dn       {vdd dn}             dn_pre    left
    -16 mn_dnb      {dnb vss}            mp_dnb      {dnb vdd}            dnb_pre   right
    -17 mn_dnbp     {dnb_pre dn_drive}   mp_dnbp     {dnb_pre dn_drive}   {}        tg
}

# rails
tap psd 0.2 [expr {$width - 0.2}] $vssY
rect metal1 0 0 $width 0.6
rect nwell 0 [expr {$pBottom - 0.31}] $width $top
tap nsd 0.2 [expr {$width - 0.2}] $vddY
rect metal1 0 [expr {$vddY - 0.3}] $width [expr {$vddY + 0.3}]

# columns
foreach side {ref fb} sign {1 -1} {
    foreach {position nBase nNets pBase pNets gate tap} $half {
        set nets {}
        foreach net [concat $nNets $pNets $gate] {
            if {$net eq "clock"} {
                lappend nets $side
            } elseif {$net in {vdd vss rst rstb}} {
                lappend nets $net
            } else {
                lappend nets ${net}_$side
            }
        }
        lassign $nets nLeft nRight pLeft pRight gateNet
        if {$sign < 0} {
            lassign [list $nRight $nLeft $pRight $pLeft] nLeft nRight pLeft pRight
            set tap [dict get {left right right left top top} $tap]
        }
        column [expr {$sign * $position}] mn_${nBase}_$side [list $nLeft $nRight] mp_${pBase}_$side \
            [list $pLeft $pRight] $gateNet $tap
    }
}
foreach {position nName nNets pName pNets gate tap} $shared {
    column $position $nName $nNets $pName $pNets $gate $tap
}

# tracks
# Vias of one net closer than 0.6 um are joined at their full height, so that no notch
# is left between them.
foreach net [array names points] {
    set xs [lsort -real $points($net)]
    set y [expr {[string match strap_* $net] ? $strapY : [trackY $net]}]
    hwire metal2 [lindex $xs 0] [lindex $xs end] $y
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.6} {
            hwire metal2 $a $b $y 0.26
        }
    }
    if {![string match strap_* $net]} {
        box values [lindex $xs 0] $y [lindex $xs 0] $y
        label $net c metal2
    }
}

# outputs down from below their nmos to the bottom edge
foreach net {up upb dn dnb} {
    set x $pinX($net)
    vwire metal1 $x $pinViaY [expr {$nTop - 0.5}]
    via1 $x $pinViaY
    rect metal2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] $pinViaY
}

# inputs up from the middle of their strap to the top edge
foreach net {ref fb} {
    set xs [lsort -real $points(strap_$net)]
    set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    rect metal2 [expr {$x - 0.14}] $strapY [expr {$x + 0.14}] $top
    set inputX($net) $x
}

# ports
set order {ref fb up upb dn dnb vdd vss}
foreach net {ref fb} {
    set x $inputX($net)
    pin $net metal2 [expr {$x - 0.14}] [expr {$top - 0.3}] [expr {$x + 0.14}] $top
    port make [expr {[lsearch $order $net] + 1}]
}
foreach net {up upb dn dnb} {
    set x $pinX($net)
    pin $net metal2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 0.3
    port make [expr {[lsearch $order $net] + 1}]
}
pin vdd metal1 0 [expr {$vddY - 0.3}] 0.6 [expr {$vddY + 0.3}]
port make 7
pin vss metal1 0 0 0.6 0.6
port make 8

gds write pfd.gds
quit -noprompt
