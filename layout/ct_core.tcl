drc off
set here [file dirname [info script]]
foreach name {draw ct_bank ct_comp ct_latch ct_timing} {
    source [file join $here $name.tcl]
}

# core
proc core_draw {} {
    ct_bank::draw_bank
    ct_comp_draw
    ct_latch_draw
    ct_timing_draw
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
    pin clk metal2 7.175 [expr {$latch_y + 10.7}] 7.475 [expr {$latch_y + 11.16}] 20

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
    # each bank has its own gate lines, so that it can take a new code only while its node is in reset
    for {set bit 0} {$bit < 6} {incr bit} {
        set y [expr {-1.8 - 0.6 * $bit}]
        hwire metal1 $y $left -1.0 0.32
        hwire metal1 $y 1.0 $right 0.32
        pin ga$bit metal1 -2.0 [expr {$y - 0.16}] -1.0 [expr {$y + 0.16}] [expr {8 + $bit}]
        pin gb$bit metal1 1.0 [expr {$y - 0.16}] 2.0 [expr {$y + 0.16}] [expr {14 + $bit}]
    }
}

core_draw
load ct_core
gds write ../ct_core.gds
quit -noprompt
