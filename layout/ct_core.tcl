drc off
source [file join [file dirname [info script]] draw.tcl]

# bank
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

# via onto a channel track, widening the track to reach it
proc ct_comp_reach {spanName net x y} {
    upvar $spanName span
    via 1 $x $y
    lassign [dict get $span $net] low high
    dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc ct_comp_device {type name x y args} {
    area $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0 viagate 0
}

proc ct_comp_draw {} {
    load ct_comp -silent
    set width 14.6

    # channel tracks, bottom to top
    set track [dict create left 5.4 stage 5.9 out 6.4 stageb 6.9 right 7.4 mirror 7.9]
    set span [dict create]
    foreach net [dict keys $track] {
        dict set span $net [list 99 -99]
    }

    # rails and substrate tap
    rect metal1 0 0 $width 0.48
    rect psubdiff 0.2 0.14 14.4 0.44
    rect psubdiffcont 0.35 0.205 14.25 0.375
    rect locali 0.27 0.205 14.33 0.375
    rect viali 0.4 0.205 14.2 0.375
    rect metal1 0 13.55 $width 14.03

    # nfet row, gate pads on top, sources down to vss
    # The gate contact sits off centre toward the source, so that the drain strip can rise past it on met1.
    set top 4.73
    set x 0.9
    foreach {name type w l gate drain} {
        XM3  nfet_01v8_lvt 2.4  0.35 left   left
        XM4  nfet_01v8_lvt 2.4  0.35 right  right
        XM13 nfet_01v8_lvt 1.6  0.35 right  left
        XM14 nfet_01v8_lvt 1.6  0.35 left   right
        XM10 nfet_01v8_lvt 0.9  0.35 left   stageb
        XM17 nfet_01v8_lvt 0.9  0.35 right  stageb
        XM16 nfet_01v8_lvt 0.84 0.35 left   mirror
        XM15 nfet_01v8_lvt 0.84 0.35 right  stage
        XM7  nfet_01v8_lvt 4    0.35 right  mirror
        XM5  nfet_01v8_lvt 4    0.35 left   stage
        XM12 nfet_01v8     0.42 0.15 stageb out
    } {
        set half [expr {$l / 2 + 0.29}]
        ct_comp_device $type $name [expr {$x - $half}] [expr {$top - $w - 0.13}] \
            w $w l $l nf 1 topc 1 botc 0
        set inner [expr {$l / 2 + 0.03}]
        set pad [expr {max($l / 2, 0.165)}]
        set stub [expr {$x + $inner - 0.17}]

        rect metal1 [expr {$x - $inner - 0.23}] 0.48 [expr {$x - $inner}] [expr {$top - $w}]

        rect locali [expr {$stub - 0.33}] [expr {$top + 0.27}] [expr {$x + $pad}] [expr {$top + 0.69}]
        rect viali [expr {$stub - 0.3}] [expr {$top + 0.44}] [expr {$stub - 0.13}] [expr {$top + 0.61}]
        set y [dict get $track $gate]
        rect metal1 [expr {$stub - 0.33}] [expr {$top + 0.38}] $stub [expr {$y + 0.16}]
        ct_comp_reach span $gate [expr {$stub - 0.165}] $y

        set y [dict get $track $drain]
        rect metal1 [expr {$x + $inner}] $top [expr {$x + $inner + 0.23}] [expr {$y + 0.16}]
        ct_comp_reach span $drain [expr {$x + $inner + 0.115}] $y

        set x [expr {$x + 1.25}]
    }

    # pfet row in the vdd well, gate pads below, sources up to vdd
    set bottom 8.95
    rect nwell 10.0 8.4 14.45 14.12
    rect nsubdiff 10.25 13.64 14.2 13.94
    rect nsubdiffcont 10.4 13.705 14.05 13.875
    rect locali 10.32 13.705 14.13 13.875
    rect viali 10.45 13.705 14.0 13.875
    foreach {name x w gate drain} {
        XM8  10.6 4    mirror mirror
        XM6  11.7 4    mirror stage
        XM9  12.8 1.5  stage  stageb
        XM11 13.9 0.84 stageb out
    } {
        ct_comp_device pfet_01v8 $name [expr {$x - 0.545}] [expr {$bottom - 0.5}] \
            w $w l 0.15 nf 1 topc 0 botc 1
        set stub [expr {$x - 0.07}]

        rect metal1 [expr {$x - 0.335}] [expr {$bottom + $w}] [expr {$x - 0.105}] 13.55

        rect locali [expr {$stub - 0.33}] [expr {$bottom - 0.69}] [expr {$x + 0.165}] [expr {$bottom - 0.27}]
        rect viali [expr {$stub - 0.3}] [expr {$bottom - 0.61}] [expr {$stub - 0.13}] [expr {$bottom - 0.44}]
        set y [dict get $track $gate]
        rect metal1 [expr {$stub - 0.33}] [expr {$y - 0.16}] $stub [expr {$bottom - 0.38}]
        ct_comp_reach span $gate [expr {$stub - 0.165}] $y

        set y [dict get $track $drain]
        rect metal1 [expr {$x + 0.105}] [expr {$y - 0.16}] [expr {$x + 0.335}] $bottom
        ct_comp_reach span $drain [expr {$x + 0.22}] $y
    }

    # input pair in its own well on tail, BAAB
    set bottom 9.55
    set top 11.55
    set tail 12.7
    set gate [dict create inn 12.2 inp 13.2]
    rect nwell 0.2 9.2 8.7 12.1
    rect nsubdiff 0.45 $bottom 0.8 $top
    rect nsubdiffcont 0.54 [expr {$bottom + 0.1}] 0.71 [expr {$top - 0.1}]
    rect locali 0.54 [expr {$bottom + 0.02}] 0.71 [expr {$top - 0.02}]
    rect viali 0.54 [expr {$bottom + 0.1}] 0.71 [expr {$top - 0.1}]
    rect metal1 0.51 [expr {$bottom + 0.07}] 0.74 [expr {$tail + 0.16}]
    via 1 0.625 $tail
    foreach {name x input drain} {
        XM2a 2.0 inn right
        XM1a 3.9 inp left
        XM1b 5.8 inp left
        XM2b 7.7 inn right
    } {
        ct_comp_device pfet_01v8_lvt $name [expr {$x - 0.965}] [expr {$bottom - 0.31}] \
            w 2 l 0.35 nf 2 topc 1 botc 0

        foreach side {-1 1} {
            set source [expr {$x + $side * 0.64}]
            rect metal1 [expr {$source - 0.115}] $top [expr {$source + 0.115}] $tail
            via 1 $source $tail
        }

        rect locali [expr {$x - 0.495}] [expr {$top + 0.235}] [expr {$x + 0.495}] [expr {$top + 0.405}]
        rect viali [expr {$x - 0.085}] [expr {$top + 0.235}] [expr {$x + 0.085}] [expr {$top + 0.405}]
        set y [dict get $gate $input]
        rect metal1 [expr {$x - 0.13}] [expr {$top + 0.175}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        via 1 $x $y

        set y [dict get $track $drain]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $bottom
        ct_comp_reach span $drain $x $y
    }

    # tracks
    dict set span out [list [lindex [dict get $span out] 0] [expr {$width - 0.16}]]
    dict for {net y} $track {
        lassign [dict get $span $net] low high
        rect metal2 [expr {$low - 0.16}] [expr {$y - 0.15}] [expr {$high + 0.16}] [expr {$y + 0.15}]
    }
    rect metal2 0 [expr {$tail - 0.15}] 8.5 [expr {$tail + 0.15}]
    set inn [dict get $gate inn]
    set inp [dict get $gate inp]
    rect metal2 0 [expr {$inn - 0.15}] 7.9 [expr {$inn + 0.15}]
    rect metal2 0 [expr {$inp - 0.15}] 6.0 [expr {$inp + 0.15}]

    # ports in schematic order
    pin vdd metal1 0 13.55 $width 14.03 1
    pin vss metal1 0 0 $width 0.48 2
    pin inp metal2 0 [expr {$inp - 0.15}] 0.5 [expr {$inp + 0.15}] 3
    pin inn metal2 0 [expr {$inn - 0.15}] 0.5 [expr {$inn + 0.15}] 4
    pin tail metal2 0 [expr {$tail - 0.15}] 0.5 [expr {$tail + 0.15}] 5
    pin out metal2 [expr {$width - 0.5}] 6.25 $width 6.55 6
    select clear
}

# latch
proc ct_latch {} {
    load ct_latch -silent
    box -100um -100um 100um 100um
    select area
    delete
    drc off

    # vertical plan
    set nmos_top 2.8
    set pmos_bottom 5.2
    array set row {en 3.25 q 3.75 qb 4.25 disable 4.75}
    set strap_low 6.2
    set strap_high 7.5

    # device columns, left to right
    # gate Mn is the pair MPn and MNn as {name pmos_w nmos_w}, a gap is {name width pmos_contact nmos_contact}
    # islands: q loads, reset_b nand, q nor, en inverter, qb gate, reset_a nand, qb loads
    # a gap whose li crosses the channel is 0.56 um wide, so that its li clears the gate pads beside it
    set islands {
        {{A0 0.56 1 1} {M15 2.0 1.0} {A1 0.40 1 1} {M12 2.0 1.0} {A2 0.56 1 1}}
        {{B0 0.56 1 1} {M10 2.0 2.0} {B1 0.40 1 0} {M11 2.0 2.0} {B2 0.40 1 1}}
        {{C0 0.40 1 1} {M2 5.04 0.84} {C1 0.56 0 1} {M3 5.04 0.84} {C2 0.40 0 1} {M4 5.04 0.84} {C3 0.56 1 1}}
        {{D0 0.56 1 1} {M1 0.84 0.42} {D1 0.40 1 1}}
        {{E0 0.56 1 1} {M7 3.36 0.84} {E1 0.56 1 1} {M6 3.36 1.68} {E2 0.40 1 0} {M5 3.36 1.68} {E3 0.40 1 1}}
        {{F0 0.40 1 1} {M9 2.0 2.0} {F1 0.40 1 0} {M8 2.0 2.0} {F2 0.56 1 1}}
        {{G0 0.56 1 1} {M13 2.0 1.0} {G1 0.40 1 1} {M14 2.0 1.0} {G2 0.56 1 1}}
    }

    # column positions
    set x 0.4
    foreach island $islands {
        foreach item $island {
            set name [lindex $item 0]
            if {[string match M* $name]} {
                set width 0.15
                set pw($name) [lindex $item 1]
                set nw($name) [lindex $item 2]
            } else {
                set width [lindex $item 1]
                set contact($name) [lrange $item 2 3]
            }
            set left($name) $x
            set x [expr {$x + $width}]
            set right($name) $x
            set mid($name) [expr {($left($name) + $right($name)) / 2.0}]
        }
        set x [expr {$x + 0.4}]
    }
    set cell_width $x
    set rail_low 10.56
    set cell_height 11.16

    # diffusion and gates
    foreach island $islands {
        set count [llength $island]
        for {set i 0} {$i < $count} {incr i} {
            set name [lindex $island $i 0]
            if {[string match M* $name]} {
                rect ndiffusion $left($name) [expr {$nmos_top - $nw($name)}] $right($name) $nmos_top
                rect pdiffusion $left($name) $pmos_bottom $right($name) [expr {$pmos_bottom + $pw($name)}]
                continue
            }
            set before [lindex $island [expr {$i - 1} ] 0]
            set after [lindex $island [expr {$i + 1}] 0]
            if {$i == 0} {set before $after}
            if {$i == $count - 1} {set after $before}
            rect ndiffusion $left($name) [expr {$nmos_top - $nw($before)}] $mid($name) $nmos_top
            rect ndiffusion $mid($name) [expr {$nmos_top - $nw($after)}] $right($name) $nmos_top
            rect pdiffusion $left($name) $pmos_bottom $mid($name) [expr {$pmos_bottom + $pw($before)}]
            rect pdiffusion $mid($name) $pmos_bottom $right($name) [expr {$pmos_bottom + $pw($after)}]
            set nmos_contact($name) [expr {min($nw($before), $nw($after))}]
            set pmos_contact($name) [expr {min($pw($before), $pw($after))}]
        }
    }
    foreach name [array names pw] {
        rect poly $left($name) [expr {$nmos_top - $nw($name) - 0.13}] \
            $right($name) [expr {$pmos_bottom + $pw($name) + 0.13}]
    }

    # source and drain contacts
    foreach name [array names contact] {
        set x0 [expr {$mid($name) - 0.085}]
        set x1 [expr {$mid($name) + 0.085}]
        lassign $contact($name) has_pmos has_nmos
        if {$has_nmos} {
            set y0 [expr {$nmos_top - $nmos_contact($name) + 0.06}]
            set y1 [expr {$nmos_top - 0.06}]
            rect ndcontact $x0 $y0 $x1 $y1
            rect locali $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]
            set nmos_span($name) [list $y0 $y1]
        }
        if {$has_pmos} {
            set y0 [expr {$pmos_bottom + 0.06}]
            set y1 [expr {$pmos_bottom + $pmos_contact($name) - 0.06}]
            rect pdcontact $x0 $y0 $x1 $y1
            rect locali $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]
            set pmos_span($name) [list $y0 $y1]
        }
    }

    # supply rails and well ties
    rect psubstratepdiff 0.2 0.125 [expr {$cell_width - 0.2}] 0.405
    rect psubstratepcontact 0.35 0.18 [expr {$cell_width - 0.35}] 0.35
    rect nwell 0 4.9 $cell_width $cell_height
    rect nsubstratendiff 0.2 10.66 [expr {$cell_width - 0.2}] 10.94
    rect nsubstratencontact 0.35 10.715 [expr {$cell_width - 0.35}] 10.885
    foreach {y0 y1} [list 0 0.48 $rail_low [expr {$rail_low + 0.48}]] {
        rect locali 0 $y0 $cell_width $y1
        rect viali 0.3 [expr {$y0 + 0.155}] [expr {$cell_width - 0.3}] [expr {$y1 - 0.155}]
        rect metal1 0 $y0 $cell_width $y1
    }
    foreach name {A1 B1 C0 D1 E2 F1 G1} {
        rect locali [expr {$mid($name) - 0.085}] [lindex $pmos_span($name) 1] \
            [expr {$mid($name) + 0.085}] [expr {$rail_low + 0.1}]
    }
    foreach name {A1 B2 C0 C2 D1 E0 E3 F0 G1} {
        rect locali [expr {$mid($name) - 0.085}] 0.38 \
            [expr {$mid($name) + 0.085}] [lindex $nmos_span($name) 0]
    }

    # drains joined across the channel
    foreach name {A0 A2 B0 C3 D0 F2 G0 G2} {
        rect locali [expr {$mid($name) - 0.085}] [lindex $nmos_span($name) 0] \
            [expr {$mid($name) + 0.085}] [lindex $pmos_span($name) 1]
    }
    foreach {name net} {C1 q E1 qb} {
        rect locali [expr {$mid($name) - 0.085}] [lindex $nmos_span($name) 1] \
            [expr {$mid($name) + 0.085}] [expr {$row($net) + 0.175}]
    }
    rect locali [expr {$mid(E0) - 0.085}] [expr {$row(qb) - 0.175}] \
        [expr {$mid(E0) + 0.085}] [lindex $pmos_span(E0) 0]

    # gate contacts
    set gate_rows {
        M15 q M12 q M10 q M11 en M2 qb M3 disable M4 qb M1 en
        M7 q M6 en M5 q M9 en M8 qb M13 qb M14 qb
    }
    foreach {name net} $gate_rows {
        set x $mid($name)
        set y $row($net)
        rect poly [expr {$x - 0.135}] [expr {$y - 0.175}] [expr {$x + 0.135}] [expr {$y + 0.175}]
        square pcontact $x $y 0.085
        rect locali [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
        square viali $x $y 0.085
    }
    foreach {name net} {C1 q C3 q D0 disable E0 qb E1 qb} {
        set x $mid($name)
        set y $row($net)
        square viali $x $y 0.085
    }

    # horizontal tracks
    foreach {net first last} {en M11 M9 q M15 M7 qb M4 M14 disable M3 D0} {
        rect metal1 [expr {$mid($first) - 0.2}] [expr {$row($net) - 0.13}] \
            [expr {$mid($last) + 0.2}] [expr {$row($net) + 0.13}]
    }
    foreach {name net} {M2 qb M5 q} {
        rect metal1 [expr {$mid($name) - 0.16}] [expr {$row($net) - 0.15}] \
            [expr {$mid($name) + 0.16}] [expr {$row($net) + 0.15}]
    }

    # straps over the pmos row
    foreach {first last y} [list B0 B2 $strap_low E1 E3 $strap_high F0 F2 $strap_low] {
        rect metal1 [expr {$mid($first) - 0.145}] [expr {$y - 0.13}] \
            [expr {$mid($last) + 0.145}] [expr {$y + 0.13}]
        foreach name [list $first $last] {
            rect viali [expr {$mid($name) - 0.085}] [expr {$y - 0.085}] \
                [expr {$mid($name) + 0.085}] [expr {$y + 0.085}]
        }
    }
    foreach name {A2 G0 G2} {
        set x $mid($name)
        rect metal1 [expr {$x - 0.16}] [expr {$strap_low - 0.2}] [expr {$x + 0.16}] [expr {$strap_low + 0.2}]
        square viali $x $strap_low 0.085
    }

    # pins
    pin vdd metal1 0 $rail_low $cell_width [expr {$rail_low + 0.48}]
    pin vss metal1 0 0 $cell_width 0.48
    set pins [list \
        en D1 $row(en) down  set M5 $row(q) down  reset M2 $row(qb) down \
        steer_a A2 $strap_low up  steer_b G0 $strap_low up \
        reset_a F1 $strap_low up  reset_b B1 $strap_low up \
        clk G2 $strap_low up  q C3 $row(q) up  qb E0 $row(qb) up]
    foreach {net name y direction} $pins {
        set x $mid($name)
        square via1 $x $y 0.13
        if {$direction eq "up"} {
            rect metal2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] $cell_height
            set pin($net) [list [expr {$x - 0.15}] [expr {$cell_height - 0.5}] [expr {$x + 0.15}] $cell_height]
        } else {
            rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y + 0.16}]
            set pin($net) [list [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5]
        }
    }
    foreach net {en set reset steer_a steer_b reset_a reset_b clk q qb} {
        pin $net metal2 {*}$pin($net)
    }

    box 0 0 0 0
    drc on
    return [list [format %.2f $cell_width] [format %.2f $cell_height]]
}

# timing cell
set ct_timing_cap_side 15.05

proc ct_timing {{side ""}} {
    global ct_timing_cap_side
    if {$side eq ""} {set side $ct_timing_cap_side}
    load ct_timing -silent
    box -100um -100um 100um 100um
    select area
    delete
    drc off

    # timing capacitor, top plate facing the switches
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ct_timing_c0 w $side l $side nx 1 ny 1
    select cell ct_timing_c0
    sideways
    lassign [select bbox] left bottom right top
    set scale [cif scale out]
    set mim_right [expr {round($right * $scale * 1000) / 1000.0}]
    set mim_top [expr {round($top * $scale * 1000) / 1000.0}]
    select clear

    # switch column: vss, reset gate, node, steer gate, icharge from the bottom up
    # the gate pads sit under the capacitor edge, while the node stack keeps the
    # 1.34 um that capm.11 asks between capm and any other met3
    set east [expr {$mim_right + 2.0}]
    set pad [expr {$east - 2.45}]
    set stack [expr {$east - 0.5}]
    set node_y 1.73
    set cell_right [expr {$east + 0.3}]

    rect ndiffusion [expr {$east - 2.0}] 0.9 $east $node_y
    rect ndiffusion [expr {$east - 1.0}] $node_y $east 2.56
    rect poly [expr {$pad - 0.135}] 1.3 [expr {$east + 0.13}] 1.45
    rect poly [expr {$pad - 0.075}] 1.075 [expr {$pad + 0.075}] 1.3
    rect poly [expr {$pad - 0.135}] 2.01 [expr {$east + 0.13}] 2.16
    rect poly [expr {$pad - 0.075}] 2.16 [expr {$pad + 0.075}] 2.425

    # source and drain contacts
    rect ndcontact [expr {$east - 1.94}] 1.015 [expr {$east - 0.06}] 1.185
    rect locali [expr {$east - 2.02}] 1.015 [expr {$east + 0.02}] 1.185
    foreach y {1.73 2.36} {
        rect ndcontact [expr {$east - 0.94}] [expr {$y - 0.085}] [expr {$east - 0.06}] [expr {$y + 0.085}]
        rect locali [expr {$east - 1.02}] [expr {$y - 0.085}] [expr {$east + 0.02}] [expr {$y + 0.085}]
    }

    # substrate tie and vss
    rect psubstratepdiff [expr {$east - 2.0}] 0.2 $east 0.5
    rect psubstratepcontact [expr {$east - 1.85}] 0.265 [expr {$east - 0.15}] 0.435
    rect locali [expr {$east - 2.02}] 0.185 [expr {$east + 0.02}] 0.515
    rect locali [expr {$east - 0.7}] 0.515 [expr {$east - 0.2}] 1.015
    rect viali [expr {$east - 1.8}] 0.265 [expr {$east - 0.2}] 0.435
    rect metal1 [expr {$east - 1.9}] 0.2 [expr {$east - 0.1}] 0.5
    square via1 [expr {$east - 1.0}] 0.35 0.13
    rect metal2 [expr {$east - 1.2}] 0.17 $cell_right 0.53
    square via2 $stack 0.35 0.14
    rect metal3 [expr {$mim_right - 0.5}] 0.1 [expr {$stack + 0.3}] 0.6

    # node stack from the shared drain up to the top plate
    square viali $stack $node_y 0.085
    square metal1 $stack $node_y 0.2
    square via1 $stack $node_y 0.13
    rect metal2 [expr {$stack - 0.2}] [expr {$node_y - 0.15}] $cell_right [expr {$node_y + 0.15}]
    square metal2 $stack $node_y 0.2
    square via2 $stack $node_y 0.14
    square metal3 $stack $node_y 0.3
    square via3 $stack $node_y 0.16
    rect metal4 [expr {$mim_right - 1.0}] [expr {$node_y - 0.3}] [expr {$stack + 0.3}] [expr {$node_y + 0.3}]

    # gate pads
    foreach y {0.9 2.6} {
        rect poly [expr {$pad - 0.135}] [expr {$y - 0.175}] [expr {$pad + 0.135}] [expr {$y + 0.175}]
        square pcontact $pad $y 0.085
        rect locali [expr {$pad - 0.085}] [expr {$y - 0.175}] [expr {$pad + 0.085}] [expr {$y + 0.175}]
        square viali $pad $y 0.085
        square metal1 $pad $y 0.16
        square via1 $pad $y 0.13
        rect metal2 [expr {$pad - 0.16}] [expr {$y - 0.15}] $cell_right [expr {$y + 0.15}]
    }

    # icharge
    square viali $stack 2.36 0.085
    rect metal1 [expr {$stack - 0.16}] 2.2 [expr {$stack + 0.16}] 3.36
    square via1 $stack 3.2 0.13
    rect metal2 [expr {$stack - 0.16}] 3.05 $cell_right 3.35

    # pins at the right edge
    set edge [expr {$cell_right - 0.4}]
    foreach {net y0 y1} [list vss 0.17 0.53 node [expr {$node_y - 0.15}] [expr {$node_y + 0.15}] \
            icharge 3.05 3.35 steer 2.45 2.75 reset 0.75 1.05] {
        rect metal2 $edge $y0 $cell_right $y1
        label $net c metal2
        port make
    }

    box 0 0 0 0
    drc on
    return [list [format %.2f $cell_right] [format %.2f $mim_top]]
}

# core
proc core_draw {} {
    ct_bank::draw_bank
    ct_comp_draw
    ct_latch
    ct_timing
    set bank_w [width ct_bank]
    set timing_w [width ct_timing]
    load ct_core -silent

    # floorplan: banks outside, comparators and latch in the middle row, timing cells above
    set half 25.0
    set latch_y 3.0
    set timing_y 18.0
    place_cell ct_bank [expr {-$half - 2.0 - $bank_w}] 0
    place_cell ct_bank [expr {$half + 2.0 + $bank_w}] 0 1
    place_cell ct_comp [expr {-$half}] 0
    place_cell ct_comp $half 0 1
    place_cell ct_latch -8.005 $latch_y
    place_cell ct_timing [expr {-4.84 - $timing_w}] $timing_y
    place_cell ct_timing [expr {4.84 + $timing_w}] $timing_y 1

    # both sides alike; s is -1 on the a side and +1 on the b side
    foreach side {a b} s {-1 1} {
        # node: bank bar, comparator input and timing cell, on metal4
        set y 13.2
        hwire metal2 $y [expr {$s * 24.6}] [expr {$s * 26.4}]
        stack 2 4 [expr {$s * 26.2}] $y
        hwire metal4 $y [expr {$s * 4.0}] [expr {$s * 27.6}] 0.6
        via 3 [expr {$s * 27.5}] $y
        set y [expr {$timing_y + 1.73}]
        hwire metal2 $y [expr {$s * 4.84}] [expr {$s * 4.1}] 0.4
        stack 2 4 [expr {$s * 4.3}] $y
        vwire metal4 [expr {$s * 4.3}] 13.2 $y 0.6
        tag node_$side metal4 [expr {$s * 4.3 - 0.3}] 15.5 [expr {$s * 4.3 + 0.3}] 16.0

        # reference and tail
        hwire metal2 12.2 [expr {$s * 24.6}] [expr {$s * 25.8}]
        via 2 [expr {$s * 25.6}] 12.2
        pin tail_$side metal2 [expr {min($s * 24.6, $s * 25.2)}] 12.55 [expr {max($s * 24.6, $s * 25.2)}] 12.85 \
            [expr {$side eq "a" ? 6 : 7}]

        # comparator output to the latch input beside it, set on the a side at 5.0, reset on the b side at 6.4
        set into [expr {$side eq "a" ? 2.85 : -2.85}]
        set y [expr {$side eq "a" ? 5.0 : 6.4}]
        hwire metal2 6.4 [expr {$s * 10.5}] [expr {$s * 9.9}]
        via 2 [expr {$s * 10.1}] 6.4
        vwire metal3 [expr {$s * 10.1}] 6.4 $y
        hwire metal3 $y [expr {$s * 10.1}] $into
        via 2 $into $y

        # latch outputs to the timing cells: reset crosses over to the far side, steer stays on its own
        set steer_pin [expr {$s * 6.065}]
        set steer_track [expr {$s * 3.6}]
        vwire metal2 $steer_pin [expr {$latch_y + 11.0}] 16.95
        hwire metal2 16.8 $steer_pin $steer_track
        via 2 $steer_track 16.8
        vwire metal3 $steer_track 16.8 [expr {$timing_y + 2.6}]
        via 2 $steer_track [expr {$timing_y + 2.6}]
        hwire metal2 [expr {$timing_y + 2.6}] [expr {$s * 4.84}] $steer_track
    }

    # reset_a leaves the latch on the b side, reset_b on the a side
    vwire metal2 4.475 [expr {$latch_y + 11.0}] 15.2
    via 2 4.475 15.0
    hwire metal3 15.0 4.475 -2.8
    vwire metal3 -2.8 15.0 [expr {$timing_y + 0.9}]
    via 2 -2.8 [expr {$timing_y + 0.9}]
    hwire metal2 [expr {$timing_y + 0.9}] -4.84 -2.6
    vwire metal2 -4.475 [expr {$latch_y + 11.0}] 16.15
    hwire metal2 16.0 -4.475 2.95
    via 2 2.8 16.0
    vwire metal3 2.8 16.0 [expr {$timing_y + 0.9}]
    via 2 2.8 [expr {$timing_y + 0.9}]
    hwire metal2 [expr {$timing_y + 0.9}] 4.84 2.6

    # reference across both comparators
    hwire metal3 12.2 -25.6 25.6
    pin vref metal3 -0.5 12.05 0.5 12.35 4

    # charging current across the channel
    hwire metal2 [expr {$timing_y + 3.2}] -4.84 4.84
    pin icharge metal2 -0.5 [expr {$timing_y + 3.05}] 0.5 [expr {$timing_y + 3.35}] 5

    # enable, latch state and clock
    pin en metal2 0.205 1.2 0.505 [expr {$latch_y + 0.5}] 3
    tag q metal2 -1.385 [expr {$latch_y + 10.7}] -1.085 [expr {$latch_y + 11.16}]
    tag qb metal2 1.085 [expr {$latch_y + 10.7}] 1.385 [expr {$latch_y + 11.16}]
    pin clk metal2 7.175 [expr {$latch_y + 10.7}] 7.475 [expr {$latch_y + 11.16}] 14

    # supplies: vdd rail across comparators and latch, vss rail below everything, timing cells' vss down the middle
    set left [expr {-$half - 2.0 - $bank_w}]
    set right [expr {$half + 2.0 + $bank_w}]
    rect metal1 -10.4 13.56 -8.0 14.03
    rect metal1 8.0 13.56 10.4 14.03
    pin vdd metal1 -9.6 13.56 -8.8 14.03 1
    rect metal1 -$half -1.2 $half 0.48
    rect metal1 $left -1.2 $right -0.3
    pin vss metal1 -1.0 -1.2 1.0 -0.3 2
    foreach x {-7.0 7.0} {
        rect metal1 [expr {$x - 0.5}] 0.48 [expr {$x + 0.5}] [expr {$latch_y + 0.48}]
    }
    hwire metal2 [expr {$timing_y + 0.35}] -4.84 4.84 0.36
    stack 2 4 -1.5 [expr {$timing_y + 0.35}]
    vwire metal4 -1.5 0.24 [expr {$timing_y + 0.35}] 0.6
    stack 1 4 -1.5 0.24

    # gate lines below the banks
    foreach {bank_x s} [list $left 1 $right -1] {
        set x [expr {$bank_x + $s * 0.19}]
        vwire metal2 $x -0.75 0.5
        via 1 $x -0.75
        for {set bit 0} {$bit < 6} {incr bit} {
            set x [expr {$bank_x + $s * (0.69 + 0.5 * $bit)}]
            set y [expr {-1.8 - 0.6 * $bit}]
            vwire metal2 $x $y 0.5
            via 1 $x $y
        }
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        set y [expr {-1.8 - 0.6 * $bit}]
        hwire metal1 $y $left $right 0.32
        pin g$bit metal1 -0.5 [expr {$y - 0.16}] 0.5 [expr {$y + 0.16}] [expr {8 + $bit}]
    }
}

core_draw
load ct_core
gds write ../ct_core.gds
quit -noprompt
