drc off
source [file join [file dirname [info script]] draw.tcl]

# poly contact with its metal1 pad at (x, y)
proc ref_poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.175}] [expr {$x + 0.135}] [expr {$y + 0.175}]
    square pcontact $x $y 0.085
    rect locali [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    square viali $x $y 0.085
    square metal1 $x $y 0.16
}

# metal1 up to metal3 on the net's trunk
proc ref_drop {net y} {
    global trunk reach
    stack 1 3 $trunk($net) $y
    lappend reach($net) $y
}

# resistor string: R1 and R2 each as two strips in series between two dummies, all across the bottom
proc ref_string {} {
    # The kit's res_high_po generators come in fixed widths; the 1.41 um one is run at 2 um with its width
    # limits lifted, and Magic extracts the strips as the generic sky130_fd_pr__res_high_po of the schematic.
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 XR1 w 2 l 35.75 nx 4 guard 1 wmin 2 wmax 2
    select cell XR1
    rotate 90
    select cell XR1
    move to 0um 0um
    set r2 41.54
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_generic_po XR2 w 1 l 20 nx 4 guard 1
    select cell XR2
    rotate 90
    select cell XR2
    move to [format %.3fum $r2] 4.81um
    select clear

    # R1 strips from the bottom: dummy, top to the left end, back to mid, dummy
    set left0 0.86
    set left1 2.965
    set right0 38.605
    set right1 40.71
    rect metal1 $left0 3.36 $left1 7.74
    ref_drop top 4.31
    foreach x0 [list $left0 $right0] x1 [list $left1 $right1] {
        rect metal1 $x0 0.1 $x1 2.78
        rect metal1 $x0 8.32 $x1 10.55
    }

    # R2 strips from the bottom: dummy, mid to the right end, back to vss, dummy
    set left0 [expr {$r2 + 0.85}]
    set left1 [expr {$r2 + 2.955}]
    set right0 [expr {$r2 + 23.005}]
    set right1 [expr {$r2 + 25.11}]
    rect metal1 40.71 6.9 $left0 7.74
    rect metal1 $right0 6.9 $right1 9.01
    rect metal1 $left0 8.11 $left1 10.55
    rect metal1 $right0 9.32 $right1 10.55
    foreach x0 [list $left0 $right0] x1 [list $left1 $right1] {
        rect metal1 $x0 4.9 $x1 6.59
    }

    # guard rings strapped on metal1, the top edge being the unit row's vss rail
    rect metal1 0.1 0.1 41.15 0.43
    rect viali 0.5 0.18 40.9 0.35
    rect metal1 0.1 0.1 0.43 10.55
    rect viali 0.18 0.5 0.35 10.4
    set right [expr {$r2 + 25.86}]
    rect metal1 [expr {$r2 + 0.56}] 4.9 $right 5.25
    rect viali [expr {$r2 + 0.86}] 4.99 [expr {$r2 + 25.36}] 5.16
    rect metal1 [expr {$right - 0.32}] 4.9 $right 10.55
    rect viali [expr {$r2 + 25.61}] 5.3 [expr {$r2 + 25.78}] 10.4
    rect metal1 0.1 10.55 $right 11.03
    rect viali 0.5 10.75 41.0 10.92
    rect viali [expr {$r2 + 0.5}] 10.75 [expr {$r2 + 25.4}] 10.92
}

# PTAT input and its copies as W 1 L 4 units, about the centre of M1, with a dummy at each end
proc ref_units {} {
    set y 14.0
    set top [expr {$y + 1.0}]
    set pad0 [expr {$top + 0.16}]
    set pad1 [expr {$top + 0.39}]
    set roles {dummy XM2 XM1 XM17 XM1 XM3 XM2 XM4 XM1 XM17 XM1 XM2 dummy}
    array set drain_net {XM2 drain XM3 sfo XM4 casc XM17 sense}
    set count [llength $roles]
    set centre [expr {$count / 2}]
    foreach net {drain sfo casc sense} {
        set drains($net) {}
    }

    for {set k 0} {$k < $count} {incr k} {
        set role [lindex $roles $k]
        set x [expr {1.0 + 5.0 * $k}]
        set name [expr {$role eq "dummy" ? "XM_unit_dummy$k" : "${role}_$k"}]
        lassign [device nfet_01v8 $name $x $y 1 4 1] left right

        # drains face the centre
        if {$k <= $centre} {
            set source $left
            set drain $right
            set side 1
        } else {
            set source $right
            set drain $left
            set side -1
        }
        strip $source $y 11.03
        switch $role {
            dummy {
                strip $drain $y 11.03
                rect metal1 [expr {$left - 0.115}] [expr {$top - 0.1}] [expr {$right + 0.115}] $pad1
            }
            XM1 {
                rect metal1 [expr {$drain - 0.115 - max($side, 0) * 0.485}] [expr {$top - 0.1}] \
                    [expr {$drain + 0.115 + max(-$side, 0) * 0.485}] $pad1
            }
            default {
                set net $drain_net($role)
                set track [dict get {drain 11.6 sfo 12.2 casc 12.8 sense 13.4} $net]
                strip $drain $y $track
                lappend drains($net) $drain
            }
        }
    }

    # drains to their trunks, gates on one iptat bar
    foreach net {drain sfo casc sense} y {11.6 12.2 12.8 13.4} {
        bar $net $y $drains($net)
    }
    rect metal1 [expr {1.0 + 5.0 + 0.31}] $pad0 [expr {1.0 + 5.0 * ($count - 2) + 4.27}] $pad1
    ref_drop iptat [expr {($pad0 + $pad1) / 2.0}]
}

# string follower M6, regulation follower M8 and swing limit M15, tops in line with the logic's nfets
proc ref_followers {} {
    global trunk
    set top 22.4
    set pad0 [expr {$top + 0.16}]
    set pad1 [expr {$top + 0.39}]
    set limit [device nfet_01v8 XM15 24.9 [expr {$top - 0.42}] 0.42 1 1]
    set string [device nfet_01v8 XM6 27.0 [expr {$top - 5.0}] 5 1 4]
    set regulation [device nfet_01v8 XM8 33.0 [expr {$top - 5.0}] 5 0.5 2]

    # M15 as a diode on the gate bar, its source on drain
    lassign $limit gate_strip drain_strip
    rect metal1 [expr {$gate_strip - 0.115}] [expr {$top - 0.1}] [expr {$gate_strip + 0.6}] $pad1
    strip $drain_strip $top 17.8
    rect metal1 [expr {$gate_strip + 0.165}] $pad0 [expr {[lindex $string end] - 0.165}] $pad1

    # M8's gate over to the drain trunk
    rect metal1 [expr {[lindex $regulation 0] + 0.165}] $pad0 [expr {[lindex $regulation end] - 0.165}] $pad1
    hwire metal1 [expr {($pad0 + $pad1) / 2.0}] [expr {[lindex $regulation 0] + 0.165}] $trunk(drain) 0.23
    ref_drop drain [expr {($pad0 + $pad1) / 2.0}]

    bar drain 17.8 [list $drain_strip [lindex $string 1] [lindex $string 3]]
    bar top 18.6 [list [lindex $string 0] [lindex $string 2] [lindex $string 4]]
    bar sfo 19.4 [list [lindex $regulation 0] [lindex $regulation 2]]
    bar vdd 20.2 [list [lindex $regulation 1]]
}

# gate poly of a logic column from y0 to y1, with its contact on the left at height y
proc ref_gate {x y0 y1 y} {
    rect poly [expr {$x - 0.075}] $y0 [expr {$x + 0.075}] $y1
    rect poly [expr {$x - 0.5}] [expr {$y - 0.075}] $x [expr {$y + 0.075}]
    ref_poly_contact [expr {$x - 0.5}] $y
}

# enable inverter, the off switches M5 and M9, and the ready detector: one column per gate, nfets below
# and pfets above the gate row, drains on the right and contacts on the left
proc ref_logic {} {
    global charge_x ready_x logic_pg
    set ntop 22.4
    set pbottom 26.0
    set low 23.0
    set middle 23.7
    set high 24.4
    set vss_top 16.28
    set vdd_bottom 32.6
    set pitch 1.8
    set columns {
        inverter XM_inv_n XM_inv_p 0.42
        off XM5 XM9 0.42
        sense XM18 "" 0
        senseb XM20 XM19 0.84
        delay XM25 XM24 0.42
        readyb XM22 XM21 0.84
        ready XM27 XM26 0.84
    }
    set k 0
    foreach {column nmos pmos pw} $columns {
        set x [expr {46.5 + $k * $pitch}]
        set at($column) $x
        device nfet_01v8 $nmos [expr {$x - 0.365}] [expr {$ntop - 0.42}] 0.42 0.15 1 none
        strip [expr {$x - 0.22}] $ntop $vss_top
        if {$pmos ne ""} {
            device pfet_01v8 $pmos [expr {$x - 0.365}] $pbottom $pw 0.15 1 none
            if {$column ne "delay"} {
                strip [expr {$x - 0.22}] $pbottom $vdd_bottom
            }
        }
        if {$column ni {off sense}} {
            ref_gate $x [expr {$ntop + 0.05}] [expr {$pbottom - 0.05}] $middle
            strip [expr {$x + 0.22}] $ntop $pbottom
        }
        incr k
    }

    # en in from the left, over to M9's gate on metal2
    set x $at(inverter)
    hwire metal1 $middle 45.3 [expr {$x - 0.5}] 0.32
    via 1 [expr {$x - 0.5}] $middle
    vwire metal2 [expr {$x - 0.5}] $middle $high
    hwire metal2 $high [expr {$x - 0.5}] [expr {$at(off) - 0.5}]
    via 1 [expr {$at(off) - 0.5}] $high

    # enb along the low contact row to M5 and M18
    set x $at(off)
    ref_gate $x [expr {$ntop + 0.05}] [expr {$low + 0.075}] $low
    ref_gate $x [expr {$high - 0.075}] [expr {$pbottom - 0.05}] $high
    set x $at(sense)
    ref_gate $x [expr {$ntop + 0.05}] [expr {$low + 0.075}] $low
    hwire metal1 $low [expr {$at(inverter) + 0.22}] [expr {$at(sense) - 0.5}] 0.23

    # M5 drains iptat, M9 pulls pg, M18 pulls sense
    set x [expr {$at(off) + 0.22}]
    strip $x $ntop 21.0
    bar iptat 21.0 [list $x]
    strip $x $pbottom 25.68
    via 1 $x 25.68
    set x [expr {$at(sense) + 0.22}]
    strip $x $ntop 21.6
    bar sense 21.6 [list $x]
    strip $x $ntop [expr {$middle + 0.16}]

    # each stage's drains into the next stage's contact
    foreach from {sense senseb delay readyb} to {senseb delay readyb ready} {
        hwire metal1 $middle [expr {$at($from) + 0.22}] [expr {$at($to) - 0.5}] 0.23
    }

    # delay out to its trunk, M24's source up to charge
    bar delay $low [list [expr {$at(delay) + 0.22}]]
    set x [expr {$at(delay) - 0.22}]
    strip $x $pbottom 32.1
    set charge_x $x
    set ready_x [expr {$at(ready) + 0.22}]
    set logic_pg [expr {$at(off) + 0.22}]
}

# pfet mirror row: M16, a dummy, the four copies as two-finger units A B C D D C B A (M7, M10, M13, M14),
# a dummy and M23, sources on vdd; the lvt cascode M11 and its replica M12 in wells of their own on the left
proc ref_mirror {} {
    global charge_x logic_pg trunk reach
    set y 26.0
    set top [expr {$y + 4.0}]
    set pad0 [expr {$y - 0.435}]
    set pad1 [expr {$y - 0.205}]
    set pg_y 25.68
    set rail 32.6

    # cascode and replica, each well tied to its source
    set cascode [device pfet_01v8_lvt XM11 1.0 $y 4 0.5 6]
    set replica [device pfet_01v8_lvt XM12 8.2 $y 1.1 0.5 1]
    rect nwell 0.6 24.7 6.45 30.9
    rect nwell 7.8 24.7 9.6 28.0
    tap_rail n 1.0 6.0 24.91
    tap_rail n 8.0 9.4 24.91
    set xc {}
    set icharge {}
    set k 0
    foreach x $cascode {
        if {$k % 2} {
            lappend icharge $x
        } else {
            lappend xc $x
            strip $x $y 25.39
        }
        incr k
    }
    lassign $replica replica_source replica_drain
    strip $replica_source $y 25.39

    # casc: M11's gates, M12 as a diode, up to its track
    set casc_pad0 [expr {$top + 0.205}]
    set casc_pad1 [expr {$top + 0.435}]
    rect metal1 [expr {[lindex $cascode 0] + 0.165}] $casc_pad0 [expr {$replica_drain - 0.165}] $casc_pad1
    rect metal1 [expr {$replica_source + 0.165}] [expr {$y + 1.305}] [expr {$replica_drain - 0.165}] $casc_pad1
    rect metal1 [expr {$replica_drain - 0.235}] [expr {$y + 1.0}] [expr {$replica_drain + 0.115}] [expr {$y + 1.535}]
    set x [lindex $cascode 3]
    via 1 $x [expr {($casc_pad0 + $casc_pad1) / 2.0}]
    vwire metal2 $x [expr {($casc_pad0 + $casc_pad1) / 2.0}] 31.5
    via 2 $trunk(casc) 31.5
    lappend reach(casc) 31.5
    hwire metal2 31.5 $x $trunk(casc)

    # main row in one well
    lassign [device pfet_01v8 XM16 11.5 $y 4 1 1 bottom] sense_strip m16_source
    set strips [device pfet_01v8 XM_mirror 13.48 $y 4 1 18 bottom]
    lassign [device pfet_01v8 XM23 37.39 $y 0.42 1 1 bottom] m23_source charge_strip
    rect nwell 10.9 25.3 59.8 33.4
    tap_rail n 11.0 59.5 $rail

    # sources and dummies up to the rail, drains to their tracks
    foreach x [list $m16_source $m23_source] {
        strip $x $y $rail
    }
    set units {A B C D D C B A}
    foreach k {A B C D} {
        set drains($k) {}
    }
    for {set k 0} {$k <= 18} {incr k} {
        set x [lindex $strips $k]
        if {$k % 2 || $k == 0 || $k == 18} {
            strip $x $top $rail
        } else {
            lappend drains([lindex $units [expr {$k / 2 - 1}]]) $x
        }
    }
    set first [lindex $strips 0]
    set last [lindex $strips end]
    rect metal1 [expr {$first - 0.115}] $pad0 [expr {$first + 0.6}] [expr {$y + 0.1}]
    rect metal1 [expr {$last - 0.6}] $pad0 [expr {$last + 0.115}] [expr {$y + 0.1}]

    bar drain 26.4 [concat $replica_source $drains(A)]
    bar xc 27.2 [concat $xc $drains(B)]
    bar tail_a 28.0 $drains(C)
    bar tail_b 28.8 $drains(D)
    bar icharge 29.6 $icharge

    # pg: the copies' gates on metal1, M16, M23 and M9 on metal2
    set bar0 [expr {[lindex $strips 1] + 0.165}]
    set bar1 [expr {[lindex $strips 17] - 0.165}]
    rect metal1 $bar0 $pad0 $bar1 $pad1
    set ends [list [expr {$sense_strip + 0.645}] [expr {$bar0 + 0.5}] [expr {$bar1 - 0.5}] \
        [expr {$m23_source + 0.645}]]
    foreach x $ends {
        via 1 $x $pg_y
    }
    hwire metal2 $pg_y [lindex $ends 0] $logic_pg

    # sense from M16, charge from M23 to M24
    strip $sense_strip $top 30.9
    bar sense 30.9 [list $sense_strip]
    strip $charge_strip [expr {$y + 0.42}] 32.1
    via 1 $charge_strip 32.1
    via 1 $charge_x 32.1
    hwire metal2 32.1 $charge_strip $charge_x
}

# both MIMs over the devices: C1 on the left with its bottom plate's contact strip at the cell's edge, C2 on
# the right; the trunks run up the channel between them
proc ref_capacitors {} {
    global trunk
    # The generator stops at 30 um; its limits are lifted for the schematic's 35 um C1.
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC1 w 35 l 35 nx 1 ny 1 wmax 35 lmax 35
    select cell XC1
    sideways
    select cell XC1
    move to 0um 0um
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC2 w 20 l 20 nx 1 ny 1
    select cell XC2
    move to 44.8um 15.0um
    select clear

    # C1's bottom plate widened into the vdd trunk, C2's into the vss trunk
    rect metal3 36.8 0 37.6 35.4
    rect metal3 44.1 10.4 44.9 35.4
    stack 1 3 $trunk(vdd) 32.84
    foreach y {10.79 16.04} {
        stack 1 3 $trunk(vss) $y
    }

    # top plates out to their trunks on metal4
    via 3 $trunk(drain) 14.5
    hwire metal4 14.5 36.3 $trunk(drain) 0.6
    via 3 $trunk(delay) 23.0
    hwire metal4 23.0 $trunk(delay) 45.5 0.6
}

proc ref_draw {} {
    global trunk reach ready_x
    load ct_ref -silent
    array set trunk {vdd 37.23 vss 44.42 drain 38.3 top 39.15 sfo 40.0 casc 40.85 sense 41.7 iptat 42.55 delay 43.4}

    ref_string
    ref_units
    tap_rail p 0.5 66.9 15.8
    ref_followers
    ref_logic
    ref_mirror
    ref_capacitors

    foreach net {drain top sfo casc sense iptat delay} {
        vwire metal3 $trunk($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] 0.5
    }

    # ports in schematic order
    pin vdd metal1 11.0 32.6 12.0 33.08 1
    pin vss metal1 0.5 15.8 1.5 16.28 2
    pin en metal1 45.3 23.54 45.8 23.86 3
    pin gate metal1 27.31 22.56 28.27 22.79 4
    pin top metal3 38.9 9.0 39.4 9.5 5
    pin iptat metal1 6.31 15.16 7.0 15.39 6
    pin icharge metal2 2.0 29.45 3.0 29.75 7
    pin tail_a metal2 22.0 27.85 23.0 28.15 8
    pin tail_b metal2 24.2 28.65 26.2 28.95 9
    pin pg metal1 16.0 25.565 17.0 25.795 10
    pin sfo metal3 39.75 14.0 40.25 14.5 11
    pin ready metal1 [expr {$ready_x - 0.115}] 24.0 [expr {$ready_x + 0.115}] 25.0 12
    select clear
}

ref_draw
load ct_ref
gds write ../ct_ref.gds
quit -noprompt
