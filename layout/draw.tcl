# shapes, in microns
proc area {x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

proc pin {name layer x0 y0 x1 y1 {index ""}} {
    tag $name $layer $x0 $y0 $x1 $y1
    port make {*}$index
}

# one via between two metals at (x, y), with its landing pads
proc via {lower x y} {
    switch $lower {
        1 {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        2 {
            rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        3 {
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
}

proc stack {low high x y} {
    for {set metal $low} {$metal < $high} {incr metal} {
        via $metal $x $y
    }
}

# wires of width w, horizontal at y or vertical at x, running half a width past each end so that corners fill
proc hwire {layer y x0 x1 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# width of a drawn cell whose lower left corner is at the origin
proc width {cell} {
    load $cell
    select top cell
    set right [lindex [box values] 2]
    return [expr {round($right * [cif scale out] * 1000) / 1000.0}]
}

# a cell with its lower left corner at (x, y), or mirrored left to right with its lower right corner there
proc place_cell {cell x y {mirrored 0}} {
    set at [list [format %.3fum $x] [format %.3fum $y]]
    if {$mirrored} {
        getcell $cell h child 0 0 parent {*}$at
    } else {
        getcell $cell child 0 0 parent {*}$at
    }
}

# a metal1 strip 0.23 wide, as the generators draw a source or drain, carried from one height to another
proc strip {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

# substrate (p) or well (n) tap under a metal1 rail from x0 to x1, rail bottom at y
proc tap_rail {kind x0 x1 y} {
    rect metal1 $x0 $y $x1 [expr {$y + 0.48}]
    set diffusion [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diffusion [expr {$x0 + 0.2}] [expr {$y + 0.09}] [expr {$x1 - 0.2}] [expr {$y + 0.39}]
    rect $contact [expr {$x0 + 0.35}] [expr {$y + 0.155}] [expr {$x1 - 0.35}] [expr {$y + 0.325}]
    rect locali [expr {$x0 + 0.27}] [expr {$y + 0.155}] [expr {$x1 - 0.27}] [expr {$y + 0.325}]
    rect viali [expr {$x0 + 0.4}] [expr {$y + 0.155}] [expr {$x1 - 0.4}] [expr {$y + 0.325}]
}

# metal2 bar at y joining metal1 strips at xs, and the net's metal3 trunk where the block keeps one in the
# global arrays trunk and reach
proc bar {net y xs {w 0.3}} {
    global trunk reach
    foreach x $xs {
        via 1 $x $y
    }
    set ends $xs
    if {[info exists trunk($net)]} {
        lappend ends $trunk($net)
        via 2 $trunk($net) $y
        lappend reach($net) $y
    }
    hwire metal2 $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $w
}

# kit transistor with its diffusion's lower left corner at (x, y) and its gate pads on top, at the bottom or
# absent; returns the centres of its source and drain strips
proc device {type name x y w l nf {pads top}} {
    set left $x
    set below 0.13
    if {[string match p* $type]} {
        set left [expr {$x - 0.18}]
        set below [expr {$pads eq "bottom" ? 0.5 : 0.31}]
    }
    area $left [expr {$y - $below}] $left [expr {$y - $below}]
    set top [expr {$pads eq "top"}]
    set bottom [expr {$pads eq "bottom"}]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc $top botc $bottom
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + 0.145 + $k * ($l + 0.29)}]
    }
    return $strips
}
