drc off
source [file join [file dirname [info script]] draw.tcl]

# sizes still open: unit XM1, multiplier XM2 and resistor XR1
set unit_fingers 4
set multiplier_fingers 32
set finger_w 5.0
set pair_l 1.0
set res_w 0.69
set res_l 58.0

# Each series strip adds a head resistance of about 0.4 kohm that the schematic's single device does not
# have, so few long strips are used: two strips lower iptat by 2% and four by 6% (tt operating point).
set res_strips 2

# mirror fingers, W 4 L 8 each, bottom row first: a is XM3, b is XM4, c is XM5
set mirror_w 4.0
set mirror_l 8.0
set mirror_rows {{c a b c} {c c c c} {c b a c}}
set mirror_drain {a vc b tail_ota c iptat}

# lower and upper edge of the gate pads of a device
proc pad_span {type y w} {
    set low [expr {$y + $w + ([string match p* $type] ? 0.205 : 0.16)}]
    return [list $low [expr {$low + 0.23}]]
}

# the x extent of the gate pad of the finger between two stripes
proc pad_x {left right l} {
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set centre [expr {($left + $right) / 2.0}]
    return [list [expr {$centre - $half}] [expr {$centre + $half}]]
}

# a gate row's metal1 pad from x0 to x1 and its drop at x to the net's track, whose bar takes the via at x;
# pad0, pad1, track and vias are the caller's
proc gate_drop {x0 x1 x net} {
    upvar pad0 pad0 pad1 pad1 track track vias vias
    rect metal1 $x0 $pad0 $x1 $pad1
    vwire metal1 $x $pad1 [dict get $track $net] 0.26
    lappend vias($net) $x
}

proc bias_draw {} {
    global unit_fingers multiplier_fingers finger_w pair_l res_w res_l res_strips
    global mirror_w mirror_l mirror_rows mirror_drain trunk reach
    if {$multiplier_fingers % 2} {
        error "multiplier_fingers must be even, half of them sit on each side of the unit device"
    }
    load ct_bias -silent

    # trunks on metal3 at the left
    set nets {d2 vn vc start enb en tail_ota iptat}
    for {set k 0} {$k < [llength $nets]} {incr k} {
        set trunk([lindex $nets $k]) [expr {0.5 + $k * 1.0}]
    }
    set x0 9.0

    # beta multiplier row: dummy, half of XM2, XM1, half of XM2, dummy, all on one stripe pitch
    set pitch [expr {$pair_l + 0.29}]
    set half [expr {$multiplier_fingers / 2}]
    set ya 0.9
    set yt [expr {$ya + $finger_w}]
    set stripe $x0
    set row {}
    foreach {name nf} [list DA 1 XM2a $half XM1 $unit_fingers XM2b $half DB 1] {
        set stripes [device nfet_01v8 $name [expr {$stripe - 0.145}] $ya $finger_w $pair_l $nf]
        lappend row $name $stripes
        set stripe [expr {[lindex $stripes end] + $pitch}]
    }
    set right [expr {$stripe - $pitch + 0.145}]
    lassign [pad_span nfet $ya $finger_w] pad0 pad1
    set rs_y [expr {$ya + $finger_w / 3.0}]
    set d2_y [expr {$ya + 2.0 * $finger_w / 3.0}]
    set rs_vias {}
    set d2_vias {}
    foreach {name stripes} $row {
        set k 0
        foreach x $stripes {
            set even [expr {$k % 2 == 0}]
            switch -glob $name {
                D* { strip $x $ya 0.24 }
                XM1 {
                    if {$even} { strip $x $ya 0.24 } else { strip $x $yt $pad1 }
                }
                XM2* {
                    if {$even} { lappend rs_vias $x } else { lappend d2_vias $x }
                }
            }
            incr k
        }
        if {[string match D* $name]} {
            rect metal1 [expr {[lindex $stripes 0] - 0.115}] [expr {$yt - 0.1}] [expr {[lindex $stripes 1] + 0.115}] $pad1
        }
    }
    set first [lindex $row 3 0]
    set last [lindex $row 7 end]
    set gate_x0 [lindex [pad_x $first [expr {$first + $pitch}] $pair_l] 0]
    set gate_x1 [lindex [pad_x [expr {$last - $pitch}] $last $pair_l] 1]
    rect metal1 $gate_x0 $pad0 $gate_x1 $pad1
    set gate_via [expr {$first + $pitch / 2.0}]
    set mid [expr {($pad0 + $pad1) / 2.0}]
    via 1 $gate_via $mid
    hwire metal2 $mid $gate_via $trunk(vn) 0.3
    via 2 $trunk(vn) $mid
    lappend reach(vn) $mid
    bar d2 $d2_y $d2_vias 0.36

    set rail_b [expr {$pad1 + 0.25}]
    set edge $right

    # cascodes, start-up and enable nfets; diffusions share a top edge
    set yb [expr {$rail_b + 0.48 + 0.4}]
    set height 5.0
    set yt [expr {$yb + $height}]
    lassign [pad_span nfet $yb $height] pad0 pad1
    set track [dict create]
    foreach {net k} {vc 0 vn 1 tail_ota 2 d2 3 start 4 enb 5 en 6} {
        dict set track $net [expr {$yb + 0.45 + $k * 0.68}]
        set vias($net) {}
    }
    set gap 1.49
    set stripe $x0
    foreach {name type w l nf drain gate source} {
        XM12 nfet_01v8 10 1 2 vc vc vn
        XM13 nfet_01v8 10 1 2 tail_ota vc d2
        XM7 nfet_01v8 40 1 8 start vn vss
        XM8 nfet_01v8 0.42 4 1 tail_ota start vss
        XM9 nfet_01v8 0.42 0.15 1 start enb vss
        XM10 nfet_01v8 0.42 0.15 1 vn enb vss
        XM_inv_n nfet_01v8 0.42 0.15 1 enb en vss
        XM17 nfet_01v8 4 1 1 start sense vss
        XM16 nfet_01v8 0.42 1 1 sense sense vss
    } {
        set finger [expr {$w / $nf}]
        set stripes [device $type $name [expr {$stripe - 0.145}] [expr {$yt - $finger}] $finger $l $nf]
        set placed($name) $stripes
        set k 0
        foreach x $stripes {
            set net [expr {$k % 2 ? $drain : $source}]
            if {$net eq "vss"} {
                strip $x $yt [expr {$rail_b + 0.24}]
            } elseif {$net eq "sense"} {
                strip $x [expr {$yt - 0.2}] $pad1
            } else {
                strip $x $yt [dict get $track $net]
                lappend vias($net) $x
            }
            incr k
        }
        set pads($name) [list [lindex [pad_x [lindex $stripes 0] [lindex $stripes 1] $l] 0] \
            [lindex [pad_x [lindex $stripes end-1] [lindex $stripes end] $l] 1]]
        set stripe [expr {[lindex $stripes end] + $gap}]
    }

    # gate rows and their drops to the tracks
    rect metal1 [lindex $pads(XM12) 0] $pad0 [lindex $pads(XM13) 1] $pad1
    strip [lindex $placed(XM12) 1] [expr {$yt - 0.2}] $pad1
    set x [expr {([lindex $placed(XM7) 0] + [lindex $placed(XM7) 1]) / 2.0}]
    gate_drop {*}$pads(XM7) $x vn
    set x [expr {([lindex $placed(XM8) 0] + [lindex $placed(XM8) 1]) / 2.0}]
    gate_drop {*}$pads(XM8) $x start
    set x [expr {[lindex $placed(XM9) 0] - $gap / 2.0}]
    gate_drop [expr {$x - 0.13}] [lindex $pads(XM10) 1] $x enb
    set x [expr {[lindex $placed(XM_inv_n) end] + $gap / 2.0}]
    gate_drop [lindex $pads(XM_inv_n) 0] [expr {$x + 0.13}] $x en

    # kill pair gates, taken up to the sense pfet on metal2
    rect metal1 [lindex $pads(XM17) 0] $pad0 [expr {[lindex $placed(XM16) end] + 0.115}] $pad1
    set sense_x [expr {[lindex $placed(XM17) end] + $gap / 2.0}]
    set sense_y [expr {($pad0 + $pad1) / 2.0}]
    via 1 $sense_x $sense_y
    set edge [expr {max($edge, [lindex $placed(XM16) end] + 0.5)}]
    dict for {net y} $track {
        bar $net $y $vias($net) 0.36
    }

    # pfets from here up, in one well
    set well_bottom [expr {$yt + 0.9}]
    set rail_y [expr {$well_bottom + 0.2}]
    set rails [list $rail_y]

    # start-up load and enable pfets over their tracks
    set track [dict create]
    foreach {net k} {start 0 tail_ota 1 enb 2 en 3} {
        dict set track $net [expr {$rail_y + 0.48 + 0.5 + $k * 0.7}]
        set vias($net) {}
    }
    set ys [expr {[dict get $track en] + 0.6}]
    lassign [pad_span pfet $ys 0.42] pad0 pad1
    set stripe $x0
    foreach {name type l source drain} {
        XM14 pfet_01v8 8 vdd sl
        XM6 pfet_01v8 8 sl start
        XM11 pfet_01v8 0.15 vdd tail_ota
        XM_inv_p pfet_01v8 0.15 vdd enb
    } {
        set stripes [device $type $name [expr {$stripe - 0.145}] $ys 0.42 $l 1]
        set placed($name) $stripes
        foreach x $stripes net [list $source $drain] {
            switch $net {
                vdd { strip $x [expr {$ys + 0.42}] [expr {$rail_y + 0.24}] }
                sl { strip $x [expr {$ys + 0.42}] $ys }
                default {
                    strip $x [expr {$ys + 0.42}] [dict get $track $net]
                    lappend vias($net) $x
                }
            }
        }
        set pads($name) [list [lindex [pad_x {*}$stripes $l] 0] [lindex [pad_x {*}$stripes $l] 1]]
        set stripe [expr {[lindex $stripes end] + $gap}]
    }
    rect metal1 [lindex $placed(XM14) 1] [expr {$ys + 0.05}] [lindex $placed(XM6) 0] [expr {$ys + 0.37}]
    set x [expr {([lindex $placed(XM14) 0] + [lindex $placed(XM14) 1]) / 2.0}]
    gate_drop [lindex $pads(XM14) 0] [lindex $pads(XM6) 1] $x enb
    set x [expr {[lindex $placed(XM_inv_p) end] + $gap / 2.0}]
    gate_drop [lindex $pads(XM11) 0] [expr {$x + 0.13}] $x en
    set edge [expr {max($edge, $x + 0.5)}]

    # kill sense pfet, hung from the row's top edge with its drain right over the kill pair's gate via
    set sense_w 2.0
    set sense_l 8
    set stripe [expr {$sense_x - $sense_l - 0.29}]
    set tail_x [expr {$stripe - $gap / 2.0}]
    if {$tail_x - 0.13 < $x + 0.13 + 0.5} {
        error "the kill sense pfet runs into the enable pfets"
    }
    set bottom [expr {$ys + 0.42 - $sense_w}]
    lassign [device pfet_01v8_lvt XM15 [expr {$stripe - 0.145}] $bottom $sense_w $sense_l 1] source drain
    strip $source [expr {$ys + 0.42}] [expr {$rail_y + 0.24}]
    via 1 $drain [expr {$bottom + $sense_w / 2.0}]
    vwire metal2 $drain $sense_y [expr {$bottom + $sense_w / 2.0}]
    gate_drop [expr {$tail_x - 0.13}] [lindex [pad_x $source $drain $sense_l] 1] $tail_x tail_ota
    set edge [expr {max($edge, $drain + 0.5)}]
    dict for {net y} $track {
        bar $net $y $vias($net) 0.36
    }

    # mirror rows, each on its own vdd rail, fingers all turned alike with dummies at the ends
    set finger_pitch [expr {$mirror_l + 0.58 + 0.6}]
    set rail_y [expr {$pad1 + 0.35}]
    set row 0
    foreach pattern $mirror_rows {
        incr row
        lappend rails $rail_y
        set yd [expr {$rail_y + 0.48 + 0.4}]
        set ytop [expr {$yd + $mirror_w}]
        lassign [pad_span pfet $yd $mirror_w] pad0 pad1
        set track [dict create iptat [expr {$yd + 0.8}] vc [expr {$yd + 2.0}] tail_ota [expr {$yd + 3.2}]]
        foreach net {iptat vc tail_ota} {
            set vias($net) {}
        }
        set stripe [expr {$x0 + 0.18}]
        set fingers [concat d $pattern d]
        set count [llength $fingers]
        for {set k 0} {$k < $count} {incr k} {
            set kind [lindex $fingers $k]
            set stripes [device pfet_01v8_lvt M${row}_$k [expr {$stripe - 0.145}] $yd $mirror_w $mirror_l 1]
            lassign $stripes left right_stripe
            strip $left $yd [expr {$rail_y + 0.24}]
            lassign [pad_x $left $right_stripe $mirror_l] p0 p1
            if {$kind eq "d"} {
                strip $right_stripe $yd [expr {$rail_y + 0.24}]
                rect metal1 [expr {$left - 0.115}] [expr {$ytop - 0.1}] [expr {$right_stripe + 0.115}] $pad1
            } else {
                lappend vias([dict get $mirror_drain $kind]) $right_stripe
                if {$k == 1} { set gate_x0 $p0 }
                set gate_x1 $p1
                if {$k == 1} { set gate_via [expr {($left + $right_stripe) / 2.0}] }
            }
            set stripe [expr {$stripe + $finger_pitch}]
        }
        rect metal1 $gate_x0 $pad0 $gate_x1 $pad1
        set mid [expr {($pad0 + $pad1) / 2.0}]
        via 1 $gate_via $mid
        hwire metal2 $mid $gate_via $trunk(tail_ota) 0.3
        via 2 $trunk(tail_ota) $mid
        lappend reach(tail_ota) $mid
        dict for {net y} $track {
            if {[llength $vias($net)]} {
                bar $net $y $vias($net) 0.36
            }
        }
        set rail_y [expr {$pad1 + 0.35}]
    }
    set well_top [expr {$rail_y - 0.35 + 0.5}]
    set edge [expr {max($edge, $stripe - $finger_pitch + $mirror_l + 0.29 + 0.145 + 0.18)}]

    # resistor strips with a dummy at each end, joined in series on metal1
    set strip_l [expr {$res_l / $res_strips}]
    set res_x [expr {$edge + 3.0}]
    area $res_x 0 $res_x 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XR1 w $res_w l $strip_l nx [expr {$res_strips + 2}] guard 0
    select cell XR1
    lassign [box values] bx0 by0 bx1 by1
    set scale [cif scale out]
    set centre_x [expr {($bx0 + $bx1) / 2.0 * $scale}]
    set strip_pitch [expr {$res_w + 0.48}]
    set contact_half [expr {($strip_l - 0.16) / 2.0 + 2.16}]
    set contact_bottom [expr {max(1.2, $rs_y - 1.08)}]
    set shift [expr {$contact_bottom + $contact_half - ($by0 + $by1) / 2.0 * $scale}]
    move n [format %.3fum $shift]
    set res_y [expr {$contact_bottom + $contact_half}]
    set bottom_y [expr {$contact_bottom + 1.08}]
    set top_y [expr {$res_y + $contact_half - 1.08}]
    for {set k 0} {$k < $res_strips + 2} {incr k} {
        set strip($k) [expr {$centre_x + ($k - ($res_strips + 1) / 2.0) * $strip_pitch}]
    }
    set last_strip [expr {$res_strips + 1}]
    foreach k [list 0 $last_strip] {
        rect metal1 [expr {$strip($k) - 0.15}] 0.24 [expr {$strip($k) + 0.15}] [expr {$top_y + 0.9}]
    }
    for {set k 1} {$k < $res_strips} {incr k} {
        set y [expr {$k % 2 ? $top_y : $bottom_y}]
        hwire metal1 $y $strip($k) $strip([expr {$k + 1}]) 0.4
    }
    set y [expr {$res_strips % 2 ? $top_y : $bottom_y}]
    hwire metal1 $y $strip($res_strips) $strip($last_strip) 0.4
    bar rs $rs_y [concat $rs_vias $strip(1)] 0.36

    # rails with taps: vss under and above the multiplier row, vdd under each pfet row, joined at the right
    tap_rail p 0 [expr {$strip($last_strip) + 1.0}] 0
    tap_rail p 0 [expr {$edge + 1.5}] $rail_b
    foreach y $rails {
        tap_rail n 0 [expr {$edge + 1.5}] $y
    }
    rect nwell 0 $well_bottom [expr {$edge + 1.5}] $well_top
    set strap [expr {$edge + 1.0}]
    vwire metal1 $strap 0.24 [expr {$rail_b + 0.24}] 0.5
    vwire metal1 $strap [lindex $rails 0] [lindex $rails end] 0.5

    # trunks and ports
    foreach net $nets {
        vwire metal3 $trunk($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] 0.5
    }
    set x [expr {$strap - 0.25}]
    pin vdd metal1 $x [lindex $rails 0] [expr {$x + 0.5}] [expr {[lindex $rails 0] + 0.48}] 1
    pin vss metal1 0 0 1.0 0.48 2
    foreach {net index} {en 3 tail_ota 4 iptat 5} {
        set x $trunk($net)
        set y [tcl::mathfunc::max {*}$reach($net)]
        pin $net metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $index
    }
}

bias_draw
load ct_bias
gds write ../ct_bias.gds
quit -noprompt
