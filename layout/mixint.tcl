# mixint layout

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in the schematic (width of the whole device)
set discharge_w 12.0
set discharge_l 0.3
set discharge_fingers 6
set switch_w 4.0
set switch_l 0.13
set switch_fingers 2
set injection_w 2.0
set injection_l 0.13
set keeper_w 1.0
set keeper_l 0.5
set precharge_w 1.0
set precharge_l 0.13
set inverter_p_w 1.0
set inverter_n_w 0.5
set inverter_l 0.13
set coupling_w 8.0
set coupling_l 8.0
set integrating_w 9.0
set integrating_l 9.0
set bias_w 0.5
set bias_l 17.0

# Contact reach of the single-finger keeper and inverter, wider than the
# generator's own so their strips clear the gate pad and the gate link
set keeper_contact 0.3
set inverter_contact 0.4

# Spacing
set active_gap 0.21
set track_pitch 0.6
set pair_gap 1.2
set channel_margin 0.9
set crossing 0.55
set rail_h 0.5

# The cell is drawn as its left half, in the names of side A (outn, gp,
# tp) for the upper row and of side B (outp, gn, tn) for the lower row,
# and the same code mirrored about x = 0 draws the right half with every
# net replaced by its twin. The discharge pair and the template switches
# thus form a cross-coupled quad, A at upper left and lower right. Each
# twin has devices in both halves, so its pair of tracks changes places
# at the axis.
array set twin {outn outp outp outn gp gn gn gp tp tn tn tp}
set side_a {outn gp tp}
set side_b {outp gn tn}

# The quad puts half of each device in each row: the discharge devices in
# shared-diffusion groups, the template switches in one group per row
# that straddles the axis on a common source.
if {$discharge_fingers % 2 || $discharge_fingers < 4 || $switch_fingers != 2} {
    error "the quad is drawn for an even discharge finger count of 4 or more and two switch fingers"
}
set group_fingers [expr {$discharge_fingers / 2}]
set discharge_fw [expr {$discharge_w / $discharge_fingers}]
set switch_fw [expr {$switch_w / $switch_fingers}]
set row_w [expr {max($discharge_fw, $switch_fw)}]

# Generator geometry: finger pitch, gate pad half width, diffusion half width
proc pitch_of {l} { return [expr {$l + 0.38}] }
proc pad_of {l} { return [expr {max(0.13, $l / 2.0 - 0.02)}] }
proc island_half {l nf} { return [expr {$nf * [pitch_of $l] / 2.0 + 0.15}] }
proc strip_u {uc l nf j} { return [expr {$uc + ($j - $nf / 2.0) * [pitch_of $l]}] }
proc gate_u {uc l nf j} { return [expr {$uc + ($j + 0.5 - $nf / 2.0) * [pitch_of $l]}] }

# Draw a device cell once: nf fingers of width w, gate contacts on top and
# no vias. A reach sets the distance from gate edge to contact centre of a
# single finger, which spreads its strips clear of a wide gate pad.
proc mos_cell {kind w l nf {reach ""}} {
    global drawn
    set name [string map {. p} [format "mixint_%s_%s_%s_%d%s" $kind $w $l $nf \
        [expr {$reach eq "" ? "" : "_$reach"}]]]
    if {![info exists drawn($name)]} {
        set drawn($name) 1
        set generator [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set parameters [list w $w l $l nf $nf topc 1 botc 0 conn_gates 0 \
            viagate 0 viasrc 0 viadrn 0 guard 0 doports 0]
        if {$reach ne ""} { lappend parameters gate_to_diffcont $reach }
        device $name $generator $parameters
        load mixint
    }
    return $name
}

# Place a device cell with its gate-side diffusion edge at y, gates up
# (g = 1) or down (g = -1)
# With one gate contact the generator centres the drawn cell, which puts
# the diffusion 0.095 um off the cell origin.
proc put {cell x edge w g} {
    set yc [expr {$edge - $g * $w / 2.0}]
    if {$g > 0} {
        place $cell $x [expr {$yc + 0.095}]
    } else {
        place $cell $x [expr {$yc - 0.095}] v
    }
}

# Gate bar over the pads from x1 to x2, on the gate-side edge; it is drawn
# tall enough for the Metal1 minimum area over a single pad
proc gate_bar {l edge g x1 x2} {
    set pad [pad_of $l]
    rect m1 [expr {min($x1, $x2) - $pad}] [expr {$edge + $g * 0.14}] \
        [expr {max($x1, $x2) + $pad}] [expr {$edge + $g * 0.5}]
    return [expr {$edge + $g * 0.3}]
}

# Riser on Metal2 from a via at y to a channel track; the left half's
# reach of each track is kept in its own names
proc rise {side net u y} {
    global track_y reach
    set x [expr {$side * $u}]
    set yt [dict get $track_y [expr {$side < 0 ? $net : $::twin($net)}]]
    set half [expr {$yt > $y ? 0.1 : -0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] $yt
    via via2 $x $yt v h
    if {$side < 0} { lappend reach($net) $u }
}

# Columns, as distances from the axis
set switch_half [island_half $switch_l 2]
set u_discharge [expr {$switch_half + $active_gap + [island_half $discharge_l $group_fingers]}]
set u_dummy [expr {$u_discharge + [island_half $discharge_l $group_fingers] + $active_gap \
    + [island_half $discharge_l 1]}]
set dummy_edge [expr {$u_dummy + [island_half $discharge_l 1]}]
set injection_reach [expr {$injection_l / 2.0 + 0.19}]
set keeper_reach [expr {$keeper_l / 2.0 + $keeper_contact}]
set u_tap [expr {$dummy_edge + 0.3 + $injection_reach + 0.15}]
set u_keeper [expr {$u_tap + $keeper_reach}]
set core_edge [expr {max($u_tap + $injection_reach + 0.15, $u_keeper + $keeper_reach + 0.15)}]
set u_join [expr {$core_edge + 0.45}]
set rail_edge [expr {$u_join + 0.35}]
set u_gate_exit [expr {$u_join + 0.55}]
set u_res [expr {$u_gate_exit + 0.75}]
set u_cap [expr {$u_res + 0.9}]

# Discharge strips from the axis out: tail strips even, output strips odd
set u_strips {}
for {set j 0} {$j <= $group_fingers} {incr j} {
    lappend u_strips [strip_u $u_discharge $discharge_l $group_fingers $j]
}
set u_switch_drain [pitch_of $switch_l]

# Channel tracks, in the left half's names: each twin pair on adjacent
# tracks, the upper row's net above, so risers from the two rows at one
# column never meet
set tracks {outn outp gp gn tp tn}
set pair_count [expr {[llength $tracks] / 2}]
set channel_h [expr {$pair_count * $track_pitch + ($pair_count - 1) * $pair_gap}]
set y_track [expr {$channel_h / 2.0}]
foreach {upper lower} $tracks {
    dict set track_y $upper $y_track
    dict set track_y $lower [expr {$y_track - $track_pitch}]
    set y_track [expr {$y_track - $track_pitch - $pair_gap}]
}
set y_row [expr {$channel_h / 2.0 + $channel_margin}]
set y_far [expr {$y_row + $row_w}]

# Rows above the quad: comb, strobe line of the injection dummies, rail,
# inverter NMOS, then the PMOS row in its well
set y_tmplb [expr {$y_far + 0.3}]
set y_rail_top [expr {$y_far + 0.7}]
set y_inv_n [expr {$y_rail_top + $rail_h + 0.4}]
set y_inv_gate [expr {$y_inv_n + $inverter_n_w + 0.3}]
set y_pmos [expr {$y_inv_n + $inverter_n_w + 1.3}]
set y_rstb [expr {$y_pmos - 0.3}]
set pmos_top [expr {$y_pmos + max($precharge_w, $inverter_p_w)}]
set y_vdd [expr {$pmos_top + 0.4}]

# Rows below the quad: comb, bias line of the keepers, rail
set y_vbmix [expr {-$y_far - 0.3}]
set y_rail_bottom [expr {-$y_far - 0.7 - $rail_h}]

# Start the top cell; device cells are drawn as they are first placed
set quad_cell [mos_cell n $discharge_fw $discharge_l $group_fingers]
set switch_cell [mos_cell n $switch_fw $switch_l 2]
set dummy_cell [mos_cell n $discharge_fw $discharge_l 1]
set injection_cell [mos_cell n $injection_w $injection_l 1]
set keeper_cell [mos_cell n $keeper_w $keeper_l 1 $keeper_contact]
set precharge_cell [mos_cell p $precharge_w $precharge_l 1]
set inverter_p_cell [mos_cell p $inverter_p_w $inverter_l 1 $inverter_contact]
set inverter_n_cell [mos_cell n $inverter_n_w $inverter_l 1 $inverter_contact]
set cpl_box [device mixint_cpl cap_cmim [list w $coupling_w l $coupling_l doports 0]]
set int_box [device mixint_int cap_cmim [list w $integrating_w l $integrating_l doports 0]]
device mixint_res rppd [list w $bias_w l $bias_l bar 0 guard 0 doports 0]
extblock mixint_res $bias_w $bias_l
load mixint
box values 0 0 0 0

# Template switches: one group a row on the axis, its source on the axis
foreach row {1 -1} {
    set edge [expr {$row * $y_row}]
    set g [expr {-$row}]
    put $switch_cell 0 $edge $switch_fw $g
    set yb [gate_bar $switch_l $edge $g [expr {-$u_switch_drain / 2.0}] [expr {$u_switch_drain / 2.0}]]
    set y_source_end [expr {$row > 0 ? $y_rail_top + 0.1 : $y_rail_bottom + $rail_h - 0.1}]
    rect m1 -0.13 [expr {$row * ($y_row + $switch_fw - 0.1)}] 0.13 $y_source_end
    set y_switch_gate($row) $yb
}

proc quad_half {side} {
    global discharge_l discharge_fw group_fingers switch_fw switch_l injection_w injection_l
    global keeper_w keeper_l keeper_reach row_w y_row y_far y_tmplb y_vbmix y_rail_top y_rail_bottom
    global rail_h u_discharge u_dummy u_tap u_keeper u_strips u_switch_drain side_a side_b
    global quad_cell dummy_cell injection_cell keeper_cell

    foreach row {1 -1} {
        lassign [expr {$side * $row < 0 ? $side_a : $side_b}] out gate tail
        set edge [expr {$row * $y_row}]
        set far [expr {$row * $y_far}]
        set g [expr {-$row}]
        set y_via [expr {$edge + $row * 0.22}]

        # Discharge group, gates toward the channel
        put $quad_cell [expr {$side * $u_discharge}] $edge $discharge_fw $g
        set u_first [gate_u $u_discharge $discharge_l $group_fingers 0]
        set u_gate_via [lindex $u_strips 2]
        set yb [gate_bar $discharge_l $edge $g [expr {$side * $u_first}] \
            [expr {$side * max($u_gate_via, [gate_u $u_discharge $discharge_l $group_fingers [expr {$group_fingers - 1}]])}]]
        via via1 [expr {$side * $u_gate_via}] $yb h h
        rise $side $gate $u_gate_via $yb

        # Output strips down to their track; the first tail strip carries
        # the group's tail, the others join it by the comb
        set comb [list $u_switch_drain $switch_fw]
        foreach u $u_strips index [lsearch -all $u_strips *] {
            if {$index % 2} {
                via via1 [expr {$side * $u}] $y_via v v
                rise $side $out $u $y_via
            } else {
                lappend comb $u $discharge_fw
            }
        }
        via via1 [expr {$side * [lindex $u_strips 0]}] $y_via v v
        rise $side $tail [lindex $u_strips 0] $y_via

        # Comb on the far side joins the tail strips and the switch drain
        set comb_low [expr {$far + $row * 0.15}]
        set comb_high [expr {$far + $row * 0.45}]
        foreach {u fw} $comb {
            rect m1 [expr {$side * ($u - 0.13)}] [expr {$edge + $row * ($fw - 0.1)}] \
                [expr {$side * ($u + 0.13)}] $comb_high
        }
        rect m1 [expr {$side * ($u_switch_drain - 0.13)}] $comb_low \
            [expr {$side * ([lindex $comb end-1] + 0.13)}] $comb_high

        # End dummy: gate pad on the far side, every terminal on a Metal1
        # plate that runs on to the rail
        put $dummy_cell [expr {$side * $u_dummy}] $far $discharge_fw $row
        set plate [expr {[pitch_of $discharge_l] / 2.0 + 0.13}]
        set y_rail [expr {$row > 0 ? $y_rail_top + 0.1 : $y_rail_bottom + $rail_h - 0.1}]
        rect m1 [expr {$side * ($u_dummy - $plate)}] [expr {$edge + $row * 0.07}] \
            [expr {$side * ($u_dummy + $plate)}] $y_rail
    }

    # Injection dummy in the upper row: both strips on the tail, joined
    # below the diffusion, gate on the tmplb line
    put $injection_cell [expr {$side * $u_tap}] $y_far $injection_w 1
    set bottom [expr {$y_far - $injection_w}]
    set strip [expr {$injection_l / 2.0 + 0.19}]
    rect m1 [expr {$side * ($u_tap - $strip - 0.13)}] [expr {$bottom - 0.46}] \
        [expr {$side * ($u_tap + $strip + 0.13)}] [expr {$bottom + 0.1}]
    set y_top_via [expr {$bottom - 0.3}]
    via via1 [expr {$side * $u_tap}] $y_top_via h v
    gate_bar $injection_l $y_far 1 [expr {$side * $u_tap}] [expr {$side * $u_tap}]
    via via1 [expr {$side * $u_tap}] $y_tmplb v h

    # Keeper in the lower row: drain under the injection dummy, gate on the
    # vbmix line, source down to the rail
    put $keeper_cell [expr {$side * $u_keeper}] [expr {-$y_far}] $keeper_w -1
    set y_bottom_via [expr {-$y_far + $keeper_w - 0.22}]
    via via1 [expr {$side * $u_tap}] $y_bottom_via v v
    rect m2 [expr {$side * $u_tap - 0.1}] $y_bottom_via [expr {$side * $u_tap + 0.1}] $y_top_via
    set yt [dict get $::track_y tp]
    via via2 [expr {$side * $u_tap}] $yt v h
    if {$side < 0} { lappend ::reach(tp) $u_tap }
    gate_bar $keeper_l [expr {-$y_far}] -1 [expr {$side * $u_keeper}] [expr {$side * $u_keeper}]
    via via1 [expr {$side * $u_keeper}] $y_vbmix v h
    set u_source [expr {$u_keeper + $keeper_reach}]
    rect m1 [expr {$side * ($u_source - 0.13)}] [expr {-$y_far + 0.1}] \
        [expr {$side * ($u_source + 0.13)}] [expr {$y_rail_bottom + $rail_h - 0.1}]
}

foreach side {-1 1} {
    quad_half $side
}

# Template line through the channel on the axis, under the crossings
wire m1 0.26 0 $y_switch_gate(1) 0 $y_switch_gate(-1)

# Strobe and bias lines across both halves
wire m2 0.2 [expr {-$u_tap - 0.15}] $y_tmplb [expr {$u_tap + 0.15}] $y_tmplb
wire m2 0.26 [expr {-$u_res}] $y_vbmix $u_res $y_vbmix

# Rails, joined at both ends of the quad
ptap [expr {-$rail_edge}] $y_rail_top $rail_edge [expr {$y_rail_top + $rail_h}]
ptap [expr {-$rail_edge}] $y_rail_bottom $rail_edge [expr {$y_rail_bottom + $rail_h}]
foreach side {-1 1} {
    set x [expr {$side * $u_join}]
    rect m1 [expr {$x - 0.15}] [expr {$y_rail_bottom + 0.1}] [expr {$x + 0.15}] [expr {$y_rail_top + $rail_h - 0.1}]
}

# Inverter on the axis: NMOS above the rail, PMOS in the well above it,
# gates facing each other on one Metal1 link, drains on a second link
set inverter_reach [expr {$inverter_l / 2.0 + $inverter_contact}]
put $inverter_n_cell 0 [expr {$y_inv_n + $inverter_n_w}] $inverter_n_w 1
put $inverter_p_cell 0 $y_pmos $inverter_p_w -1
rect m1 -0.13 [expr {$y_inv_n + $inverter_n_w + 0.14}] 0.13 [expr {$y_pmos - 0.14}]
rect m1 [expr {-$inverter_reach - 0.13}] [expr {$y_inv_n + $inverter_n_w - 0.1}] \
    [expr {-$inverter_reach + 0.13}] [expr {$y_pmos + 0.1}]
rect m1 [expr {$inverter_reach - 0.13}] [expr {$y_rail_top + $rail_h - 0.1}] \
    [expr {$inverter_reach + 0.13}] [expr {$y_inv_n + 0.1}]
rect m1 [expr {$inverter_reach - 0.13}] [expr {$y_pmos + $inverter_p_w - 0.1}] \
    [expr {$inverter_reach + 0.13}] [expr {$y_vdd + 0.1}]

# Inverter output down the axis to the tmplb line
set y_jog [expr {$y_inv_n + $inverter_n_w / 2.0}]
via via1 [expr {-$inverter_reach}] $y_jog v v
wire m2 0.2 [expr {-$inverter_reach - 0.1}] $y_jog 0.1 $y_jog
wire m2 0.2 0 [expr {$y_jog + 0.1}] 0 [expr {$y_tmplb - 0.1}]

# Template input: Metal3 from the inverter gates down the axis past the
# tmplb line, then Metal2 over the upper switch group to its gate bar
set y_tmpl_turn [expr {$y_tmplb - 0.46}]
rect m1 -0.13 [expr {$y_inv_gate - 0.2}] 0.13 [expr {$y_inv_gate + 0.2}]
via via1 0 $y_inv_gate v 0.2
via via2 0 $y_inv_gate 0.2 v
wire m3 0.2 0 [expr {$y_inv_gate + 0.15}] 0 [expr {$y_tmpl_turn - 0.15}]
via via2 0 $y_tmpl_turn v v
wire m2 0.2 0 [expr {$y_tmpl_turn + 0.15}] 0 [expr {$y_switch_gate(1) - 0.15}]
via via1 0 $y_switch_gate(1) v v

# Precharge pair in the well, drains above the outer output strips, a
# Metal3 riser from each drain down to its output track
# The risers keep clear of the inverter, whose drain and source do not
# mirror; over the inner output strips they coupled 0.04 fF more of tmplb
# to outn than to outp.
set u_pre_drain [lindex $u_strips [expr {$group_fingers % 2 ? $group_fingers : $group_fingers - 1}]]
set precharge_reach [expr {$precharge_l / 2.0 + 0.19}]
set u_pre [expr {$u_pre_drain + $precharge_reach}]
set y_pre_via [expr {$y_pmos + $precharge_w / 2.0}]
foreach side {-1 1} {
    set xg [expr {$side * $u_pre}]
    put $precharge_cell $xg $y_pmos $precharge_w -1
    gate_bar $precharge_l $y_pmos -1 $xg $xg
    via via1 $xg $y_rstb v h
    set xs [expr {$side * ($u_pre + $precharge_reach)}]
    rect m1 [expr {$xs - 0.13}] [expr {$y_pmos + $precharge_w - 0.1}] [expr {$xs + 0.13}] [expr {$y_vdd + 0.1}]
    set xd [expr {$side * $u_pre_drain}]
    via via1 $xd $y_pre_via v 0.2
    via via2 $xd $y_pre_via 0.2 v
    wire m3 0.2 $xd [expr {$y_pre_via + 0.15}] $xd [dict get $track_y outn]
}
wire m2 0.26 [expr {-$u_pre - 0.1}] $y_rstb [expr {$u_pre + 0.1}] $y_rstb

# Well and its tie
set well_edge [expr {$u_pre + $precharge_reach + 0.15 + 0.31}]
ntap [expr {-$well_edge + 0.31}] $y_vdd [expr {$well_edge - 0.31}] [expr {$y_vdd + $rail_h}]
rect nwell [expr {-$well_edge}] [expr {$y_pmos - 0.31}] $well_edge [expr {$y_vdd + $rail_h + 0.31}]

# Gate bias resistors beside the quad: lower head on the vbmix line,
# upper head on the gate node
set head [expr {$bias_l / 2.0 + 0.24}]
set y_res [expr {$y_vbmix + $head}]
set y_upper_head [expr {$y_res + $head}]
foreach side {-1 1} {
    place mixint_res [expr {$side * $u_res}] $y_res
}

# Capacitor columns: integrating below, coupling above
set int_w [expr {[lindex $int_box 2] - [lindex $int_box 0]}]
set int_h [expr {[lindex $int_box 3] - [lindex $int_box 1]}]
set cpl_w [expr {[lindex $cpl_box 2] - [lindex $cpl_box 0]}]
set cpl_h [expr {[lindex $cpl_box 3] - [lindex $cpl_box 1]}]
set int_bottom $y_rail_bottom
set int_top [expr {$int_bottom + $int_h}]
set cpl_bottom [expr {$int_top + 1.2}]
set cpl_top [expr {$cpl_bottom + $cpl_h}]
foreach side {-1 1} {
    place mixint_int [expr {$side * ($u_cap - [lindex $int_box 0])}] [expr {$int_bottom - [lindex $int_box 1]}]
    place mixint_cpl [expr {$side * ($u_cap - [lindex $cpl_box 0])}] [expr {$cpl_bottom - [lindex $cpl_box 1]}]
}
if {$y_upper_head < $cpl_bottom + 0.5 || $y_upper_head > $cpl_top - 0.5} {
    error "the upper resistor head misses the coupling capacitor's bottom plate"
}
set y_outn [dict get $track_y outn]
if {$y_outn < $int_bottom + 1.7 || $y_outn > $int_top - 1.7} {
    error "the output track misses the integrating capacitor's top plate"
}
lappend reach(gp) $u_gate_exit
lappend reach(outn) $u_res

# Gate nodes: Metal4 from the track up beside the resistor to its upper
# head, then Metal5 to the coupling capacitor's bottom plate
foreach side {-1 1} {
    set xg [expr {$side * $u_gate_exit}]
    set yt [dict get $track_y gp]
    via via3 $xg $yt h v
    wire m4 0.2 $xg [expr {$yt - 0.1}] $xg $y_upper_head
    via via3 $xg $y_upper_head 0.2 0.2
    via via2 $xg $y_upper_head h 0.2
    wire m2 0.26 $xg $y_upper_head [expr {$side * $u_res}] $y_upper_head
    via via4 $xg $y_upper_head 0.2 0.2
    rect m5 [expr {$xg - $side * 0.2}] [expr {$y_upper_head - 0.2}] [expr {$side * ($u_cap + 0.4)}] \
        [expr {$y_upper_head + 0.2}]
}

# Integrating nodes: up from the track end to TopMetal1 and onto the
# integrating capacitor's top plate
foreach side {-1 1} {
    set xo [expr {$side * $u_res}]
    stack $xo $y_outn 3 5
    via via5 $xo $y_outn
    rect m6 [expr {$xo - $side * 0.82}] [expr {$y_outn - 0.82}] \
        [expr {$side * ($u_cap + $int_w / 2.0)}] [expr {$y_outn + 0.82}]
}

# Integrating capacitor bottom plates to the lower rail
foreach side {-1 1} {
    set xv [expr {$side * ($u_cap + 0.5)}]
    set yv [expr {$y_rail_bottom + $rail_h / 2.0}]
    rect m1 [expr {$side * ($rail_edge - 0.3)}] $y_rail_bottom [expr {$xv + $side * 0.2}] [expr {$y_rail_bottom + $rail_h}]
    stack $xv $yv 1 5
}

# Channel tracks, mirrored, each pair changing places at the axis
# The upper net of a pair crosses on a Metal4 bridge and the lower one by
# a Metal3 jog; the tracks end at the crossing on either side.
proc swap_tracks {y_upper y_lower} {
    global crossing
    set c $crossing
    set xj [expr {$c - 0.5}]
    via via3 [expr {-$c}] $y_upper h h
    wire m4 0.2 [expr {-$c}] [expr {$y_upper + 0.1}] [expr {-$c}] [expr {$y_lower - 0.1}]
    wire m4 0.2 [expr {-$c - 0.1}] $y_lower [expr {$c + 0.1}] $y_lower
    via via3 $c $y_lower h h
    wire m3 0.2 [expr {-$c}] $y_lower [expr {$xj + 0.1}] $y_lower
    wire m3 0.2 $xj [expr {$y_lower - 0.1}] $xj [expr {$y_upper + 0.1}]
    wire m3 0.2 [expr {$xj - 0.1}] $y_upper $c $y_upper
}
foreach {upper lower} $tracks {
    foreach net [list $upper $lower] {
        set yt [dict get $track_y $net]
        set outer [expr {[lindex [lsort -real $reach($net)] end] + 0.15}]
        foreach side {-1 1} {
            wire m3 0.2 [expr {$side * $crossing}] $yt [expr {$side * $outer}] $yt
        }
    }
    swap_tracks [dict get $track_y $upper] [dict get $track_y $lower]
}

# Ports
set x_int_mid [expr {$u_cap + $int_w / 2.0}]
set x_cpl_mid [expr {$u_cap + $cpl_w / 2.0}]
set y_int_mid [expr {$int_bottom + $int_h / 2.0}]
set y_cpl_mid [expr {$cpl_bottom + $cpl_h / 2.0}]
foreach side {-1 1} input {inp inn} output {outn outp} {
    set x [expr {$side * $x_cpl_mid}]
    pin $input m6 [expr {$x - 1}] [expr {$y_cpl_mid - 1}] [expr {$x + 1}] [expr {$y_cpl_mid + 1}]
    set x [expr {$side * $x_int_mid}]
    pin $output m6 [expr {$x - 1}] [expr {$y_int_mid - 1}] [expr {$x + 1}] [expr {$y_int_mid + 1}]
}
pin tmpl m1 -0.1 [expr {$y_inv_gate + 0.25}] 0.1 [expr {$y_inv_gate + 0.35}]
pin rstb m2 -0.1 [expr {$y_rstb - 0.1}] 0.1 [expr {$y_rstb + 0.1}]
pin vbmix m2 -0.1 [expr {$y_vbmix - 0.1}] 0.1 [expr {$y_vbmix + 0.1}]
pin vdd m1 -0.2 [expr {$y_vdd + 0.15}] 0.2 [expr {$y_vdd + 0.35}]
pin vss m1 -0.2 [expr {$y_rail_bottom + 0.15}] 0.2 [expr {$y_rail_bottom + 0.35}]

# Write the layout
gds write mixint
quit -noprompt
