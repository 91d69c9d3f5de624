# latch layout

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in the schematic
set pair_w 3.0
set pair_l 1.0
set tail_w 4.0
set tail_l 0.13
set cross_n_w 2.0
set cross_n_l 0.2
set cross_p_w 2.0
set cross_p_l 0.2
set reset_w 1.0
set reset_l 0.13
set sr_p_w 0.6
set sr_n_w 0.3
set hold_p_w 1.0
set hold_n_w 0.4
set seen_w 0.5
set buf_p_w 1.0
set buf_n_w 0.5
set logic_l 0.13

# Rows from the bottom up: kind, then devices as {left gate right w l}.
# A device whose three nets are the row's rail is a dummy.
set pw $pair_w
set pl $pair_l
set ll $logic_l
set rows [list \
    [list n {vss vss vss 3.0 1.0} \
        [list da inp stail $pw $pl] [list stail inn db $pw $pl] \
        [list da inp stail $pw $pl] [list stail inn db $pw $pl] {vss vss vss 3.0 1.0}] \
    [list n {vss vss vss 3.0 1.0} \
        [list db thp ttail $pw $pl] [list ttail thn da $pw $pl] \
        [list db thp ttail $pw $pl] [list ttail thn da $pw $pl] {vss vss vss 3.0 1.0}] \
    [list n [list stail lclk vss $tail_w $tail_l] [list oa ob da $cross_n_w $cross_n_l] \
        [list db oa ob $cross_n_w $cross_n_l] [list vss lclk ttail $tail_w $tail_l]] \
    [list p [list da lclk vdd $reset_w $reset_l] [list oa lclk vdd $reset_w $reset_l] \
        [list oa ob vdd $cross_p_w $cross_p_l] [list vdd oa ob $cross_p_w $cross_p_l] \
        [list vdd lclk ob $reset_w $reset_l] [list vdd lclk db $reset_w $reset_l]] \
    [list n [list set oa vss $sr_n_w $ll] [list vss ob reset $sr_n_w $ll] \
        [list qi reset vss $hold_n_w $ll] [list vss qbi qi $hold_n_w $ll] \
        [list qbi set vss $hold_n_w $ll] [list vss qi qbi $hold_n_w $ll] \
        [list vn oa v_x $seen_w $ll] [list v_x ob vss $seen_w $ll] \
        [list q qbi vss $buf_n_w $ll] [list vss qi qb $buf_n_w $ll] \
        [list vb vn vss $buf_n_w $ll] [list vss vb valid $buf_n_w $ll]] \
    [list p [list set oa vdd $sr_p_w $ll] [list vdd ob reset $sr_p_w $ll] \
        [list hq_x reset vdd $hold_p_w $ll] [list hq_x qbi qi $hold_p_w $ll] \
        [list hqb_x set vdd $hold_p_w $ll] [list hqb_x qi qbi $hold_p_w $ll] \
        [list vn oa vdd $seen_w $ll] [list vdd ob vn $seen_w $ll] \
        [list q qbi vdd $buf_p_w $ll] [list vdd qi qb $buf_p_w $ll] \
        [list vb vn vdd $buf_p_w $ll] [list vdd vb valid $buf_p_w $ll]] \
    ]

# Channel tracks above each row, from the bottom up
set tracks [list \
    {da db stail inp inn} \
    {db da ttail thp thn} \
    {stail ttail da db oa ob lclk} \
    {da db oa ob lclk} \
    {set reset qi qbi vn v_x q qb vb valid oa ob} \
    {set reset hq_x hqb_x qi qbi vn q qb vb valid oa ob} \
    ]

# Metal4 trunks to the right of the rows, for nets that leave a row
set trunks {{da 0.6} {db 9.0} stail ttail oa ob lclk set reset qi qbi vn vb q qb valid}

# Ports labelled on their tracks
set ports {inp inn thp thn lclk q qb valid}

# Spacing
set gap 0.4
set pitch 0.45
set clear 0.35
set rail_h 0.5

# Contact centres at least 0.465 um from the gate centre, so the Metal2
# risers of source, gate and drain keep their spacing on short devices.
proc contact_x {l} { return [expr {max($l / 2.0 + 0.19, 0.465)}] }
proc half_width {l} { return [expr {[contact_x $l] + 0.15}] }

# Draw one device cell a size and via set, named after them
proc mos_cell {kind w l left_via right_via} {
    set name [format "latch_%s_%s_%s_%d%d" $kind $w $l $left_via $right_via]
    set name [string map {. p} $name]
    global drawn
    if {![info exists drawn($name)]} {
        set drawn($name) 1
        set generator [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set spacing [expr {[contact_x $l] - $l / 2.0}]
        device $name $generator [list w $w l $l topc 1 botc 0 viagate 0 doports 0 \
            gate_to_diffcont $spacing viadrn [expr {$left_via * 100}] viasrc [expr {$right_via * 100}]]
    }
    return $name
}

# Draw the device cells, then start the top cell
set index 0
foreach row $rows {
    set kind [lindex $row 0]
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    set cells {}
    foreach dev [lrange $row 1 end] {
        lassign $dev left gate right w l
        lappend cells [mos_cell $kind $w $l [expr {$left ne $rail}] [expr {$right ne $rail}]]
    }
    set row_cells($index) $cells
    incr index
}
load latch
box values 0 0 0 0

# Place each row with its rail below and its channel above
set y 0.0
set x_end 0.0
set index 0
foreach row $rows row_tracks $tracks {
    set kind [lindex $row 0]
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    set devices [lrange $row 1 end]
    set w_max 0.0
    foreach dev $devices { set w_max [expr {max($w_max, [lindex $dev 3])}] }

    # Rail
    set rail_bottom $y
    set rail_top [expr {$y + $rail_h}]
    set y_row [expr {$rail_top + 0.4 + $w_max / 2.0}]
    set pad_top [expr {$y_row + $w_max / 2.0 + 0.22 + 0.15}]
    set track_y0 [expr {$pad_top + $clear}]
    foreach net $row_tracks i [lsearch -all $row_tracks *] {
        set track_y($index,$net) [expr {$track_y0 + $i * $pitch}]
    }
    set y [expr {$track_y0 + ([llength $row_tracks] - 1) * $pitch + $clear + 0.1}]

    # Devices left to right
    set x 0.0
    foreach dev $devices cell $row_cells($index) {
        lassign $dev left gate right w l
        set sd [contact_x $l]
        set xc [expr {$x + [half_width $l]}]
        place $cell $xc [expr {$y_row + 0.095}]
        set y_pad [expr {$y_row + $w / 2.0 + 0.22}]

        # Dummy: every terminal on the rail
        if {$left eq $rail && $gate eq $rail && $right eq $rail} {
            rect m1 [expr {$xc - [half_width $l]}] [expr {$rail_top - 0.1}] [expr {$xc + [half_width $l]}] [expr {$y_pad + 0.15}]
            set x [expr {$xc + [half_width $l] + $gap}]
            continue
        }

        # Source and drain: the rail by Metal1, signals by Metal2 risers
        foreach net [list $left $right] xs [list [expr {$xc - $sd}] [expr {$xc + $sd}]] {
            if {$net eq $rail} {
                rect m1 [expr {$xs - 0.15}] [expr {$rail_top - 0.1}] [expr {$xs + 0.15}] $y_row
            } else {
                if {$w < 0.7} {
                    rect m1 [expr {$xs - 0.15}] [expr {$y_row - $w / 2.0 - 0.2}] [expr {$xs + 0.15}] $y_row
                }
                rect m2 [expr {$xs - 0.1}] $y_row [expr {$xs + 0.1}] [expr {$track_y($index,$net) + 0.15}]
                via via2 $xs $track_y($index,$net) v h
                lappend reach($index,$net) $xs
            }
        }

        # Gate from its upper contact
        rect m1 [expr {$xc - 0.2}] [expr {$y_pad - 0.11}] [expr {$xc + 0.2}] [expr {$y_pad + 0.15}]
        via via1 $xc $y_pad h v
        rect m2 [expr {$xc - 0.1}] $y_pad [expr {$xc + 0.1}] [expr {$track_y($index,$gate) + 0.15}]
        via via2 $xc $track_y($index,$gate) v h
        lappend reach($index,$gate) $xc

        set x [expr {$xc + [half_width $l] + $gap}]
    }
    set x_end [expr {max($x_end, $x)}]
    set row_kind($index) $kind
    set row_span($index) [list $rail_bottom $rail_top $y_row $w_max $x]
    incr index
}
set row_count $index
set y_top $y

# Trunk columns: at the x given, or else in turn to the right of the widest row
set x_trunk [expr {$x_end + 0.5}]
set trunk_nets {}
foreach entry $trunks {
    set net [lindex $entry 0]
    lappend trunk_nets $net
    if {[llength $entry] > 1} {
        set trunk_x($net) [lindex $entry 1]
    } else {
        set trunk_x($net) $x_trunk
        set x_trunk [expr {$x_trunk + 0.5}]
    }
}

# Tracks on Metal3, out to the net's trunk where it has one
for {set index 0} {$index < $row_count} {incr index} {
    foreach net [lindex $tracks $index] {
        if {![info exists reach($index,$net)]} {
            error "row $index has a track for $net but no terminal on it"
        }
        set xs [lsort -real $reach($index,$net)]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {[lindex $xs end] + 0.15}]
        if {[info exists trunk_x($net)]} {
            set x1 [expr {min($x1, $trunk_x($net) - 0.15)}]
            set x2 [expr {max($x2, $trunk_x($net) + 0.15)}]
            via via3 $trunk_x($net) $track_y($index,$net) h v
            lappend trunk_y($net) $track_y($index,$net)
        }
        if {$x2 - $x1 < 1.0} { set x2 [expr {$x1 + 1.0}] }
        wire m3 0.2 $x1 $track_y($index,$net) $x2 $track_y($index,$net)
    }
}

# Trunks on Metal4
foreach net $trunk_nets {
    set ys [lsort -real $trunk_y($net)]
    wire m4 0.2 $trunk_x($net) [expr {[lindex $ys 0] - 0.15}] $trunk_x($net) [expr {[lindex $ys end] + 0.15}]
}

# Rails, wells and the supply trunks on Metal2 at the left
set x_vss -1.0
set x_vdd -1.8
for {set index 0} {$index < $row_count} {incr index} {
    lassign $row_span($index) rail_bottom rail_top y_row w_max x_row
    set y_mid [expr {($rail_bottom + $rail_top) / 2.0}]
    set x_row [expr {$x_row - $gap}]
    if {$row_kind($index) eq "n"} {
        ptap -0.4 $rail_bottom $x_row $rail_top
        rect m1 [expr {$x_vss - 0.2}] [expr {$rail_bottom + 0.02}] 0 [expr {$rail_top - 0.02}]
        via via1 $x_vss $y_mid 0.2 v
    } else {
        ntap -0.4 $rail_bottom $x_row $rail_top
        rect m1 [expr {$x_vdd - 0.2}] [expr {$rail_bottom + 0.02}] 0 [expr {$rail_top - 0.02}]
        via via1 $x_vdd $y_mid 0.2 v
        rect nwell -0.71 [expr {$rail_bottom - 0.31}] [expr {$x_row + 0.31}] \
            [expr {$y_row + $w_max / 2.0 + 0.31}]
    }
    lappend supply_y([expr {$row_kind($index) eq "n" ? "vss" : "vdd"}]) $y_mid
}
foreach net {vss vdd} x [list $x_vss $x_vdd] {
    if {[info exists supply_y($net)]} {
        set ys [lsort -real $supply_y($net)]
        wire m2 0.2 $x [expr {[lindex $ys 0] - 0.15}] $x [expr {max([lindex $ys end], [lindex $ys 0] + 0.7) + 0.15}]
        pin $net m2 [expr {$x - 0.1}] [lindex $ys 0] [expr {$x + 0.1}] [expr {[lindex $ys 0] + 0.1}]
    }
}

# Port labels on the first track of each port net
foreach net $ports {
    for {set index 0} {$index < $row_count} {incr index} {
        if {[info exists track_y($index,$net)]} {
            set xs [lsort -real $reach($index,$net)]
            set xp [lindex $xs 0]
            set yp $track_y($index,$net)
            pin $net m3 [expr {$xp - 0.1}] [expr {$yp - 0.1}] [expr {$xp + 0.1}] [expr {$yp + 0.1}]
            break
        }
    }
}

# Write the layout
gds write latch
quit -noprompt
