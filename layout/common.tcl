# Drawing steps shared by the core cells

# Snap a coordinate to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a wire of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } elseif {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        error "wire on $layer is neither horizontal nor vertical"
    }
}

# Draw one kit device into a cell of its own and return its bounding box
proc device {name generator parameters} {
    load $name
    box values 0 0 0 0
    set merged [dict merge [sg13g2::${generator}_defaults] $parameters]
    sg13g2::${generator}_draw $merged
    select top cell
    set bounds [box values]
    return $bounds
}

# Place a cell with its own origin at x, y
proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [snap $x]um [snap $y]um
}

# Via metal layers, from the cut to the layer below and above
array set via_below {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5}
array set via_above {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}

# Paint one via cut at x, y with its two metals
# The metals overhang the cut by 0.05 um along the axis named and by
# 0.005 um across it, which meets the end-of-line enclosure of Via1 to Via4.
proc via {cut x y {below v} {above v}} {
    global via_below via_above
    if {$cut eq "via5"} {
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        return
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach layer [list $via_below($cut) $via_above($cut)] axis [list $below $above] {
        if {$axis eq "v"} {
            rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } elseif {$axis eq "h"} {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        } else {
            rect $layer [expr {$x - $axis}] [expr {$y - $axis}] [expr {$x + $axis}] [expr {$y + $axis}]
        }
    }
}

# Stack vias from one metal up to another at x, y
proc stack {x y from to {pad 0.2}} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y $pad $pad
    }
}

# Substrate tie: p+ diffusion with a contact row under Metal1
proc ptap {x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# Well tie: n+ diffusion with a contact row under Metal1
proc ntap {x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# Label a port on metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# Mark a drawn rppd with EXTBlock, which Magic's GDS leaves out
# The block covers the p+ implant of the heads and the salicide block of
# the body, as the kit's own PCell draws it. Mask hints are read in um.
proc extblock {cell width length} {
    set half [expr {$width / 2.0}]
    set head [expr {$length / 2.0 + 0.43 + 0.18}]
    set body [expr {$length / 2.0}]
    set boxes {}
    foreach value [list \
            [expr {-$half - 0.18}] [expr {-$head}] [expr {$half + 0.18}] $head \
            [expr {-$half - 0.2}] [expr {-$body}] [expr {$half + 0.2}] $body] {
        lappend boxes [snap $value]
    }
    load $cell
    property MASKHINTS_EXTBLOCK $boxes
}
