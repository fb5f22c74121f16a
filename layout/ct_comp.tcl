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
