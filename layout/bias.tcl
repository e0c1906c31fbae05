# SIZES
# MOS as in the netlist: total width, length, fingers. The resistor unit: width, length.
array set mos {
    m1          {8 4 1}
    m2          {32 4 4}
    m1c         {4 1 1}
    m3          {16 4 2}
    m4          {16 4 2}
    mcp         {4 4 1}
    mcn         {1 8 1}
    mcm         {8 4 1}
    mout        {8 4 1}
    mcas        {4 1 1}
    kick_load   {0.3 60 1}
    kick_sense  {2 1 1}
    kick        {1 0.5 1}
    off         {1 0.13 1}
}
set unit_resistor {1 39.5}

# Array units: table key, type, drain, gate, source
array set unit {
    m1      {m1 nmos foot nbias VSS}
    m2      {m2 nmos pbias nbias rsense}
    outi    {mout nmos foot_i nbias VSS}
    outq    {mout nmos foot_q nbias VSS}
    outcmi  {mout nmos foot_cmi nbias VSS}
    outcmq  {mout nmos foot_cmq nbias VSS}
    m1c     {m1c nmos nbias vcas foot}
    casi    {mcas nmos IB_I vcas foot_i}
    casq    {mcas nmos IB_Q vcas foot_q}
    cascmi  {mcas nmos IB_CMI vcas foot_cmi}
    cascmq  {mcas nmos IB_CMQ vcas foot_cmq}
    m3      {m3 pmos nbias pbias VDD}
    m4      {m4 pmos pbias pbias VDD}
    mcp     {mcp pmos vcas pbias VDD}
    mcm     {mcm pmos VCMREF pbias VDD}
}

set ports {BIAS_EN BIAS_ENB IB_I IB_Q IB_CMI IB_CMQ VCMREF VDD VSS}

# FLOORPLAN
set gap 2.5                       ;# between devices in a row
set track_pitch 0.9
set power_width 2.0
set x_start 0.0                   ;# left edge of the device rows
set y_start 2.0                   ;# lowest row, above its tie

# DRAWING
# shared with the other block's script
source [file join [file dirname [info script]] draw.tcl]

# Places a generated cell with its lower left corner at x, y.
# A second gencell under a name in use would redraw the first instance.
proc place {name device x y params} {
    if {[info exists ::placed($name)]} { error "$name is placed twice" }
    set ::placed($name) 1
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to $x $y
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# CHANNELS
# A terminal is an M3 point. Its stub is an M4 line up to the net's M3 track in the channel above the row.
proc net {name} {
    if {$name in $::ports} { return $name }
    return "bias.$name"
}

proc stub {name x y} {
    set net [net $name]
    lappend ::stubs [list $::channel $net $x $y]
    if {![dict exists $::tracks $::channel] || $net ni [dict get $::tracks $::channel]} {
        dict lappend ::tracks $::channel $net
    }
}

# DEVICES
# MOS with drain and source led out on M3 and the gate strap led out on the right.
# Fingers of one device are joined on M3 bars. At the minimum length the drain and source
# columns are only 0.51 um apart, so their vias are set apart vertically and the source stub
# steps right, clear of the drain's via. Such a device also loses its bottom gate contact,
# whose M1 would be under the minimum area, and the 0.3 um pull-up gets more M1 on its
# contacts for the same rule.
proc mos {name type total l nf d g s} {
    set w [expr {double($total) / $nf}]
    set pitch [expr {$l + 0.38}]
    set narrow [expr {$pitch < 0.8}]
    set params [list w $w l $l nf $nf conn_gates 1 viagate 0 guard 0]
    if {$narrow} { lappend params botc 0 }
    lassign [place $name sg13_lv_$type $::cursor $::row_y $params] width height
    set xc [expr {$::cursor + $width / 2.0}]
    set yc [expr {$::row_y + $height / 2.0}]
    set first [expr {$xc - $nf * $pitch / 2.0}]
    set last [expr {$xc + $nf * $pitch / 2.0}]
    if {$nf == 1} {
        set offset [expr {$narrow ? 0.35 : 0.0}]
        set yd [expr {$yc + $offset}]
        set ys [expr {$yc - $offset}]
        square via2 $first $yd 0.4
        square via2 $last $ys 0.4
    } else {
        set yd [expr {$yc + $w / 4.0}]
        set ys [expr {$yc - $w / 4.0}]
        rect metal3 [expr {$first - 0.15}] [expr {$yd - 0.15}] [expr {$last + 0.15}] [expr {$yd + 0.15}]
        rect metal3 [expr {$first - 0.15}] [expr {$ys - 0.15}] [expr {$last + 0.15}] [expr {$ys + 0.15}]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$first + $i * $pitch}]
            if {$i % 2 == 0} { square via2 $x $yd 0.3 } else { square via2 $x $ys 0.3 }
        }
    }
    set xs [expr {$first + ($nf >= 3 ? 3 : 1) * $pitch}]
    set xg [expr {$last + 0.7}]
    if {$narrow} {
        rect metal3 $xs [expr {$ys - 0.2}] [expr {$xs + 0.6}] [expr {$ys + 0.2}]
        set xs [expr {$xs + 0.6}]
        set xg [expr {$last + 1.3}]
    }
    set yg [expr {$yc + $w / 2.0 + 0.22}]
    rect metal1 $first [expr {$yg - 0.08}] [expr {$xg + 0.2}] [expr {$yg + 0.13}]
    if {$w < 0.5} {
        rect metal1 [expr {$first - 0.15}] [expr {$yc - 0.105}] [expr {$first + 0.45}] [expr {$yc + 0.105}]
        rect metal1 [expr {$last - 0.45}] [expr {$yc - 0.105}] [expr {$last + 0.15}] [expr {$yc + 0.105}]
    }
    stack $xg $yg 1 3
    stub $d $first $yd
    stub $s $xs $ys
    stub $g $xg $yg
    advance [expr {max($width + 0.9, $xg + 0.4 - $::cursor)}] $height
}

# An array unit of the table above
proc unit {name kind} {
    lassign $::unit($kind) key type d g s
    mos $name $type {*}[piece $key] $d $g $s
}

# One finger of a MOS of the table
proc piece {key} {
    lassign $::mos($key) total l nf
    return [list [expr {double($total) / $nf}] $l 1]
}

# Two fingers of the unit's size, every terminal on one net
proc dummy {name type key net} {
    lassign $::mos($key) total l nf
    mos $name $type [expr {2.0 * $total / $nf}] $l 2 $net $net $net
}

# Resistor unit with end a up and end b down; b steps right on M3 and is led up beside the body.
proc resistor {name a b} {
    lassign $::unit_resistor w l
    set pad [expr {$l / 2.0 + 0.28}]
    lassign [place $name rppd $::cursor $::row_y [list w $w l $l bar 0 guard 0]] width height
    set x [expr {$::cursor + $width / 2.0}]
    set yc [expr {$::row_y + $height / 2.0}]
    stack $x [expr {$yc + $pad}] 2 3
    stub $a $x [expr {$yc + $pad}]
    set y [expr {$yc - $pad}]
    stack $x $y 2 3
    rect metal3 $x [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]
    stub $b [expr {$x + 1.0}] $y
    set ::cursor [expr {$::cursor + $width + 3.0}]
    if {$height > $::row_height} { set ::row_height $height }
}

# Substrate or well tie along the lower side of a row, led out at its left end.
proc tie {type net x1 x2} {
    set y [expr {$::row_y - 1.0}]
    set diffusion [string map {cont ""} $type]
    rect $diffusion [expr {$x1 - 1.8}] [expr {$y - 0.5}] [expr {$x2 + 0.3}] [expr {$y + 0.5}]
    rect $type [expr {$x1 - 1.5}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    stack [expr {$x1 - 1.0}] $y 1 3
    stub $net [expr {$x1 - 1.0}] $y
}

proc row {channel} {
    set ::channel $channel
    set ::cursor $::x_start
    set ::row_height 0
}

# Closes a row: ties, wells, then the channel above it.
proc end_row {kind} {
    set right [expr {$::cursor - $::gap + 1.0}]
    set ::widest [expr {max($::widest, $right)}]
    if {$kind eq "n"} {
        tie psubdiffcont VSS $::x_start $right
    } elseif {$kind eq "p"} {
        tie nsubdiffcont VDD $::x_start $right
        rect nwell [expr {$::x_start - 3.0}] [expr {$::row_y - 2.5}] [expr {$right + 1.0}] \
            [expr {$::row_y + $::row_height + 0.8}]
    }
    set ::row_y [open_channel $::channel [expr {$::row_y + $::row_height}]]
}

# TRACKS, STUBS AND SPINES
# A net in two channels gets an M4 spine left of the rows, and a port is labelled at the top
# of its spine or at the left end of its track.
proc finish {} {
    set extent [dict create]
    foreach entry $::stubs {
        lassign $entry channel net x y
        set yt [dict get $::track_u $channel $net]
        rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
        square via3 $x $y 0.4
        square via3 $x $yt 0.4
        dict lappend extent "$channel $net" $x
    }

    set members [dict create]
    dict for {channel nets} $::tracks {
        foreach net $nets { dict lappend members $net $channel }
    }
    set position [expr {$::x_start - 5.0}]
    set labelled {}
    dict for {net channels} $members {
        if {[llength $channels] < 2} continue
        set width [expr {$net in {VDD VSS} ? 4.0 : 0.4}]
        set x [expr {$position - $width / 2.0}]
        set position [expr {$position - $width - 1.0}]
        set ends {}
        foreach channel $channels {
            set yt [dict get $::track_u $channel $net]
            lappend ends $yt
            dict lappend extent "$channel $net" $x
            square via3 $x $yt [expr {min($width, 2.0)}]
        }
        set low [expr {[tcl::mathfunc::min {*}$ends] - 1.0}]
        set high [expr {[tcl::mathfunc::max {*}$ends] + 1.0}]
        rect metal4 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
        if {$net in $::ports} {
            label_port $net [expr {$x - $width / 2.0}] [expr {$high - 1.0}] [expr {$x + $width / 2.0}] $high metal4
            lappend labelled $net
        }
    }

    dict for {key xs} $extent {
        lassign $key channel net
        set yt [dict get $::track_u $channel $net]
        set width [track_width $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect metal3 $x1 [expr {$yt - $width / 2.0}] $x2 [expr {$yt + $width / 2.0}]
        if {$net in $::ports && $net ni $labelled} {
            label_port $net $x1 [expr {$yt - 0.15}] [expr {$x1 + 0.4}] [expr {$yt + 0.15}] metal3
            lappend labelled $net
        }
    }
    foreach net $::ports {
        if {$net ni $labelled} { error "port $net is not drawn" }
    }
}

# CELL
set stubs {}
set tracks [dict create]
set track_u [dict create]
set widest 0
set row_y $y_start
cellname rename (UNNAMED) bias
load bias

# NMOS MIRROR
# Nine units of 8/4 in one line: xm1 in the centre, xm2's four fingers in pairs about it, the I
# and Q outputs either side of xm1 and the CMFB outputs between xm2's fingers.
row n1
dummy mirror_left nmos m1 VSS
set k 0
foreach kind {m2 outcmi m2 outi m1 outq m2 outcmq m2} {
    unit mirror$k $kind
    incr k
}
dummy mirror_right nmos m1 VSS
end_row n

# CASCODES, START-UP AND SWITCHES
# The reference cascode in the centre of the output cascodes, in the order of the mirrors below.
row n2
dummy cascode_left nmos m1c VSS
set k 0
foreach kind {cascmi casi m1c casq cascmq} {
    unit cascode$k $kind
    incr k
}
dummy cascode_right nmos m1c VSS
mos mcn nmos {*}$mos(mcn) vcas vcas VSS
mos kick_sense nmos {*}$mos(kick_sense) kick nbias VSS
mos kick nmos {*}$mos(kick) pbias kick nbias
mos off_n nmos {*}$mos(off) nbias BIAS_ENB VSS
mos off_cas nmos {*}$mos(off) vcas BIAS_ENB VSS
mos off_kick nmos {*}$mos(off) kick BIAS_ENB VSS
end_row n

# PMOS MIRROR
# xm3 and xm4 as ABBA about xmcp and xmcm, which sit in the centre.
row p1
dummy pmos_left pmos m3 VDD
set k 0
foreach kind {m3 m4 mcp mcm m4 m3} {
    unit pmos$k $kind
    incr k
}
dummy pmos_right pmos m3 VDD
mos kick_load pmos {*}$mos(kick_load) kick BIAS_ENB VDD
mos off_p pmos {*}$mos(off) pbias BIAS_EN VDD
end_row p

# RESISTOR UNITS
# The core resistor in the centre of the six VCMREF units, a dummy at each end.
row r1
resistor resistor_left VSS VSS
resistor rcm1 VCMREF rcm1
resistor rcm2 rcm1 rcm2
resistor rcm3 rcm2 rcm3
resistor rcore rsense VSS
resistor rcm4 rcm3 rcm4
resistor rcm5 rcm4 rcm5
resistor rcm6 rcm5 VSS
resistor resistor_right VSS VSS
end_row r

finish
select top cell
gds write bias
quit -noprompt
