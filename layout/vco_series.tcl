# Series varactor array layout

# set the device sizes of ip/vco_series.sp
set unit_mim 3.6
set switch_w 4.0
set switch_l 0.13
set pullup_w 0.15
set pullup_l 5.0
set var_w 1.0
set var_l 0.5
set var_fingers 220
set var_rows 10
set base_mim 21
set hold_w 1.0
set hold_l 0.26
set decap_mim 8.0
set diode_w 1.0
set diode_l 0.5
set sink_w 0.15
set sink_l 10.0
set inv_n 0.5
set inv_p 1.0
set drive_n 1.0
set drive_p 2.0
set logic_l 0.13

# keep the unit pitch clear of the switch and of the top metal spacing over the cap
set unit_pitch [expr {max(5.6, $unit_mim + 1.3)}]

# order the units of each column, MSB split around the centre
set column_bits {3 3 3 3 2 2 1 0 1 2 2 3 3 3 3}

# space the varactor rows for a CTRL tap strip in every gap
set var_pitch 2.45

puts "drawing vco_series"

# remove the last GDS first
# Magic exits 0 after an error in this script, so a stale GDS would otherwise pass for a new one.
file delete -force build/layout/vco_series.gds

# skip Magic's own checks; the kit's KLayout deck signs off
drc off

# paint a box given in um
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# paint a square centred on a point
proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# open a cell for drawing
proc edit {name} {
    load $name
    set ::editing $name
}

# place the kit's via stack between two metals, centred on a point
# Cut counts may be lists, one entry for each via layer of the stack.
proc vias {bottom top x y {nx 1} {ny 1}} {
    set name via${bottom}${top}_[join $nx _]x[join $ny _]
    if {![info exists ::via_box($name)]} {
        load $name
        set p [sg13g2::via_defaults]
        dict set p metalbot metal$bottom
        dict set p metaltop metal$top
        dict set p nxcuts $nx
        dict set p nycuts $ny
        sg13g2::via_draw $p
        select top cell
        set ::via_box($name) [box values]
        select clear
        load $::editing
    }
    lassign $::via_box($name) x1 y1
    place $name [expr {$x + $x1}] [expr {$y + $y1}]
}

# draw a kit device into its own cell and return its bounding box
proc device {name kind args} {
    load $name
    set p [sg13g2::${kind}_defaults]
    foreach {key value} $args { dict set p $key $value }
    sg13g2::${kind}_draw $p
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# find the box around a device cell's terminal labels
proc labels {name} {
    load $name
    select top cell
    select area labels
    set bbox [select bbox]
    select clear
    return $bbox
}

# place a cell with its lower left corner at x y
proc place {name x y {flip 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name
    if {$flip} { sideways }
    select clear
}

# record the bounding box of the cell being drawn
proc remember {name} {
    select top cell
    set ::extents($name) [box values]
    select clear
}

# place a drawn cell by its origin, mirrored about it on request
proc put {name x y {flip 0}} {
    lassign $::extents($name) bx1 by1 bx2 by2
    if {$flip} {
        place $name [expr {$x - $bx2}] [expr {$y + $by1}] 1
    } else {
        place $name [expr {$x + $bx1}] [expr {$y + $by1}]
    }
}

# draw the unit devices
puts "drawing the coupling units"
set cap_box [device unit_cap cap_cmim w $unit_mim l $unit_mim]
set switch_box [device unit_switch sg13_lv_nmos w $switch_w l $switch_l nf 1 topc 1 botc 0 guard 0 viasrc 0 viadrn 100 viagate 0]
set switch_lab [labels unit_switch]
set pullup_box [device unit_pullup sg13_lv_pmos w $pullup_w l $pullup_l nf 1 topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0]
set pullup_lab [labels unit_pullup]

lassign $switch_box sx1 sy1 sx2 sy2
lassign $switch_lab slx1 sly1 slx2 sly2
lassign $pullup_box px1 py1 px2 py2
lassign $pullup_lab plx1 ply1 plx2 ply2
set cap_side [expr {[lindex $cap_box 2] - [lindex $cap_box 0]}]

# lay out the unit from the outer edge inwards
set H $unit_pitch
set ys [expr {$H / 2.0}]
set x_tap 0.55
set x_switch [expr {$x_tap + 0.25 + 0.55}]
set y_switch 0.15
set switch_x [expr {$x_switch - $sx1 + $slx1}]
set switch_s [expr {$x_switch - $sx1 + $slx2}]
set switch_yc [expr {$y_switch - $sy1 + $sly1}]
set x_bus1 -0.6
set x_bus2 [expr {$switch_x + 0.15}]
set x_s [expr {$x_bus2 + 1.0}]
set x_m5 [expr {$x_s + 1.0}]
set x_stack_in [expr {$x_m5 + $cap_side + 0.81}]
set x_pullup [expr {$x_stack_in + 0.41 + 0.6}]
set y_pullup [expr {$ys - ($ply1 - $py1)}]
set x_voff [expr {$x_pullup + ($px2 - $px1) + 0.35}]
set x_ntap [expr {$x_voff + 0.75}]
set x_well_edge [expr {$x_ntap + 0.55}]
set x_dbus [expr {$x_well_edge + 0.6}]
set bus_pitch 0.8

# locate the device terminals in the unit
set switch_gate_x [expr {$x_switch - $sx1 + ($slx1 + $slx2) / 2.0}]
set switch_gate_y [expr {$y_switch - $sy1 + $sly2}]
set y_bit [expr {$switch_gate_y + 0.5}]
set pullup_s [expr {$x_pullup - $px1 + $plx1}]
set pullup_off [expr {$x_pullup - $px1 + $plx2}]
set pullup_gate_x [expr {$x_pullup - $px1 + ($plx1 + $plx2) / 2.0}]
set pullup_gate_y [expr {$y_pullup - $py1 + $ply2}]

# draw the unit that taps bit line k
proc unit {k} {
    global H ys x_bus1 x_bus2 x_tap x_switch y_switch x_s x_m5 x_stack_in x_pullup y_pullup x_voff x_ntap x_well_edge x_dbus bus_pitch
    global switch_x switch_s switch_yc switch_gate_x switch_gate_y y_bit pullup_s pullup_off pullup_gate_x pullup_gate_y cap_side
    edit vco_series_unit$k
    place unit_switch $x_switch $y_switch
    place unit_pullup $x_pullup $y_pullup
    place unit_cap $x_m5 [expr {$ys - $cap_side / 2.0}]

    # tie the substrate to VSS
    rect psd [expr {$x_tap - 0.25}] 0 [expr {$x_tap + 0.25}] $H
    rect psc [expr {$x_tap - 0.08}] 0.2 [expr {$x_tap + 0.08}] [expr {$H - 0.2}]
    rect metal1 [expr {$x_tap - 0.16}] 0 [expr {$x_tap + 0.16}] $H

    # run the bottom plates as one column, LP
    rect metal5 $x_m5 0 [expr {$x_m5 + $cap_side}] $H

    # run the X bus over the whole switch drain
    rect metal3 $x_bus1 0 $x_bus2 $H
    vias 2 3 $switch_x $switch_yc 1 8

    # bring the top plate down to the switch, S
    # Keep this stack inside the unit's middle 2.3 um, clear of the base cap's LP straps at the unit edges.
    vias 1 6 $x_s $ys {3 3 3 3 1} {5 5 5 5 3}
    rect metal1 [expr {$switch_s - 0.1}] [expr {$ys - 1.0}] $x_s [expr {$ys + 1.0}]
    rect metal6 $x_s [expr {$ys - 1.47}] [expr {$x_m5 + $cap_side / 2.0}] [expr {$ys + 1.47}]
    rect metal6 $x_s [expr {$ys - 0.82}] [expr {$x_stack_in + 0.82}] [expr {$ys + 0.82}]

    # feed the pull-up from the top plate
    vias 1 6 $x_stack_in $ys
    rect metal1 $x_stack_in [expr {$ys - 0.15}] $pullup_s [expr {$ys + 0.15}]

    # connect both gates to the bit line
    rect metal1 [expr {$switch_gate_x - 0.08}] $switch_gate_y [expr {$switch_gate_x + 0.08}] $y_bit
    vias 1 2 $switch_gate_x $y_bit
    rect metal1 [expr {$pullup_gate_x - 0.08}] $pullup_gate_y [expr {$pullup_gate_x + 0.08}] $y_bit
    vias 1 2 $pullup_gate_x $y_bit
    set x_d [expr {$x_dbus + $k * $bus_pitch}]
    rect metal2 $switch_gate_x [expr {$y_bit - 0.15}] $x_d [expr {$y_bit + 0.15}]
    vias 2 3 $x_d $y_bit
    for {set b 0} {$b < 4} {incr b} {
        set x [expr {$x_dbus + $b * $bus_pitch}]
        rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $H
    }

    # connect the pull-up source to the VOFF bus
    rect metal1 $pullup_off [expr {$ys - 0.15}] $x_voff [expr {$ys + 0.15}]
    vias 1 3 $x_voff $ys
    rect metal3 [expr {$x_voff - 0.2}] 0 [expr {$x_voff + 0.2}] $H

    # tie the n-well column to VDD
    rect nwell $x_pullup 0 $x_well_edge $H
    rect nsd [expr {$x_ntap - 0.25}] 0.3 [expr {$x_ntap + 0.25}] [expr {$H - 0.3}]
    rect nsc [expr {$x_ntap - 0.08}] 0.4 [expr {$x_ntap + 0.08}] [expr {$H - 0.4}]
    rect metal1 [expr {$x_ntap - 0.16}] 0 [expr {$x_ntap + 0.16}] $H
    remember vco_series_unit$k
}
for {set k 0} {$k < 4} {incr k} { unit $k }

# draw one varactor row and find its finger grid
puts "drawing the varactors"
set row_fingers [expr {$var_fingers / $var_rows}]
set row_box [device var_row sg13_lv_nmos w $var_w l $var_l nf $row_fingers topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0]
set row_lab [labels var_row]
lassign $row_box rx1 ry1 rx2 ry2
lassign $row_lab rlx1 rly1 rlx2 rly2
set row_w [expr {$rx2 - $rx1}]
set stripe_pitch [expr {($row_w - 0.3) / $row_fingers}]

# draw the varactor in its isolated p-well
# Every row has a CTRL tap strip on both sides, so that the well current crosses well under a
# micron of the 3 kOhm/sq p-well instead of running out to the ring.
proc varactor {} {
    global row_fingers row_w ry1 rly1 rly2 stripe_pitch var_pitch var_rows
    global var_block_w var_block_h var_spine_x var_spine_y1 var_spine_y2 var_rows_x var_plane_x2 var_plane_y2
    edit vco_series_var

    # size the well ring, the tap ladder and the gate spine from the outside in
    set ring 1.6
    set tap [expr {$ring + 0.5}]
    set bar 0.48
    set rows_x [expr {$tap + $bar + 0.45}]
    set row_end [expr {$rows_x + $row_w}]
    set spine_x [expr {$row_end + 0.3}]
    set bar_r [expr {$spine_x + 1.8}]
    set width [expr {$bar_r + $bar + 0.5 + $ring}]
    set row_c [expr {$rly1 - $ry1}]
    set row_g [expr {$rly2 - $ry1}]
    set strip_gap 0.58
    set y0 [expr {$tap - $strip_gap + $var_pitch - $row_g}]
    set top_strip [expr {$y0 + ($var_rows - 1) * $var_pitch + $row_g + $strip_gap}]
    set height [expr {$top_strip + 0.3 + 0.5 + $ring}]
    set xc [expr {$rows_x + $row_w / 2.0}]
    set ncuts [expr {int(($row_w - 0.7 + 0.29) / 0.48)}]
    set columns {}
    for {set i 0} {$i < 5} {incr i} { lappend columns [expr {$rows_x + $row_w * ($i + 0.5) / 5.0}] }

    for {set r 0} {$r < $var_rows} {incr r} {
        set y [expr {$y0 + $r * $var_pitch}]
        set yc [expr {$y + $row_c}]
        set yg [expr {$y + $row_g}]
        place var_row $rows_x $y

        # strap the gate bar on metal2 out to the spine, XP
        rect metal1 [expr {$rows_x + 0.15}] [expr {$yg - 0.08}] [expr {$row_end - 0.15}] [expr {$yg + 0.12}]
        vias 1 2 $xc [expr {$yg + 0.02}] $ncuts 1
        rect metal2 [expr {$rows_x + 0.15}] [expr {$yg - 0.125}] [expr {$spine_x + 1.5}] [expr {$yg + 0.165}]

        # drop the source and drain stripes to the strip below, CTRL
        set ystrip [expr {$yg + $strip_gap - $var_pitch}]
        for {set i 0} {$i <= $row_fingers} {incr i} {
            set x [expr {$rows_x + 0.15 + $i * $stripe_pitch}]
            rect metal1 [expr {$x - 0.08}] [expr {$ystrip + 0.04}] [expr {$x + 0.08}] [expr {$yc - 0.38}]
        }
    }

    # tap the well between every pair of rows and at both ends, CTRL
    # The p+ strips and the two side bars form a ladder; metal4 over the rows collects it.
    for {set r -1} {$r < $var_rows} {incr r} {
        set s [expr {$y0 + $r * $var_pitch + $row_g + $strip_gap}]
        rect psd $tap $s [expr {$bar_r + $bar}] [expr {$s + 0.3}]
        rect psc [expr {$tap + 0.16}] [expr {$s + 0.07}] [expr {$bar_r + $bar - 0.16}] [expr {$s + 0.23}]
        rect metal1 [expr {$tap + 0.08}] [expr {$s + 0.04}] [expr {$bar_r + $bar - 0.08}] [expr {$s + 0.26}]
        foreach x $columns { vias 1 4 $x [expr {$s + 0.15}] 3 1 }
    }
    foreach a [list $tap $bar_r] {
        rect psd $a $tap [expr {$a + $bar}] [expr {$top_strip + 0.3}]
        rect metal1 [expr {$a + 0.08}] [expr {$tap + 0.08}] [expr {$a + $bar - 0.08}] [expr {$top_strip + 0.22}]
        rect psc [expr {$a + 0.16}] [expr {$tap + 0.16}] [expr {$a + $bar - 0.16}] [expr {$top_strip + 0.14}]
    }
    set var_plane_x2 [expr {$row_end - 0.1}]
    set var_plane_y2 [expr {$top_strip + 0.3}]
    foreach x $columns { rect metal4 [expr {$x - 0.75}] 0 [expr {$x + 0.75}] $var_plane_y2 }

    # collect the strips' left ends at the left bar too
    set xl [expr {$tap + $bar / 2.0}]
    set nbar [expr {int(($top_strip - $tap + 0.1) / 0.48)}]
    vias 1 4 $xl [expr {($tap + $top_strip + 0.3) / 2.0}] 1 $nbar
    rect metal4 [expr {$xl - 0.3}] 0 [expr {$xl + 0.3}] $var_plane_y2

    # join the gate straps on a spine with a via2 column to metal3, XP
    set var_spine_y1 [expr {$y0 + $row_g - 0.125}]
    set var_spine_y2 [expr {$y0 + ($var_rows - 1) * $var_pitch + $row_g + 0.165}]
    rect metal2 $spine_x $var_spine_y1 [expr {$spine_x + 1.5}] $var_spine_y2
    set nspine [expr {int(($var_spine_y2 - $var_spine_y1 - 0.2 + 0.29) / 0.48)}]
    vias 2 4 [expr {$spine_x + 0.75}] [expr {($var_spine_y1 + $var_spine_y2) / 2.0}] 3 $nspine

    # close the isolation with an n-well ring on the buried layer, VDD
    set nt [expr {$ring / 2.0}]
    foreach {a b c d} [list 0 0 $width $ring  0 [expr {$height - $ring}] $width $height  0 0 $ring $height  [expr {$width - $ring}] 0 $width $height] {
        rect nwell $a $b $c $d
    }
    foreach {a b c d} [list [expr {$nt - 0.25}] [expr {$nt - 0.25}] [expr {$width - $nt + 0.25}] [expr {$nt + 0.25}] \
                           [expr {$nt - 0.25}] [expr {$height - $nt - 0.25}] [expr {$width - $nt + 0.25}] [expr {$height - $nt + 0.25}] \
                           [expr {$nt - 0.25}] [expr {$nt - 0.25}] [expr {$nt + 0.25}] [expr {$height - $nt + 0.25}] \
                           [expr {$width - $nt - 0.25}] [expr {$nt - 0.25}] [expr {$width - $nt + 0.25}] [expr {$height - $nt + 0.25}]] {
        rect nsd $a $b $c $d
        rect metal1 [expr {$a + 0.09}] [expr {$b + 0.09}] [expr {$c - 0.09}] [expr {$d - 0.09}]
        rect nsc [expr {$a + 0.17}] [expr {$b + 0.17}] [expr {$c - 0.17}] [expr {$d - 0.17}]
    }
    rect dnwell 0.8 0.8 [expr {$width - 0.8}] [expr {$height - 0.8}]
    set var_block_w $width
    set var_block_h $height
    set var_spine_x $spine_x
    set var_rows_x $xc
    remember vco_series_var
}
varactor

# draw the base cap, hold device and off-state rail devices
puts "drawing the drivers and the off-state rail"
set base_box [device base_cap cap_cmim w $base_mim l $base_mim]
set base_side [expr {[lindex $base_box 2] - [lindex $base_box 0]}]
set hold_box [device hold_nmos sg13_lv_nmos w $hold_w l $hold_l nf 1 topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0]
set hold_lab [labels hold_nmos]
set decap_box [device decap_cap cap_cmim w $decap_mim l $decap_mim]
set decap_side [expr {[lindex $decap_box 2] - [lindex $decap_box 0]}]
set sink_box [device sink_nmos sg13_lv_nmos w $sink_w l $sink_l nf 1 topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0]
set sink_lab [labels sink_nmos]
set diode_box [device diode_pmos sg13_lv_pmos w $diode_w l $diode_l nf 1 topc 0 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0]
set diode_lab [labels diode_pmos]
foreach {name kind w} [list inv_nmos nmos $inv_n inv_pmos pmos $inv_p drive_nmos nmos $drive_n drive_pmos pmos $drive_p] {
    if {$kind eq "nmos"} { set top 1 } else { set top 0 }
    set box_$name [device $name sg13_lv_$kind w $w l $logic_l nf 1 topc $top botc [expr {1 - $top}] guard 0 viasrc 0 viadrn 0 viagate 0]
    set lab_$name [labels $name]
}

# locate a placed single-finger device: left, right, gate x, gate y, contact y
proc terminals {box lab x y gate_top} {
    lassign $box bx1 by1 bx2 by2
    lassign $lab lx1 ly1 lx2 ly2
    set gy [expr {$gate_top ? $ly2 : $ly1}]
    set sy [expr {$gate_top ? $ly1 : $ly2}]
    return [list [expr {$x - $bx1 + $lx1}] [expr {$x - $bx1 + $lx2}] \
                [expr {$x - $bx1 + ($lx1 + $lx2) / 2.0}] [expr {$y - $by1 + $gy}] [expr {$y - $by1 + $sy}]]
}

# find the gate position across a device cell
proc gate_offset {box lab} {
    return [expr {([lindex $lab 0] + [lindex $lab 2]) / 2.0 - [lindex $box 0]}]
}

# draw the bit driver, two inverters with the n row below the p row
proc driver {} {
    global box_inv_nmos lab_inv_nmos box_inv_pmos lab_inv_pmos box_drive_nmos lab_drive_nmos box_drive_pmos lab_drive_pmos
    global driver_h driver_in driver_out driver_vss_y driver_vdd_y driver_w
    edit vco_series_drv
    set x1 0.8
    set x2 3.0
    set yn 1.0
    set nh [expr {max([lindex $box_inv_nmos 3] - [lindex $box_inv_nmos 1], [lindex $box_drive_nmos 3] - [lindex $box_drive_nmos 1])}]
    set ph [expr {max([lindex $box_inv_pmos 3] - [lindex $box_inv_pmos 1], [lindex $box_drive_pmos 3] - [lindex $box_drive_pmos 1])}]
    set yp [expr {$yn + $nh + 1.4}]
    set ytop [expr {$yp + $ph + 0.5}]
    set driver_w 4.6
    set driver_h [expr {$ytop + 0.8}]
    set xp1 [expr {$x1 + [gate_offset $box_inv_nmos $lab_inv_nmos] - [gate_offset $box_inv_pmos $lab_inv_pmos]}]
    set xp2 [expr {$x2 + [gate_offset $box_drive_nmos $lab_drive_nmos] - [gate_offset $box_drive_pmos $lab_drive_pmos]}]
    place inv_nmos $x1 $yn
    place drive_nmos $x2 $yn
    place inv_pmos $xp1 $yp
    place drive_pmos $xp2 $yp
    lassign [terminals $box_inv_nmos $lab_inv_nmos $x1 $yn 1] n1l n1r n1gx n1gy n1sy
    lassign [terminals $box_drive_nmos $lab_drive_nmos $x2 $yn 1] n2l n2r n2gx n2gy n2sy
    lassign [terminals $box_inv_pmos $lab_inv_pmos $xp1 $yp 0] p1l p1r p1gx p1gy p1sy
    lassign [terminals $box_drive_pmos $lab_drive_pmos $xp2 $yp 0] p2l p2r p2gx p2gy p2sy

    # run the supply rails over their taps
    set driver_vss_y 0.3
    set driver_vdd_y [expr {$ytop + 0.3}]
    rect psd 0 0.05 $driver_w 0.55
    rect psc 0.2 0.22 [expr {$driver_w - 0.2}] 0.38
    rect metal1 0 0.1 $driver_w 0.5
    rect nwell -0.3 [expr {$yp - 0.45}] [expr {$driver_w + 0.3}] $driver_h
    rect nsd 0 [expr {$ytop + 0.05}] $driver_w [expr {$ytop + 0.55}]
    rect nsc 0.2 [expr {$ytop + 0.22}] [expr {$driver_w - 0.2}] [expr {$ytop + 0.38}]
    rect metal1 0 [expr {$ytop + 0.1}] $driver_w [expr {$ytop + 0.5}]

    # tie the sources to the rails
    foreach {x y} [list $n1l $n1sy $n2l $n2sy] { rect metal1 [expr {$x - 0.08}] 0.3 [expr {$x + 0.08}] $y }
    foreach {x y} [list $p1l $p1sy $p2l $p2sy] { rect metal1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$ytop + 0.3}] }

    # join the gates of each inverter
    rect metal1 [expr {$n1gx - 0.08}] $n1gy [expr {$n1gx + 0.08}] $p1gy
    rect metal1 [expr {$n2gx - 0.08}] $n2gy [expr {$n2gx + 0.08}] $p2gy
    set driver_in [list $n1gx [expr {($n1gy + $p1gy) / 2.0}]]

    # drive the second stage from the first
    vias 1 2 $n1r $n1sy
    vias 1 2 $p1r $p1sy
    rect metal2 [expr {$n1r - 0.15}] $n1sy [expr {$n1r + 0.15}] $p1sy
    set ymid [expr {($n2gy + $p2gy) / 2.0}]
    set xv [expr {$n2l - 0.45}]
    rect metal2 $n1r [expr {$ymid - 0.15}] $xv [expr {$ymid + 0.15}]
    vias 1 2 $xv $ymid
    rect metal1 $xv [expr {$ymid - 0.08}] $n2gx [expr {$ymid + 0.08}]

    # join the second stage drains, the output
    vias 1 2 $n2r $n2sy
    vias 1 2 $p2r $p2sy
    rect metal2 [expr {$n2r - 0.15}] $n2sy [expr {$n2r + 0.15}] $p2sy
    set driver_out [list $p2r $p2sy]
    remember vco_series_drv
}
driver

# draw the off-state rail: long sink, diode from VDD and its decoupling cap
proc offrail {} {
    global sink_box sink_lab diode_box diode_lab decap_side off_line_y off_vss_y off_vdd_y off_decap_y off_line_x centre_w
    edit vco_series_off
    set w $centre_w
    set off_vss_y 0.3
    rect psd 0.8 0.05 [expr {$w - 0.2}] 0.55
    rect psc 1.0 0.22 [expr {$w - 0.4}] 0.38
    rect metal1 0.8 0.1 [expr {$w - 0.2}] 0.5

    set ys 1.0
    place sink_nmos 0.8 $ys
    lassign [terminals $sink_box $sink_lab 0.8 $ys 1] sl sr sgx sgy ssy
    set yd [expr {$ys + [lindex $sink_box 3] - [lindex $sink_box 1] + 1.6}]
    place diode_pmos 0.8 $yd
    lassign [terminals $diode_box $diode_lab 0.8 $yd 0] dl dr dgx dgy dsy
    set ytop [expr {$yd + [lindex $diode_box 3] - [lindex $diode_box 1] + 0.5}]
    set off_vdd_y [expr {$ytop + 0.3}]
    rect nwell 0.4 [expr {$yd - 0.45}] 3.4 [expr {$ytop + 0.8}]
    rect nsd 0.8 [expr {$ytop + 0.05}] 3.0 [expr {$ytop + 0.55}]
    rect nsc 1.0 [expr {$ytop + 0.22}] 2.8 [expr {$ytop + 0.38}]
    rect metal1 0.2 [expr {$ytop + 0.1}] [expr {$sgx + 0.5}] [expr {$ytop + 0.5}]

    # tie the sink source to VSS and its gate to VDD
    rect metal1 [expr {$sr - 0.08}] 0.3 [expr {$sr + 0.08}] $ssy
    rect metal1 [expr {$sgx - 0.08}] $sgy [expr {$sgx + 0.08}] $off_vdd_y

    # tie the diode source to VDD and its gate to its drain
    rect metal1 [expr {$dl - 0.08}] $dsy [expr {$dl + 0.08}] $off_vdd_y
    set yg [expr {$dgy - 0.45}]
    rect metal1 [expr {$dgx - 0.08}] $yg [expr {$dgx + 0.08}] $dgy
    vias 1 2 $dgx $yg
    rect metal2 $dgx [expr {$yg - 0.15}] [expr {$dr + 0.75}] [expr {$yg + 0.15}]
    rect metal2 [expr {$dr + 0.45}] [expr {$yg - 0.15}] [expr {$dr + 0.75}] $dsy

    # join both drains to the rail line, VOFF
    set off_line_x 8.7
    set xv [expr {$sl - 0.45}]
    rect metal1 $xv [expr {$ssy - 0.08}] $sl [expr {$ssy + 0.08}]
    vias 1 2 $xv $ssy
    set yv $dsy
    set off_line_y $yv
    vias 1 2 $dr $dsy
    rect metal2 [expr {$xv - 0.15}] $ssy [expr {$xv + 0.15}] $yv
    rect metal2 $xv [expr {$yv - 0.15}] $off_line_x [expr {$yv + 0.15}]
    vias 2 3 $off_line_x $yv

    # decouple VOFF to VSS
    set off_decap_y [expr {$ytop + 2.5}]
    place decap_cap 1.4 $off_decap_y
    set ystack [expr {$off_decap_y - 1.0}]
    vias 3 6 $off_line_x $ystack
    rect metal3 [expr {$off_line_x - 0.2}] $yv [expr {$off_line_x + 0.2}] $ystack
    rect metal6 [expr {$off_line_x - 0.82}] [expr {$ystack - 0.82}] [expr {$off_line_x + 0.82}] [expr {$off_decap_y + $decap_side / 2.0}]
    rect metal5 1.4 [expr {$off_decap_y + 1.0}] [expr {$w}] [expr {$off_decap_y + 2.0}]
    remember vco_series_off
}
set centre_w 12.0
offrail

# draw one side in P orientation: varactor and base cap outside, units inside
puts "drawing one side"
set channel 8.0
set line_y {2.6 3.6 4.6 5.6}
set voff_y 6.6
set ctrl_y1 -0.9
set ctrl_y2 2.1
set x_col [expr {$var_block_w + 1.0}]
set units [llength $column_bits]
set y_top [expr {$channel + $units * $unit_pitch}]
set side_w [expr {$x_col + $x_dbus + 3 * $bus_pitch + 0.5}]
set bit0_row [lsearch $column_bits 0]

# draw the side
proc side {} {
    global channel line_y voff_y ctrl_y1 ctrl_y2 x_col units y_top column_bits unit_pitch bus_pitch ys
    global var_block_w var_block_h var_spine_x var_spine_y1 var_spine_y2 var_rows_x var_plane_x2 var_plane_y2
    global base_side hold_box hold_lab x_bus1 x_bus2 x_tap x_m5 x_voff x_ntap x_dbus base_lp_y
    edit vco_series_side

    # stack the units
    for {set i 0} {$i < $units} {incr i} {
        put vco_series_unit[lindex $column_bits $i] $x_col [expr {$channel + $i * $unit_pitch}]
    }

    # place the varactor and join its gate spine to the X bus on metal3
    put vco_series_var 0 $channel
    set y_spine1 [expr {$channel + $var_spine_y1}]
    set y_spine2 [expr {$channel + $var_spine_y2}]
    rect metal3 [expr {$var_spine_x + 0.15}] $y_spine1 [expr {$x_col + $x_bus2}] $y_spine2

    # take the varactor's CTRL plane down to the channel rail
    rect metal4 1.4 [expr {$ctrl_y2 - 0.5}] $var_plane_x2 [expr {$channel + 1.0}]
    set yr [expr {($ctrl_y1 + $ctrl_y2) / 2.0}]
    vias 2 7 $var_rows_x $yr {40 40 40 22 10} {6 6 6 3 1}

    # place the base cap above the varactor, aligned to span four unit middles
    set xb 0.5
    set k [expr {int(ceil(($var_block_h + 3.6 - $ys) / $unit_pitch))}]
    set yb [expr {$channel + $k * $unit_pitch + $ys - 1.6}]
    set yb2 [expr {$yb + $base_side}]
    place base_cap $xb $yb
    set xcap [expr {$xb + $base_side / 2.0}]

    # take the top plate to the X bus through a stack in every unit's middle band, XP
    # The bands between them carry the bottom plate's LP straps on metal5.
    set xs [expr {$xb + $base_side + 0.21 + 2.1}]
    for {set i 0} {$i < $units} {incr i} {
        set y [expr {$channel + $i * $unit_pitch + $ys}]
        if {$y - 1.5 > $yb && $y + 1.5 < $yb2} {
            vias 2 6 $xs $y {9 9 9 4} {5 5 5 3}
            rect metal6 $xcap [expr {$y - 1.47}] [expr {$xs + 1.89}] [expr {$y + 1.47}]
            rect metal3 [expr {$xs - 2.1}] [expr {$y - 1.06}] [expr {$x_col + $x_bus2}] [expr {$y + 1.06}]
            set y_base2 [expr {$y + 1.06}]
        }
    }

    # join the base cap's stacks to the varactor's spine on metal2 to metal4, XP
    # The two sit 10 um apart, and the bus alone would add about 0.5 Ohm in series with both.
    rect metal3 [expr {$var_spine_x + 0.15}] $y_spine1 [expr {$x_col + $x_bus2}] $y_base2
    rect metal4 [expr {$var_spine_x + 0.15}] $y_spine1 [expr {$x_col + $x_bus2}] $y_base2
    rect metal2 [expr {$var_spine_x + 0.15}] $y_spine1 [expr {$x_col + $x_bus1 + 1.75}] $y_base2

    # join the bottom plate to the unit column at every unit edge it spans, LP
    set base_lp_y {}
    for {set i 1} {$i < $units} {incr i} {
        set y [expr {$channel + $i * $unit_pitch}]
        if {$y + 0.8 > $yb && $y - 0.8 < $yb2} {
            rect metal5 [expr {$xb + $base_side - 1.0}] [expr {$y - 1.3}] [expr {$x_col + $x_m5 + 1.0}] [expr {$y + 1.3}]
            lappend base_lp_y $y
        }
    }

    # hold X at VSS, gate on VDD
    set xh [expr {$x_col - 3.0}]
    set yh [expr {$yb2 + 1.5}]
    place hold_nmos $xh $yh
    lassign [terminals $hold_box $hold_lab $xh $yh 1] hl hr hgx hgy hsy
    rect metal1 $hr [expr {$hsy - 0.08}] [expr {$hr + 0.6}] [expr {$hsy + 0.08}]
    vias 1 3 [expr {$hr + 0.6}] $hsy
    rect metal3 [expr {$hr + 0.6}] [expr {$hsy - 0.2}] [expr {$x_col + $x_bus2}] [expr {$hsy + 0.2}]
    rect metal1 [expr {$hgx - 0.08}] $hgy [expr {$hgx + 0.08}] [expr {$hgy + 0.5}]
    vias 1 2 $hgx [expr {$hgy + 0.5}]
    rect metal2 [expr {$hgx - 0.15}] [expr {$hgy + 0.5}] [expr {$hgx + 0.15}] [expr {$y_top + 3.5}]
    vias 2 5 $hgx [expr {$y_top + 3.5}]
    rect metal1 [expr {$hl - 0.6}] [expr {$hsy - 0.08}] $hl [expr {$hsy + 0.08}]
    rect metal1 [expr {$hl - 0.76}] [expr {$hsy - 0.08}] [expr {$hl - 0.6}] [expr {$y_top + 1.5}]
    vias 1 4 [expr {$hl - 0.68}] [expr {$y_top + 1.5}]

    # take the unit supplies up to the rails
    rect metal1 [expr {$x_col + $x_tap - 0.16}] $y_top [expr {$x_col + $x_tap + 0.16}] [expr {$y_top + 1.5}]
    vias 1 4 [expr {$x_col + $x_tap}] [expr {$y_top + 1.5}]
    rect metal1 [expr {$x_col + $x_ntap - 0.16}] $y_top [expr {$x_col + $x_ntap + 0.16}] [expr {$y_top + 3.5}]
    vias 1 5 [expr {$x_col + $x_ntap}] [expr {$y_top + 3.5}]

    # tie the isolation ring to the VDD rail
    set yr [expr {$channel + $var_block_h - 0.8}]
    vias 1 4 0.8 $yr
    rect metal4 0.5 $yr 1.1 [expr {$y_top + 3.5}]
    vias 4 5 0.8 [expr {$y_top + 3.5}]

    # take the bit and VOFF buses down to their channel lines
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$x_col + $x_dbus + $k * $bus_pitch}]
        set y [lindex $line_y $k]
        rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $channel
        vias 3 4 $x $y
    }
    set x [expr {$x_col + $x_voff}]
    rect metal3 [expr {$x - 0.2}] $voff_y [expr {$x + 0.2}] $channel
    vias 3 4 $x $voff_y
    remember vco_series_side
}
side

# assemble P side, centre strip and the N side mirrored about the differential axis
puts "assembling vco_series"
edit vco_series
set total_w [expr {2 * $side_w + $centre_w}]
set xc $side_w
put vco_series_side 0 0
put vco_series_side $total_w 0 1

# run CTRL between the two varactors on every metal from 2 to TopMetal2
# The P and N varactor currents meet through this rail, so its resistance is in series with both.
foreach layer {metal2 metal3 metal4 metal5 metal6 metal7} {
    rect $layer 1.4 $ctrl_y1 [expr {$total_w - 1.4}] $ctrl_y2
}

# run the four bits and VOFF along the channel
for {set k 0} {$k < 4} {incr k} {
    set y [lindex $line_y $k]
    set x [expr {$x_col + $x_dbus + $k * $bus_pitch}]
    rect metal4 $x [expr {$y - 0.2}] [expr {$total_w - $x}] [expr {$y + 0.2}]
}
set x [expr {$x_col + $x_voff}]
rect metal4 $x [expr {$voff_y - 0.2}] [expr {$total_w - $x}] [expr {$voff_y + 0.2}]

# run VSS on metal4 and VDD on metal5 across the top
rect metal4 [expr {$x_col - 4.0}] [expr {$y_top + 1.1}] [expr {$total_w - $x_col + 4.0}] [expr {$y_top + 1.9}]
rect metal5 0 [expr {$y_top + 3.1}] $total_w [expr {$y_top + 3.9}]

# place the bit drivers, then the off-state rail, on the axis
set vdd_spine [expr {$xc + 0.4}]
set vss_spine [expr {$xc + $centre_w - 0.4}]
for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {$xc + 0.8}]
    set y0 [expr {$channel + 1.0 + $k * ($driver_h + 0.3)}]
    put vco_series_drv $x0 $y0
    set xl [expr {$xc + 5.5 + $k * 0.8}]
    lassign $driver_out ox oy
    set yo [expr {$y0 + $oy}]
    rect metal2 [expr {$x0 + $ox}] [expr {$yo - 0.15}] $xl [expr {$yo + 0.15}]
    vias 2 3 $xl $yo
    set yl [lindex $line_y $k]
    rect metal3 [expr {$xl - 0.15}] $yl [expr {$xl + 0.15}] $yo
    vias 3 4 $xl $yl
    rect metal1 [expr {$vdd_spine - 0.2}] [expr {$y0 + $driver_vdd_y - 0.2}] $x0 [expr {$y0 + $driver_vdd_y + 0.2}]
    vias 1 4 $vdd_spine [expr {$y0 + $driver_vdd_y}]
    rect metal1 [expr {$x0 + $driver_w}] [expr {$y0 + $driver_vss_y - 0.2}] [expr {$vss_spine + 0.2}] [expr {$y0 + $driver_vss_y + 0.2}]
    vias 1 4 $vss_spine [expr {$y0 + $driver_vss_y}]
    lassign $driver_in ix iy
    set b_in_$k [list [expr {$x0 + $ix}] [expr {$y0 + $iy}]]
}
set yoff [expr {$channel + 1.0 + 4 * ($driver_h + 0.3) + 0.5}]
put vco_series_off $xc $yoff
vias 1 4 $vdd_spine [expr {$yoff + $off_vdd_y}]
vias 1 4 $vss_spine [expr {$yoff + $off_vss_y}]
vias 4 5 $vss_spine [expr {$yoff + $off_decap_y + 1.5}]
set xv [expr {$xc + $off_line_x}]
rect metal3 [expr {$xv - 0.2}] $voff_y [expr {$xv + 0.2}] [expr {$yoff + $off_line_y}]
vias 3 4 $xv $voff_y

# take the centre supplies up to the rails
# The VDD spine changes to metal5 below the metal4 VSS rail, which it must cross.
set ys0 [expr {$channel + 0.5}]
rect metal4 [expr {$vss_spine - 0.3}] $ys0 [expr {$vss_spine + 0.3}] [expr {$y_top + 1.9}]
rect metal4 [expr {$vdd_spine - 0.3}] $ys0 [expr {$vdd_spine + 0.3}] [expr {$y_top}]
vias 4 5 $vdd_spine [expr {$y_top - 0.5}]
rect metal5 [expr {$vdd_spine - 0.41}] [expr {$y_top - 0.9}] [expr {$vdd_spine + 0.41}] [expr {$y_top + 3.5}]

# label the ports and the probed nets on metal in the top cell
proc tag {name layer x y {port 0}} {
    pad $layer $x $y 0.4
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port} { port make }
}
set y_lp [lindex $base_lp_y [expr {[llength $base_lp_y] / 2}]]
tag LP metal5 [expr {$x_col + $x_m5 + $cap_side / 2.0}] $y_lp 1
tag LN metal5 [expr {$total_w - $x_col - $x_m5 - $cap_side / 2.0}] $y_lp 1
tag CTRL metal4 [expr {$total_w / 2.0}] [expr {($ctrl_y1 + $ctrl_y2) / 2.0}] 1
for {set k 0} {$k < 4} {incr k} {
    lassign [set b_in_$k] x y
    tag B$k metal1 $x $y 1
}
tag VDD metal5 [expr {$total_w / 2.0}] [expr {$y_top + 3.5}] 1
tag VSS metal4 [expr {$total_w / 2.0}] [expr {$y_top + 1.5}] 1
set ybus [expr {$channel + $unit_pitch / 2.0}]
tag XP metal3 [expr {$x_col + ($x_bus1 + $x_bus2) / 2.0}] $ybus
tag XN metal3 [expr {$total_w - $x_col - ($x_bus1 + $x_bus2) / 2.0}] $ybus
tag SP0 metal2 [expr {$x_col + $x_s}] [expr {$channel + $bit0_row * $unit_pitch + $ys}]
tag D0 metal4 [expr {$total_w / 2.0 - 3.0}] [lindex $line_y 0]
tag VOFF metal4 [expr {$total_w / 2.0 - 3.0}] $voff_y

# write the layout
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "vco_series: %.2f x %.2f um" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
file mkdir build/layout
gds write build/layout/vco_series.gds
puts "wrote build/layout/vco_series.gds"
quit -noprompt
