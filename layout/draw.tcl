# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad m1 $x $y 0.16
    pad m2 $x $y 0.16
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.185
    pad m3 $x $y 0.2
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad m3 $x $y 0.2
    pad m4 $x $y 0.2
    pad via3 $x $y 0.16
}

proc via4 {x y} {
    pad m4 $x $y 0.8
    pad m5 $x $y 0.8
    pad via4 $x $y 0.59
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

set cells [dict create]
set devices [dict create]
proc place {name device x y args} {
    global cells devices
    set key "$device $args"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    box 0 0 0 0
    getcell [dict get $cells $key] child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    set params [dict merge {nf 1} $args]
    set w [dict get $params w]
    set l [dict get $params l]
    dict set devices $name [list $x $y $w $l [dict get $params nf] [string index $device 0]]

    # short gate pads are widened to the metal1 minimum area
    if {$l < 0.4} {
        set inner [expr {$w / 2.0 + ([string index $device 0] eq "p" ? 0.205 : 0.16)}]
        foreach sign {1 -1} {
            rect m1 [expr {$x - 0.2}] [expr {$y + $sign * $inner}] \
                [expr {$x + 0.2}] [expr {$y + $sign * ($inner + 0.23)}]
        }
    }
}

# TERMINALS
# Source and drain strips are numbered from the left. The via sits on the
# strip, or 0.48 um from the device centre when the strip is closer than that,
# so that the gate via between them keeps its metal2 spacing.
proc strip {name k} {
    global devices
    lassign [dict get $devices $name] x y w l nf
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

proc term {name which {dy 0}} {
    global devices
    lassign [dict get $devices $name] x y w l nf type
    switch $which {
        g  { return [list $x [expr {$y + $w / 2.0 + 0.36}]] }
        gb { return [list $x [expr {$y - $w / 2.0 - 0.36}]] }
        s  { set k 0 }
        d  { set k $nf }
        default { set k $which }
    }
    set xs [strip $name $k]
    set yv [expr {$y + $dy}]
    if {$nf == 1 && abs($xs - $x) < 0.48} {
        set xv [expr {$xs < $x ? $x - 0.48 : $x + 0.48}]
        wire m1 0.23 $xs $yv $xv $yv
        return [list $xv $yv]
    }
    return [list $xs $yv]
}

# bottom guard bar (viagb) and gate pad rows
proc bar {name} {
    global devices
    lassign [dict get $devices $name] x y w l nf type
    expr {$y - $w / 2.0 - ($type eq "p" ? 0.83 : 0.785)}
}

proc gatebar {name} {
    global devices
    lassign [dict get $devices $name] x y w l nf type
    set yg [expr {$y + $w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]
    wire m1 0.23 [strip $name 0] $yg [strip $name $nf] $yg
    return $yg
}

# strip to the device's own bottom guard bar, for sources on the body net
proc tiedown {name which} {
    global devices
    lassign [dict get $devices $name] x y w l nf type
    set k [expr {$which eq "s" ? 0 : ($which eq "d" ? $nf : $which)}]
    set xs [strip $name $k]
    if {$nf == 1} {
        set sign [expr {$xs < $x ? -1 : 1}]
        set xo [expr {$x + $sign * ($l / 2.0 + 0.6)}]
        wire m1 0.23 $xs $y $xo $y
        wire m1 0.23 $xo $y $xo [bar $name]

        # long devices get a solid tie, so that strip, stub and bar leave no
        # small hole in metal1 (m1.7)
        if {$l >= 1} {
            rect m1 [expr {$xs + $sign * 0.115}] [bar $name] [expr {$xo + $sign * 0.115}] [expr {$y + 0.115}]
        }
    } else {
        wire m1 0.23 $xs $y $xs [bar $name]
    }
}

# ROUTING
# Every terminal drops on metal2 to a metal3 track of its net.
proc drop {point ytrack} {
    lassign $point x y
    via1 $x $y
    wire m2 0.26 $x $y $x $ytrack
    via2 $x $ytrack
}

proc net {ytrack points {extra {}}} {
    set xs $extra
    foreach point $points {
        drop $point $ytrack
        lappend xs [lindex $point 0]
    }
    wire m3 0.4 [tcl::mathfunc::min {*}$xs] $ytrack [tcl::mathfunc::max {*}$xs] $ytrack
}

# metal4 riser between two metal3 tracks
proc riser {x y1 y2} {
    via3 $x $y1
    via3 $x $y2
    wire m4 0.4 $x $y1 $x $y2
}

# series stack: device k's free strips are joined alternately on the right
# and on the left, outside the gate pads
proc link {name1 name2 side} {
    global devices
    lassign [dict get $devices $name1] x1 y1 w l
    lassign [dict get $devices $name2] x2 y2
    set k [expr {$side eq "r" ? 1 : 0}]
    set xs [strip $name1 $k]
    set xo [expr {$side eq "r" ? $xs + 0.5 : $xs - 0.5}]
    wire m1 0.23 $xs $y1 $xo $y1
    wire m1 0.23 $xs $y2 $xo $y2
    wire m1 0.23 $xo $y1 $xo $y2
}
