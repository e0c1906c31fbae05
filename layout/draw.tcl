# DRAWING
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stack from metal $from to metal $to; 6 is TopMetal1, whose via needs a 2 um pad.
proc stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} {
        if {$k == 5} {
            square metal5 $x $y 2.0
            square metal6 $x $y 2.0
            square via5 $x $y 1.0
        } else {
            square via$k $x $y 0.4
        }
    }
}

proc label_port {name x1 y1 x2 y2 layer} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# CHANNELS
proc track_width {net} {
    if {$net in {VDD VSS}} { return $::power_width }
    return 0.3
}

# Fixes the channel's tracks above u (the distance outward from the block's start) and returns its outer edge.
proc open_channel {channel u} {
    set position [expr {$u + 1.0}]
    foreach net [dict get $::tracks $channel] {
        set width [track_width $net]
        set position [expr {$position + $width / 2.0}]
        dict set ::track_u $channel $net $position
        set position [expr {$position + $width / 2.0 + $::track_pitch - 0.3}]
    }
    return [expr {$position + 2.0}]
}

# DEVICES
proc advance {width height} {
    set ::cursor [expr {$::cursor + $width + $::gap}]
    if {$height > $::row_height} { set ::row_height $height }
}
