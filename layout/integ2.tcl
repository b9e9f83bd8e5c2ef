# integ2: lossless integrator I2 drawn with the kit's Magic generators, wired by hand

# sizes that may still move by a few percent: quad device W, L and fingers, the units' rppd
# length and the side of C2's squares, all in um
set quad_w 13.5
set quad_l 3.75
set quad_nf 2
set unit_l 106.0
set cap_side 34.20

set out $env(INTEG2_GDS)
drc off
units microns
cellname rename (UNNAMED) integ2
load integ2

# geometry, in um on the 5 nm grid
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {level x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect metal$level [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {level x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect metal$level [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias from metal `from` up to metal `to`. The end pads are optional, because a via that lands on
# a generator's gate bar must not widen it towards the drain vias below.
proc stack {from to x y {pads {1 1}}} {
    for {set level $from} {$level <= $to} {incr level} {
        set inner [expr {$level > $from && $level < $to}]
        set wanted [expr {($level == $from && [lindex $pads 0]) || ($level == $to && [lindex $pads 1])}]
        if {$level == 6} {
            square metal6 $x $y 0.82
        } elseif {$level == 5 && $to == 6} {
            square metal5 $x $y 0.41
        } elseif {$inner || $wanted} {
            square metal$level $x $y 0.2
        }
    }
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y [expr {$level == 5 ? 0.31 : 0.1}]
    }
}

# via1 on a ring's side band
proc band_via {x y} {
    rect metal1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    square metal2 $x $y 0.15
    square via1 $x $y 0.1
}

proc tag {net level x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c metal$level
    port make
}

# devices
proc make {gen args} {
    set cell [magic::gencell_makecell sg13g2::$gen {*}$args]
    load integ2
    return $cell
}

proc put {inst cell x y {orient 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$orient == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $inst
    set ::dev($inst,x) [snap $x]
    set ::dev($inst,y) [snap $y]
}

proc fixed {cell} {
    return [cellname list property $cell FIXED_BBOX]
}

# An NMOS generator cell with nothing wired, placed with its ring's lower left corner at x_left,
# y_base. Returns the cell and its origin, and keeps the ring in dev(...).
proc bare_nmos {inst w l nf x_left y_base} {
    set cell [make sg13_hv_nmos w $w l $l nf $nf guard 1 topc 1 botc 1 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0]
    set box [fixed $cell]
    set x [expr {$x_left + 0.15 - [lindex $box 0]}]
    set y [expr {$y_base + 0.15 - [lindex $box 1]}]
    put $inst $cell $x $y
    set ::dev($inst,ring) [list $x_left $y_base [expr {$x + [lindex $box 2] + 0.15}] \
        [expr {$y + [lindex $box 3] + 0.15}]]
    return [list $cell $x $y]
}

# A gate contact on a generator's unconnected gate bar, up to metal2
proc gate_contact {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    square via1 $x $y 0.1
}

# A dummy finger's gate tied to its outer strip, on metal1 from the gate's contact row at y
proc dummy_gate {strip y inward} {
    rect metal1 [expr {$strip - 0.13}] [expr {$y - 0.4}] [expr {$strip + 0.13}] [expr {$y + 0.08}]
    rect metal1 $strip [expr {$y - 0.08}] [expr {$strip + $inward}] [expr {$y + 0.08}]
}

proc label_at {cell name} {
    load $cell
    box values -999um -999um -999um -999um
    findlabel $name
    set found [box values]
    load integ2
    if {[lindex $found 0] == -999} {
        error "no label $name in $cell"
    }
    return [lrange $found 0 1]
}

# Row packing: each device's ring sits on y_base, after a gap from the previous ring. The
# generator's fixed box is the centre line of the ring's 0.3 um band; dev(...,ring) keeps the
# outer edge. Origins are snapped to the row's track grid, so a one-finger gate lands on a track.
set pitch 0.8
proc grid {x parity} {
    set step [expr {2 * $::pitch}]
    return [expr {ceil(($x - $parity * $::pitch) / $step) * $step + $parity * $::pitch}]
}

proc mos {inst type w l nf} {
    # the sign of a via coverage picks its end of the strip, so it must stay a string
    set source_vias 0
    if {$nf > 1} {
        set source_vias +40
    }
    set params [list w [expr {double($w) / $nf}] l $l nf $nf guard 1 topc 1 botc 1 \
        conn_gates [expr {$nf > 1}] viasrc $source_vias viadrn -40 viagate 100]
    set ::dev($inst,cell) [make sg13_hv_$type {*}$params]
    set ::dev($inst,nf) $nf
    set ::dev($inst,w) [expr {double($w) / $nf}]
}

proc pack {y_base parity x_start items} {
    set cursor $x_start
    foreach {inst gap} $items {
        set box [fixed $::dev($inst,cell)]
        set x [grid [expr {$cursor + $gap + 0.15 - [lindex $box 0]}] $parity]
        set y [expr {$y_base + 0.15 - [lindex $box 1]}]
        put $inst $::dev($inst,cell) $x $y
        set ::dev($inst,ring) [list [expr {$x + [lindex $box 0] - 0.15}] $y_base \
            [expr {$x + [lindex $box 2] + 0.15}] [expr {$y + [lindex $box 3] + 0.15}]]
        set cursor [lindex $::dev($inst,ring) 2]
        if {[info exists ::dev($inst,nf)]} {
            strips $inst
        }
    }
    return $cursor
}

# Strip and gate positions from the generator's labels, and the drain and source straps on metal2.
# Drain vias sit in the top 40% of each strip and source vias in the bottom 40%, so one strap for
# each crosses the other strips without touching them.
proc strips {inst} {
    set cell $::dev($inst,cell)
    set nf $::dev($inst,nf)
    set x0 $::dev($inst,x)
    set y0 $::dev($inst,y)
    set w $::dev($inst,w)
    if {$nf == 1} {
        set drains [list [expr {$x0 + [lindex [label_at $cell D] 0]}]]
        set sources [list [expr {$x0 + [lindex [label_at $cell S] 0]}]]
        set gates [list [expr {$x0 + [lindex [label_at $cell G] 0]}]]
    } else {
        set first [expr {$x0 + [lindex [label_at $cell D0] 0]}]
        set step [expr {$x0 + [lindex [label_at $cell S1] 0] - $first}]
        set drains {}
        set sources {}
        set gates {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend [expr {$i % 2 ? "sources" : "drains"}] [expr {$first + $i * $step}]
            if {$i < $nf} {
                lappend gates [expr {$first + ($i + 0.5) * $step}]
            }
        }
    }
    set ::dev($inst,drains) $drains
    set ::dev($inst,sources) $sources
    set ::dev($inst,gates) $gates
    set ::dev($inst,gy) [expr {$y0 + [lindex [label_at $cell G] 1]}]
    if {$nf == 1} {
        # the gate's own metal2 pads are under the minimum area, so they grow towards the ring
        set x [lindex $gates 0]
        set y $::dev($inst,gy)
        rect metal2 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.5}]
        set y [expr {2 * $y0 - $y}]
        rect metal2 [expr {$x - 0.115}] [expr {$y + 0.145}] [expr {$x + 0.115}] [expr {$y - 0.5}]
    }
    set ::dev($inst,dy) [expr {$y0 + 0.25 * $w}]
    set ::dev($inst,sy) [expr {$y0 - 0.25 * $w}]
    set half [expr {min(0.15, 0.1 * $w)}]
    set ring $::dev($inst,ring)
    set left [expr {[lindex $ring 0] + 0.15}]
    set right [expr {[lindex $ring 2] - 0.15}]

    # Sources go to the ring, since every op-amp device has its bulk on its source. A one-finger
    # device has its source strip next to the ring, too close for a via, so metal1 joins them.
    set y $::dev($inst,sy)
    if {$nf == 1} {
        rect metal1 [lindex $sources 0] [expr {$y - 0.15}] [expr {$right + 0.08}] [expr {$y + 0.15}]
    } else {
        rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        band_via $left $y
        band_via $right $y
    }

    # drains
    set y $::dev($inst,dy)
    rect metal2 [expr {[lindex $drains 0] - 0.1}] [expr {$y - $half}] \
        [expr {[lindex $drains end] + 0.1}] [expr {$y + $half}]
}

# Vertical metal3 from a point on metal2 to the net's row of a bus, with the vias at both ends
proc drop {net x y bus {pads {0 1}}} {
    set row $::row($bus,$net)
    stack 2 3 $x $y $pads
    vwire 3 $x $y $row
    stack 3 4 $x $row {1 0}
    lappend ::taps($bus,$net) $x
}

# A narrow device brings its drain strap out beside the ring, where a via2 has room.
proc drain_out {inst side parity} {
    set ring $::dev($inst,ring)
    set y $::dev($inst,dy)
    set xd [lindex $::dev($inst,drains) 0]
    if {$side eq "left"} {
        set x [grid [expr {[lindex $ring 0] - 1.2}] $parity]
        if {$x > [lindex $ring 0] - 0.6} {
            set x [expr {$x - 2 * $::pitch}]
        }
    } else {
        set x [grid [expr {[lindex $ring 2] + 0.6}] $parity]
    }
    set half [expr {min(0.15, 0.1 * $::dev($inst,w))}]
    rect metal2 $xd [expr {$y - $half}] $x [expr {$y + $half}]
    square metal2 $x $y 0.15
    return $x
}

# free tracks of the row's parity inside [x1, x2]
proc tracks {x1 x2 parity count} {
    set result {}
    set x [grid [expr {$x1 + 0.15}] $parity]
    while {[llength $result] < $count} {
        if {$x > $x2 - 0.15} {
            error "no room for $count tracks in $x1 .. $x2"
        }
        lappend result $x
        set x [expr {$x + 2 * $::pitch}]
    }
    return $result
}

# Gate, drain and, where the source is no supply, source of a device down (or up) to the bus.
# A device of one or two fingers is too narrow for three tracks: its drain strap is brought out
# beside the ring (left for one finger, right for two) and its source leaves through the ring.
proc hookup {inst bus parity gate drain {source ""}} {
    set nf $::dev($inst,nf)
    set drains $::dev($inst,drains)
    if {$nf == 1} {
        drop $gate [lindex $::dev($inst,gates) 0] $::dev($inst,gy) $bus {0 1}
        drop $drain [drain_out $inst left $parity] $::dev($inst,dy) $bus {1 1}
    } elseif {$nf == 2} {
        drop $gate [tracks [lindex $drains 0] [lindex $drains end] $parity 1] $::dev($inst,gy) $bus {0 1}
        drop $drain [drain_out $inst right $parity] $::dev($inst,dy) $bus {1 1}
    } else {
        set picks [tracks [lindex $drains 0] [lindex $drains end] $parity 3]
        drop $gate [lindex $picks 0] $::dev($inst,gy) $bus {0 1}
        drop $drain [lindex $picks 1] $::dev($inst,dy) $bus {0 1}
        if {$source ne ""} {
            drop $source [lindex $picks 2] $::dev($inst,sy) $bus {0 1}
        }
        return
    }
    if {$source ne ""} {
        ring_tap $inst left [expr {[lindex $::dev($inst,ring) 1] + 0.5}] $source $bus $parity
    }
}

# Same-net rings side by side are joined on metal1 across their facing side bands.
proc bridge {left_inst right_inst y} {
    set x1 [expr {[lindex $::dev($left_inst,ring) 2] - 0.23}]
    set x2 [expr {[lindex $::dev($right_inst,ring) 0] + 0.23}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# A ring's side band to a bus, through a metal1 stub out to a track of the row's parity
proc ring_tap {inst side y net bus {parity ""}} {
    set ring $::dev($inst,ring)
    set band [expr {$side eq "left" ? [lindex $ring 0] + 0.15 : [lindex $ring 2] - 0.15}]
    set x [expr {$band + ($side eq "left" ? -0.8 : 0.8)}]
    if {$parity ne ""} {
        set x [grid [expr {$band + ($side eq "left" ? -2.0 : 0.6)}] $parity]
    }
    set inner [expr {$band + ($side eq "left" ? 0.08 : -0.08)}]
    rect metal1 $inner [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    square metal1 $x $y 0.15
    square metal2 $x $y 0.2
    square via1 $x $y 0.1
    drop $net $x $y $bus {1 1}
}

# A bus is a stack of metal4 rows, one per net, the first on top, which is returned.
proc bus {name y_top nets} {
    set y $y_top
    foreach net $nets {
        set ::row($name,$net) $y
        lappend ::buses($name) $net
        set y [expr {$y - $::pitch}]
    }
    return $y_top
}

# Each row runs only between its outermost taps, to keep the rows' coupling down.
proc draw_buses {} {
    foreach name [array names ::buses] {
        foreach net $::buses($name) {
            if {![info exists ::taps($name,$net)]} {
                error "row $net of bus $name has no tap"
            }
            set xs $::taps($name,$net)
            hwire 4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $::row($name,$net)
        }
    }
}

# rppd, drawn on its side or upright, its two heads at +- head along it and its ring's outer edge
# at +- (l / 2 + 1.14) along and +- 0.96 across
proc resistor {inst l x y {upright 0}} {
    set cell [make rppd w 0.5 l $l bar 0]
    set along [expr {$l / 2.0 + 1.14}]
    if {$upright} {
        put $inst $cell $x $y
        set ::dev($inst,ring) [list [expr {$x - 0.96}] [expr {$y - $along}] \
            [expr {$x + 0.96}] [expr {$y + $along}]]
    } else {
        put $inst $cell $x $y 90
        set ::dev($inst,ring) [list [expr {$x - $along}] [expr {$y - 0.96}] \
            [expr {$x + $along}] [expr {$y + 0.96}]]
    }
    set ::dev($inst,head) [expr {$l / 2.0 + 0.24}]
}

# a head's pad; returns its x, or its y for the bottom and top heads of an upright resistor
proc head {inst end} {
    set x $::dev($inst,x)
    set y $::dev($inst,y)
    set sign [expr {$end in {left bottom} ? -1 : 1}]
    if {$end in {bottom top}} {
        set y [expr {$y + $sign * $::dev($inst,head)}]
        square metal2 $x $y 0.2
        return $y
    }
    set x [expr {$x + $sign * $::dev($inst,head)}]
    square metal2 $x $y 0.2
    return $x
}

# MIM square with its two exits beyond its top edge, or its bottom edge for dir -1: the top plate
# on TopMetal1 to a via stack at x_top, the bottom plate on a Metal5 tab at x_bottom. Both end on
# metal3 at the returned height.
proc mim {inst side x y x_top x_bottom {dir 1}} {
    set cell [make cap_cmim w $side l $side]
    put $inst $cell $x $y
    set edge [expr {$y + $dir * ($side / 2.0 + 0.6)}]
    set exit [expr {$edge + $dir * 1.4}]
    rect metal6 [expr {$x_top - 0.82}] [expr {$edge - $dir * 1.8}] [expr {$x_top + 0.82}] $exit
    stack 3 6 $x_top $exit
    rect metal5 [expr {$x_bottom - 0.3}] [expr {$edge - $dir * 0.3}] [expr {$x_bottom + 0.3}] $exit
    stack 3 5 $x_bottom $exit
    return $exit
}

# R-MOSFET quad: one row of fingers on shared diffusion, with a dummy at each end. A finger is
# {device left_strip right_strip gate}. The group is repeated, then mirrored, so each device's
# fingers share the row's centre as their centroid, and the dummies give every finger the same
# poly neighbourhood. The crossed pair M3/M4 is crossed in the strips themselves. A dummy has its
# gate on its own strips, so that LVS drops it as shorted.
set quad_group {{M1 bp qp vc1} {M3 qp bn vc2} {M2 bn qn vc1} {M4 qn bp vc2}}

proc quad {inst group x_left y_base} {
    global quad_w quad_l quad_nf
    set fingers [list {dummy bp bp bp}]
    set mirror {}
    foreach finger [lreverse $group] {
        lassign $finger device left right gate
        lappend mirror [list $device $right $left $gate]
    }
    for {set i 0} {$i < $quad_nf / 2} {incr i} {
        lappend fingers {*}$group
    }
    for {set i 0} {$i < $quad_nf / 2} {incr i} {
        lappend fingers {*}$mirror
    }
    lappend fingers {dummy bp bp bp}
    set nf [llength $fingers]
    set width [expr {$quad_w / $quad_nf}]
    lassign [bare_nmos $inst $width $quad_l $nf $x_left $y_base] cell x0 y0
    set first [expr {$x0 + [lindex [label_at $cell D0] 0]}]
    set step [expr {$x0 + [lindex [label_at $cell S1] 0] - $first}]
    set top [expr {$y0 + [lindex [label_at $cell G0] 1]}]
    set bottom [expr {2 * $y0 - $top}]

    # strips: a via to the strap of every net the strip touches
    array set level [list bp 0.3 qp 0.1 bn -0.1 qn -0.3]
    for {set i 0} {$i <= $nf} {incr i} {
        set nets {}
        if {$i > 0} {
            lappend nets [lindex $fingers [expr {$i - 1}] 2]
        }
        if {$i < $nf} {
            lappend nets [lindex $fingers $i 1]
        }
        set x [expr {$first + $i * $step}]
        foreach net [lsort -unique $nets] {
            set y [expr {$y0 + $level($net) * $width}]
            square via1 $x $y 0.1
            lappend span($net) $x
        }
    }
    set common [list -1e9 1e9]
    foreach net {bp qp bn qn} {
        set y [expr {$y0 + $level($net) * $width}]
        set x1 [tcl::mathfunc::min {*}$span($net)]
        set x2 [tcl::mathfunc::max {*}$span($net)]
        hwire 2 $x1 $x2 $y
        set ::dev($inst,$net) $y
        set common [list [expr {max([lindex $common 0], $x1)}] [expr {min([lindex $common 1], $x2)}]]
    }

    # gates: vc1 on the top contact row, vc2 on the bottom one, dummies to their outer strip
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$first + ($k + 0.5) * $step}]
        switch [lindex $fingers $k 3] {
            vc1 {
                gate_contact $x $top
            }
            vc2 {
                gate_contact $x $bottom
            }
            bp {
                dummy_gate [expr {$k == 0 ? $first : $first + $nf * $step}] $top [expr {$k == 0 ? 0.4 : -0.4}]
            }
        }
    }
    set ::dev($inst,top) $top
    set ::dev($inst,bottom) $bottom
    set ::dev($inst,span) $common
}

# Matched PMOS units of two fingers around their own drain strip, all on one diffusion between a
# dummy finger at each end. The strips between units and the two outer ones are vdd. Each strip
# has a via to its net's strap at the net's level, and every strap runs the whole row, so it can
# be dropped anywhere. The units' gates share a strap on the bottom contact row, and each dummy's
# gate is tied to its outer strip. The row is placed by its right edge.
proc unit_row {inst w l units drains levels x_right y_base} {
    set nf [expr {2 * [llength $units] + 2}]
    set cell [make sg13_hv_pmos w $w l $l nf $nf guard 1 topc 1 botc 1 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0]
    set box [fixed $cell]
    set x0 [expr {$x_right - 0.15 - [lindex $box 2]}]
    set y0 [expr {$y_base + 0.15 - [lindex $box 1]}]
    put $inst $cell $x0 $y0
    set ring [list [expr {$x0 + [lindex $box 0] - 0.15}] $y_base $x_right \
        [expr {$y0 + [lindex $box 3] + 0.15}]]
    set ::dev($inst,ring) $ring
    set first [expr {$x0 + [lindex [label_at $cell D0] 0]}]
    set step [expr {$x0 + [lindex [label_at $cell S1] 0] - $first}]
    set last [expr {$first + $nf * $step}]
    set top [expr {$y0 + [lindex [label_at $cell G0] 1]}]
    set bottom [expr {2 * $y0 - $top}]

    # strips and straps
    set nets {vdd vdd}
    foreach unit $units {
        lappend nets [dict get $drains $unit] vdd
    }
    lappend nets vdd
    for {set i 0} {$i <= $nf} {incr i} {
        set y [expr {$y0 + [dict get $levels [lindex $nets $i]] * $w}]
        square via1 [expr {$first + $i * $step}] $y 0.1
    }
    dict for {net level} $levels {
        set y [expr {$y0 + $level * $w}]
        hwire 2 $first $last $y
        set ::dev($inst,$net) $y
    }

    # The vdd strap is widened over the top of the strips and tied to the ring at both ends. The
    # row's current would otherwise drop about 2 mV along a plain strap and skew the far units.
    set y $::dev($inst,vdd)
    rect metal2 [expr {[lindex $ring 0] + 0.15}] [expr {$y - 0.15}] [expr {$x_right - 0.15}] \
        [expr {$y0 + $w / 2.0 - 0.1}]
    band_via [expr {[lindex $ring 0] + 0.15}] $y
    band_via [expr {$x_right - 0.15}] $y

    # gates
    for {set k 1} {$k < $nf - 1} {incr k} {
        set x [expr {$first + ($k + 0.5) * $step}]
        gate_contact $x $bottom
        lappend ::dev($inst,gates) $x
    }
    hwire 2 [expr {$first + 1.5 * $step}] [expr {$first + ($nf - 1.5) * $step}] $bottom
    dummy_gate $first $top 0.4
    dummy_gate $last $top -0.4
    set ::dev($inst,gate) $bottom
}

# One or two NMOS fingers on a diffusion of their own, the source strip in the middle and a drain
# strip at each end, so the two fingers can belong to different devices. Neighbouring islands
# share a side band of their rings. Strip and gate positions go to dev(...).
proc island {inst w l nf x_left y_base} {
    lassign [bare_nmos $inst $w $l $nf $x_left $y_base] cell x y
    if {$nf == 1} {
        set step [expr {2 * [lindex [label_at $cell S] 0]}]
        set ::dev($inst,top) [expr {$y + [lindex [label_at $cell G] 1]}]
    } else {
        set step [expr {[lindex [label_at $cell S1] 0] - [lindex [label_at $cell D0] 0]}]
        set ::dev($inst,top) [expr {$y + [lindex [label_at $cell G0] 1]}]
    }
    set ::dev($inst,strips) {}
    set ::dev($inst,gates) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend ::dev($inst,strips) [expr {$x + ($i - $nf / 2.0) * $step}]
        if {$i < $nf} {
            lappend ::dev($inst,gates) [expr {$x + ($i + 0.5 - $nf / 2.0) * $step}]
        }
    }
    set ::dev($inst,y) $y
}

# ---------------------------------------------------------------------------------------------
# Floorplan, bottom up: C2, its bus, the unit resistors, their bus, the quads, the units' bus,
# the op-amp resistors, their bus, the op-amp capacitors, the NMOS row, the op-amp bus, the PMOS
# row and the matched PMOS units. The Miller resistors stand upright right of the quads. Buses
# only meet through the channel on the left edge.
set x_side 0.8
set x0 14.0

# C2 in a row A B B A, so that each side's two squares share one centroid
set cap_pitch [expr {$cap_side + 1.2 + 4.0}]
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set caps {Cfp1 vgn outp Cfn1 vgp outn Cfn2 vgp outn Cfp2 vgn outp}
set k 0
foreach {inst top_net bottom_net} $caps {
    set x [expr {$x0 + $cap_half + $k * $cap_pitch}]
    set x_top [grid [expr {$x - 8}] 0]
    set x_bottom [grid [expr {$x + 8}] 0]
    set exit [mim $inst $cap_side $x $cap_half $x_top $x_bottom]
    lappend cap_exits $top_net $x_top $bottom_net $x_bottom
    incr k
}
set y [bus C [expr {$exit + 1.2 + 3 * $pitch}] {vgp outn outp vgn}]
foreach {net x} $cap_exits {
    drop $net $x $exit C {1 1}
}

# Unit resistors, left-aligned so one metal1 spine ties their rings to the first quad's ring.
set x_unit [expr {$x0 + 4.0}]
set y [expr {$y + 1.6 + 0.81}]
set k 0
foreach {inst port q} {R1p pp plus_qp R2p pn plus_qn R1m mp minus_qp R2m mn minus_qn} {
    resistor $inst $unit_l [expr {$x_unit + $unit_l / 2.0 + 1.14}] $y
    set x [head $inst left]
    tag $port 2 $x $y
    set x [head $inst right]
    lappend unit_heads $q [expr {$x + 1.6 + $k * $pitch}] $x $y
    set y [expr {$y + 2.62}]
    incr k
}
set y [expr {$y - 2.62 + 0.81}]
set y [bus Q [expr {$y + 1.0 + 3 * $pitch}] {plus_qp plus_qn minus_qp minus_qn}]
foreach {net x x_head y_head} $unit_heads {
    hwire 2 $x_head $x $y_head
    drop $net $x $y_head Q {1 1}
}

# Quads, side by side above their resistors
set y_quad [expr {$y + 1.2}]
quad quad_plus $quad_group $x_unit $y_quad
set y_spine [expr {$dev(R1p,y) - 0.81}]
vwire 1 [expr {$x_unit + 0.15}] $y_spine $y_quad
quad quad_minus $quad_group [expr {[lindex $dev(quad_plus,ring) 2] + 2.0}] $y_quad
set y_mid [expr {($y_quad + [lindex $dev(quad_plus,ring) 3]) / 2.0}]
bridge quad_plus quad_minus $y_mid
set y [bus U [expr {[lindex $dev(quad_plus,ring) 3] + 1.2 + 2 * $pitch}] {vgp vss vgn}]
foreach {inst bp bn qp qn} {quad_plus vgp vgn plus_qp plus_qn quad_minus vgn vgp minus_qp minus_qn} {
    set picks [tracks {*}$dev($inst,span) 0 4]
    drop $bp [lindex $picks 0] $dev($inst,bp) U
    drop $bn [lindex $picks 1] $dev($inst,bn) U
    drop $qp [lindex $picks 2] $dev($inst,qp) Q
    drop $qn [lindex $picks 3] $dev($inst,qn) Q
}
ring_tap quad_plus left $y_mid vss U

# vc1 and vc2 straps run through both quads to their port labels
set x_gate [expr {$x_unit - 1.0}]
set x_gate_end [expr {[lindex $dev(quad_minus,ring) 2] - 0.6}]
foreach {net contacts} {vc1 top vc2 bottom} {
    hwire 2 $x_gate $x_gate_end $dev(quad_plus,$contacts)
    tag $net 2 $x_gate $dev(quad_plus,$contacts)
}

# Op-amp resistors. RA and RB are two 62.5 um segments in series, joined at their right heads.
set x_res [expr {$x0 + 6.0}]
set y [expr {$y + 1.5 + 0.81}]
set long 62.5
set k 0
foreach {inst net} {RA1 sa1 RA2 sa2 RB1 sb1 RB2 sb2} {
    resistor $inst $long [expr {$x_res + $long / 2.0 + 1.14}] $y
    set x_head [head $inst left]
    set x [expr {$x_res - 1.2 - $k * $pitch}]
    hwire 2 $x_head $x $y
    lappend res_drops $net $x $y
    head $inst right
    set y [expr {$y + 2.62}]
    incr k
}
foreach {first second} {RA1 RA2 RB1 RB2} {
    vwire 2 [expr {$dev($first,x) + $dev($first,head)}] $dev($first,y) $dev($second,y)
}
set x [expr {$x_res + 1.14}]
set previous ""
foreach {inst l left right} {RZP 10.0 xp zp RZN 10.0 xn zn RSP 4.0 oap senp RSN 4.0 oan senn} {
    set x [expr {$x + $l / 2.0}]
    resistor $inst $l $x $y
    lappend res_drops $left [head $inst left] $y $right [head $inst right] $y
    if {$previous ne ""} {
        bridge $previous $inst $y
    }
    set previous $inst
    set x [expr {$x + $l / 2.0 + 2 * 1.14 + 1.6}]
}
set x_spine [expr {$x_res + 0.15}]
vwire 1 $x_spine [expr {$dev(RA1,y) - 0.81}] [expr {$y + 0.81}]
set x [expr {$x_res - 1.2 - $k * $pitch}]
rect metal1 $x_spine [expr {$y - 0.15}] $x [expr {$y + 0.15}]
square metal1 $x $y 0.15
square metal2 $x $y 0.2
square via1 $x $y 0.1
lappend res_drops vss $x $y
set y [expr {$y + 0.81}]
set y [bus L [expr {$y + 1.2 + 12 * $pitch}] {xp zp oap senp sa1 sa2 vss sb2 sb1 senn oan zn xn}]
foreach {net x y_from} $res_drops {
    drop $net $x $y_from L {1 1}
}

# The Miller capacitors' series nodes run two to a row on the free right-hand ends of L's rows sa1
# and sa2. The rows senp and vss are empty there and keep oap and sb2 a track further off.
bus T $row(L,sa1) {txpp txnp}
bus T $row(L,sa1) {txpn txnn}

# Op-amp capacitors in a row over the resistors' bus, exits down into it, past the resistors'
# drops. The row is mirrored about its middle, and the four common-mode Miller squares sit on the
# same track offsets, so their wiring matches as well as their size. Their top plates drop
# through L to the T rows.
set x [expr {[tcl::mathfunc::max {*}[lmap {net x y_from} $res_drops {set x}]] + 2.0}]
set exit [expr {$y + 1.2}]
set y_caps 0
foreach {inst side top_net bottom_net} {CZA 11.5 sa1 sa2 CCP 18.0 zp oap CXPP 16.0 txpp oap
    CXNP 16.0 txnp oan CXPN 16.0 txpn oap CXNN 16.0 txnn oan CCN 18.0 zn oan CZB 11.5 sb1 sb2} {
    set half [expr {$side / 2.0 + 0.6}]
    set x [grid [expr {$x + $half}] 1]
    set offset [expr {($side > 15 ? 3 : 2) * 2 * $pitch}]
    mim $inst $side $x [expr {$exit + 1.4 + $half}] [expr {$x - $offset}] [expr {$x + $offset}] -1
    drop $top_net [expr {$x - $offset}] $exit [expr {[info exists row(T,$top_net)] ? "T" : "L"}] {1 1}
    drop $bottom_net [expr {$x + $offset}] $exit L {1 1}
    set x [expr {$x + $half + 2.0}]
    set y_caps [expr {max($y_caps, $exit + 1.4 + 2 * $half)}]
}

# Miller resistors, upright right of the quads and clear of the unit resistors' drops. Each one
# stands the same distance right of its capacitor's top drop, so the four branches are the same
# wiring shifted by the capacitors' pitch and match as the capacitors do. The rings are tied to
# the unit resistors' rings for vss.
set long 40.0
set y [expr {$dev(RZP,y) + 0.96 - $long / 2.0 - 1.14}]
set reach [expr {[grid [expr {[lindex $dev(R2m,ring) 2] + 6.0}] 0] - [lindex $taps(T,txpp) 0]}]
set previous R2m
foreach {inst net series} {RXPP xp txpp RXNP xp txnp RXPN xn txpn RXNN xn txnn} {
    set x [expr {[lindex $taps(T,$series) 0] + $reach}]
    resistor $inst $long $x $y 1
    drop $series $x [head $inst top] T {1 1}
    set y_head [head $inst bottom]
    hwire 2 $x [expr {$x + 2 * $pitch}] $y_head
    drop $net [expr {$x + 2 * $pitch}] $y_head L {1 1}
    bridge $previous $inst $dev(R2m,y)
    set previous $inst
}
set x_free [tcl::mathfunc::min {*}$taps(T,txpp)]
foreach net {senp sa1 sa2 vss} {
    if {[tcl::mathfunc::max {*}$taps(L,$net)] > $x_free - 1.0} {
        error "row $net of bus L runs into the T rows"
    }
}

# NMOS row, odd tracks, wired up to the op-amp bus
set y_nmos [expr {$y_caps + 1.4}]
mos MS1 nmos 1 0.45 1
mos MS2 nmos 1 0.45 1
mos MS5 nmos 1 0.45 1
mos MS6 nmos 1 0.45 1
mos MS7 nmos 1 0.45 1
mos MS8 nmos 1 0.45 1
mos MS9 nmos 1 0.45 1
mos MN5 nmos 96 1 8
mos MN6 nmos 96 1 8
set nmos_row {MS1 MS2 MS5 MS6 MS7 MS8 MS9 MN5 MN6}
set items {}
foreach inst $nmos_row {
    lappend items $inst [expr {$dev($inst,nf) <= 2 ? 4.8 : 2.0}]
}
set x [pack $y_nmos 1 $x0 $items]

# CMFB mirror: MNC, MN3 and MN4 as single fingers, in pairs that share a source, mirrored about
# the middle so the three share one centroid, with MNR beside them and a dummy finger at each end.
# An island is {name fingers {strip nets} {gate nets}}, and its middle strip is a source on vss.
set islands {
    MX1 1 {vss vss} {vss}
    MX2 2 {xp vss cmc} {cmc cmc}
    MX3 2 {xn vss xn} {cmc cmc}
    MX4 2 {cmc vss xp} {cmc cmc}
    MX5 2 {cmr vss cmr} {cmr cmr}
    MX6 1 {vss vss} {vss}
}
set x [expr {$x + 2.0}]
set mirror {}
foreach {inst nf strips gates} $islands {
    island $inst 10.0 10.0 $nf $x $y_nmos
    set x [expr {[lindex $dev($inst,ring) 2] - 0.3}]
    lappend mirror $inst
}
set y_source [expr {$dev(MX1,y) - 2.5}]
set y_drain [expr {$dev(MX1,y) + 2.5}]
set y_gate $dev(MX1,top)
hwire 2 [expr {[lindex $dev(MX1,ring) 0] + 0.15}] [expr {$x + 0.15}] $y_source
foreach {inst nf strips gates} $islands {
    band_via [expr {[lindex $dev($inst,ring) 0] + 0.15}] $y_source
    foreach net $strips x_strip $dev($inst,strips) {
        square via1 $x_strip [expr {$net eq "vss" ? $y_source : $y_drain}] 0.1
        if {$net ne "vss"} {
            lappend mirror_drops $net $x_strip $y_drain {1 1}
        }
    }
    foreach net $gates x_gate $dev($inst,gates) {
        if {$net eq "vss"} {
            # a dummy's gate is tied to its left strip
            dummy_gate [lindex $dev($inst,strips) 0] $y_gate 0.4
            continue
        }
        gate_contact $x_gate $y_gate
        lappend gate_span($net) $x_gate
    }
}
band_via [expr {$x + 0.15}] $y_source
foreach {net inst} {cmc MX3 cmr MX5} {
    hwire 2 [tcl::mathfunc::min {*}$gate_span($net)] [tcl::mathfunc::max {*}$gate_span($net)] $y_gate
    lappend mirror_drops $net [grid [expr {[lindex $dev($inst,gates) 0] + 1.6}] 1] $y_gate {0 1}
}

set previous ""
foreach inst [concat $nmos_row MX1] {
    if {$previous ne ""} {
        bridge $previous $inst [expr {$y_nmos + 0.5}]
    }
    set previous $inst
}
set y_top 0
foreach inst [concat $nmos_row $mirror] {
    set y_top [expr {max($y_top, [lindex $dev($inst,ring) 3])}]
}

# Each side's signal rows are kept together and the two sides apart, with the CMFB rows between.
set ota_nets {vdd ibn pwr_on tail vgp xp oap senp sa1 sa2 cmc vcm cmr sb2 sb1 senn oan xn vgn
    pwr_on_b vss}
set y_bus [expr {$y_top + 1.4 + ([llength $ota_nets] - 1) * $pitch}]
set y [bus M $y_bus $ota_nets]

foreach inst {MS1 MS2 MS5 MS6 MS7 MS8 MS9} net {xp xn tail cmc cmr sa2 sb2} {
    hookup $inst M 1 pwr_on_b $net
}
hookup MN5 M 1 xp oap
hookup MN6 M 1 xn oan
foreach {net x y_from pads} $mirror_drops {
    drop $net $x $y_from M $pads
}
ring_tap MS1 left [expr {$y_nmos + 0.5}] vss M 1

# PMOS row, even tracks, wired down to the op-amp bus. The input pair MP1/MP2 sits side by side,
# in the same orientation, in one well of its own between the output devices MP5/MP6; it is not
# interdigitated. Each CMFB pair device has a well on its own source.
set y_pmos [expr {$y_bus + 1.4}]
mos MPD pmos 1 0.4 1
mos MP5 pmos 80 1 16
mos MP1 pmos 120 0.8 10
mos MP2 pmos 120 0.8 10
mos MP6 pmos 80 1 16
mos MCA1 pmos 30 1.6 4
mos MCA2 pmos 30 1.6 4
mos MCB2 pmos 30 1.6 4
mos MCB1 pmos 30 1.6 4
set x_pmos [pack $y_pmos 0 $x0 {MPD 2.4 MP5 4.8 MP1 4.0 MP2 2.4 MP6 4.0 MCA1 4.8 MCA2 4.8
    MCB2 4.8 MCB1 4.8}]
set y_bridge [expr {$y_pmos + 0.5}]
foreach {left right} {MPD MP5 MP1 MP2} {
    bridge $left $right $y_bridge
}
ring_tap MPD left $y_bridge vdd M 0
ring_tap MP6 left $y_bridge vdd M 0
hookup MPD M 0 pwr_on ibn
hookup MP5 M 0 ibn oap
hookup MP1 M 0 vgp xp tail
hookup MP2 M 0 vgn xn tail
hookup MP6 M 0 ibn oan
hookup MCA1 M 0 senp cmc sa1
hookup MCA2 M 0 vcm cmr sa2
hookup MCB2 M 0 vcm cmr sb2
hookup MCB1 M 0 senn cmc sb1

# Bias diode, tail and CMFB sources as 18 units of 16/4 for 5 uA each (MPB 2, MPT 8, MPC1 to MPC4
# 2 each), mirrored about the middle. MPT's units are spread from the middle to the ends, and
# each CMFB pair's two sources sit side by side. The row lies above the PMOS row, right-aligned
# with the NMOS row, and drops to the op-amp bus past the end of the PMOS row.
set half_row {MPT MPC1 MPC2 MPT MPB MPT MPC3 MPC4 MPT}

# The hv wells reach 0.62 um past their rings and must be as far apart (NW.b), so the row keeps
# 2.4 um from the PMOS row.
set y_units 0
foreach inst {MPD MP5 MP1 MP2 MP6 MCA1 MCA2 MCB2 MCB1} {
    set y_units [expr {max($y_units, [lindex $dev($inst,ring) 3] + 2.4)}]
}
unit_row MPU 8.0 4.0 [concat $half_row [lreverse $half_row]] \
    {MPT tail MPB ibn MPC1 sa1 MPC2 sa2 MPC3 sb1 MPC4 sb2} \
    {vdd 0.3 sa1 0.2 sa2 0.1 tail 0.0 sb2 -0.1 sb1 -0.2 ibn -0.3} [lindex $dev(MX6,ring) 2] $y_units

# Two drops in each of the last fingers, clear of the strips. The diode's drain strap meets the
# gate strap on its way down.
set picks {}
foreach x_gate [lreverse $dev(MPU,gates)] {
    lappend picks [expr {$x_gate + 0.8}] [expr {$x_gate - 0.8}]
}
foreach net {vdd sa1 sa2 tail sb2 sb1 ibn} x_drop [lrange $picks 0 6] {
    if {$x_drop < $x_pmos + 1.0} {
        error "drop of $net at $x_drop falls on the PMOS row"
    }
    drop $net $x_drop $dev(MPU,$net) M {0 1}
}
stack 2 3 [lindex $picks 6] $dev(MPU,gate) {0 0}

# Side channel: one metal3 track per net that more than one bus carries
set k 0
foreach {net names} {vss {M L U} vgp {M U C} vgn {M U C} xp {M L} xn {M L} oap {M L} oan {M L}
    senp {M L} senn {M L} sa1 {M L} sa2 {M L} sb1 {M L} sb2 {M L}} {
    set x [expr {$x_side + $k * $pitch}]
    set rows {}
    foreach name $names {
        lappend rows $row($name,$net)
        stack 3 4 $x $row($name,$net) {1 0}
        lappend taps($name,$net) $x
    }
    vwire 3 $x [tcl::mathfunc::min {*}$rows] [tcl::mathfunc::max {*}$rows]
    incr k
}
set x_label [expr {$x_side + $k * $pitch + 0.4}]

# ports on the op-amp bus and C2's bus, at the left end of their rows
foreach {name net} {M vdd M vss M ibn M pwr_on M pwr_on_b M vcm M oap M oan C outp C outn} {
    lappend taps($name,$net) $x_label
    tag $net 4 $x_label $row($name,$net)
}
draw_buses

select top cell
puts "integ2: [box values]"
gds write $out
quit -noprompt
