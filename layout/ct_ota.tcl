drc off
source [file join [file dirname [info script]] draw.tcl]

# centre of source or drain strip k of a device whose diffusion starts at x
proc ct_ota_strip {x l k} {
    return [expr {$x + 0.145 + $k * ($l + 0.29)}]
}

# tap row with its contacts, local interconnect and metal1
proc ct_ota_tap {diffusion contact x0 x1 y} {
    rect $diffusion $x0 [expr {$y - 0.14}] $x1 [expr {$y + 0.14}]
    rect $contact [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect locali $x0 [expr {$y - 0.24}] $x1 [expr {$y + 0.24}]
    rect viali [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect metal1 $x0 [expr {$y - 0.24}] $x1 [expr {$y + 0.24}]
}

proc ct_ota_draw {} {
    load ct_ota -silent

    # rows: resistor at the bottom, nfets on its guard ring, pfets above
    set nmos_y 5.85
    set pmos_y 11.0
    set pmos_gate [expr {$pmos_y - 0.32}]
    set mirror_x 0.5
    set mirror_pitch 2.85
    set pair_x 0.48
    set pair_pitch 1.85
    set source_x 13.0
    set stage_x 21.0
    set pulldown_x 29.0
    set inverter_x 35.02

    # nulling resistor, the middle of three strips, its dummies on vss
    # The kit has no generator for a 1 um res_high_po, so the 1.41 um one is run with its width limits lifted;
    # Magic extracts the strips as the generic sky130_fd_pr__res_high_po that the schematic uses.
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 XR1 w 1 l 30 nx 3 guard 1 wmin 1 wmax 1
    select cell XR1
    rotate 90
    select cell XR1
    move to 0um 0um
    select clear
    set middle 2.81
    foreach {x0 x1} {0.86 2.965 32.855 34.96} {
        rect metal1 $x0 [expr {$middle + 1.48 + 0.45}] $x1 5.55
        rect metal1 $x0 0.1 $x1 [expr {$middle - 1.48 - 0.45}]
        rect viali [expr {$x0 + 0.1}] 0.18 [expr {$x1 - 0.1}] 0.35
    }

    # vss rail on the guard ring
    rect metal1 0.2 5.1 35.8 5.55
    rect viali 0.8 5.27 35.0 5.44

    # mirror: dummy, XM4, XM5, XM5, XM4, dummy, sources on the left
    set roles {dummy XM4 XM5 XM5 XM4 dummy}
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$mirror_x + $k * $mirror_pitch}]
        set role [lindex $roles $k]
        set name [expr {$role eq "dummy" ? "XM_mirror_dummy$k" : "${role}_$k"}]
        device nfet_01v8_lvt $name $x $nmos_y 2 2 1
        set left [ct_ota_strip $x 2 0]
        set right [ct_ota_strip $x 2 1]
        set mirror_drain($k) $right
        strip $left $nmos_y 5.3
        if {$role eq "dummy"} {
            strip $right $nmos_y 5.3
            rect metal1 [expr {$left - 0.115}] [expr {$nmos_y + 1.9}] [expr {$left + 0.35}] [expr {$nmos_y + 2.39}]
        } elseif {$role eq "XM4"} {
            strip $right [expr {$nmos_y + 1.9}] [expr {$nmos_y + 2.39}]
        } else {
            via 1 $right [expr {$nmos_y + 1.0}]
        }
    }

    # o2 across the mirror gates, o1 between the XM5 drains
    set o2_bar [expr {$nmos_y + 2.275}]
    rect metal1 [expr {$mirror_x + $mirror_pitch + 0.31}] [expr {$nmos_y + 2.16}] \
        [expr {$mirror_drain(4) + 0.115}] [expr {$nmos_y + 2.39}]
    set mirror_o1 [expr {$nmos_y + 1.0}]

    # input pair: dummy, XM2, XM3, XM3, XM2, dummy, sources on the left, in a well on cs
    set roles {dummy XM2 XM3 XM3 XM2 dummy}
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$pair_x + $k * $pair_pitch}]
        set role [lindex $roles $k]
        set name [expr {$role eq "dummy" ? "XM_pair_dummy$k" : "${role}_$k"}]
        device pfet_01v8_lvt $name $x $pmos_y 2 1 1 bottom
        set left [ct_ota_strip $x 1 0]
        set right [ct_ota_strip $x 1 1]
        set pair_drain($k) $right
        set pair_gate($k) [expr {$x + 0.79}]
        strip $left [expr {$pmos_y + 2.0}] [expr {$pmos_y + 2.79}]
        if {$role eq "dummy"} {
            strip $right [expr {$pmos_y + 2.0}] [expr {$pmos_y + 2.79}]
            rect metal1 [expr {$left - 0.115}] [expr {$pmos_y - 0.435}] [expr {$left + 0.375}] [expr {$pmos_y + 0.2}]
        }
    }
    rect nwell 0.3 [expr {$pmos_y - 0.5}] 11.49 14.0
    ct_ota_tap nsubstratendiff nsubstratencontact 0.5 11.3 [expr {$pmos_y + 2.55}]

    # pair drains: o2 inside, o1 outside
    set o2_track [expr {$pmos_y + 0.4}]
    set o1_track [expr {$pmos_y + 1.0}]
    hwire metal2 $o2_track $pair_drain(2) $pair_drain(3)
    via 1 $pair_drain(2) $o2_track
    via 1 $pair_drain(3) $o2_track
    hwire metal2 $o1_track $pair_drain(1) $pair_drain(4)
    via 1 $pair_drain(1) $o1_track
    via 1 $pair_drain(4) $o1_track

    # o2 down to the mirror gates, o1 down to the XM5 drains
    vwire metal2 $pair_drain(3) $o2_track $o2_bar
    via 1 $pair_drain(3) $o2_bar
    vwire metal2 $pair_drain(4) $o1_track $mirror_o1
    hwire metal2 $mirror_o1 $mirror_drain(2) $mirror_drain(3)

    # inn across the inner gates, inp around them on the outer ones
    rect metal1 [expr {$pair_gate(2) - 0.48}] [expr {$pmos_y - 0.435}] \
        [expr {$pair_gate(3) + 0.48}] [expr {$pmos_y - 0.205}]
    via 1 $pair_gate(2) $pmos_gate
    hwire metal2 $pmos_gate 0.15 $pair_gate(2)
    set inp_y [expr {$pmos_y - 0.9}]
    vwire metal1 $pair_gate(1) $pmos_gate $inp_y 0.26
    vwire metal1 $pair_gate(4) $pmos_gate $inp_y 0.26
    hwire metal1 $inp_y 0.13 $pair_gate(4) 0.26

    # one five-finger device: XM1 drains into strip 1, XM7 into strips 3 and 5, sources on vdd
    device pfet_01v8_lvt XM1_XM7 $source_x $pmos_y 4 4 5 bottom
    for {set k 0} {$k <= 5} {incr k} {
        set source_strip($k) [ct_ota_strip $source_x 4 $k]
    }
    foreach k {0 2 4} {
        strip $source_strip($k) [expr {$pmos_y + 4.0}] 15.45
    }
    rect metal1 [expr {$source_x + 0.31}] [expr {$pmos_y - 0.435}] [expr {$source_x + 21.43}] [expr {$pmos_y - 0.205}]

    # enable inverter's pfet beside it
    device pfet_01v8 XM_inv_p $inverter_x $pmos_y 0.42 0.15 1 bottom
    set inverter_left [ct_ota_strip $inverter_x 0.15 0]
    set inverter_right [ct_ota_strip $inverter_x 0.15 1]
    set inverter_gate [expr {$inverter_x + 0.365}]
    strip $inverter_right [expr {$pmos_y + 0.42}] 15.45
    rect nwell 12.82 [expr {$pmos_y - 0.5}] 35.93 15.9
    ct_ota_tap nsubstratendiff nsubstratencontact 13.0 35.75 15.45

    # cs from the pair's tap to XM1's drain
    set cs_y [expr {$pmos_y + 2.55}]
    via 1 11.0 $cs_y
    hwire metal2 $cs_y 11.0 $source_strip(1)
    via 1 $source_strip(1) $cs_y

    # second stage: XM6, XM9 and XM10 as one three-finger device
    device nfet_01v8_lvt XM6_XM9_XM10 $stage_x $nmos_y 4 2 3
    for {set k 0} {$k <= 3} {incr k} {
        set stage_strip($k) [ct_ota_strip $stage_x 2 $k]
    }
    strip $stage_strip(0) $nmos_y 5.3
    strip $stage_strip(2) $nmos_y 5.3
    set stage_gate [expr {$nmos_y + 4.275}]
    rect metal1 [expr {$stage_x + 0.31}] [expr {$nmos_y + 4.16}] [expr {$stage_x + 6.85}] [expr {$nmos_y + 4.39}]

    # o1 to the second stage and to the capacitor's bottom plate
    via 1 $pair_drain(4) $stage_gate
    hwire metal1 $stage_gate $pair_drain(4) [expr {$stage_x + 0.5}] 0.26
    stack 1 3 19.5 $stage_gate

    # pull-down XM8 and the inverter's nfet
    device nfet_01v8 XM8 $pulldown_x $nmos_y 0.42 0.15 1
    device nfet_01v8 XM_inv_n $inverter_x $nmos_y 0.42 0.15 1
    set pulldown_drain [ct_ota_strip $pulldown_x 0.15 0]
    set pulldown_gate [expr {$pulldown_x + 0.365}]
    strip [ct_ota_strip $pulldown_x 0.15 1] $nmos_y 5.3
    strip $inverter_right $nmos_y 5.3

    # out: XM7's drains, the second stage, XM8 and the resistor's right end
    set out_top [expr {$pmos_y + 1.0}]
    set out_bottom [expr {$nmos_y + 0.21}]
    hwire metal2 $out_top $source_strip(3) $source_strip(5)
    via 1 $source_strip(3) $out_top
    via 1 $source_strip(5) $out_top
    vwire metal2 $stage_strip(3) $out_top $out_bottom
    hwire metal2 $out_bottom $stage_strip(1) 33.5
    foreach x [list $stage_strip(1) $stage_strip(3) $pulldown_drain] {
        via 1 $x $out_bottom
    }
    vwire metal2 33.5 $out_bottom $middle
    via 1 33.5 $middle

    # enb from the inverter to XM8's gate
    set enb_top [expr {$pmos_y + 0.21}]
    via 1 $inverter_left $enb_top
    vwire metal2 $inverter_left $enb_top $out_bottom
    via 1 $inverter_left $out_bottom
    set enb_y 7.2
    vwire metal1 $pulldown_gate [expr {$nmos_y + 0.695}] $enb_y 0.26
    via 1 $pulldown_gate $enb_y
    hwire metal2 $enb_y $pulldown_gate $inverter_left

    # en to both inverter gates, down the right edge
    set edge 36.2
    rect metal1 [expr {$inverter_gate - 0.145}] [expr {$pmos_y - 0.435}] $edge [expr {$pmos_y - 0.205}]
    rect metal1 [expr {$inverter_gate - 0.145}] [expr {$nmos_y + 0.58}] $edge [expr {$nmos_y + 0.81}]
    vwire metal1 $edge [expr {$nmos_y + 0.695}] $pmos_gate 0.26

    # Miller capacitor over the transistors; its top plate reaches the resistor's left end on metal4
    # beside the capacitor, since any other metal3 must keep 1.34 um from capm.
    area 2.7 0 2.7 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC1 w 16 l 16 nx 1 ny 1
    stack 1 4 1.2 $middle
    hwire metal4 $middle 1.2 3.4 0.6

    # ports in schematic order
    pin vdd metal1 13.0 15.21 35.75 15.69 1
    pin vss metal1 0.2 5.1 35.8 5.55 2
    pin en metal1 [expr {$edge - 0.13}] 8.0 [expr {$edge + 0.13}] 8.5 3
    pin inp metal1 0 [expr {$inp_y - 0.13}] 0.5 [expr {$inp_y + 0.13}] 4
    pin inn metal2 0 [expr {$pmos_gate - 0.15}] 0.5 [expr {$pmos_gate + 0.15}] 5
    pin out metal2 33.35 3.5 33.65 4.5 6
    pin tail metal1 [expr {$source_x + 1.0}] [expr {$pmos_y - 0.435}] [expr {$source_x + 2.0}] [expr {$pmos_y - 0.205}] 7
    select clear
}

ct_ota_draw
load ct_ota
gds write ../ct_ota.gds
quit -noprompt
