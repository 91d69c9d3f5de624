# latch layout

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in the schematic (width of the whole device)
set pair_w 40.0
set pair_l 0.13
set pair_fingers 8
set tail_w 6.0
set threshold_tail_w 6.0
set tail_l 0.5
set tail_fingers 2
set diode_w 1.0
set diode_l 0.5
set cross_n_w 64.0
set cross_n_l 0.5
set cross_p_w 12.0
set cross_p_l 0.25
set cross_p_fingers 4
set precharge_w 2.0
set precharge_l 0.13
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

# The NMOS cross pair is drawn in 8 fingers of 8 um a device, half the
# schematic's count; LVS compares the total width, and the row then
# spans no more than the input row.
set cross_n_fingers 8

# Spacing
set spine 0.3
set active_gap 0.21
set crossing 0.55
set channel_pitch 0.9
set cross_gap 1.0
set contact_share 0.3
set set_offset 0.45
set rail_h 0.5

# The core is drawn as its left half, in the names of side A (da, oa, inp,
# thn, set), and the same code mirrored about x = 0 draws the right half,
# where each of these nets is its twin. Both twins have fingers in each
# half, so a pair of tracks changes places at the axis.
array set twin {da db db da oa ob ob oa inp inn inn inp thn thp thp thn set reset reset set}

# Generator geometry: finger pitch, gate pad half width, diffusion half width
proc pitch_of {l} { return [expr {$l + 0.38}] }
proc pad_of {l} { return [expr {max(0.13, $l / 2.0 - 0.02)}] }
proc island_half {l nf} { return [expr {$nf * [pitch_of $l] / 2.0 + 0.15}] }
proc strip_u {uc l nf j} { return [expr {$uc + ($j - $nf / 2.0) * [pitch_of $l]}] }
proc gate_u {uc l nf j} { return [expr {$uc + ($j + 0.5 - $nf / 2.0) * [pitch_of $l]}] }

# Draw a device of nf fingers with gate contacts on one side and no vias.
# A split device keeps its drain contacts (odd strips) on the gate side and
# its source contacts (even strips) on the far side only, so neighbouring
# strips' Metal1 never run side by side; the uncontacted diffusion adds
# some tens of ohms, which the extraction (capacitance only) leaves out.
proc finger_cell {kind w l nf {split 0}} {
    global drawn contact_share
    set name [string map {. p} [format "latch_%s_%s_%s_%d%s" $kind $w $l $nf [expr {$split ? "s" : ""}]]]
    if {![info exists drawn($name)]} {
        set drawn($name) 1
        set generator [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        device $name $generator [list w $w l $l nf $nf topc 1 botc 0 conn_gates 0 \
            viagate 0 viasrc 0 viadrn 0 guard 0 doports 0]
        if {$split} {
            set bottom [expr {-$w / 2.0 - 0.095}]
            set top [expr {$w / 2.0 - 0.095}]
            set cut [expr {$w * (1.0 - $contact_share)}]
            set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
            set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]
            for {set j 0} {$j <= $nf} {incr j} {
                set x [expr {($j - $nf / 2.0) * [pitch_of $l]}]
                if {$j % 2} {
                    set y1 $bottom
                    set y2 [expr {$bottom + $cut}]
                } else {
                    set y1 [expr {$top - $cut}]
                    set y2 $top
                }
                box values [snap [expr {$x - 0.15}]]um [snap $y1]um [snap [expr {$x + 0.15}]]um [snap $y2]um
                erase $contact
                erase m1
                paint $diffusion
            }
        }
        load latch
    }
    return $name
}

# Place a device whose diffusion starts at u, centred on y, gates up (g = 1)
# or down (g = -1); returns the centre u
# With one gate contact the generator centres the drawn cell, which puts
# the diffusion 0.095 um off the cell origin.
proc island {side kind w l nf u y g {split 0}} {
    set uc [expr {$u + [island_half $l $nf]}]
    set cell [finger_cell $kind $w $l $nf $split]
    if {$g > 0} {
        place $cell [expr {$side * $uc}] [expr {$y + 0.095}]
    } else {
        place $cell [expr {$side * $uc}] [expr {$y - 0.095}] v
    }
    return $uc
}
proc island_end {uc l nf {gap ""}} {
    if {$gap eq ""} { set gap $::active_gap }
    return [expr {$uc + [island_half $l $nf] + $gap}]
}

# Gate bar over the pads of the gates at u1 to u2, on the gate side edge
proc gate_bar {side l edge g u1 u2} {
    set pad [pad_of $l]
    rect m1 [expr {$side * ($u1 - $pad)}] [expr {$edge + $g * 0.14}] \
        [expr {$side * ($u2 + $pad)}] [expr {$edge + $g * 0.46}]
    return [expr {$edge + $g * 0.3}]
}

# Dummy: every terminal joined by a Metal1 plate that runs on to a rail
proc dummy {side l nf uc edge g y_rail} {
    set reach [expr {$nf * [pitch_of $l] / 2.0 + 0.13}]
    rect m1 [expr {$side * ($uc - $reach)}] [expr {$edge + $g * 0.3}] \
        [expr {$side * ($uc + $reach)}] $y_rail
}

# Drain contact near the gate side, and a Metal2 jog to the riser column
proc drain_jog {side u_strip u_riser edge g} {
    set yj [expr {$edge - $g * 0.22}]
    via via1 [expr {$side * $u_strip}] $yj v h
    wire m2 0.2 [expr {$side * $u_strip}] $yj [expr {$side * $u_riser}] $yj
    return $yj
}

# Stack from Metal1 or Metal2 up to a Metal4 riser
proc stack4 {side u y from} {
    set x [expr {$side * $u}]
    if {$from == 1} { via via1 $x $y h 0.2 }
    via via2 $x $y 0.2 0.2
    via via3 $x $y 0.2 v
}

# Risers to a track: Metal2 with a Via2, or Metal4 with a Via3. Reaches
# are kept in the left half's names, the right half being their mirror.
proc rise {layer side channel name u y} {
    global track_y reach
    set x [expr {$side * $u}]
    set yt [dict get $track_y($channel) $name]
    set half [expr {$yt > $y ? 0.1 : -0.1}]
    if {$layer == 2} {
        rect m2 [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] $yt
        via via2 $x $yt v h
    } else {
        rect m4 [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] $yt
        via via3 $x $yt h v
    }
    if {$side < 0} { lappend reach($channel,$name) $u }
}

# Finger widths
set pair_fw [expr {$pair_w / $pair_fingers}]
set tail_fw [expr {$tail_w / $tail_fingers}]
set threshold_tail_fw [expr {$threshold_tail_w / $tail_fingers}]
set cross_n_fw [expr {$cross_n_w / $cross_n_fingers}]
set cross_p_fw [expr {$cross_p_w / $cross_p_fingers}]

# The input and NMOS cross pairs have half their fingers in each half, in
# two-finger cells ordered A B B A from the axis, so each row reads
# A B B A B A A B and each pair is common-centroid; the PMOS cross pair is
# interdigitated. The patterns are drawn for these finger counts.
if {$pair_fingers != 8 || $cross_n_fingers != 8 || $cross_p_fingers != 4 || $tail_fingers != 2} {
    error "the half-row patterns are drawn for 8, 8, 4 and 2 fingers"
}

# Rows from the bottom up
set tail_bottom 0.6
set tail_top [expr {$tail_bottom + max($tail_fw, $threshold_tail_fw)}]
set rail_low [expr {$tail_top + 0.4}]
set comb_low [expr {$rail_low + $rail_h + 0.2}]
set pair_bottom [expr {$comb_low + 0.43}]
set pair_top [expr {$pair_bottom + $pair_fw}]
set lower_first [expr {$pair_top + 0.8}]
set lower_tracks {da db inp inn thn thp}
set comb_high [expr {$lower_first + ([llength $lower_tracks] - 1) * $channel_pitch + 0.36}]
set rail_mid [expr {$comb_high - 0.2 - $rail_h}]
set cross_bottom [expr {$comb_high + 0.43}]
set cross_top [expr {$cross_bottom + $cross_n_fw}]
set upper_first [expr {$cross_top + 0.8}]
set upper_tracks {oa ob}
set pmos_bottom [expr {$upper_first + ([llength $upper_tracks] - 1) * $channel_pitch + 0.9}]
set pmos_top [expr {$pmos_bottom + $cross_p_fw}]
set rail_high [expr {$pmos_top + 0.4}]

# Track heights of the two channels, in the left half's names
foreach name $lower_tracks index [lsearch -all $lower_tracks *] {
    dict set track_y(lower) $name [expr {$lower_first + $index * $channel_pitch}]
}
foreach name $upper_tracks index [lsearch -all $upper_tracks *] {
    dict set track_y(upper) $name [expr {$upper_first + $index * $channel_pitch}]
}

# lclk runs on Metal3 across the PMOS row, where drains and sources keep
# their contacts to opposite ends and leave its middle clear
dict set track_y(row) lclk [expr {$pmos_bottom + 0.5 * $cross_p_fw + 0.05}]

# Start the top cell; device cells are drawn as they are first placed
load latch
box values 0 0 0 0

proc core_half {side} {
    global pair_fw pair_l tail_fw threshold_tail_fw tail_l cross_n_fw cross_n_l cross_p_fw cross_p_l
    global precharge_w precharge_l sr_p_w sr_n_w logic_l spine cross_gap
    global tail_bottom tail_top rail_low comb_low pair_bottom pair_top rail_mid
    global comb_high cross_bottom cross_top pmos_bottom pmos_top rail_high
    global core_edge u_boundary u_da_trunk u_set y_set rail_h set_offset

    # Input row: signal cells next to the axis, threshold cells outside,
    # a dummy at each end of both groups
    set y [expr {($pair_bottom + $pair_top) / 2.0}]
    set u $spine
    set uc [island $side n $pair_fw $pair_l 1 $u $y 1]
    dummy $side $pair_l 1 $uc $pair_top 1 [expr {$rail_low + $rail_h - 0.1}]
    set u [island_end $uc $pair_l 1]
    foreach group {signal threshold} gates {{inp inn} {thn thp}} {
        set uc [island $side n $pair_fw $pair_l 8 $u $y 1 1]
        set bars {}
        foreach cell {0 1 2 3} kind {a b b a} {
            set u_drain [strip_u $uc $pair_l 8 [expr {2 * $cell + 1}]]
            set gate [lindex $gates [expr {$kind eq "b"}]]
            set drain [expr {$kind eq "a" ? "da" : "db"}]

            # Drain to its track, jogged onto the next source strip
            set u_riser [expr {$u_drain + [pitch_of $pair_l]}]
            set yj [drain_jog $side $u_drain $u_riser $pair_top 1]
            rise 2 $side lower $drain $u_riser $yj

            # One gate bar for each run of cells of one device
            if {[llength $bars] && [lindex $bars end 0] eq $gate} {
                lset bars end 2 $cell
            } else {
                lappend bars [list $gate $cell $cell]
            }
        }
        foreach entry $bars {
            lassign $entry gate first last
            set yb [gate_bar $side $pair_l $pair_top 1 [gate_u $uc $pair_l 8 [expr {2 * $first}]] \
                [gate_u $uc $pair_l 8 [expr {2 * $last + 1}]]]
            set u_gate [strip_u $uc $pair_l 8 [expr {2 * $first + 1}]]
            via via1 [expr {$side * $u_gate}] $yb h v
            rise 2 $side lower $gate $u_gate $yb
        }

        # Sources down to their comb
        for {set j 0} {$j <= 8} {incr j 2} {
            set us [strip_u $uc $pair_l 8 $j]
            rect m1 [expr {$side * ($us - 0.13)}] $comb_low [expr {$side * ($us + 0.13)}] [expr {$pair_bottom + 0.1}]
        }
        rect m1 [expr {$side * ([strip_u $uc $pair_l 8 0] - 0.13)}] $comb_low \
            [expr {$side * ([strip_u $uc $pair_l 8 8] + 0.13)}] [expr {$comb_low + 0.3}]
        set u [island_end $uc $pair_l 8]

        # Dummies between and after the groups
        set nf [expr {$group eq "signal" ? 2 : 1}]
        set uc [island $side n $pair_fw $pair_l $nf $u $y 1]
        dummy $side $pair_l $nf $uc $pair_top 1 [expr {$rail_low + $rail_h - 0.1}]
        if {$group eq "signal"} { set u_boundary $uc }
        set u [island_end $uc $pair_l $nf]
    }
    set core_edge $u

    # Tail row below the boundary dummy: M0 under the signal cells and M13
    # under the threshold cells, mirror images about the dummy, gates down
    # on the nbias line, sources up to the rail
    foreach fw [list $tail_fw $threshold_tail_fw] sign {-1 1} {
        set y [expr {$tail_bottom + $fw / 2.0}]
        set uc [expr {$u_boundary + $sign * [pitch_of $tail_l]}]
        island $side n $fw $tail_l 1 [expr {$uc - [island_half $tail_l 1]}] $y -1
        gate_bar $side $tail_l $tail_bottom -1 $uc $uc
        set u_source [expr {$uc - $sign * [pitch_of $tail_l] / 2.0}]
        set u_drain [expr {$uc + $sign * [pitch_of $tail_l] / 2.0}]
        rect m1 [expr {$side * ($u_source - 0.13)}] [expr {$tail_bottom + $fw - 0.1}] \
            [expr {$side * ($u_source + 0.13)}] [expr {$rail_low + 0.1}]
        set yv [expr {$tail_bottom + $fw - 0.22}]
        via via1 [expr {$side * $u_drain}] $yv v h
        rect m2 [expr {$side * $u_drain - 0.1}] $yv [expr {$side * $u_drain + 0.1}] [expr {$comb_low + 0.25}]
        via via1 [expr {$side * $u_drain}] [expr {$comb_low + 0.15}] h h
    }
    via via2 [expr {$side * ($u_boundary + 1.5 * [pitch_of $tail_l])}] [expr {$comb_low + 0.15}] h h

    # Cross row: the set inverter's NMOS next to the axis, then the NMOS
    # cross pair in cells A, B B, A and a dummy
    set y_rail [expr {$rail_mid + $rail_h - 0.1}]
    set y_comb [expr {$comb_high + 0.15}]
    set y [expr {$cross_top - $sr_n_w / 2.0}]
    set uc [island $side n $sr_n_w $logic_l 1 [expr {$spine + $set_offset}] $y 1]
    set u_source [strip_u $uc $logic_l 1 0]
    set u_drain [strip_u $uc $logic_l 1 1]
    set u_set [expr {$u_drain + [pitch_of $logic_l]}]
    set yj [drain_jog $side $u_drain $u_set $cross_top 1]
    rect m1 [expr {$side * ($u_drain - 0.13)}] [expr {$cross_top - 0.46}] [expr {$side * ($u_drain + 0.13)}] [expr {$cross_top - 0.07}]
    set y_set_low $yj
    rect m1 [expr {$side * ($u_source - 0.13)}] $y_rail [expr {$side * ($u_source + 0.13)}] [expr {$cross_top - 0.1}]
    set yb [expr {$cross_top + 0.3}]
    rect m1 [expr {$side * ($uc - 0.2)}] [expr {$cross_top + 0.14}] [expr {$side * ($uc + 0.2)}] [expr {$cross_top + 0.46}]
    via via1 [expr {$side * $uc}] $yb h v
    rise 2 $side upper oa $uc $yb
    set u [island_end $uc $logic_l 1 $cross_gap]

    set y [expr {($cross_bottom + $cross_top) / 2.0}]
    foreach kind {a b a} nf {2 4 2} {
        set uc [island $side n $cross_n_fw $cross_n_l $nf $u $y 1 1]
        set gate [expr {$kind eq "a" ? "ob" : "oa"}]
        set drain [expr {$kind eq "a" ? "oa" : "ob"}]
        set source [expr {$kind eq "a" ? "da" : "db"}]

        # Drains and gate up to the upper channel
        for {set j 1} {$j < $nf} {incr j 2} {
            set u_drain [strip_u $uc $cross_n_l $nf $j]
            set u_riser [expr {$u_drain + [pitch_of $cross_n_l]}]
            set yj [drain_jog $side $u_drain $u_riser $cross_top 1]
            rise 2 $side upper $drain $u_riser $yj
        }
        set yb [gate_bar $side $cross_n_l $cross_top 1 [gate_u $uc $cross_n_l $nf 0] \
            [gate_u $uc $cross_n_l $nf [expr {$nf - 1}]]]
        set u_gate [strip_u $uc $cross_n_l $nf 1]
        via via1 [expr {$side * $u_gate}] $yb h v
        rise 2 $side upper $gate $u_gate $yb

        # Sources by their comb and a Metal4 riser down to the lower channel
        for {set j 0} {$j <= $nf} {incr j 2} {
            set us [strip_u $uc $cross_n_l $nf $j]
            rect m1 [expr {$side * ($us - 0.13)}] $comb_high [expr {$side * ($us + 0.13)}] [expr {$cross_bottom + 0.1}]
        }
        rect m1 [expr {$side * ([strip_u $uc $cross_n_l $nf 0] - 0.13)}] $comb_high \
            [expr {$side * ([strip_u $uc $cross_n_l $nf $nf] + 0.13)}] [expr {$comb_high + 0.3}]
        stack4 $side $uc $y_comb 1
        rise 4 $side lower $source $uc $y_comb
        set u [island_end $uc $cross_n_l $nf $cross_gap]
    }
    set uc [island $side n $cross_n_fw $cross_n_l 1 $u $y 1]
    dummy $side $cross_n_l 1 $uc $cross_top 1 $y_rail
    set core_edge [expr {max($core_edge, [island_end $uc $cross_n_l 1])}]

    # PMOS row, gates down: the set inverter's PMOS above its NMOS, whose
    # drain riser joins it at the foot of the set trunk; then a dummy and
    # the cross pair M7 and M8 sharing their sources
    set y_vdd [expr {$rail_high + 0.1}]
    set y [expr {$pmos_bottom + $sr_p_w / 2.0}]
    set uc [island $side p $sr_p_w $logic_l 1 [expr {$spine + $set_offset}] $y -1]
    set u_source [strip_u $uc $logic_l 1 0]
    set u_drain [strip_u $uc $logic_l 1 1]
    rect m1 [expr {$side * ($u_source - 0.13)}] [expr {$pmos_bottom + $sr_p_w - 0.1}] [expr {$side * ($u_source + 0.13)}] $y_vdd
    set yj [drain_jog $side $u_drain $u_set $pmos_bottom -1]
    stack4 $side $u_set $yj 2
    rect m2 [expr {$side * $u_set - 0.1}] [expr {$y_set_low - 0.1}] [expr {$side * $u_set + 0.1}] $yj
    set y_set $yj
    rect m1 [expr {$side * ($uc - 0.2)}] [expr {$pmos_bottom - 0.46}] [expr {$side * ($uc + 0.2)}] [expr {$pmos_bottom - 0.14}]
    set yb [expr {$pmos_bottom - 0.3}]
    stack4 $side $uc $yb 1
    rise 4 $side upper oa $uc $yb
    set u [island_end $uc $logic_l 1]

    set y [expr {$pmos_bottom + $cross_p_fw / 2.0}]
    set uc [island $side p $cross_p_fw $cross_p_l 1 $u $y -1]
    dummy $side $cross_p_l 1 $uc $pmos_bottom -1 $y_vdd
    set u [island_end $uc $cross_p_l 1]
    set uc [island $side p $cross_p_fw $cross_p_l 4 $u $y -1 1]
    foreach cell {0 1} gate {ob oa} drain {oa ob} {
        set u_drain [strip_u $uc $cross_p_l 4 [expr {2 * $cell + 1}]]
        set u_riser [expr {$u_drain + [pitch_of $cross_p_l]}]
        set yj [drain_jog $side $u_drain $u_riser $pmos_bottom -1]
        stack4 $side $u_riser $yj 2
        rise 4 $side upper $drain $u_riser $yj
        set yb [gate_bar $side $cross_p_l $pmos_bottom -1 [gate_u $uc $cross_p_l 4 [expr {2 * $cell}]] \
            [gate_u $uc $cross_p_l 4 [expr {2 * $cell + 1}]]]
        stack4 $side $u_drain $yb 1
        rise 4 $side upper $gate $u_drain $yb
    }
    for {set j 0} {$j <= 4} {incr j 2} {
        set us [strip_u $uc $cross_p_l 4 $j]
        rect m1 [expr {$side * ($us - 0.13)}] [expr {$pmos_top - 0.1}] [expr {$side * ($us + 0.13)}] $y_vdd
    }
    set u [island_end $uc $cross_p_l 4]
    set uc [island $side p $cross_p_fw $cross_p_l 1 $u $y -1]
    dummy $side $cross_p_l 1 $uc $pmos_bottom -1 $y_vdd
    set u [island_end $uc $cross_p_l 1]

    # Precharge of oa and da, sharing their source
    set y [expr {$pmos_bottom + $precharge_w / 2.0}]
    set uc [island $side p $precharge_w $precharge_l 2 $u $y -1]
    set yb [gate_bar $side $precharge_l $pmos_bottom -1 [gate_u $uc $precharge_l 2 0] [gate_u $uc $precharge_l 2 1]]
    stack4 $side $uc $yb 1
    rise 4 $side row lclk $uc $yb
    rect m1 [expr {$side * ($uc - 0.13)}] [expr {$pmos_bottom + $precharge_w - 0.1}] [expr {$side * ($uc + 0.13)}] $y_vdd
    set u_oa [expr {[strip_u $uc $precharge_l 2 0] - 0.5}]
    set yj [drain_jog $side [strip_u $uc $precharge_l 2 0] $u_oa $pmos_bottom -1]
    stack4 $side $u_oa $yj 2
    rise 4 $side upper oa $u_oa $yj
    set u_da_trunk [expr {[strip_u $uc $precharge_l 2 2] + 0.5}]
    set yj [drain_jog $side [strip_u $uc $precharge_l 2 2] $u_da_trunk $pmos_bottom -1]
    stack4 $side $u_da_trunk $yj 2
    rise 4 $side lower da $u_da_trunk $yj
    set core_edge [expr {max($core_edge, [island_end $uc $precharge_l 2])}]
}

foreach side {-1 1} {
    core_half $side
}
set core_edge [expr {$core_edge + 0.4}]

# Rails across the core and the PMOS row's well
ptap [expr {-$core_edge}] $rail_low $core_edge [expr {$rail_low + $rail_h}]
ptap [expr {-$core_edge}] $rail_mid $core_edge [expr {$rail_mid + $rail_h}]
ntap [expr {-$core_edge}] $rail_high $core_edge [expr {$rail_high + $rail_h}]
rect nwell [expr {-$core_edge - 0.31}] [expr {$pmos_bottom - 0.31}] [expr {$core_edge + 0.31}] [expr {$rail_high + $rail_h + 0.31}]

# Tracks of the two channels, mirrored. A differential pair of tracks
# changes places at the axis, the first net over a Metal4 bridge and the
# second by a Metal3 jog, so each net runs on both tracks.
proc crossover {y_a y_b} {
    global crossing
    set c $crossing
    set xj [expr {$c - 0.5}]
    via via3 [expr {-$c}] $y_a h h
    set y_low [expr {min($y_a, $y_b) - 0.1}]
    set y_high [expr {max($y_a, $y_b) + 0.1}]
    rect m4 [expr {-$c - 0.1}] $y_low [expr {-$c + 0.1}] $y_high
    wire m4 0.2 [expr {-$c - 0.1}] $y_b [expr {$c + 0.1}] $y_b
    via via3 $c $y_b h h
    wire m3 0.2 [expr {-$c}] $y_b [expr {$xj + 0.1}] $y_b
    rect m3 [expr {$xj - 0.1}] $y_low [expr {$xj + 0.1}] $y_high
    wire m3 0.2 [expr {$xj - 0.1}] $y_a $c $y_a
}

set pairs(lower) {{inp inn} {thn thp} {da db}}
set pairs(upper) {{oa ob}}
foreach channel {lower upper} {
    foreach pair $pairs($channel) {
        foreach name $pair {
            set yt [dict get $track_y($channel) $name]
            set us [lsort -real $reach($channel,$name)]
            set outer [expr {[lindex $us end] + 0.15}]
            foreach side {-1 1} {
                wire m3 0.2 [expr {$side * $crossing}] $yt [expr {$side * $outer}] $yt
            }
        }
        crossover [dict get $track_y($channel) [lindex $pair 0]] [dict get $track_y($channel) [lindex $pair 1]]
    }
}

# Trunks to the logic: set and reset straight up from the set inverters'
# PMOS drains, lclk and nbias on the axis. Both swing as a decision starts,
# so neither may pass one half alone: 0.06 fF more from lclk to one output
# than to its twin moves the trip point by about 1 mV.
set x_set [expr {-$u_set}]
set x_reset $u_set
set x_lclk 0.0
set x_vss [expr {-$core_edge - 2.4}]
set x_vdd [expr {-$core_edge - 3.2}]
set y_lclk [dict get $track_y(row) lclk]
set us [lsort -real $reach(row,lclk)]
wire m3 0.2 [expr {-[lindex $us end] - 0.15}] $y_lclk [expr {[lindex $us end] + 0.15}] $y_lclk
via via3 $x_lclk $y_lclk h v
set y_nbias [expr {$tail_bottom - 0.3}]
set u_line [expr {$u_boundary + [pitch_of $tail_l] + [pad_of $tail_l]}]
wire m1 0.32 [expr {-$u_line}] $y_nbias $u_line $y_nbias
stack 0 $y_nbias 1 5

# Tails of the two halves joined below the input row: stail on Metal2,
# ttail on Metal3 above it
set y_comb [expr {$comb_low + 0.15}]
set u_tail [expr {$u_boundary - 1.5 * [pitch_of $tail_l]}]
wire m2 0.2 [expr {-$u_tail}] $y_comb $u_tail $y_comb
via via1 [expr {-$u_tail}] $y_comb h h
via via1 $u_tail $y_comb h h
wire m3 0.2 [expr {-$u_boundary - 1.5 * [pitch_of $tail_l] - 0.15}] $y_comb \
    [expr {$u_boundary + 1.5 * [pitch_of $tail_l] + 0.15}] $y_comb

# Logic above the core: each gate's PMOS below its NMOS on shared gate
# columns, with the routing between them. Entries from the left: PMOS
# strips, NMOS strips, gate nets (one a finger), widths and length.
set ll $logic_l
set gates [list \
    [list {} {vss nbias} {nbias} 0 $diode_w $diode_l] \
    [list {ref vdd} {nbias vss} {enb} $switch_w $off_w $ll] \
    [list {enb vdd enb} {enb e_x vss} {lclk validb} $enable_p_w $enable_n_w $ll] \
    [list {validb vdd} {validb vss} {valid} $valid_inv_p_w $valid_inv_n_w $ll] \
    [list {a2 vdd} {a2 vss} {n2} $inv_p_w $inv_n_w $ll] \
    [list {vdd x3 valid} {valid vss valid} {a2 n1} $valid_p_w $valid_n_w $ll] \
    [list {n1 x1 vdd} {n1 vss n1} {set reset} $nor_p_w $nor_n_w $ll] \
    [list {n2 vdd n2} {n2 x2 vss} {set reset} $nand_p_w $nand_n_w $ll] \
    [list {vdd hqb_x qbi} {qbi vss qbi} {set qi} $hold_p_w $hold_n_w $ll] \
    [list {q vdd} {q vss} {qbi} $buf_p_w $buf_n_w $ll] \
    [list {qi hq_x vdd} {qi vss qi} {qbi reset} $hold_p_w $hold_n_w $ll] \
    [list {qb vdd} {qb vss} {qi} $buf_p_w $buf_n_w $ll] \
    ]
set inner_nets {x1 x2 x3 e_x hq_x hqb_x}
set logic_ports {q qb valid}
set logic_gap 0.4
set logic_track_pitch 0.6

# Contact centres 0.465 um from the gate centre, so a Metal2 riser on a
# strip keeps its spacing to a via on the neighbouring gate column.
proc contact_x {l} { return [expr {max($l / 2.0 + 0.19, 0.465)}] }

# Draw one logic device cell of nf fingers, gate contact on one side
proc logic_cell {kind w l nf} {
    global drawn
    set name [string map {. p} [format "latch_logic_%s_%s_%s_%d" $kind $w $l $nf]]
    if {![info exists drawn($name)]} {
        set drawn($name) 1
        set generator [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        device $name $generator [list w $w l $l nf $nf topc 1 botc 0 conn_gates 0 \
            viagate 0 viasrc 0 viadrn 0 guard 0 doports 0 \
            gate_to_diffcont [expr {[contact_x $l] - $l / 2.0}]]
        load latch
    }
    return $name
}

# Columns left to right, placed so that the gates set and reset drive are
# centred between their trunks, but clear of the supply trunks
foreach pass {0 1} {
    set x [expr {$pass ? $x_start : 0.0}]
    set index 0
    set driven {}
    foreach gate $gates {
        lassign $gate p_strips n_strips inputs w_p w_n l
        set nf [llength $inputs]
        set pitch_l [expr {2 * [contact_x $l]}]
        set half [expr {$nf * $pitch_l / 2.0 + 0.15}]
        set xc [expr {$x + $half}]
        set column($index) $xc
        for {set j 0} {$j < $nf} {incr j} {
            if {[lindex $inputs $j] in {set reset}} {
                lappend driven [expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch_l}]
            }
        }
        set x [expr {$xc + $half + $logic_gap}]
        incr index
    }
    set driven [lsort -real $driven]
    set x_start [expr {max(-([lindex $driven 0] + [lindex $driven end]) / 2.0, $x_vss + 0.8)}]
}
set index 0
foreach gate $gates {
    lassign $gate p_strips n_strips inputs w_p w_n l
    set nf [llength $inputs]
    set pitch_l [expr {2 * [contact_x $l]}]
    set xc $column($index)
    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $inputs $j]
        lappend logic_reach($net) [expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch_l}]
    }
    foreach strips [list $p_strips $n_strips] {
        set j 0
        foreach net $strips {
            if {$net ni [concat vdd vss $inner_nets]} {
                lappend logic_reach($net) [expr {$xc + ($j - $nf / 2.0) * $pitch_l}]
            }
            incr j
        }
    }
    incr index
}
set logic_end [expr {$xc + $nf * $pitch_l / 2.0 + 0.15}]

# Tracks: ref and nbias first and in that order, since MR and MO share a
# column with ref rising from below and nbias falling from above; then
# each net from the left on the lowest track free over its span
set x_reference [expr {$x_vdd - 1.2}]
lappend logic_reach(set) $x_set
lappend logic_reach(reset) $x_reset
lappend logic_reach(lclk) $x_lclk
lappend logic_reach(nbias) $x_reference
lappend logic_reach(ref) $x_reference
set spans {}
foreach net [array names logic_reach] {
    if {$net ni {ref nbias}} {
        lappend spans [list $net [lindex [lsort -real $logic_reach($net)] 0]]
    }
}
set order [concat {ref nbias} [lmap entry [lsort -real -index 1 $spans] {lindex $entry 0}]]
set track_end {}
foreach net $order {
    set xs [lsort -real $logic_reach($net)]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    set track 0
    while {$track < [llength $track_end] && [lindex $track_end $track] > $x1 - 0.9} { incr track }
    if {$track == [llength $track_end]} { lappend track_end $x2 } else { lset track_end $track $x2 }
    set logic_track($net) $track
    set logic_span($net) [list $x1 $x2]
}
set logic_tracks [llength $track_end]

# Heights: PMOS tops level above the core's vdd rail, NMOS bottoms level
# above the tracks, then the logic vss rail
set w_p_max 0.0
set w_n_max 0.0
foreach gate $gates {
    set w_p_max [expr {max($w_p_max, [lindex $gate 3])}]
    set w_n_max [expr {max($w_n_max, [lindex $gate 4])}]
}
set logic_p_top [expr {$rail_high + $rail_h + 0.4 + $w_p_max}]
set logic_first [expr {$logic_p_top + 0.7}]
set logic_n_bottom [expr {$logic_first + ($logic_tracks - 1) * $logic_track_pitch + 0.7}]
set rail_top_vss [expr {$logic_n_bottom + $w_n_max + 0.4}]
foreach net $order {
    set logic_y($net) [expr {$logic_first + $logic_track($net) * $logic_track_pitch}]
}

# Draw each gate column
set index 0
foreach gate $gates {
    lassign $gate p_strips n_strips inputs w_p w_n l
    set nf [llength $inputs]
    set pitch_l [expr {2 * [contact_x $l]}]
    set xc $column($index)
    set pad [pad_of $l]
    set outputs {}

    # PMOS below, gates up; its sources down to the core's vdd rail
    if {$w_p > 0} {
        place [logic_cell p $w_p $l $nf] $xc [expr {$logic_p_top - $w_p / 2.0 + 0.095}]
        set j 0
        foreach net $p_strips {
            set xs [expr {$xc + ($j - $nf / 2.0) * $pitch_l}]
            if {$net eq "vdd"} {
                rect m1 [expr {$xs - 0.13}] [expr {$rail_high + $rail_h - 0.1}] [expr {$xs + 0.13}] [expr {$logic_p_top - $w_p + 0.1}]
            } elseif {$net ni $inner_nets} {
                set yv [expr {$logic_p_top - 0.22}]
                rect m1 [expr {$xs - 0.13}] [expr {$logic_p_top - 0.46}] [expr {$xs + 0.13}] [expr {$logic_p_top - 0.07}]
                via via1 $xs $yv v h
                dict lappend outputs $net [list $xs $yv 1]
            }
            incr j
        }
    }

    # NMOS above, gates down; its sources up to the logic vss rail
    place [logic_cell n $w_n $l $nf] $xc [expr {$logic_n_bottom + $w_n / 2.0 - 0.095}] v
    set j 0
    foreach net $n_strips {
        set xs [expr {$xc + ($j - $nf / 2.0) * $pitch_l}]
        if {$net eq "vss"} {
            rect m1 [expr {$xs - 0.13}] [expr {$logic_n_bottom + $w_n - 0.1}] [expr {$xs + 0.13}] [expr {$rail_top_vss + 0.1}]
        } elseif {$net ni $inner_nets} {
            set yv [expr {$logic_n_bottom + 0.22}]
            rect m1 [expr {$xs - 0.13}] [expr {$logic_n_bottom + 0.07}] [expr {$xs + 0.13}] [expr {$logic_n_bottom + 0.46}]
            via via1 $xs $yv v h
            dict lappend outputs $net [list $xs $yv -1]
        }
        incr j
    }

    # Strips of one net joined on Metal2, then one riser to its track;
    # a net on both devices rises from the PMOS and falls from the NMOS
    dict for {net ends} $outputs {
        set yt $logic_y($net)
        set p_ends [lsearch -all -inline -index 2 $ends 1]
        set n_ends [lsearch -all -inline -index 2 $ends -1]
        set xs [lindex $ends 0 0]
        if {[llength $p_ends] && [llength $n_ends]} {
            set common [lmap end $p_ends {
                expr {[lsearch -real -index 0 $n_ends [lindex $end 0]] >= 0 ? [lindex $end 0] : [continue]}
            }]
            if {![llength $common]} { error "$net leaves its PMOS and NMOS at different strips" }
            set xs [lindex $common 0]
        }
        foreach own [list $p_ends $n_ends] {
            foreach other $own {
                if {[lindex $other 0] != $xs} {
                    wire m2 0.2 $xs [lindex $other 1] [lindex $other 0] [lindex $other 1]
                }
            }
        }
        set ys [lsort -real [concat $yt [lmap end $ends {lindex $end 1}]]]
        rect m2 [expr {$xs - 0.1}] [expr {[lindex $ys 0] - 0.1}] [expr {$xs + 0.1}] [expr {[lindex $ys end] + 0.1}]
        via via2 $xs $yt v h
    }

    # Gate columns: Metal1 from pad to pad, a via stack onto the track, its
    # Metal2 drawn long for the minimum area
    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $inputs $j]
        set xg [expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch_l}]
        set yt $logic_y($net)
        set y_low [expr {$w_p > 0 ? $logic_p_top + 0.14 : $yt - 0.2}]
        rect m1 [expr {$xg - max($pad, 0.15)}] $y_low [expr {$xg + max($pad, 0.15)}] [expr {$logic_n_bottom - 0.14}]
        via via1 $xg $yt h v
        via via2 $xg $yt v h
        rect m2 [expr {$xg - 0.1}] [expr {$yt - 0.36}] [expr {$xg + 0.1}] [expr {$yt + 0.36}]
    }
    incr index
}

# Logic tracks on Metal3
foreach net $order {
    lassign $logic_span($net) x1 x2
    wire m3 0.2 [expr {$x1 - 0.15}] $logic_y($net) [expr {max($x2, $x1 + 0.7) + 0.15}] $logic_y($net)
}

# Trunks on Metal4 from the core's tracks to the logic's, nbias on Metal5
foreach net {set reset lclk} x [list $x_set $x_reset $x_lclk] y [list $y_set $y_set $y_lclk] {
    via via3 $x $logic_y($net) h v
    wire m4 0.2 $x [expr {$y - 0.15}] $x [expr {$logic_y($net) + 0.15}]
}
set x_drop [lindex $logic_span(nbias) 1]
wire m5 0.2 0 [expr {$y_nbias - 0.1}] 0 [expr {$logic_y(nbias) + 0.1}]
wire m5 0.2 [expr {$x_drop - 0.1}] $logic_y(nbias) 0.1 $logic_y(nbias)
via via3 $x_drop $logic_y(nbias) h 0.2
via via4 $x_drop $logic_y(nbias) 0.2 0.2

# Reference resistor left of the supply trunks, its lower head on ref and
# its upper head on nbias, each by Metal2 to its track
device latch_res rppd [list w $reference_w l $reference_l bar 0 guard 0 doports 0]
extblock latch_res $reference_w $reference_l
load latch
set y_reference [expr {($logic_y(ref) + $logic_y(nbias)) / 2.0}]
set y_head [expr {$reference_l / 2.0 + 0.24}]
place latch_res $x_reference $y_reference
foreach net {ref nbias} sign {-1 1} {
    set yh [expr {$y_reference + $sign * $y_head}]
    rect m2 [expr {$x_reference - 0.13}] [expr {min($yh, $logic_y($net)) - 0.1}] \
        [expr {$x_reference + 0.13}] [expr {max($yh, $logic_y($net)) + 0.1}]
    via via2 $x_reference $logic_y($net) v h
}

# Logic rails and well: the PMOS share the core's vdd rail, run out under them
set x_logic_start [expr {min($x_start, -$core_edge)}]
set x_logic_end [expr {max($logic_end, $core_edge)}]
ntap $x_logic_start $rail_high $x_logic_end [expr {$rail_high + $rail_h}]
rect nwell [expr {$x_logic_start - 0.31}] [expr {$rail_high - 0.31}] [expr {$x_logic_end + 0.31}] [expr {$logic_p_top + 0.31}]
ptap $x_logic_start $rail_top_vss $x_logic_end [expr {$rail_top_vss + $rail_h}]

# Supply trunks on Metal2 at the left, each rail run out to its own
set supply_y(vss) [list [expr {$rail_low + $rail_h / 2.0}] [expr {$rail_mid + $rail_h / 2.0}] \
    [expr {$rail_top_vss + $rail_h / 2.0}]]
set supply_y(vdd) [list [expr {$rail_high + $rail_h / 2.0}]]
foreach net {vss vdd} x [list $x_vss $x_vdd] {
    set ys [lsort -real $supply_y($net)]
    foreach y_mid $ys {
        rect m1 [expr {$x - 0.2}] [expr {$y_mid - 0.23}] [expr {-$core_edge + 0.1}] [expr {$y_mid + 0.23}]
        via via1 $x $y_mid 0.2 v
    }
    wire m2 0.2 $x [expr {[lindex $ys 0] - 0.5}] $x [expr {[lindex $ys end] + 0.5}]
    pin $net m2 [expr {$x - 0.1}] [lindex $ys 0] [expr {$x + 0.1}] [expr {[lindex $ys 0] + 0.1}]
}

# Port labels: inputs on their outer track ends, outputs on their logic tracks
foreach net {inp thn} {
    set yt [dict get $track_y(lower) $net]
    set xp [expr {-[lindex [lsort -real $reach(lower,$net)] end]}]
    pin $net m3 [expr {$xp - 0.1}] [expr {$yt - 0.1}] [expr {$xp + 0.1}] [expr {$yt + 0.1}]
    pin $twin($net) m3 [expr {-$xp - 0.1}] [expr {$yt - 0.1}] [expr {-$xp + 0.1}] [expr {$yt + 0.1}]
}
set xp [expr {-[lindex [lsort -real $reach(row,lclk)] end]}]
pin lclk m3 [expr {$xp - 0.1}] [expr {$y_lclk - 0.1}] [expr {$xp + 0.1}] [expr {$y_lclk + 0.1}]
foreach net $logic_ports {
    set xp [lindex $logic_span($net) 1]
    pin $net m3 [expr {$xp - 0.1}] [expr {$logic_y($net) - 0.1}] [expr {$xp + 0.1}] [expr {$logic_y($net) + 0.1}]
}

# Write the layout
gds write latch
quit -noprompt
