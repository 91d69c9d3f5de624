# mixint layout

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in the schematic
set discharge_w 2.0
set discharge_l 0.5
set switch_w 2.0
set switch_l 0.13
set precharge_w 1.0
set precharge_l 0.13
set coupling_w 8.0
set coupling_l 8.0
set integrating_w 9.0
set integrating_l 9.0
set bias_w 0.5
set bias_l 21.0

# Each discharge device and each template switch is split in two halves,
# which sit on the diagonals of a cross-coupled quad: side A (gp, tp, outn)
# at the upper right and lower left, side B (gn, tn, outp) at the other two.
set halves 2
set unit_dis [expr {$discharge_w / $halves}]
set unit_sw [expr {$switch_w / $halves}]

# Spacing
set gap 0.4
set track_pitch 0.45

# Derived device geometry (generator rules, one finger, contacts both ends)
proc half_length {l} { return [expr {$l / 2.0 + 0.34}] }
proc contact_x {l} { return [expr {$l / 2.0 + 0.19}] }
proc gate_y {w} { return [expr {$w / 2.0 + 0.22}] }

# Draw the devices
# Gate vias are left out, and each used gate contact gets its own, because
# the generator's gate pads fall short of the Metal1 and Metal2 minimum areas.
set mos {topc 1 botc 1 viagate 0 doports 0}
set bare {viasrc 0 viadrn 0}
device mixint_dis sg13_lv_nmos [dict merge $mos [list w $unit_dis l $discharge_l]]
device mixint_dummy sg13_lv_nmos [dict merge $mos $bare [list w $unit_dis l $discharge_l]]
device mixint_sw sg13_lv_nmos [dict merge $mos $bare [list w $unit_sw l $switch_l]]
device mixint_pre sg13_lv_pmos [dict merge $mos [list botc 0 viasrc 0 w $precharge_w l $precharge_l]]
set cpl_box [device mixint_cpl cap_cmim [list w $coupling_w l $coupling_l doports 0]]
set int_box [device mixint_int cap_cmim [list w $integrating_w l $integrating_l doports 0]]
set res_box [device mixint_res rppd [list w $bias_w l $bias_l bar 0 guard 0 doports 0]]
extblock mixint_res $bias_w $bias_l

# Gate contact patch, large enough for the Metal1 minimum area
proc gate_patch {x y w up} {
    set yc [expr {$y + $up * [gate_y $w]}]
    rect m1 [expr {$x - 0.2}] [expr {$yc - $up * 0.11}] [expr {$x + 0.2}] [expr {$yc + $up * 0.15}]
}

load mixint
box values 0 0 0 0

# Columns of the quad, left half; the right half mirrors it
set x_sw [expr {-($gap / 2.0 + [half_length $switch_l])}]
set x_dis [expr {$x_sw - [half_length $switch_l] - $gap - [half_length $discharge_l]}]
set x_dum [expr {$x_dis - 2 * [half_length $discharge_l] - $gap}]
set x_out [expr {$x_dis - [contact_x $discharge_l]}]
set x_tail [expr {$x_dis + [contact_x $discharge_l]}]
set x_edge [expr {$x_dum - [half_length $discharge_l]}]

# Rows and channel
set w_max [expr {max($unit_dis, $unit_sw)}]
set pad_dis [gate_y $unit_dis]
set pad_sw [gate_y $unit_sw]
set pad_reach [expr {max($pad_dis, $pad_sw) + 0.145}]
set channel [expr {2.5 * $track_pitch + 0.1 + 0.35}]
set y_row [expr {$channel + $pad_reach}]
# Track order reads the same from either end with A and B swapped, so
# every net of A has the mirror neighbours of its twin in B.
set tracks {}
foreach net {tp gn outn outp gp tn} index {0 1 2 3 4 5} {
    dict set tracks $net [expr {(2.5 - $index) * $track_pitch}]
}
set y_rail [expr {$y_row + $pad_reach + 0.35}]
set rail_h 0.5

# Place the quad and its end dummies
foreach row {1 -1} orient {0 v} {
    set y [expr {$row * $y_row}]
    foreach side {-1 1} {
        place mixint_dis [expr {$side * $x_dis}] $y $orient
        place mixint_sw [expr {$side * $x_sw}] $y $orient
        place mixint_dummy [expr {$side * $x_dum}] $y $orient
        foreach x [list $x_dis $x_sw] w [list $unit_dis $unit_sw] {
            gate_patch [expr {$side * $x}] $y $w 1
            gate_patch [expr {$side * $x}] $y $w -1
        }
    }
}

# Nets of each quarter: row 1 holds A on the left, row -1 holds B on the left
proc side_nets {row side} {
    if {$row * $side < 0} {
        return {out outn gate gp tail tp}
    }
    return {out outp gate gn tail tn}
}

foreach row {1 -1} {
    set y [expr {$row * $y_row}]
    set sd_half [expr {min($unit_dis, $unit_sw) / 2.0 - 0.07}]

    # Join each discharge source to its switch drain
    foreach side {-1 1} {
        rect m1 [expr {$side * $x_tail}] [expr {$y - $sd_half}] \
            [expr {$side * ($x_sw - [contact_x $switch_l])}] [expr {$y + $sd_half}]
    }

    # Tie the switch sources and the dummies to the rail
    set y_src [expr {$row * ($y_rail + $rail_h)}]
    set x_src [expr {-$x_sw - [contact_x $switch_l] + 0.15}]
    set sw_half [expr {$unit_sw / 2.0 - 0.07}]
    rect m1 [expr {-$x_src}] [expr {$y - $sw_half}] $x_src [expr {$y + $sw_half}]
    rect m1 -0.15 $y 0.15 $y_src
    foreach side {-1 1} {
        set x [expr {$side * $x_dum}]
        set half [half_length $discharge_l]
        rect m1 [expr {$x - $half}] [expr {$y - $row * $pad_reach}] [expr {$x + $half}] $y_src
    }
    ptap [expr {$x_edge - 0.9}] [expr {$row * $y_rail}] [expr {-$x_edge + 0.9}] $y_src

    # Bring each terminal of row 1 down to its track on Metal3, and each
    # terminal of row -1 up on Metal5, so the two rows never share a layer
    foreach side {-1 1} {
        set nets [side_nets $row $side]
        set y_gate [expr {$y - $row * $pad_dis}]
        foreach terminal {out gate tail} x [list $x_out $x_dis $x_tail] {
            set net [dict get $nets $terminal]
            set xs [expr {$side * $x}]
            set yt [dict get $tracks $net]
            set ys [expr {$terminal eq "gate" ? $y_gate : $y}]
            if {$terminal eq "gate"} {
                via via1 $xs $ys h h
                rect m2 [expr {$xs - 0.13}] [expr {$ys + $row * 0.13}] \
                    [expr {$xs + 0.13}] [expr {$ys - $row * 0.45}]
            }
            if {$row == 1} {
                via via2 $xs $ys v v
                wire m3 0.2 $xs $ys $xs $yt
                via via3 $xs $yt v h
            } else {
                via via2 $xs $ys v 0.2
                via via3 $xs $ys 0.2 0.2
                via via4 $xs $ys 0.2 v
                wire m5 0.2 $xs $ys $xs $yt
                via via4 $xs $yt h v
            }
        }
    }

    # Template gates to their Metal1 track
    foreach side {-1 1} {
        set xs [expr {$side * $x_sw}]
        wire m1 0.2 $xs [expr {$y - $row * $pad_sw}] $xs 0
    }
}
wire m1 0.2 [expr {$x_sw - 0.1}] 0 [expr {-$x_sw + 0.1}] 0

# Channel tracks on Metal4
set x_exit [expr {$x_edge - 0.75}]
set x_gate_exit [expr {$x_exit - 0.3}]
set spans [dict create \
    tp [list $x_tail [expr {-$x_tail}]] \
    tn [list $x_tail [expr {-$x_tail}]] \
    gp [list $x_gate_exit [expr {-$x_dis}]] \
    gn [list $x_dis [expr {-$x_gate_exit}]] \
    outn [list $x_exit [expr {-$x_out}]] \
    outp [list $x_out [expr {-$x_exit}]]]
dict for {net span} $spans {
    set yt [dict get $tracks $net]
    wire m4 0.2 [expr {[lindex $span 0] - 0.15}] $yt [expr {[lindex $span 1] + 0.15}] $yt
}

# Precharge pair above row 1, drains on the template switch columns
# With no lower gate contact the generator centres the drawn cell, which
# puts the diffusion 0.095 um below the cell origin.
set nwell_bottom [expr {$y_rail + $rail_h + 0.6}]
set y_vdd [expr {$nwell_bottom + 0.31}]
set y_pre [expr {$y_vdd + 0.5 + 0.4 + $precharge_w / 2.0}]
set x_pre [expr {$x_sw - [contact_x $precharge_l]}]
set x_source [expr {$x_pre - [contact_x $precharge_l]}]
place mixint_pre $x_pre [expr {$y_pre + 0.095}] h
place mixint_pre [expr {-$x_pre}] [expr {$y_pre + 0.095}]
set y_rstb [expr {$y_pre + [gate_y $precharge_w] + 0.55}]
ntap [expr {$x_source - 0.3}] $y_vdd [expr {-$x_source + 0.3}] [expr {$y_vdd + 0.5}]
rect nwell [expr {$x_source - 0.61}] $nwell_bottom [expr {-$x_source + 0.61}] \
    [expr {$y_pre + $precharge_w / 2.0 + 0.31}]
foreach side {-1 1} net {outn outp} {
    set xs [expr {$side * $x_source}]
    rect m1 [expr {$xs - 0.15}] [expr {$y_vdd + 0.25}] [expr {$xs + 0.15}] $y_pre
    set xg [expr {$side * $x_pre}]
    gate_patch $xg $y_pre $precharge_w 1
    wire m1 0.2 $xg [expr {$y_pre + [gate_y $precharge_w]}] $xg $y_rstb
    set xd [expr {$side * $x_sw}]
    set yt [dict get $tracks $net]
    via via2 $xd $y_pre v v
    wire m3 0.2 $xd $y_pre $xd $yt
    via via3 $xd $yt v h
}
wire m1 0.26 [expr {$x_pre - 0.2}] $y_rstb [expr {-$x_pre + 0.2}] $y_rstb

# Join the two substrate rails at the quad ends
foreach side {-1 1} {
    set x [expr {$side * ($x_edge - 0.75)}]
    rect m1 [expr {$x - 0.15}] [expr {-$y_rail - $rail_h}] [expr {$x + 0.15}] [expr {$y_rail + $rail_h}]
}

# Gate bias resistors beside the quad
set x_res [expr {$x_gate_exit - 0.98}]
set head [expr {$bias_l / 2.0 + 0.24}]
foreach side {-1 1} {
    place mixint_res [expr {$side * $x_res}] 0
}

# Capacitor columns: coupling above the channel, integrating below it
set x_plate [expr {$x_res - 1.2}]
set y_cpl_bottom 1.2
set y_int_top -0.8
foreach side {-1 1} {
    set x_cpl [expr {$side * ($x_plate - [lindex $cpl_box 2])}]
    set x_int [expr {$side * ($x_plate - [lindex $int_box 2])}]
    place mixint_cpl $x_cpl [expr {$y_cpl_bottom - [lindex $cpl_box 1]}]
    place mixint_int $x_int [expr {$y_int_top - [lindex $int_box 3]}]
}

# Gate nodes: Metal3 up beside the resistor to its upper head, then
# Metal5 to the coupling capacitor's bottom plate
set y_head [expr {$bias_l / 2.0 + 0.24}]
foreach side {1 -1} net {gp gn} {
    set xr [expr {$side * $x_res}]
    set xg [expr {$side * $x_gate_exit}]
    set yt [dict get $tracks $net]
    via via3 $xg $yt v h
    wire m3 0.2 $xg $yt $xg $y_head
    wire m2 0.26 $xr $y_head $xg $y_head
    via via2 $xg $y_head h v
    via via3 $xg $y_head 0.2 0.2
    via via4 $xg $y_head 0.2 0.2
    rect m5 [expr {$xg + $side * 0.2}] [expr {$y_head + 0.2}] [expr {$side * ($x_plate - 0.4)}] \
        [expr {$y_cpl_bottom + [lindex $cpl_box 3] - [lindex $cpl_box 1] - 0.2}]
}

# Bias line across the lower heads
wire m2 0.26 [expr {-$x_res}] [expr {-$y_head}] $x_res [expr {-$y_head}]

# Integrating nodes: Metal4 track out, Metal5 down to a common height,
# then TopVia1 and TopMetal1 onto the integrating capacitor's top plate
set int_top [expr {$y_int_top - 0.8}]
set y_top_via [expr {[dict get $tracks tn] + 0.2}]
foreach side {1 -1} net {outn outp} {
    set xe [expr {$side * $x_exit}]
    set yt [dict get $tracks $net]
    via via4 $xe $yt h v
    wire m5 0.4 $xe [expr {$yt + 0.2}] $xe $y_top_via
    via via5 $xe $y_top_via
    set x_far [expr {$side * ($x_plate - ([lindex $int_box 2] - [lindex $int_box 0]) / 2.0)}]
    rect m6 [expr {$xe + $side * 0.82}] [expr {$y_top_via + 0.82}] $x_far [expr {$int_top - 0.6}]
}

# Integrating capacitor bottom plates to the lower substrate rail
foreach side {-1 1} {
    set xv [expr {$side * ($x_edge - 0.75)}]
    set yv [expr {-$y_rail - $rail_h / 2.0}]
    stack $xv $yv 1 5
    rect m5 [expr {$xv - $side * 0.2}] [expr {$yv - 0.2}] [expr {$side * ($x_plate - 0.4)}] [expr {$yv + 0.2}]
}

# Ports
set cpl_top [expr {$y_cpl_bottom + ([lindex $cpl_box 3] - [lindex $cpl_box 1]) / 2.0}]
set int_mid [expr {$y_int_top - ([lindex $int_box 3] - [lindex $int_box 1]) / 2.0}]
set x_cpl_mid [expr {$x_plate - ([lindex $cpl_box 2] - [lindex $cpl_box 0]) / 2.0}]
set x_int_mid [expr {$x_plate - ([lindex $int_box 2] - [lindex $int_box 0]) / 2.0}]
pin inp m6 [expr {$x_cpl_mid - 1}] [expr {$cpl_top - 1}] [expr {$x_cpl_mid + 1}] [expr {$cpl_top + 1}]
pin inn m6 [expr {-$x_cpl_mid - 1}] [expr {$cpl_top - 1}] [expr {-$x_cpl_mid + 1}] [expr {$cpl_top + 1}]
pin outn m6 [expr {$x_int_mid - 1}] [expr {$int_mid - 1}] [expr {$x_int_mid + 1}] [expr {$int_mid + 1}]
pin outp m6 [expr {-$x_int_mid - 1}] [expr {$int_mid - 1}] [expr {-$x_int_mid + 1}] [expr {$int_mid + 1}]
pin tmpl m1 -0.2 -0.1 0.2 0.1
pin rstb m1 -0.2 [expr {$y_rstb - 0.1}] 0.2 [expr {$y_rstb + 0.1}]
pin vbmix m2 -0.2 [expr {-$y_head - 0.1}] 0.2 [expr {-$y_head + 0.1}]
pin vdd m1 -0.2 [expr {$y_vdd + 0.15}] 0.2 [expr {$y_vdd + 0.35}]
pin vss m1 -0.2 [expr {$y_rail + 0.15}] 0.2 [expr {$y_rail + 0.35}]

# Write the layout
gds write mixint
quit -noprompt
