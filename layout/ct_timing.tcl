proc ct_timing_draw {{side 15.05}} {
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
