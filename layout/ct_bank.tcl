namespace eval ct_bank {
    # unit size, may change after the frequency extraction
    variable mim_w 3.52
    variable mim_l 3.52
    variable switch_w 0.84

    # capm to capm; 1.48 clears capm.11 (1.34) between the node and vss plates
    variable gap 1.48
    # capm to capm across a channel of top-plate islands, 1.34 clear on each side
    variable channel 3.06
    # switch and island sit above the capm top, so that five gate lines clear the drain pads at 3.4 um
    variable lift 0.1
    variable track_w 0.26
    variable track_pitch 0.40
    variable trunk_w 0.30
    variable trunk_pitch 0.50
    variable node_straps {1 3 5}

    # bit of every site, top row first; s is the spare
    variable bit_map {
        {5 4 5 4 5 5 4 5}
        {4 5 4 5 5 4 5 5}
        {4 5 3 3 2 3 5 4}
        {5 5 2 1 s 3 5 5}
        {5 5 3 0 1 2 5 5}
        {4 5 3 2 3 3 5 4}
        {5 5 4 5 5 4 5 4}
        {5 4 5 5 4 5 4 5}
    }
}

proc ct_bank::clear {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    erase $layer
}

# MIM and top-plate island, shared by the unit and the dummy; the origin is the channel centre
proc ct_bank::draw_plates {} {
    variable mim_w
    variable mim_l
    variable channel
    variable lift
    set half [expr {$channel / 2.0}]
    set x0 [expr {-$half - $mim_w}]
    set x1 [expr {-$half}]
    set y0 [expr {-$mim_l / 2.0}]
    set y1 [expr {$mim_l / 2.0}]
    set top [expr {$y1 + $lift}]

    # capacitor
    rect metal3 [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcapcontact [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect metal4 [expr {$x0 + 0.195}] [expr {$y0 + 0.195}] [expr {$x1 - 0.195}] [expr {$y1 - 0.195}]

    # top plate down to the island
    rect metal4 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] 0.175 [expr {$top - 0.025}]
    rect metal3 -0.19 [expr {$top - 0.7}] 0.19 $top
    rect via3 -0.16 [expr {$top - 0.35}] 0.16 [expr {$top - 0.03}]
}

proc ct_bank::draw_unit {} {
    variable mim_l
    variable switch_w
    variable gap
    variable lift
    load ct_unit -silent
    draw_plates

    set top [expr {$mim_l / 2.0 + $lift}]
    set rail [expr {($mim_l + $gap) / 2.0}]
    set yd [expr {$top - 0.66}]
    set w [expr {$switch_w / 2.0}]

    # island to drain
    rect via2 -0.14 [expr {$top - 0.655}] 0.14 [expr {$top - 0.375}]
    rect metal2 -0.14 [expr {$top - 0.70}] 0.14 [expr {$top - 0.33}]
    rect metal1 -0.13 [expr {$top - 0.675}] 0.13 [expr {$top - 0.355}]
    rect via1 -0.13 [expr {$top - 0.645}] 0.13 [expr {$top - 0.385}]
    rect locali [expr {-$w - 0.02}] [expr {$yd + 0.06}] [expr {$w + 0.02}] [expr {$yd + 0.23}]
    rect viali -0.085 [expr {$yd + 0.06}] 0.085 [expr {$yd + 0.23}]

    # switch
    rect ndiff [expr {-$w}] $yd $w [expr {$yd + 0.78}]
    rect poly [expr {-$w - 0.18}] [expr {$yd + 0.29}] [expr {$w + 0.13}] [expr {$yd + 0.44}]
    rect poly [expr {-$w - 0.51}] [expr {$yd + 0.20}] [expr {-$w - 0.18}] [expr {$yd + 0.53}]
    rect polycont [expr {-$w - 0.43}] [expr {$yd + 0.28}] [expr {-$w - 0.26}] [expr {$yd + 0.45}]
    rect locali [expr {-$w - 0.43}] [expr {$yd + 0.20}] [expr {-$w - 0.26}] [expr {$yd + 0.53}]
    rect ndiffc [expr {-$w + 0.06}] [expr {$yd + 0.06}] [expr {$w - 0.06}] [expr {$yd + 0.23}]
    rect ndiffc [expr {-$w + 0.06}] [expr {$yd + 0.50}] [expr {$w - 0.06}] [expr {$yd + 0.67}]

    # butted tap and source up to the vss rail
    rect psubdiff [expr {-$w}] [expr {$yd + 0.78}] $w [expr {$yd + 1.07}]
    rect psubdiffcont [expr {-$w + 0.12}] [expr {$yd + 0.84}] [expr {$w - 0.12}] [expr {$yd + 1.01}]
    rect locali [expr {-$w + 0.06}] [expr {$yd + 0.42}] [expr {$w - 0.06}] [expr {$rail + 0.085}]
    rect metal1 -0.3 [expr {$rail - 0.15}] 0.3 [expr {$rail + 0.15}]
    rect viali -0.085 [expr {$rail - 0.085}] 0.085 [expr {$rail + 0.085}]
}

proc ct_bank::draw_dummy {} {
    load ct_bank_dummy -silent
    draw_plates
}

# odd columns hold the same cell turned about the channel centre
proc ct_bank::place {cell x y turned} {
    set at [list [format %.3fum $x] [format %.3fum $y]]
    if {$turned} {
        getcell $cell 180 child 0 0 parent {*}$at
    } else {
        getcell $cell child 0 0 parent {*}$at
    }
}

proc ct_bank::draw_bank {} {
    variable mim_w
    variable mim_l
    variable switch_w
    variable gap
    variable channel
    variable lift
    variable track_w
    variable track_pitch
    variable trunk_w
    variable trunk_pitch
    variable node_straps
    variable bit_map

    draw_unit
    draw_dummy
    load ct_bank -silent

    set half [expr {$channel / 2.0}]
    set pair_pitch [expr {2 * $mim_w + $channel + $gap}]
    set row_pitch [expr {$mim_l + $gap}]
    set top [expr {$mim_l / 2.0 + $lift}]
    set w [expr {$switch_w / 2.0}]
    for {set p -1} {$p <= 4} {incr p} {
        set pair_x($p) [expr {0.19 + ($p + 1) * $pair_pitch}]
    }
    for {set r -1} {$r <= 8} {incr r} {
        set row_y($r) [expr {$mim_l / 2.0 + 0.14 + ($r + 1) * $row_pitch}]
        set rail_y($r) [expr {$row_y($r) + $row_pitch / 2.0}]
    }
    set right [expr {$pair_x(4) + 1.59}]
    set height [expr {$row_y(8) + $mim_l / 2.0 + 0.14}]
    set inner_x0 [expr {$pair_x(0) - $half - $mim_w}]
    set inner_x1 [expr {$pair_x(3) + $half + $mim_w}]
    set inner_y0 [expr {$row_y(0) - $mim_l / 2.0}]
    set inner_y1 [expr {$row_y(7) + $mim_l / 2.0}]

    # dummy ring on vss plates
    for {set c -1} {$c <= 8} {incr c} {
        for {set r -1} {$r <= 8} {incr r} {
            if {$c >= 0 && $c <= 7 && $r >= 0 && $r <= 7} continue
            set turned [expr {$c & 1}]
            place ct_bank_dummy $pair_x([expr {($c - $turned) / 2}]) $row_y($r) $turned
        }
    }
    rect metal3 0 0 [expr {$pair_x(4) + 0.19}] $height
    clear metal3 [expr {$inner_x0 - 1.34}] [expr {$inner_y0 - 1.34}] \
        [expr {$inner_x1 + 1.34}] [expr {$inner_y1 + 1.34}]

    # node sheet
    rect metal3 [expr {$inner_x0 - 0.14}] [expr {$inner_y0 - 0.14}] \
        [expr {$inner_x1 + 0.14}] [expr {$inner_y1 + 0.14}]

    # units, islands and gate taps
    set trunk_x(vss) 0.19
    for {set k 0} {$k < 6} {incr k} {
        set trunk_x($k) [expr {0.19 + ($k + 1) * $trunk_pitch}]
    }
    for {set r 0} {$r < 8} {incr r} {
        set bits [lindex $bit_map [expr {7 - $r}]]
        set used [lsort -integer -unique [lsearch -all -inline -not $bits s]]
        set count [llength $used]
        for {set c 0} {$c < 8} {incr c} {
            set bit [lindex $bits $c]
            set turned [expr {$c & 1}]
            set x $pair_x([expr {$c / 2}])
            set y $row_y($r)
            if {$bit eq "s"} {
                place ct_bank_dummy $x $y $turned
                continue
            }
            place ct_unit $x $y $turned
            set slot [lsearch $used $bit]
            set track [expr {$y + ($slot - ($count - 1) / 2.0) * $track_pitch}]
            set track_y($r,$bit) $track
            if {$turned} {
                clear metal3 [expr {$x - 0.61}] [expr {$y - $top - 0.4}] [expr {$x + 0.61}] [expr {$y - $top + 1.1}]
                set jumper_x0 [expr {$x + $w + 0.26}]
                rect locali $jumper_x0 [expr {$y - $top + 0.46}] [expr {$jumper_x0 + 0.17}] [expr {$track + 0.085}]
            } else {
                clear metal3 [expr {$x - 0.61}] [expr {$y + $top - 1.1}] [expr {$x + 0.61}] [expr {$y + $top + 0.4}]
                set jumper_x0 [expr {$x - $w - 0.43}]
                rect locali $jumper_x0 [expr {$track - 0.085}] [expr {$jumper_x0 + 0.17}] [expr {$y + $top - 0.46}]
            }
            rect viali $jumper_x0 [expr {$track - 0.085}] [expr {$jumper_x0 + 0.17}] [expr {$track + 0.085}]
            set track_end($r,$bit) [expr {$jumper_x0 + 0.23}]
        }
    }

    # gate lines
    set trunk_top [dict create]
    foreach key [array names track_y] {
        lassign [split $key ,] r bit
        set y $track_y($key)
        set x $trunk_x($bit)
        rect metal1 [expr {$x - 0.16}] [expr {$y - $track_w / 2.0}] $track_end($key) [expr {$y + $track_w / 2.0}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        if {![dict exists $trunk_top $bit] || [dict get $trunk_top $bit] < $y} {
            dict set trunk_top $bit $y
        }
    }
    for {set k 0} {$k < 6} {incr k} {
        set x $trunk_x($k)
        rect metal2 [expr {$x - $trunk_w / 2.0}] 0 [expr {$x + $trunk_w / 2.0}] [expr {[dict get $trunk_top $k] + 0.16}]
    }

    # vss rails between rows, tied to the ring plates
    set x $trunk_x(vss)
    for {set r -1} {$r <= 7} {incr r} {
        set y $rail_y($r)
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$pair_x(3) + 0.3}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect via2 [expr {$x - 0.14}] [expr {$y + 0.31}] [expr {$x + 0.14}] [expr {$y + 0.59}]
    }
    rect metal2 [expr {$x - $trunk_w / 2.0}] 0 [expr {$x + $trunk_w / 2.0}] [expr {$rail_y(7) + 0.65}]

    # node bar on the right edge, reached over the ring on metal4
    set bar_x [expr {$pair_x(4) + 0.59}]
    foreach r $node_straps {
        set y $rail_y($r)
        set x [expr {$pair_x(3) + $half + $mim_w / 2.0}]
        rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] $right [expr {$y + 0.3}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        set x [expr {($bar_x + $right) / 2.0}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }

    # ports
    set x $trunk_x(vss)
    pin vss metal2 [expr {$x - $trunk_w / 2.0}] 0 [expr {$x + $trunk_w / 2.0}] 0.5
    pin node metal3 $bar_x 0 $right $height
    for {set k 0} {$k < 6} {incr k} {
        set x $trunk_x($k)
        pin g$k metal2 [expr {$x - $trunk_w / 2.0}] 0 [expr {$x + $trunk_w / 2.0}] 0.5
    }
}
