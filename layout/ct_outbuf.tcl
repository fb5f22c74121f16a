drc off
source [file join [file dirname [info script]] draw.tcl]

proc ct_outbuf_draw {} {
    load ct_outbuf -silent

    # vertical plan: nfet tops and pfet bottoms line up across the gate row
    set nmos_top 3.0
    set pmos_bottom 4.3
    set gate_y 3.6
    set rail_high 8.8
    set cell_height [expr {$rail_high + 0.48}]

    # one column per stage, gate pad on its left, drain strip on its right
    set stages {
        {MN1 MP1 0.42 0.84 in  mid 1.2}
        {MN2 MP2 2    4    mid out 2.8}
    }
    set cell_width 3.8

    foreach stage $stages {
        lassign $stage nmos pmos nw pw input output x
        device nfet_01v8 X$nmos [expr {$x - 0.365}] [expr {$nmos_top - $nw}] $nw 0.15 1 none
        device pfet_01v8 X$pmos [expr {$x - 0.365}] $pmos_bottom $pw 0.15 1 none

        # sources to the rails
        rect metal1 [expr {$x - 0.335}] 0.48 [expr {$x - 0.105}] [expr {$nmos_top - $nw}]
        rect metal1 [expr {$x - 0.335}] [expr {$pmos_bottom + $pw}] [expr {$x - 0.105}] $rail_high

        # drains joined across the gate row
        rect metal1 [expr {$x + 0.105}] $nmos_top [expr {$x + 0.335}] $pmos_bottom

        # shared gate and its contact
        set pad [expr {$x - 0.5}]
        rect poly [expr {$x - 0.075}] [expr {$nmos_top + 0.05}] [expr {$x + 0.075}] [expr {$pmos_bottom - 0.05}]
        rect poly $pad [expr {$gate_y - 0.075}] $x [expr {$gate_y + 0.075}]
        rect poly [expr {$pad - 0.135}] [expr {$gate_y - 0.175}] [expr {$pad + 0.135}] [expr {$gate_y + 0.175}]
        square pcontact $pad $gate_y 0.085
        rect locali [expr {$pad - 0.085}] [expr {$gate_y - 0.175}] [expr {$pad + 0.085}] [expr {$gate_y + 0.175}]
        square viali $pad $gate_y 0.085
        square metal1 $pad $gate_y 0.16
        set gate_x($input) $pad
        set drain_x($output) [expr {$x + 0.22}]
    }

    # in from the left edge, mid between the stages, out to the right edge
    hwire metal1 $gate_y 0.15 $gate_x(in)
    hwire metal1 $gate_y $drain_x(mid) $gate_x(mid)
    hwire metal1 $gate_y $drain_x(out) [expr {$cell_width - 0.15}]

    # substrate tap under vss
    rect psubdiff 0.2 0.14 [expr {$cell_width - 0.2}] 0.44
    rect psubdiffcont 0.35 0.205 [expr {$cell_width - 0.35}] 0.375
    rect locali 0.27 0.205 [expr {$cell_width - 0.27}] 0.375
    rect viali 0.4 0.205 [expr {$cell_width - 0.4}] 0.375

    # well and its tap under vdd
    rect nwell 0 [expr {$pmos_bottom - 0.31}] $cell_width [expr {$cell_height + 0.1}]
    set y $rail_high
    rect nsubdiff 0.2 [expr {$y + 0.09}] [expr {$cell_width - 0.2}] [expr {$y + 0.39}]
    rect nsubdiffcont 0.35 [expr {$y + 0.155}] [expr {$cell_width - 0.35}] [expr {$y + 0.325}]
    rect locali 0.27 [expr {$y + 0.155}] [expr {$cell_width - 0.27}] [expr {$y + 0.325}]
    rect viali 0.4 [expr {$y + 0.155}] [expr {$cell_width - 0.4}] [expr {$y + 0.325}]

    # ports in schematic order
    pin vdd metal1 0 $rail_high $cell_width $cell_height 1
    pin vss metal1 0 0 $cell_width 0.48 2
    pin in metal1 0 [expr {$gate_y - 0.15}] 0.5 [expr {$gate_y + 0.15}] 3
    pin out metal1 [expr {$cell_width - 0.5}] [expr {$gate_y - 0.15}] $cell_width [expr {$gate_y + 0.15}] 4
    select clear
}

ct_outbuf_draw
load ct_outbuf
gds write ../ct_outbuf.gds
quit -noprompt
