# latch layout

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in the schematic (width of the whole device)
set pair_w 40.0
set pair_l 0.13
set pair_fingers 8
set tail_w 6.0
set tail_l 0.5
set tail_fingers 2
set diode_w 1.0
set diode_l 0.5
set cross_n_w 64.0
set cross_n_l 0.5
set cross_n_fingers 16
set cross_p_w 12.0
set cross_p_l 0.25
set cross_p_fingers 4
set precharge_w 1.0
set reference_w 0.5
set reference_l 7.0
set switch_w 2.0
set off_w 0.3
set enable_p_w 0.5
set enable_n_w 1.0
set valid_inv_p_w 0.5
set valid_inv_n_w 0.3
set sr_p_w 0.6
set sr_n_w 0.3
set hold_p_w 1.0
set hold_n_w 0.4
set buf_p_w 1.0
set buf_n_w 0.5
set nor_p_w 1.0
set nor_n_w 0.3
set nand_p_w 0.5
set nand_n_w 0.6
set inv_p_w 0.5
set inv_n_w 0.3
set valid_p_w 3.0
set valid_n_w 0.6
set logic_l 0.13

# Fingers of two twin devices in groups of four, each device beside a
# mirrored copy of itself, with a dummy at each end of the row. The order
# {a b b' a'} is common-centroid; every finger then meets its neighbour
# on a shared net.
proc mirrored {dev} {
    lassign $dev left gate right w l
    return [list $right $gate $left $w $l]
}
proc groups {order first second count dummy} {
    set row [list $dummy]
    for {set i 0} {$i < $count} {incr i} {
        foreach item $order {
            switch $item {
                a { lappend row $first }
                b { lappend row $second }
                a' { lappend row [mirrored $first] }
                b' { lappend row [mirrored $second] }
            }
        }
    }
    lappend row $dummy
    return $row
}

# Rows from the bottom up: kind, then devices as {left gate right w l}.
# A device whose three nets are the row's rail is a dummy.
set pw [expr {$pair_w / $pair_fingers}]
set tw [expr {$tail_w / $tail_fingers}]
set nw [expr {$cross_n_w / $cross_n_fingers}]
set cw [expr {$cross_p_w / $cross_p_fingers}]
set ll $logic_l
set half_cross [expr {$cross_n_fingers / 2}]
set rows [list \
    [concat n [groups {a b b' a'} [list da inp stail $pw $pair_l] [list stail inn db $pw $pair_l] \
        [expr {$pair_fingers / 2}] [list vss vss vss $pw $pair_l]]] \
    [concat n [groups {a b b' a'} [list da thn ttail $pw $pair_l] [list ttail thp db $pw $pair_l] \
        [expr {$pair_fingers / 2}] [list vss vss vss $pw $pair_l]]] \
    [concat n [groups {a a' b' b} [list oa ob da $nw $cross_n_l] [list db oa ob $nw $cross_n_l] \
        [expr {$half_cross / 2}] [list vss vss vss $nw $cross_n_l]]] \
    [concat n [groups {b b' a' a} [list oa ob da $nw $cross_n_l] [list db oa ob $nw $cross_n_l] \
        [expr {$half_cross / 2}] [list vss vss vss $nw $cross_n_l]]] \
    [concat n [groups {a b} [list stail nbias vss $tw $tail_l] [list vss nbias ttail $tw $tail_l] \
        $tail_fingers [list vss vss vss $tw $tail_l]] \
        [list [list nbias nbias vss $diode_w $diode_l] [list vss enb nbias $off_w $ll]]] \
    [concat p [list [list da lclk vdd $precharge_w $ll] [list oa lclk vdd $precharge_w $ll]] \
        [groups {a b} [list oa ob vdd $cw $cross_p_l] [list vdd oa ob $cw $cross_p_l] \
        $cross_p_fingers [list vdd vdd vdd $cw $cross_p_l]] \
        [list [list vdd lclk ob $precharge_w $ll] [list vdd lclk db $precharge_w $ll] \
        [list ref enb vdd $switch_w $ll]]] \
    [list p [list enb lclk vdd $enable_p_w $ll] [list vdd validb enb $enable_p_w $ll] \
        [list validb valid vdd $valid_inv_p_w $ll] \
        [list set oa vdd $sr_p_w $ll] [list vdd ob reset $sr_p_w $ll] \
        [list hq_x reset vdd $hold_p_w $ll] [list hq_x qbi qi $hold_p_w $ll] \
        [list qbi qi hqb_x $hold_p_w $ll] [list hqb_x set vdd $hold_p_w $ll] \
        [list q qbi vdd $buf_p_w $ll] [list vdd qi qb $buf_p_w $ll] \
        [list n1 set x1 $nor_p_w $ll] [list x1 reset vdd $nor_p_w $ll] \
        [list n2 set vdd $nand_p_w $ll] [list vdd reset n2 $nand_p_w $ll] \
        [list a2 n2 vdd $inv_p_w $ll] \
        [list valid n1 x3 $valid_p_w $ll] [list x3 a2 vdd $valid_p_w $ll]] \
    [list n [list enb lclk e_x $enable_n_w $ll] [list e_x validb vss $enable_n_w $ll] \
        [list validb valid vss $valid_inv_n_w $ll] \
        [list set oa vss $sr_n_w $ll] [list vss ob reset $sr_n_w $ll] \
        [list qi reset vss $hold_n_w $ll] [list vss qbi qi $hold_n_w $ll] \
        [list qbi set vss $hold_n_w $ll] [list vss qi qbi $hold_n_w $ll] \
        [list q qbi vss $buf_n_w $ll] [list vss qi qb $buf_n_w $ll] \
        [list n1 set vss $nor_n_w $ll] [list vss reset n1 $nor_n_w $ll] \
        [list n2 set x2 $nand_n_w $ll] [list x2 reset vss $nand_n_w $ll] \
        [list a2 n2 vss $inv_n_w $ll] \
        [list valid n1 vss $valid_n_w $ll] [list vss a2 valid $valid_n_w $ll]] \
    ]

# Channel tracks above each row, from the bottom up; "-" leaves a track
# empty, which keeps the two sides of the latch apart
set tracks [list \
    {da - stail - inp - inn - db} \
    {da - ttail - thn - thp - db} \
    {da - oa - ob - db} \
    {da - oa - ob - db} \
    {stail ttail nbias enb} \
    {da - oa - lclk ref enb - ob - db} \
    {enb lclk validb valid set oa ob reset hq_x qi qbi hqb_x q qb n1 x1 n2 a2 x3} \
    {enb lclk e_x validb valid set oa ob reset qi qbi q qb n1 n2 x2 a2} \
    ]

# Metal4 trunks, for nets that leave a row: at the x given, else to the right
set trunks {{da -2.6} db {oa -3.1} ob stail ttail {nbias -3.6} {ref -4.1} lclk enb
    validb valid set reset qi qbi q qb n1 n2 a2}

# Reference resistor, left of the trunks: its lower head on nbias
set x_reference -5.2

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
device latch_res rppd [list w $reference_w l $reference_l bar 0 guard 0 doports 0]
extblock latch_res $reference_w $reference_l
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
        # With no lower gate contact the generator centres the drawn cell,
        # which puts the diffusion 0.095 um below the cell origin.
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
    set row_first($index) [half_width [lindex $devices 0 4]]
    set row_last($index) [expr {$x - $gap - [half_width [lindex $devices end 4]]}]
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
        if {$net eq "-"} { continue }
        if {![info exists reach($index,$net)]} {
            error "row $index has a track for $net but no terminal on it"
        }
        set xs [lsort -real $reach($index,$net)]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {[lindex $xs end] + 0.15}]
        if {$net in $ports} {
            # Inputs of a pair run the whole row, so the twins' tracks match
            set x1 [expr {min($x1, $row_first($index))}]
            set x2 [expr {max($x2, $row_last($index))}]
        }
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

# Reference resistor between the tail row and the switch row, its lower
# head on nbias and its upper head on ref, each by Metal2 to its trunk
set y_reference [expr {($track_y(4,nbias) + $track_y(5,ref)) / 2.0}]
set y_head [expr {$reference_l / 2.0 + 0.24}]
place latch_res $x_reference $y_reference
foreach net {nbias ref} sign {-1 1} {
    set yh [expr {$y_reference + $sign * $y_head}]
    wire m2 0.26 $x_reference $yh $trunk_x($net) $yh
    via via2 $trunk_x($net) $yh h 0.2
    via via3 $trunk_x($net) $yh 0.2 v
    lappend trunk_y($net) $yh
}

# Trunks on Metal4
foreach net $trunk_nets {
    set ys [lsort -real $trunk_y($net)]
    wire m4 0.2 $trunk_x($net) [expr {[lindex $ys 0] - 0.15}] $trunk_x($net) \
        [expr {max([lindex $ys end], [lindex $ys 0] + 0.5) + 0.15}]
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
