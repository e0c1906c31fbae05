# SIZES
# MOS as in the netlists: total width, length, fingers. Resistors: width, length, units in
# series. MIM: width, length, units in parallel.
array set mos {
    sw          {48 0.13 12}
    atten.sw    {320 0.13 64}
    tia.bias    {8 2 4}
    tia.feed    {4 2 2}
    tia.tail    {144 2 72}
    tia.sinkref {20 2 2}
    tia.sink    {80 2 8}
    tia.in      {4000 1.2 400}
    tia.load    {384 2 48}
    tia.drive   {17 2 4}
    tia.shunt   {5000 2 250}
    tia.source  {96 2 12}
    tia.standby {1 0.5 1}
    tia.cfsw    {40 0.13 8}
    tia.cfdc    {0.15 10 1}
    cm.bias     {4 1 2}
    cm.tail     {4 1 2}
    cm.feed     {2 1 1}
    cm.repref   {20 2 2}
    cm.repsink  {20 2 2}
    cm.pair     {20 0.5 2}
    cm.diode    {8 4 1}
    cm.copy     {8 4 1}
    cm.out      {8 2 1}
    cm.standby  {1 0.5 1}
    cm.standbyout {1 0.5 1}
}
array set res {
    rs          {2 4.8 1}
    atten.half  {6 1.41 1}
    tia.refdeg  {1 28 4}
    tia.sinkdeg {1 28 1}
    tia.loaddeg {4 23.2 1}
    tia.sense   {0.5 96 4}
    tia.null    {1 21 1}
    tia.rf      {1 29 1}
    tia.damp    {5.6 1.7 1}
    cm.refdeg   {1 28 4}
    cm.sense    {1 29 8}
    cm.sinkdeg  {1 28 4}
}
array set mim {
    tank        {9.25 9.25 1}
    rfremoval   {44.7 44.7 1}
    tia.miller  {58 58 2}
    tia.cf      {66.6 66.6 2}
    tia.cfsw    {60.9 60.9 3}
    tia.damp    {50 50 4}
}
set cap_columns 6                 ;# MIM units in a line of the capacitor field
set field_gap 9.0                 ;# between lines, room for the leads

# FLOORPLAN
set gap 2.5                       ;# between devices in a row
set track_pitch 0.9
set power_width 2.0
set x_start 0.0                   ;# left edge of the device rows
set u_mixer 14.0                  ;# switch row, from the axis
set axis_nets {VDD VSS VCMREF IB_TIA CF_ON BIAS_EN} ;# spines of both halves meet on the axis, where the pin is

# DRAWING
# shared with the other block's script
source [file join [file dirname [info script]] draw.tcl]

# Local frame: u is the distance from the mixer axis, and s is +1 for I and -1 for Q.
proc y {u} { return [expr {$::s * $u}] }
proc urect {layer x1 u1 x2 u2} { rect $layer $x1 [y $u1] $x2 [y $u2] }
proc ustack {x u from to} { stack $x [y $u] $from $to }

# Places a generated cell with its lower left corner (in the local frame) at x, u.
# A second gencell under a name in use would redraw the first instance.
proc place {name device x u params} {
    if {[info exists ::placed($name)]} { error "$name is placed twice" }
    set ::placed($name) 1
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {$::s > 0} { move to $x $u } else { move to $x [expr {-$u - $height}] }
    select clear
    return [list $width $height]
}

# CHANNELS
# A terminal is an M3 point. Its stub is an M4 line to the net's M3 track in a channel.
proc net {name} {
    if {[dict exists $::ports $name]} { return [dict get $::ports $name] }
    if {$name in {VDD VSS VCMREF CF_ON BIAS_EN}} { return $name }
    return "$::half.$name"
}

proc declare {channel names} {
    foreach name $names {
        set net [net $name]
        if {![dict exists $::tracks $channel] || $net ni [dict get $::tracks $channel]} {
            dict lappend ::tracks $channel $net
        }
    }
}

proc stub {name x u {layer ""}} {
    if {$layer eq ""} { set layer $::stub_layer }
    lappend ::stubs [list $::channel [net $name] $x $u $::s $layer]
    declare $::channel [list $name]
}

# DEVICES
# MOS with drain and source joined on M3 bars and the gate strap led out on the right.
# A single finger under 1.2 um has no room for two bars, so each strip gets its own via.
# Under 0.5 um the generator's gate contacts come within 0.12 um of the strips' Metal1, so
# the gate is contacted by hand in the middle of its length, above the channel.
proc mos {name type total l nf d g s {inward ""}} {
    set w [expr {double($total) / $nf}]
    set single [expr {$nf == 1 && $w < 1.2}]
    set narrow [expr {$nf == 1 && $w < 0.5}]
    set params [list w $w l $l nf $nf conn_gates 1 viagate 0 guard 0]
    if {$narrow} { lappend params topc 0 botc 0 }
    lassign [place $::half.$name sg13_lv_$type $::cursor $::row_u $params] width height
    set xc [expr {$::cursor + $width / 2.0}]
    set uc [expr {$::row_u + $height / 2.0}]
    set pitch [expr {$narrow ? $width - 0.3 : $l + 0.38}]
    set first [expr {$xc - $nf * $pitch / 2.0}]
    set last [expr {$xc + $nf * $pitch / 2.0}]
    if {$single} {
        set ud $uc
        set us $uc
        square via2 $first [y $uc] 0.4
        square via2 $last [y $uc] 0.4
    } else {
        set ud [expr {$uc + $w / 4.0}]
        set us [expr {$uc - $w / 4.0}]
        urect metal3 [expr {$first - 0.15}] [expr {$ud - 0.15}] [expr {$last + 0.15}] [expr {$ud + 0.15}]
        urect metal3 [expr {$first - 0.15}] [expr {$us - 0.15}] [expr {$last + 0.15}] [expr {$us + 0.15}]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$first + $i * $pitch}]
            if {$i % 2 == 0} { square via2 $x [y $ud] 0.3 } else { square via2 $x [y $us] 0.3 }
        }
    }
    if {$narrow} {
        set xg $xc
        set ug [expr {$::row_u + $height + 0.25}]
        urect metal1 [expr {$first - 0.15}] [expr {$uc - 0.105}] [expr {$first + 0.45}] [expr {$uc + 0.105}]
        urect metal1 [expr {$last - 0.45}] [expr {$uc - 0.105}] [expr {$last + 0.15}] [expr {$uc + 0.105}]
        urect poly [expr {$xg - 0.3}] [expr {$::row_u + $height - 0.1}] [expr {$xg + 0.3}] [expr {$ug + 0.3}]
        square polycont $xg [y $ug] 0.3
        square metal1 $xg [y $ug] 0.4
    } else {
        set ug [expr {$uc + $w / 2.0 + 0.22}]
        set xg [expr {$last + 0.7}]
        urect metal1 $first [expr {$ug - 0.105}] [expr {$xg + 0.2}] [expr {$ug + 0.105}]
    }
    ustack $xg $ug 1 3
    set xs [expr {$first + ($nf >= 3 ? 3 : 1) * $pitch}]
    if {$inward eq ""} { stub $d $first $ud } else { lappend ::inward [list [net $d] $first $ud $::s] }
    stub $s $xs $us
    stub $g $xg $ug
    advance [expr {$width + 0.9}] $height
}

# Unit resistors in series, meandering between the inner and outer ends.
proc chain {name key a b} {
    lassign $::res($key) w l units
    set pad [expr {$l / 2.0 + 0.28}]
    for {set k 0} {$k < $units} {incr k} {
        lassign [place $::half.$name$k rppd $::cursor $::row_u [list w $w l $l bar 0 guard 0]] width height
        set x($k) [expr {$::cursor + $width / 2.0}]
        set uc [expr {$::row_u + $height / 2.0}]
        if {$k > 0} {
            set u [expr {$k % 2 ? $uc - $pad : $uc + $pad}]
            urect metal2 $x([expr {$k - 1}]) [expr {$u - 0.15}] $x($k) [expr {$u + 0.15}]
        }
        set ::cursor [expr {$::cursor + $width + 2.0}]
    }
    ustack $x(0) [expr {$uc + $pad}] 2 3
    stub $a $x(0) [expr {$uc + $pad}]
    set last $x([expr {$units - 1}])
    if {$units % 2 == 0} {
        ustack $last [expr {$uc + $pad}] 2 3
        stub $b $last [expr {$uc + $pad}]
    } else {
        set u [expr {$uc - $pad}]
        ustack $last $u 2 3
        urect metal3 $last [expr {$u - 0.15}] [expr {$last + 1.0}] [expr {$u + 0.15}]
        stub $b [expr {$last + 1.0}] $u
        set ::cursor [expr {$::cursor + 1.0}]
    }
    advance 0 [expr {$l + 0.86}]
}

# MIM unit with its plates led out on the side facing its channel (side +1 outward, -1 inward).
# Leads on metal2 can cross the metal4 stubs that come up from the row below.
proc cap {name key top bottom side offset {lead metal4}} {
    set from [expr {$lead eq "metal4" ? 3 : 2}]
    lassign $::mim($key) w l
    lassign [place $::half.$name cap_cmim $::cursor $::row_u [list w $w l $l wmax 80 lmax 80]] width height
    set xc [expr {$::cursor + $width / 2.0}]
    set uc [expr {$::row_u + $height / 2.0}]
    set edge [expr {$uc + $side * $height / 2.0}]
    set xb [expr {$xc - $offset}]
    set xt [expr {$xc + $offset}]
    urect metal5 [expr {$xb - 1.0}] [expr {$edge - $side * 0.5}] [expr {$xb + 1.0}] [expr {$edge + $side * 3.0}]
    ustack $xb [expr {$edge + $side * 2.0}] $from 5
    urect metal6 [expr {$xt - 1.0}] $uc [expr {$xt + 1.0}] [expr {$edge + $side * 6.0}]
    ustack $xt [expr {$edge + $side * 5.0}] $from 6
    stub $bottom $xb [expr {$edge + $side * 2.0}] $lead
    stub $top $xt [expr {$edge + $side * 5.0}] $lead
    advance $width $height
}

# Substrate or well tie along the inner side of a row (or at u), led out at its left end.
proc tie {type net x1 x2 {u ""}} {
    if {$u eq ""} { set u [expr {$::row_u - 1.0}] }
    set diffusion [string map {cont ""} $type]
    urect $diffusion [expr {$x1 - 1.8}] [expr {$u - 0.5}] [expr {$x2 + 0.3}] [expr {$u + 0.5}]
    urect $type [expr {$x1 - 1.5}] [expr {$u - 0.2}] $x2 [expr {$u + 0.2}]
    ustack [expr {$x1 - 1.0}] $u 1 3
    stub $net [expr {$x1 - 1.0}] $u
}

proc row {channel} {
    set ::channel $channel
    set ::cursor $::x_start
    set ::row_height 0
}

# Closes a row: ties, wells, then the channel above it. An n row with outer set gets a second
# substrate tie along its outer side, 1 um beyond the devices, where the channel then starts.
proc end_row {kind {well ""} {outer 0}} {
    set right [expr {$::cursor - $::gap + 1.0}]
    set ::widest [expr {max($::widest, $right)}]
    if {$kind eq "n"} {
        tie psubdiffcont VSS $::x_start $right
        if {$outer} {
            tie psubdiffcont VSS $::x_start $right [expr {$::row_u + $::row_height + 1.0}]
            set ::row_height [expr {$::row_height + 1.5}]
        }
    } elseif {$kind eq "p"} {
        tie nsubdiffcont $well $::x_start $right
        urect nwell [expr {$::x_start - 3.0}] [expr {$::row_u - 2.5}] [expr {$right + 1.0}] \
            [expr {$::row_u + $::row_height + 0.8}]
    }
    set ::row_u [open_channel $::channel [expr {$::row_u + $::row_height}]]
}

# Splits a MOS of the table into equal pieces.
proc piece {key count} {
    lassign $::mos($key) total l nf
    if {$nf % $count} { error "$key: $nf fingers do not split into $count pieces" }
    return [list [expr {double($total) / $count}] $l [expr {$nf / $count}]]
}

# Two fingers of the piece's size, every terminal on one net
proc dummy {name type key net} {
    lassign $::mos($key) total l nf
    mos $name $type [expr {2.0 * $total / $nf}] $l 2 $net $net $net
}

# ONE CHANNEL
# Everything of a TIA and its CMFB, drawn outward from the axis. The Q channel is the
# same drawing mirrored (s = -1).
proc channel {name sign ports} {
    set ::half $name
    set ::s $sign
    set ::ports $ports
    set ::row_u $::u_mixer

    # MIXER SWITCHES
    row $name.c1
    for {set k 0} {$k < [lindex $::mim(rfremoval) 2]} {incr k} { cap rfremovalp$k rfremoval INP VSS 1 8 }
    set ::cursor [expr {max($::cursor, $::switch_start)}]
    mos sw_ap nmos {*}$::mos(sw) legp LO_A INP inward
    mos sw_bn nmos {*}$::mos(sw) legn LO_B INP inward
    mos sw_bp nmos {*}$::mos(sw) legp LO_B INN inward
    mos sw_an nmos {*}$::mos(sw) legn LO_A INN inward
    for {set k 0} {$k < [lindex $::mim(rfremoval) 2]} {incr k} { cap rfremovaln$k rfremoval INN VSS 1 8 }
    mos sinkp nmos {*}$::mos(tia.sink) INP VBN SP
    mos sinkref nmos {*}$::mos(tia.sinkref) VBN VBN SREF
    mos sinkn nmos {*}$::mos(tia.sink) INN VBN SN
    mos cmref nmos {*}$::mos(cm.repref) CVBN CVBN RREF
    mos cmsink nmos {*}$::mos(cm.repsink) SENSE CVBN RS
    mos cmsdiode nmos {*}$::mos(cm.diode) SOUT SOUT VSS
    mos cmrdiode nmos {*}$::mos(cm.diode) ROUT ROUT VSS
    mos cmcopy nmos {*}$::mos(cm.copy) CMO SOUT VSS
    end_row n

    # NMOS: LOADS AND DRIVERS
    row $name.c2
    mos drivep nmos {*}$::mos(tia.drive) AOP XP VSS
    dummy loaddl nmos tia.load VSS
    foreach {k side} {0 p 1 n 2 n 3 p} {
        set drain [expr {$side eq "p" ? "XP" : "XN"}]
        mos load$k nmos {*}[piece tia.load 2] $drain XG L[string toupper $side]
    }
    dummy loaddr nmos tia.load VSS
    mos driven nmos {*}$::mos(tia.drive) AON XN VSS
    end_row n

    # INPUT PAIR
    # Eight pieces a side, ABBA over BAAB, in the tail's own well.
    foreach r {0 1 2 3} pattern {ABBA BAAB ABBA BAAB} {
        row $name.c3$r
        dummy indl$r pmos tia.in TAIL
        foreach k {0 1 2 3} side [split $pattern ""] {
            if {$side eq "A"} {
                mos in$r$k pmos {*}[piece tia.in 8] XN INP TAIL
            } else {
                mos in$r$k pmos {*}[piece tia.in 8] XP INN TAIL
            }
        }
        dummy indr$r pmos tia.in TAIL
        end_row p TAIL
    }

    # PMOS: MIRRORS AND SOURCES
    row $name.c4
    dummy taildl pmos tia.tail VDD
    mos tail0 pmos {*}[piece tia.tail 2] TAIL IBIAS VDD
    mos bias0 pmos {*}[piece tia.bias 2] IBIAS IBIAS VDD
    mos feed pmos {*}$::mos(tia.feed) VBN IBIAS VDD
    mos bias1 pmos {*}[piece tia.bias 2] IBIAS IBIAS VDD
    mos tail1 pmos {*}[piece tia.tail 2] TAIL IBIAS VDD
    dummy taildr pmos tia.tail VDD
    mos standby pmos {*}$::mos(tia.standby) IBIAS BIAS_EN VDD
    mos sourcep pmos {*}$::mos(tia.source) AOP CMC VDD
    mos sourcen pmos {*}$::mos(tia.source) AON CMC VDD
    dummy cmdl pmos cm.tail VDD
    mos cmtail0 pmos {*}[piece cm.tail 2] CTAIL IBCM VDD
    mos cmbias0 pmos {*}[piece cm.bias 2] IBCM IBCM VDD
    mos cmfeed pmos {*}$::mos(cm.feed) CVBN IBCM VDD
    mos cmbias1 pmos {*}[piece cm.bias 2] IBCM IBCM VDD
    mos cmtail1 pmos {*}[piece cm.tail 2] CTAIL IBCM VDD
    dummy cmdr pmos cm.tail VDD
    mos cmstandby pmos {*}$::mos(cm.standby) IBCM BIAS_EN VDD
    mos cmout pmos {*}$::mos(cm.out) CMO CMO VDD
    mos cmstandbyout pmos {*}$::mos(cm.standbyout) CMO BIAS_EN VDD
    end_row p VDD

    # CMFB PAIR
    row $name.c5
    dummy cmpdl pmos cm.pair CTAIL
    foreach k {0 1 2 3} side {A B B A} {
        if {$side eq "A"} {
            mos cmpair$k pmos {*}[piece cm.pair 2] SOUT SENSE CTAIL
        } else {
            mos cmpair$k pmos {*}[piece cm.pair 2] ROUT VCMREF CTAIL
        }
    }
    dummy cmpdr pmos cm.pair CTAIL
    end_row p CTAIL

    # INPUT SHUNT
    # One piece a row, ABBA between the two sides. The 20 um fingers reach 20.9 um beyond the
    # inner tie, so the last row, with no tied row outside it, also gets a tie on its outer side
    # (every part of N+Activ within 20 um of a substrate tie, LU.b).
    foreach k {0 1 2 3} side {p n n p} {
        set node [expr {$side eq "p" ? "DP" : "DN"}]
        row $name.s$k
        mos shunt$k nmos {*}[piece tia.shunt 2] VSS $node VSS
        end_row n "" [expr {$k == 3}]
    }

    # CAPACITOR UNITS
    # Units of a kind alternate between the two sides. Pairs go beside the resistors while the
    # row stays within the widest row, and the rest fill a field beyond, centred on one pitch
    # so that each line of leads keeps its own offset. The switched units take the field's
    # first line, the P side's on the left and the N side's mirrored on the right, so that
    # nothing else runs under them.
    set count [lindex $::mim(tia.cfsw) 2]
    if {2 * $count > $::cap_columns} { error "tia.cfsw: $count units a side do not fit one line of the field" }
    set switched_p {}
    set switched_n {}
    for {set k 0} {$k < $count} {incr k} {
        lappend switched_p [list cfsp$k tia.cfsw OUTP CSP]
        set switched_n [linsert $switched_n 0 [list cfsn$k tia.cfsw OUTN CSN]]
    }
    set units {}
    for {set k 0} {$k < [lindex $::mim(tia.cf) 2]} {incr k} {
        lappend units [list cfp$k tia.cf OUTP INP] [list cfn$k tia.cf OUTN INN]
    }
    for {set k 0} {$k < [lindex $::mim(tia.miller) 2]} {incr k} {
        lappend units [list millerp$k tia.miller NULLP AOP] [list millern$k tia.miller NULLN AON]
    }
    for {set k 0} {$k < [lindex $::mim(tia.damp) 2]} {incr k} {
        if {$k % 2} { lappend units [list cdamp$k tia.damp DN DP] } else { lappend units [list cdamp$k tia.damp DP DN] }
    }
    set size [tcl::mathfunc::max {*}[lmap key [array names ::mim tia.*] {lindex $::mim($key) 0}]]

    # RESISTORS
    # CSP and CSN are kept beside their own side's virtual ground.
    row $name.c6
    chain refdeg tia.refdeg SREF VSS
    chain sinkdegp tia.sinkdeg SP VSS
    chain sinkdegn tia.sinkdeg SN VSS
    chain loaddegp tia.loaddeg LP VSS
    chain loaddegn tia.loaddeg LN VSS
    chain sensep tia.sense XP XG
    chain sensen tia.sense XN XG
    chain nullp tia.null XP NULLP
    chain nulln tia.null XN NULLN
    declare $name.c6 {OUTP INP CSP CSN INN OUTN}
    chain rfp tia.rf OUTP INP
    chain rfn tia.rf OUTN INN
    chain dampp tia.damp INP DP
    chain dampn tia.damp INN DN
    chain cmrefdeg cm.refdeg RREF VSS
    chain cmsensep cm.sense OUTP SENSE
    chain cmsensen cm.sense OUTN SENSE
    chain cmsinkdeg cm.sinkdeg RS VSS
    declare $name.c6 {NULLP AOP NULLN AON CF_ON VDD}
    set pitch [expr {$size + 5.0}]
    while {$::cursor + 2.0 * $pitch <= $::widest} {
        foreach unit [lrange $units 0 1] { cap {*}$unit 1 8 }
        set units [lrange $units 2 end]
    }
    end_row r

    # CF SWITCHES
    # Above the resistor channel, each side's switch and DC device sit between the leads of its
    # last two switched units. Their stubs come down on M2, because an M4 stub would meet the
    # resistors' stubs where both pass the same track.
    set left [expr {$::widest - $::cap_columns * $pitch}]
    set lines [expr {(2 * $count + [llength $units] + $::cap_columns - 1) / $::cap_columns}]
    set clear [expr {$pitch / 2.0 - (8.0 + 3.0 * ($lines - 1)) - 2.0}]
    set ::row_height 0
    set ::stub_layer metal2
    foreach side {p n} column [list [expr {$count - 1.5}] [expr {$count + 0.5}]] devices {{switch dc} {dc switch}} {
        set middle [expr {$left + $column * $pitch + $size / 2.0}]
        set start [expr {$middle - $clear + 3.0}]
        set ::cursor $start
        foreach device $devices {
            set key [expr {$device eq "switch" ? "tia.cfsw" : "tia.cfdc"}]
            set gate [expr {$device eq "switch" ? "CF_ON" : "VDD"}]
            mos cf$device$side nmos {*}$::mos($key) CS[string toupper $side] $gate IN[string toupper $side]
        }
        if {$::cursor - $::gap > $middle + $clear} { error "the Cf switches do not fit between the field's leads" }
        # tie led down 2 um left of the devices, clear of the switch's drain stub
        tie psubdiffcont VSS [expr {$start - 1.0}] [expr {$::cursor - $::gap}]
    }
    set ::stub_layer metal4

    # CAPACITOR FIELD
    set units [concat $switched_p $switched_n $units]
    set ::row_u [expr {$::row_u + $::row_height + 4.0}]
    for {set line 0} {[llength $units]} {incr line} {
        set ::row_height 0
        set group [lrange $units 0 [expr {$::cap_columns - 1}]]
        set units [lrange $units $::cap_columns end]
        foreach unit $group column [lsearch -all $group *] {
            set ::cursor [expr {$left + $column * $pitch + ($size - [lindex $::mim([lindex $unit 1]) 0]) / 2.0}]
            cap {*}$unit -1 [expr {8.0 + 3.0 * $line}] metal2
        }
        set ::row_u [expr {$::row_u + $::row_height + $::field_gap}]
    }
}

# MIXER AXIS
# Tank, attenuator and series resistors sit on the axis from the RF pins rightwards, and the
# switches of both channels start where they end.
proc axis {} {
    set ::s 1
    set ::half axis
    lassign $::res(rs) w l
    lassign $::mim(tank) cw cl
    set pad [expr {$l / 2.0 + 0.28}]
    set x_rfp [expr {$::x_start - 2.5}]
    set x_rfn [expr {$::x_start - 1.0}]

    # tank pair, mirrored plates
    set ::cursor [expr {$::x_start + 0.5}]
    set leads {}
    foreach name {ctankn ctankp} top {RF_N RF_P} bottom {RF_P RF_N} {
        lassign [place $name cap_cmim $::cursor [expr {-($cl + 1.2) / 2.0}] [list w $cw l $cl wmax 80 lmax 80]] width height
        set xc [expr {$::cursor + $width / 2.0}]
        set offset [expr {$top eq "RF_P" ? 2.5 : -2.5}]
        lappend leads [list $top metal6 [expr {$xc + $offset}] 0] [list $bottom metal5 [expr {$xc - $offset}] [expr {$height / 2.0 - 0.5}]]
        set ::cursor [expr {$::cursor + $width + 4.0}]
    }

    # attenuator
    lassign [attenuator $::cursor] x_att right outer
    set u_rfn [expr {max(7.0, $outer + 0.8)}]
    set u_rfp [expr {$u_rfn + 3.0}]
    if {$u_rfp + 1.0 > $::u_mixer - 1.0} { error "the attenuator leaves no room for the RF lines on the axis" }
    set ::cursor [expr {$right + 3.0}]

    # series resistors, RF_P end and RF_N end up
    lassign [place rsn rppd $::cursor [expr {-($l + 0.86) / 2.0}] [list w $w l $l bar 0 guard 0]] width
    set ::xn [expr {$::cursor + $width / 2.0}]
    set ::cursor [expr {$::xn + 6.0 - $width / 2.0}]
    place rsp rppd $::cursor [expr {-($l + 0.86) / 2.0}] [list w $w l $l bar 0 guard 0]
    set ::xp [expr {$::cursor + $width / 2.0}]
    set ::switch_start [expr {$::cursor + $w + 8.0}]

    stack $::xp [expr {-$pad}] 2 3
    rect metal3 [expr {$::xp - 0.15}] [expr {-$pad}] [expr {$::xp + 0.15}] 0
    stack $::xn [expr {-$pad}] 2 5
    rect metal5 [expr {$::xn - 0.2}] [expr {-$pad}] [expr {$::xn + 0.2}] 0

    # RF_P on M4, RF_N on M2, both above the tank
    foreach lead $leads {
        lassign $lead net layer x from
        set u [expr {$net eq "RF_P" ? $u_rfp : $u_rfn}]
        set plate [expr {$layer eq "metal6" ? 6 : 5}]
        rect $layer [expr {$x - 1.0}] $from [expr {$x + 1.0}] [expr {$u + 1.0}]
        if {$net eq "RF_P"} { stack $x $u 4 $plate } else { stack $x $u 2 $plate }
    }
    stack $::xp $pad 2 4
    rect metal4 [expr {$::xp - 0.2}] $pad [expr {$::xp + 0.2}] [expr {$u_rfp + 0.2}]
    rect metal2 [expr {$::xn - 0.2}] $pad [expr {$::xn + 0.2}] [expr {$u_rfn + 0.2}]

    # RF pins on the axis, left of the tank, between it and the supply spines
    rect metal4 [expr {$x_rfp - 0.2}] [expr {$u_rfp - 0.2}] [expr {$::xp + 0.2}] [expr {$u_rfp + 0.2}]
    rect metal4 [expr {$x_rfp - 0.2}] -0.5 [expr {$x_rfp + 0.2}] [expr {$u_rfp + 0.2}]
    rect metal2 [expr {$x_rfn - 0.2}] [expr {$u_rfn - 0.2}] [expr {$::xn + 0.2}] [expr {$u_rfn + 0.2}]
    rect metal2 [expr {$x_rfn - 0.2}] [expr {-$u_rfp - 0.2}] [expr {$x_rfn + 0.2}] [expr {$u_rfn + 0.2}]
    label_port RF_P [expr {$x_rfp - 0.2}] -0.5 [expr {$x_rfp + 0.2}] 0.5 metal4
    label_port RF_N [expr {$x_rfn - 0.2}] -0.5 [expr {$x_rfn + 0.2}] 0.5 metal2

    # RF_N's mirror of the RF_P line, for the lower half of the attenuator only
    stack $x_rfn [expr {-$u_rfp}] 2 4
    rect metal4 [expr {$x_rfn - 0.2}] [expr {-$u_rfp - 0.2}] [expr {$x_att + 1.0}] [expr {-$u_rfp + 0.2}]
    foreach sign {1 -1} {
        set ::s $sign
        urect metal3 [expr {$x_att - 1.0}] $outer [expr {$x_att + 1.0}] [expr {$u_rfp + 0.2}]
        urect via3 [expr {$x_att - 1.0}] [expr {$u_rfp - 0.2}] [expr {$x_att + 1.0}] [expr {$u_rfp + 0.2}]
    }
    set ::s 1
}

# The switch is centred on the axis with attp above and attn below, and each rppd half is the
# other's mirror image. Returns the switch's centre, its right edge and the outer resistor ends.
proc attenuator {x} {
    lassign $::mos(atten.sw) total l nf
    lassign $::res(atten.half) rw rl units
    if {$units != 1} { error "atten.half: each half is drawn as one rppd" }
    set w [expr {double($total) / $nf}]

    # switch
    # Drain vias sit on the upper part of each strip, source vias on the lower and contacts on the
    # middle fifth, so that neighbouring strips barely face each other. The open switch loads the
    # tank, and the kit's full strips put 109 fF between attp and attn in Magic's extraction.
    set params [list w $w l $l nf $nf conn_gates 1 viagate 0 guard 0 diffcov 20 viadrn -40 viasrc +40]
    lassign [place atten.switch sg13_lv_nmos $x 0 $params] width height
    select cell atten.switch
    move to $x [expr {-$height / 2.0}]
    select clear
    set xc [expr {$x + $width / 2.0}]
    set pitch [expr {$l + 0.38}]
    set first [expr {$xc - $nf * $pitch / 2.0}]
    set last [expr {$xc + $nf * $pitch / 2.0}]
    foreach u [list [expr {$w / 4.0}] [expr {-$w / 4.0}]] {
        rect metal3 [expr {$first - 0.15}] [expr {$u - 0.3}] [expr {$last + 0.15}] [expr {$u + 0.3}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set u [expr {$i % 2 == 0 ? $w / 4.0 : -$w / 4.0}]
        square via2 [expr {$first + $i * $pitch}] $u 0.3
    }

    # gate strap, led to the ATT_ON pin on the axis
    set ug [expr {$w / 2.0 + 0.22}]
    set xg [expr {$last + 0.7}]
    rect metal1 $first [expr {$ug - 0.105}] [expr {$xg + 0.2}] [expr {$ug + 0.105}]
    stack $xg $ug 1 3
    rect metal3 [expr {$xg - 0.2}] -0.5 [expr {$xg + 0.2}] $ug
    label_port ATT_ON [expr {$xg - 0.2}] -0.5 [expr {$xg + 0.2}] 0.5 metal3

    # halves, inner end to the switch, outer end to RF_P above and RF_N below
    set base [expr {$height / 2.0 + 1.0}]
    set pad [expr {$rl / 2.0 + 0.28}]
    set half [expr {min(1.0, $rw / 2.0 - 0.3)}]
    foreach name {atten.rattp atten.rattn} sign {1 -1} {
        set ::s $sign
        lassign [place $name rppd 0 0 [list w $rw l $rl bar 0 guard 0]] rwidth rheight
        select cell $name
        if {$sign > 0} { move to [expr {$xc - $rwidth / 2.0}] $base } else { move to [expr {$xc - $rwidth / 2.0}] [expr {-$base - $rheight}] }
        select clear
        set inner [expr {$base + $rheight / 2.0 - $pad}]
        set outer [expr {$base + $rheight / 2.0 + $pad}]
        urect via2 [expr {$xc - $half}] [expr {$inner - 0.2}] [expr {$xc + $half}] [expr {$inner + 0.2}]
        urect metal3 [expr {$xc - $half}] [expr {$w / 4.0}] [expr {$xc + $half}] [expr {$inner + 0.2}]
        urect via2 [expr {$xc - $half}] [expr {$outer - 0.2}] [expr {$xc + $half}] [expr {$outer + 0.2}]
    }
    set ::s 1
    return [list $xc [expr {$xg + 0.2}] $outer]
}

# LEGS
# The legs cross the axis as straight M4 lines from the I switches to the Q switches, and
# are joined on the axis itself (legp on M3, legn on M5), so both channels see the same legs.
proc legs {} {
    set ends {legp {} legn {}}
    foreach entry $::inward {
        lassign $entry net x u sign
        rect metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$sign * $u}]
        square via3 $x [expr {$sign * $u}] 0.4
        if {$net eq "legp"} { square via3 $x 0 0.4 } else { square via4 $x 0 0.4 }
        dict lappend ends $net $x
    }
    set right_p [tcl::mathfunc::max {*}[dict get $ends legp]]
    set right_n [tcl::mathfunc::max {*}[dict get $ends legn]]
    rect metal3 [expr {$::xp - 0.15}] -0.15 [expr {$right_p + 0.2}] 0.15
    rect metal5 [expr {$::xn - 0.2}] -0.2 [expr {$right_n + 0.2}] 0.2
}

# TRACKS, STUBS AND SPINES
proc finish {} {
    set extent [dict create]
    foreach entry $::stubs {
        lassign $entry channel net x u sign layer
        set via [expr {$layer eq "metal4" ? "via3" : "via2"}]
        set ut [dict get $::track_u $channel $net]
        rect $layer [expr {$x - 0.15}] [expr {$sign * $u}] [expr {$x + 0.15}] [expr {$sign * $ut}]
        square $via $x [expr {$sign * $u}] 0.4
        square $via $x [expr {$sign * $ut}] 0.4
        dict lappend extent "$channel $net" $x
    }

    # a net in two channels of a half, or shared by the halves, gets a spine
    foreach half {i q} sign {1 -1} {
        set members [dict create]
        dict for {channel nets} $::tracks {
            if {![string match $half.* $channel]} continue
            foreach net $nets { dict lappend members $net $channel }
        }
        set position [expr {$::x_start - 5.0}]
        dict for {net channels} $members {
            if {[llength $channels] < 2 && $net ni $::axis_nets} continue
            set width [expr {$net in {VDD VSS} ? 4.0 : 0.4}]
            set x [expr {$position - $width / 2.0}]
            set position [expr {$position - $width - 1.0}]
            set ends {}
            foreach channel $channels {
                set ut [dict get $::track_u $channel $net]
                lappend ends $ut
                dict lappend extent "$channel $net" $x
                square via3 $x [expr {$sign * $ut}] [expr {min($width, 2.0)}]
            }
            set low [expr {$net in $::axis_nets ? 0 : [tcl::mathfunc::min {*}$ends]}]
            set high [tcl::mathfunc::max {*}$ends]
            rect metal4 [expr {$x - $width / 2.0}] [expr {$sign * $low}] [expr {$x + $width / 2.0}] [expr {$sign * ($high + 1.0)}]
            if {$net in $::axis_nets} {
                # Shared nets are fed where the two spines meet, so each half's current runs along its
                # own spine only. A mirrored pair at the outer ends would leave the join outside the core.
                if {$sign > 0} { label_port $net [expr {$x - $width / 2.0}] -0.5 [expr {$x + $width / 2.0}] 0.5 metal4 }
            } elseif {![string match *.* $net]} {
                label_port $net [expr {$x - $width / 2.0}] [expr {$sign * $high}] [expr {$x + $width / 2.0}] \
                    [expr {$sign * ($high + 1.0)}] metal4
            }
            lappend ::labelled $net
        }
    }

    dict for {key xs} $extent {
        lassign $key channel net
        set sign [expr {[string match i.* $channel] ? 1 : -1}]
        set ut [dict get $::track_u $channel $net]
        set width [track_width $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect metal3 $x1 [expr {$sign * $ut - $width / 2.0}] $x2 [expr {$sign * $ut + $width / 2.0}]
        if {![string match *.* $net] && $net ni $::labelled} {
            label_port $net $x1 [expr {$sign * $ut - 0.15}] [expr {$x1 + 0.4}] [expr {$sign * $ut + 0.15}] metal3
            lappend ::labelled $net
        }
    }
}

# CELL
set stubs {}
set stub_layer metal4
set inward {}
set tracks [dict create]
set track_u [dict create]
set labelled {}
set widest 0
cellname rename (UNNAMED) kinrx_core
load kinrx_core
axis
channel i 1 {OUTP BBI_P OUTN BBI_N AOP AI_P AON AI_N CMC CMI_I CMO CMI_O IBIAS IB_TIA IBCM IB_CMI \
    LO_A LO_0 LO_B LO_180 legp legp legn legn}
channel q -1 {OUTP BBQ_P OUTN BBQ_N AOP AQ_P AON AQ_N CMC CMQ_I CMO CMQ_O IBIAS IB_TIA IBCM IB_CMQ \
    LO_A LO_90 LO_B LO_270 legp legp legn legn}
legs
finish
select top cell
gds write kinrx_core
quit -noprompt
