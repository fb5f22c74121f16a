proc ct_latch_draw {} {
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
