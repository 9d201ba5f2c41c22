# Cross-coupled core layout

# device sizes, as in ip/vco_core.sp
set nmos_w 80.0
set nmos_l 0.3
set nmos_ng 40
set pmos_w 216.0
set pmos_l 0.2
set pmos_ng 108
set diode_w 20.0
set diode_l 0.13
set diode_ng 4
set sink_w 0.15
set sink_l 10.0
set cap_side 10.0

# floorplan
set pmos_rows 2
set dummies 1
set rail_w 2.0
set pmos_rail_w 1.0
set rail_gap 0.3
set tie_gap 0.3
set track_w 0.4
set drain_gap 0.5
set gate_gap 1.0
set split 0.12
set strap_w 2.0
set widen 0.35
set strap_pitch 4.0
set land_w 4.2
set bus_w 7.0
set bus_gap 1.64
set tap_h 0.6
set ring_gap 0.3
set guard_w 1.1
set well_gap 1.8
set inset 0.06
set endcap 0.05

set grid 0.005
set rules $sg13g2::ruleset
set cont [dict get $rules contact_size]
set msur [dict get $rules metal_surround]
set dsur [dict get $rules diff_surround]
set g2pc [dict get $rules gate_to_polycont]
set via_side 0.2
set pad_half [expr {$cont / 2.0 + $msur}]

units microns
snap internal
tech unlock *
file delete -force build/layout/vco_core.gds

# check that the sizes fit the floorplan
# Rows need an even count of 2-finger units, so that their mirror image swaps the two devices,
# and each half of the NMOS row a multiple of four, for its ABBA groups.
proc fail {message} {
    puts stderr "vco_core: $message"
    exit 1
}
foreach {name w ng rows} [list nmos $nmos_w $nmos_ng 1 pmos $pmos_w $pmos_ng $pmos_rows] {
    if {$ng % (2 * $rows) != 0} {fail "$name ng = $ng must be a multiple of [expr {2 * $rows}]"}
    set finger [expr {$w / $ng}]
    if {abs($finger / $grid - round($finger / $grid)) > 1e-6} {fail "$name finger width $finger um is off the $grid um grid"}
}
if {$nmos_ng % 8 != 0} {fail "nmos ng = $nmos_ng must be a multiple of 8"}

proc snapped {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [snapped [expr {min($x0, $x1)}]]
    set xb [snapped [expr {max($x0, $x1)}]]
    set ya [snapped [expr {min($y0, $y1)}]]
    set yb [snapped [expr {max($y0, $y1)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

proc clear {layer x0 y0 x1 y1} {
    box values [snapped $x0] [snapped $y0] [snapped $x1] [snapped $y1]
    erase $layer
}

# place a via stack from the kit's generator, centred on x y
# Each stack is a cell of its own, drawn once for each set of layers and cuts.
proc via {bottom top x y {nx 1} {ny 1}} {
    set name vco_core_via_${bottom}_${top}_${nx}x${ny}
    set here [cellname list window]
    if {[cellname list exists $name] eq "0"} {
        load $name -silent
        box values 0 0 0 0
        set p [sg13g2::via_defaults]
        dict set p metalbot $bottom
        dict set p metaltop $top
        dict set p nxcuts $nx
        dict set p nycuts $ny
        sg13g2::via_draw $p
        load $here -silent
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent [snapped $x] [snapped $y]
}

# fill the overlap of two wires with cuts, inset from its edges
# Across a track the inset is smaller, so that two rows of cuts fit on it.
proc cuts {layer x0 y0 x1 y1 {across ""}} {
    global inset
    if {$across eq ""} {set across $inset}
    rect $layer [expr {min($x0, $x1) + $inset}] [expr {min($y0, $y1) + $across}] \
        [expr {max($x0, $x1) - $inset}] [expr {max($y0, $y1) - $across}]
}

# Unit patterns, A for XMN1 or XMP1 and B for XMN2 or XMP2. Both are common-centroid and
# turn into each other's mirror image about x = 0 with A and B swapped, so LP and LN see
# mirror images of the same wiring.
# The PMOS rows alternate, starting with A in one row and B in the other.
proc alternating {units phase} {
    set pattern {}
    for {set k 0} {$k < $units} {incr k} {
        lappend pattern [expr {($k + $phase) % 2 ? "B" : "A"}]
    }
    return $pattern
}

# The single NMOS row runs ABBA groups in its left half and BAAB groups in its right half.
proc centroid {units} {
    set pattern {}
    for {set k 0} {$k < $units} {incr k} {
        set a [expr {$k % 4 == 0 || $k % 4 == 3}]
        if {$k >= $units / 2} {set a [expr {!$a}]}
        lappend pattern [expr {$a ? "A" : "B"}]
    }
    return $pattern
}

# Draw one row of 2-finger units sharing their sources, with dummies at both ends, in its own
# cell. Gate contacts face side (+1 up, -1 down) and the rail, rail_w wide, lies on the other
# side. A drains go to net_a and A gates to net_b (B the other way round). Returns the row's
# geometry in the cell's coordinates, with tracks as {net y0 y1 x0 x1 outward}, where outward is
# the side away from the active for a gate track and 0 for a drain track.
proc draw_row {cell device w l pattern side net_a net_b rail_w} {
    global dummies rail_gap track_w drain_gap gate_gap split via_side pad_half dsur g2pc cont msur inset endcap

    set units [llength $pattern]
    set nf [expr {2 * $units + 2 * $dummies}]
    load $cell -silent
    box values 0 0 0 0
    set p [sg13g2::${device}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p conn_gates 0
    dict set p doports 0
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    dict set p topc [expr {$side > 0}]
    dict set p botc [expr {$side < 0}]
    sg13g2::${device}_draw $p

    # measure the gates the generator drew
    if {$device eq "sg13_lv_nmos"} {set gate_type nfet} else {set gate_type pfet}
    box values -1000 -1000 1000 1000
    select area $gate_type
    lassign [select bbox] gx0 gy0 gx1 gy1
    select clear
    set pitch [expr {($gx1 - $gx0 - $l) / ($nf - 1)}]
    set yc [expr {($gy0 + $gy1) / 2.0}]
    set xs [expr {$gx0 - $pitch / 2.0 + $l / 2.0}]

    # stripe ends, pads, rail and tracks along the side axis
    set stripe_end [expr {$w / 2.0 - $dsur}]
    set pad_mid [expr {$w / 2.0 + $g2pc}]
    set pad_lo [expr {$pad_mid - $cont / 2.0 - $msur / 2.0}]
    set pad_hi [expr {$pad_mid + $cont / 2.0 + $msur / 2.0}]
    set rail_in [expr {$stripe_end + $rail_gap}]
    set rail_out [expr {$rail_in + $rail_w}]
    set drain_w [expr {($stripe_end * 2.0 - $drain_gap) / 2.0}]
    set gate0 [expr {$pad_hi + 0.1}]
    set gate1 [expr {$gate0 + $track_w + $gate_gap}]
    set x_lo [expr {$xs - $pad_half}]
    set x_hi [expr {$xs + $nf * $pitch + $pad_half}]
    set slot(drain_gate_side) [list [expr {$yc + $side * $drain_gap / 2.0}] [expr {$yc + $side * ($drain_gap / 2.0 + $drain_w)}]]
    set slot(drain_rail_side) [list [expr {$yc - $side * $drain_gap / 2.0}] [expr {$yc - $side * ($drain_gap / 2.0 + $drain_w)}]]
    set slot(gate_near) [list [expr {$yc + $side * $gate0}] [expr {$yc + $side * ($gate0 + $track_w)}]]
    set slot(gate_far) [list [expr {$yc + $side * $gate1}] [expr {$yc + $side * ($gate1 + $track_w)}]]

    # Each half of the row has its own tracks, in swapped order. The straps join the halves.
    set tracks {}
    foreach half {-1 1} {
        if {$half < 0} {set first $net_a; set second $net_b} else {set first $net_b; set second $net_a}
        if {$half < 0} {set x0 $x_lo; set x1 [expr {-$split}]} else {set x0 $split; set x1 $x_hi}
        foreach {net kind name} [list $first drain drain_gate_side $second drain drain_rail_side \
                $first gate gate_near $second gate gate_far] {
            lassign $slot($name) t0 t1
            rect metal2 $x0 $t0 $x1 $t1
            set where($half,$net,$kind) $slot($name)
            lappend tracks [list $net [expr {min($t0, $t1)}] [expr {max($t0, $t1)}] $x0 $x1 \
                [expr {$kind eq "gate" ? $side : 0}]]
        }
    }

    # The generator's pads are too wide for separate gates at this pitch: trim them to one contact.
    set ya [expr {$yc + $side * $pad_lo}]
    set yb [expr {$yc + $side * $pad_hi}]
    for {set i 0} {$i < $nf - 1} {incr i} {
        set gc [expr {$xs + ($i + 0.5) * $pitch}]
        clear metal1 [expr {$gc + $pad_half}] [expr {min($ya, $yb)}] [expr {$gc + $pitch - $pad_half}] [expr {max($ya, $yb)}]
    }

    # rail
    rect metal1 $x_lo [expr {$yc - $side * $rail_in}] $x_hi [expr {$yc - $side * $rail_out}]

    # stripes: sources and dummies to the rail, drains to their tracks
    # A drain track ends where its stripe ends, so its two rows of Via1 cuts keep clear of that
    # end by Metal1's endcap enclosure and sit on the track's inner edge.
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$xs + $j * $pitch}]
        set inner [expr {$j - $dummies}]
        if {$inner <= 0 || $inner >= 2 * $units || $inner % 2 == 0} {
            rect metal1 [expr {$x - $pad_half}] [expr {$yc - $side * $stripe_end}] \
                [expr {$x + $pad_half}] [expr {$yc - $side * $rail_in}]
            continue
        }
        if {[lindex $pattern [expr {($inner - 1) / 2}]] eq "A"} {set net $net_a} else {set net $net_b}
        lassign $where([expr {$x < 0 ? -1 : 1}],$net,drain) t0 t1
        set near [expr {abs($t0 - $yc) < abs($t1 - $yc) ? $t0 : $t1}]
        set far [expr {$near == $t0 ? $t1 : $t0}]
        rect via1 [expr {$x - $via_side / 2.0}] $near [expr {$x + $via_side / 2.0}] \
            [expr {$far - ($far > $near ? 1 : -1) * $endcap}]
    }

    # gates: dummies to the rail stripe beside them, the rest out to their track
    for {set i 0} {$i < $nf} {incr i} {
        set gc [expr {$xs + ($i + 0.5) * $pitch}]
        set inner [expr {$i - $dummies}]
        if {$inner < 0 || $inner >= 2 * $units} {
            if {$inner < 0} {set xr [expr {$gc - $pitch / 2.0}]} else {set xr [expr {$gc + $pitch / 2.0}]}
            rect metal1 [expr {$xr - $pad_half}] [expr {$yc + $side * $pad_hi}] \
                [expr {$xr + $pad_half}] [expr {$yc - $side * $stripe_end}]
            rect metal1 $xr [expr {$yc + $side * $pad_lo}] $gc [expr {$yc + $side * $pad_hi}]
            continue
        }
        if {[lindex $pattern [expr {$inner / 2}]] eq "A"} {set net $net_b} else {set net $net_a}
        lassign $where([expr {$gc < 0 ? -1 : 1}],$net,gate) t0 t1
        rect metal1 [expr {$gc - $pad_half}] [expr {$yc + $side * $pad_lo}] [expr {$gc + $pad_half}] $t1
        rect via1 [expr {$gc - $via_side / 2.0}] [expr {min($t0, $t1) + $inset}] \
            [expr {$gc + $via_side / 2.0}] [expr {max($t0, $t1) - $inset}]
    }

    puts "vco_core: $cell has $nf fingers of $w x $l um at a pitch of [format %.3f $pitch] um, units [join $pattern {}]"
    set outer [expr {$yc + $side * ($gate1 + $track_w)}]
    set rail_edge [expr {$yc - $side * $rail_out}]
    return [dict create yc $yc x_lo $x_lo x_hi $x_hi active_half [expr {$w / 2.0}] \
        rail [list [expr {$yc - $side * $rail_in}] $rail_edge] \
        low [expr {min($outer, $rail_edge)}] high [expr {max($outer, $rail_edge)}] tracks $tracks]
}

# measure a layer's extent in the cell being edited
proc extent {type} {
    box values -1000 -1000 1000 1000
    select area $type
    set bbox [select bbox]
    select clear
    return $bbox
}

# Draw the well-bias diode in its own cell, with its own well tied to its sources: drains
# join the gate bar above, sources a bar over the well ties below. Returns its geometry in the
# cell's coordinates.
proc draw_diode {cell w l ng} {
    global dsur cont pad_half
    load $cell -silent
    box values 0 0 0 0
    set p [sg13g2::sg13_lv_pmos_defaults]
    foreach {key value} [list w $w l $l nf $ng guard 0 conn_gates 1 doports 0 \
            viasrc 0 viadrn 0 viagate 0 topc 1 botc 0] {
        dict set p $key $value
    }
    sg13g2::sg13_lv_pmos_draw $p

    # measure the gates and their contact bar
    lassign [extent pfet] gx0 gy0 gx1 gy1
    lassign [extent polycont] px0 py0 px1 py1
    set pitch [expr {($gx1 - $gx0 - $l) / ($ng - 1)}]
    set yc [expr {($gy0 + $gy1) / 2.0}]
    set xs [expr {$gx0 - $pitch / 2.0 + $l / 2.0}]
    set stripe_end [expr {$w / 2.0 - $dsur}]
    set act_lo [expr {$xs - $cont / 2.0 - $dsur}]
    set act_hi [expr {$xs + $ng * $pitch + $cont / 2.0 + $dsur}]
    set bar_hi [expr {$yc - $stripe_end - 0.7}]
    set bar_lo [expr {$bar_hi - 0.5}]

    # drains up to the gate bar, sources down to the tie bar
    for {set j 0} {$j <= $ng} {incr j} {
        set x [expr {$xs + $j * $pitch}]
        if {$j % 2} {
            rect metal1 [expr {$x - $pad_half}] [expr {$yc + $stripe_end}] [expr {$x + $pad_half}] $py1
        } else {
            rect metal1 [expr {$x - $pad_half}] $bar_hi [expr {$x + $pad_half}] [expr {$yc - $stripe_end}]
        }
    }

    # well ties under the source bar, and the well
    rect nsd $act_lo $bar_lo $act_hi $bar_hi
    rect nsc [expr {$act_lo + 0.1}] [expr {($bar_lo + $bar_hi - $cont) / 2.0}] \
        [expr {$act_hi - 0.1}] [expr {($bar_lo + $bar_hi + $cont) / 2.0}]
    rect metal1 $act_lo $bar_lo $act_hi $bar_hi
    set well [list [expr {$act_lo - 0.43}] [expr {$bar_lo - 0.3}] [expr {$act_hi + 0.43}] [expr {$yc + $w / 2.0 + 0.4}]]
    rect nwell {*}$well

    puts "vco_core: $cell has $ng fingers of $w x $l um in a well of its own"
    return [dict create well $well bar [list $bar_lo $bar_hi] gate [list $py0 $py1] \
        act_lo $act_lo act_hi $act_hi gate_hi $px1]
}

# Draw the well sink in its own cell. Returns its source and drain contacts and its gate
# contact strip in the cell's coordinates.
proc draw_sink {cell w l} {
    global cont
    load $cell -silent
    box values 0 0 0 0
    set p [sg13g2::sg13_lv_nmos_defaults]
    foreach {key value} [list w $w l $l nf 1 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0] {
        dict set p $key $value
    }
    sg13g2::sg13_lv_nmos_draw $p
    lassign [extent ndiffc] cx0 cy0 cx1 cy1
    lassign [extent polycont] px0 py0 px1 py1
    lassign [extent ndiff] ax0 ay0 ax1 ay1
    set cy [expr {($cy0 + $cy1) / 2.0}]
    puts "vco_core: $cell is $w x $l um"
    return [dict create source [list [expr {$cx0 + $cont / 2.0}] $cy] drain [list [expr {$cx1 - $cont / 2.0}] $cy] \
        gate [list $px0 $py0 $px1 $py1] low [expr {min($ay0, $py0)}] active_hi $ay1]
}

# Draw a closed tie ring of diffusion type tie, with contact type contact and Metal1 over it,
# whose outer edge is x0 y0 x1 y1.
proc ring {tie contact x0 y0 x1 y1} {
    global tap_h cont
    set edge [expr {($tap_h - $cont) / 2.0}]
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $tap_h}] $x0 [expr {$y1 - $tap_h}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $tap_h}] $y1 [expr {$x1 - $tap_h}] $y0 $x1 $y1] {
        rect $tie $a $b $c $d
        rect $contact [expr {$a + $edge}] [expr {$b + $edge}] [expr {$c - $edge}] [expr {$d - $edge}]
        rect metal1 $a $b $c $d
    }
}

# draw the rows
# A units are XMN1 and XMP1 (drain LP, gate LN), B units XMN2 and XMP2.
set nmos [draw_row vco_core_nmos sg13_lv_nmos [expr {$nmos_w / $nmos_ng}] $nmos_l [centroid $nmos_ng] 1 LP LN $rail_w]
set pmos_units [expr {$pmos_ng / $pmos_rows}]
set pmos_row0 [draw_row vco_core_pmos0 sg13_lv_pmos [expr {$pmos_w / $pmos_ng}] $pmos_l \
    [alternating $pmos_units 0] -1 LP LN $pmos_rail_w]
set pmos_row1 [draw_row vco_core_pmos1 sg13_lv_pmos [expr {$pmos_w / $pmos_ng}] $pmos_l \
    [alternating $pmos_units 1] 1 LP LN $pmos_rail_w]

# draw the well-bias devices and the MIM
set diode [draw_diode vco_core_diode [expr {$diode_w / $diode_ng}] $diode_l $diode_ng]
set sink [draw_sink vco_core_sink $sink_w $sink_l]
load vco_core_cap -silent
box values 0 0 0 0
set p [sg13g2::cap_cmim_defaults]
dict set p w $cap_side
dict set p l $cap_side
sg13g2::cap_cmim_draw $p
set plate [lindex [extent metal5] 2]

# place the rows: NMOS at the bottom inside its p+ ring, PMOS rows above inside the n+ ring
# The PMOS well on NWB keeps 1.8 um from the ring's well on VDD (NW.b1).
load vco_core -silent
set vss_hi [expr {[dict get $nmos low] - $rail_gap}]
set vss_lo [expr {$vss_hi - $rail_w}]
set y_nmos 0.0
set ptop_lo [expr {[dict get $nmos high] + $ring_gap}]
set ptop_hi [expr {$ptop_lo + $tap_h}]
set guard_lo [expr {$ptop_hi + 0.5}]
set guard_edge [expr {($guard_w - $tap_h) / 2.0}]
set well_margin [expr {[dict get $pmos_row0 yc] - [dict get $pmos_row0 active_half] - 0.4}]
set y_pmos0 [snapped [expr {max($guard_lo + $guard_w + $well_gap - $well_margin, \
    $guard_lo + $guard_w - $guard_edge + $ring_gap - [dict get $pmos_row0 low])}]]
set y_pmos1 [snapped [expr {$y_pmos0 + [lindex [dict get $pmos_row0 rail] 1] + 2 * $tie_gap + $tap_h \
    - [lindex [dict get $pmos_row1 rail] 1]}]]
foreach {cell y} [list vco_core_nmos $y_nmos vco_core_pmos0 $y_pmos0 vco_core_pmos1 $y_pmos1] {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 $y
}

# p+ ring on VSS around the NMOS pair, its lower side under the VSS rail
set nx_lo [dict get $nmos x_lo]
set nx_hi [dict get $nmos x_hi]
set tap_mid [expr {($vss_lo + $vss_hi) / 2.0}]
set pring_lo [expr {$tap_mid - $tap_h / 2.0}]
set pring_x0 [expr {$nx_lo - $ring_gap - $tap_h}]
set pring_x1 [expr {$nx_hi + $ring_gap + $tap_h}]
ring psd psc $pring_x0 $pring_lo $pring_x1 $ptop_hi
rect metal1 $pring_x0 $vss_lo $pring_x1 $vss_hi

# well ties on NWB between the two VDD rails, and one well over both PMOS rows
# The pair's well is tied only to NWB. The ties run the full row, so every PMOS finger is
# within 20 um of one (LU.a).
set px_lo [dict get $pmos_row0 x_lo]
set px_hi [dict get $pmos_row0 x_hi]
lassign [lsort -real [dict get $pmos_row0 rail]] vdd_lo vdd_hi
set vdd_lo [expr {$y_pmos0 + $vdd_lo}]
set vdd_hi [expr {$y_pmos0 + $vdd_hi}]
lassign [lsort -real [dict get $pmos_row1 rail]] vdd1_lo vdd1_hi
set vdd1_lo [expr {$y_pmos1 + $vdd1_lo}]
set vdd1_hi [expr {$y_pmos1 + $vdd1_hi}]
set tie_lo [expr {$vdd_hi + $tie_gap}]
set tie_hi [expr {$tie_lo + $tap_h}]
set tie_mid [expr {($tie_lo + $tie_hi) / 2.0}]
rect nsd $px_lo $tie_lo $px_hi $tie_hi
rect nsc [expr {$px_lo + 0.1}] [expr {$tie_mid - $cont / 2.0}] [expr {$px_hi - 0.1}] [expr {$tie_mid + $cont / 2.0}]
set well_lo [expr {$y_pmos0 + $well_margin}]
set well_hi [expr {$y_pmos1 + [dict get $pmos_row1 yc] + [dict get $pmos_row1 active_half] + 0.4}]
set well_edge [expr {$px_hi + 0.4}]
rect nwell [expr {$px_lo - 0.4}] $well_lo $well_edge $well_hi

# n+ ring on VDD around the PMOS well, in a well of its own
# The ring is on VDD, not NWB. NWB is held by a sub-microamp diode, and substrate electrons
# collected on it would pull the pair's well further into forward bias, so the ring takes them
# to VDD.
set guard_x0 [expr {$px_lo - 0.4 - $well_gap - $guard_w}]
set guard_x1 [expr {$well_edge + $well_gap + $guard_w}]
set guard_hi [expr {max($well_hi + $well_gap + $guard_w, \
    $y_pmos1 + [dict get $pmos_row1 high] + $ring_gap + $guard_edge + $tap_h + $guard_edge)}]
foreach {a b c d} [list $guard_x0 $guard_lo $guard_x1 [expr {$guard_lo + $guard_w}] \
        $guard_x0 [expr {$guard_hi - $guard_w}] $guard_x1 $guard_hi \
        $guard_x0 $guard_lo [expr {$guard_x0 + $guard_w}] $guard_hi \
        [expr {$guard_x1 - $guard_w}] $guard_lo $guard_x1 $guard_hi] {
    rect nwell $a $b $c $d
}
ring nsd nsc [expr {$guard_x0 + $guard_edge}] [expr {$guard_lo + $guard_edge}] \
    [expr {$guard_x1 - $guard_edge}] [expr {$guard_hi - $guard_edge}]

# bridge the two VDD rails over the ties on Metal2, mirrored about the axis
set vdd_mid [expr {($vdd_lo + $vdd_hi) / 2.0}]
set vdd1_mid [expr {($vdd1_lo + $vdd1_hi) / 2.0}]
set bridges [expr {int(floor(($px_hi - 1.0) / (2.0 * $strap_pitch)))}]
for {set k -$bridges} {$k <= $bridges} {incr k} {
    set x [expr {$k * 2.0 * $strap_pitch}]
    via metal1 metal2 $x $vdd_mid 1 2
    via metal1 metal2 $x $vdd1_mid 1 2
    rect metal2 [expr {$x - 0.2}] $vdd_mid [expr {$x + 0.2}] $vdd1_mid
}

# bias column at the right end, beyond the VDD ring
# The diode, sink and MIM sit clear of every LP and LN wire, with the MIM on the top metals over
# the two devices.
set column_lo [expr {$guard_x1 + 0.8}]
set column_hi [expr {$column_lo + 2.0 * $plate}]
set vdd_x [expr {$column_lo + 0.5}]
set source_x [lindex [dict get $sink source] 0]
set x_sink [snapped [expr {$vdd_x - 0.8 - $source_x}]]
set y_sink [snapped [expr {$vss_hi + 0.6 - [dict get $sink low]}]]
lassign [dict get $diode well] wx0 wy0 wx1 wy1
set x_diode [snapped [expr {$column_lo + 1.0 - $wx0}]]
set y_diode [snapped [expr {$y_sink + [dict get $sink active_hi] + 0.4 - $wy0}]]
foreach {cell x y} [list vco_core_sink $x_sink $y_sink vco_core_diode $x_diode $y_diode] {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}
lassign [dict get $sink drain] nwb_x sink_drain_y
set nwb_x [expr {$x_sink + $nwb_x}]
set sink_drain_y [expr {$y_sink + $sink_drain_y}]

# sink: source down to VSS, gate to the VDD spine, drain to the NWB spine
set source_x [expr {$x_sink + $source_x}]
rect metal1 [expr {$source_x - $pad_half}] $vss_hi [expr {$source_x + $pad_half}] $sink_drain_y
set gate_y [expr {$y_sink + ([lindex [dict get $sink gate] 1] + [lindex [dict get $sink gate] 3]) / 2.0}]
rect metal1 [expr {$vdd_x - 0.18}] [expr {$gate_y - 0.18}] [expr {$vdd_x + 0.18}] [expr {$gate_y + 0.18}]
via metal1 metal2 $vdd_x $gate_y
rect metal1 [expr {$nwb_x - $pad_half}] [expr {$sink_drain_y - 0.5}] [expr {$nwb_x + $pad_half}] $sink_drain_y
via metal1 metal2 $nwb_x [expr {$sink_drain_y - 0.3}]

# diode: source bar to the VDD spine, gate bar to the NWB spine
lassign [dict get $diode bar] bar_lo bar_hi
set bar_mid [expr {$y_diode + ($bar_lo + $bar_hi) / 2.0}]
rect metal1 $vdd_x [expr {$y_diode + $bar_lo}] [expr {$x_diode + [dict get $diode act_lo]}] [expr {$y_diode + $bar_hi}]
rect metal1 [expr {$vdd_x - 0.18}] [expr {$bar_mid - 0.18}] [expr {$vdd_x + 0.18}] [expr {$bar_mid + 0.18}]
via metal1 metal2 $vdd_x $bar_mid
lassign [dict get $diode gate] gate_lo gate_hi
set gate_mid [expr {$y_diode + ($gate_lo + $gate_hi) / 2.0}]
rect metal1 [expr {$x_diode + [dict get $diode gate_hi] - 0.1}] [expr {$y_diode + $gate_lo}] $nwb_x [expr {$y_diode + $gate_hi}]
rect metal1 [expr {$nwb_x - 0.18}] [expr {$gate_mid - 0.18}] [expr {$nwb_x + 0.18}] [expr {$gate_mid + 0.18}]
via metal1 metal2 $nwb_x $gate_mid

# rails out to the VDD spine, through the VDD ring
rect metal1 $px_hi $vdd_lo [expr {$vdd_x + 0.2}] $vdd_hi
rect metal1 $px_hi $vdd1_lo [expr {$vdd_x + 0.2}] $vdd1_hi
via metal1 metal2 $vdd_x $vdd_mid 1 2
via metal1 metal2 $vdd_x $vdd1_mid 1 2
rect metal2 [expr {$vdd_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$vdd1_mid + 0.2}]
rect metal2 [expr {$nwb_x - 0.2}] [expr {$sink_drain_y - 0.5}] [expr {$nwb_x + 0.2}] [expr {$tie_mid + 0.2}]

# NWB ties out to the NWB spine on Metal3, over the VDD ring and the VDD spine
set hop_x [expr {$guard_x1 - $guard_w - 0.6}]
rect metal1 $px_lo $tie_lo $hop_x $tie_hi
via metal1 metal3 [expr {$hop_x - 0.3}] $tie_mid
via metal2 metal3 $nwb_x $tie_mid
rect metal3 [expr {$hop_x - 0.4}] [expr {$tie_mid - 0.2}] [expr {$nwb_x + 0.2}] [expr {$tie_mid + 0.2}]

# MIM over the column: bottom plate to VDD, top plate down to the NWB spine
# The top plate can't come down through its own bottom plate, so its TopVia1 lands on a Metal5
# pad 0.6 um below the plate and reaches the spine on Metal2.
set land_x [expr {$column_lo + $plate}]
set cap_y [snapped [expr {$y_pmos1 + [dict get $pmos_row1 high] - $plate}]]
set land_y [expr {$cap_y - $plate - 0.6 - 0.55}]
box values 0 0 0 0
getcell vco_core_cap child 0 0 parent [snapped $land_x] $cap_y
via metal2 metal5 $vdd_x $vdd_mid
via metal2 metal5 $land_x $land_y
rect metal2 [expr {$land_x - 0.2}] [expr {$land_y - 0.2}] [expr {$nwb_x + 0.2}] [expr {$land_y + 0.2}]
rect metal5 [expr {$land_x - 0.55}] [expr {$land_y - 0.55}] [expr {$land_x + 0.55}] [expr {$land_y + 0.55}]
rect via5 [expr {$land_x - 0.45}] [expr {$land_y - 0.45}] [expr {$land_x + 0.45}] [expr {$land_y + 0.45}]
rect metal6 [expr {$land_x - 0.85}] [expr {$land_y - 0.85}] [expr {$land_x + 0.85}] $cap_y

# extend the VSS rail and its ties under the column
rect metal1 $pring_x1 $vss_lo $column_hi $vss_hi
rect psd $pring_x1 [expr {($vss_lo + $vss_hi - $tap_h) / 2.0}] $column_hi [expr {($vss_lo + $vss_hi + $tap_h) / 2.0}]
rect psc [expr {$pring_x1 - 0.1}] [expr {($vss_lo + $vss_hi - $cont) / 2.0}] [expr {$column_hi - 0.1}] \
    [expr {($vss_lo + $vss_hi + $cont) / 2.0}]

# TAIL rail doubled on Metal2
lassign [dict get $nmos rail] t0 t1
set tail_lo [expr {min($t0, $t1)}]
set tail_hi [expr {max($t0, $t1)}]
rect metal2 $nx_lo $tail_lo $nx_hi $tail_hi
cuts via1 $nx_lo $tail_lo $nx_hi $tail_hi

# straps joining each net's tracks on Metal3, mirrored about the differential axis
# Under a strap each gate track widens away from the active, to take a second row of Via2 cuts.
set reach [expr {min(-$nx_lo, $nx_hi, -$px_lo, $px_hi) - $strap_w}]
set per_side [expr {int(floor($reach / $strap_pitch + 0.5))}]
set rows [list $y_nmos $nmos $y_pmos0 $pmos_row0 $y_pmos1 $pmos_row1]
set strap_lo 1e9
set strap_hi -1e9
foreach {y row} $rows {
    foreach track [dict get $row tracks] {
        lassign $track net t0 t1 x0 x1 outward
        set strap_lo [expr {min($strap_lo, $y + $t0 - ($outward < 0 ? $widen : 0))}]
        set strap_hi [expr {max($strap_hi, $y + $t1 + ($outward > 0 ? $widen : 0))}]
    }
}
set straps {}
for {set k 0} {$k < $per_side} {incr k} {
    set offset [expr {($k + 0.5) * $strap_pitch}]
    foreach {x net} [list $offset [expr {$k % 2 ? "LN" : "LP"}] [expr {-$offset}] [expr {$k % 2 ? "LP" : "LN"}]] {
        set s0 [expr {$x - $strap_w / 2.0}]
        set s1 [expr {$x + $strap_w / 2.0}]
        rect metal3 $s0 $strap_lo $s1 $strap_hi
        foreach {y row} $rows {
            foreach track [dict get $row tracks] {
                lassign $track track_net t0 t1 x0 x1 outward
                if {$track_net ne $net || $s0 < $x0 || $s1 > $x1} continue
                if {$outward > 0} {set t1 [expr {$t1 + $widen}]}
                if {$outward < 0} {set t0 [expr {$t0 - $widen}]}
                rect metal2 $s0 [expr {$y + $t0}] $s1 [expr {$y + $t1}]
                cuts via2 $s0 [expr {$y + $t0}] $s1 [expr {$y + $t1}] 0.02
            }
        }
        lappend straps $x $net
    }
}

# LP and LN buses on TopMetal1 over the PMOS rows, LP below the ties and LN above
# The two buses are each other's image through the centre of the PMOS rows, as the rows are.
set bus(LP) [list [expr {$tie_mid - $bus_gap / 2.0 - $bus_w}] [expr {$tie_mid - $bus_gap / 2.0}]]
set bus(LN) [list [expr {$tie_mid + $bus_gap / 2.0}] [expr {$tie_mid + $bus_gap / 2.0 + $bus_w}]]
set bus_x [expr {($per_side - 0.5) * $strap_pitch + $land_w / 2.0 + 0.32}]
foreach net {LP LN} {
    lassign $bus($net) b0 b1
    rect metal6 [expr {-$bus_x}] $b0 $bus_x $b1
}

# each strap up to its own bus through a wider landing on Metal4 and Metal5
# Metal4 runs only at the landings, because along the straps it took 0.01 mS off the wiring
# loss for 12 fF more between LP and LN.
foreach {x net} $straps {
    lassign $bus($net) b0 b1
    set l0 [expr {$x - $land_w / 2.0}]
    set l1 [expr {$x + $land_w / 2.0}]
    rect metal4 $l0 $b0 $l1 $b1
    cuts via3 [expr {$x - $strap_w / 2.0}] $b0 [expr {$x + $strap_w / 2.0}] $b1
    rect metal5 $l0 $b0 $l1 $b1
    cuts via4 $l0 $b0 $l1 $b1
    rect via5 $l0 [expr {$b0 + 0.32}] $l1 [expr {$b1 - 0.32}]
}

# label the ports on metal
proc pin {name layer x0 y0 x1 y1 index} {
    box values [snapped $x0] [snapped $y0] [snapped $x1] [snapped $y1]
    label $name center $layer
    port make $index
}

foreach net {LP LN} index {1 2} {
    lassign $bus($net) b0 b1
    pin $net metal6 -0.5 [expr {($b0 + $b1) / 2.0 - 0.5}] 0.5 [expr {($b0 + $b1) / 2.0 + 0.5}] $index
}
pin TAIL metal2 -0.2 [expr {$tail_lo + 0.5}] 0.2 [expr {$tail_hi - 0.5}] 3
pin VDD metal1 -0.2 [expr {$vdd_lo + 0.3}] 0.2 [expr {$vdd_hi - 0.3}] 4
pin VSS metal1 -0.2 [expr {$vss_lo + 0.5}] 0.2 [expr {$vss_hi - 0.5}] 5

# name the well bias for the benches' probes
box values -0.2 [snapped [expr {$tie_lo + 0.1}]] 0.2 [snapped [expr {$tie_hi - 0.1}]]
label NWB center metal1

# write the GDS
select top cell
lassign [select bbox] x0 y0 x1 y1
puts "vco_core: [format {%.2f x %.2f} [expr {$x1 - $x0}] [expr {$y1 - $y0}]] um"
file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
