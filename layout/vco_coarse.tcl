# Coarse band array layout

# set the device sizes (um)
set cap_unit 7.8
set cap_base 3.3
set cap_decap 8.0
set switch_w 24.0
set switch_l 0.13
# An odd finger count gives A and B one outer strip each, so both sides see the same junction.
set switch_fingers 5
set pulldown_w 0.3
set pulldown_l 0.5
set pullup_w 0.15
set pullup_l 5.0
set drive_l 0.13
set drive1_n_w 0.5
set drive1_p_w 1.0
set drive2_n_w 2.0
set drive2_p_w 4.0
set offdiode_w 1.0
set offdiode_l 0.5
set offsink_w 0.15
set offsink_l 10.0

# order the unit rows by bit, bottom to top
# The MSB is split around the centre and the LSB sits on it, so every weight shares one centroid.
set rows {3 3 3 3 2 2 1 0 1 2 2 3 3 3 3}

# space the Metal5 buses along the axis, a drive line for each bit and the off rail
set bus_x {0 2.5 1 1.5 2 -1.5 3 -2.5}
set voff_x 0.0

units microns
drc off
snap internal

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# stack vias from metal level low to high over an existing Metal1 landing
# A narrow stack keeps its Metal2 pad clear of a drain escape beside it.
proc stack {x y low high {narrow 0}} {
    for {set m [expr {max($low, 2)}]} {$m <= $high} {incr m} {
        if {$m == 2 && $narrow} {
            rect metal2 [expr {$x - 0.105}] [expr {$y - 0.36}] [expr {$x + 0.105}] [expr {$y + 0.36}]
        } else {
            square metal$m $x $y 0.4
        }
    }
    for {set m $low} {$m < $high} {incr m} { square via$m $x $y 0.2 }
}

# count the cuts of via level m that fit in a length of metal
# TopVia1 (level 5) keeps 0.1 um of Metal5 round its cuts, the lower levels 0.045 um.
proc cuts {m length} {
    if {$m == 5} {
        set n [expr {int(($length - 0.2 + 0.42) / 0.84 + 1e-6)}]
    } else {
        set n [expr {int(($length - 0.1 + 0.29) / 0.48 + 1e-6)}]
        if {$n < 4} { set n [expr {min(3, int(($length - 0.1 + 0.22) / 0.41 + 1e-6))}] }
    }
    return [expr {max($n, 1)}]
}

# draw a cell of via arrays that fill w by h um, from Metal bot to Metal top
proc via_array {name bot top w h} {
    load $name
    box values 0 0 0 0
    set nx {}
    set ny {}
    for {set m $bot} {$m < $top} {incr m} {
        lappend nx [cuts $m $w]
        lappend ny [cuts $m $h]
    }
    sg13g2::via_draw [dict create metalbot metal$bot metaltop metal$top nxcuts $nx nycuts $ny]
}

# drop from TopMetal1 to a Metal5 pad
proc topvia {x y} {
    square metal5 $x $y 1.1
    square metal6 $x $y 1.7
    square via5 $x $y 0.9
}

# label a net, and make it a port when given an index
proc text {name layer x y {port 0}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    if {$port > 0} {
        select area label
        port make $port
        select clear
    }
}

# generate one device cell and read its outline, guard ring and pins
proc device {cell generator params pins} {
    load $cell
    box values 0 0 0 0
    set p [sg13g2::${generator}_defaults]
    dict for {key value} $params { dict set p $key $value }
    sg13g2::${generator}_draw $p
    select top cell
    set info [dict create bbox [box values] ring [property FIXED_BBOX]]
    foreach pin $pins {
        findlabel $pin
        dict set info $pin [lrange [box values] 0 1]
    }

    # name the left strip D, whichever label the generator gave it
    if {[dict exists $info D] && [lindex [dict get $info D] 0] > [lindex [dict get $info S] 0]} {
        set left [dict get $info S]
        dict set info S [dict get $info D]
        dict set info D $left
    }
    select clear
    return $info
}

# place a device centred at (x, y); flip mirrors it about its vertical axis
proc place {cell x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [snap $x] [snap $y]
    } else {
        getcell $cell child 0 0 parent [snap $x] [snap $y]
    }
}

# find a pin of a placed device
proc at {info pin x y {flip 0}} {
    lassign [dict get $info $pin] px py
    if {$flip} { set px [expr {-$px}] }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# read a device's outline and its guard ring's centre line
proc edge {info which} {
    lassign [dict get $info bbox] x1 y1 x2 y2
    return [set $which]
}

proc ring {info which} {
    lassign [dict get $info ring] x1 y1 x2 y2
    return [set $which]
}

# pad the generator's small devices
# The kit deck wants 0.09 um2 of Metal1 in every piece: short contact strips are lengthened,
# and on long gates the two gate contacts are joined over the channel.
proc lengthen {info x y flip} {
    foreach pin {D S} {
        lassign [at $info $pin $x $y $flip] px py
        rect metal1 [expr {$px - 0.13}] [expr {$py - 0.25}] [expr {$px + 0.13}] [expr {$py + 0.25}]
    }
}

proc join_gate {info x y} {
    lassign [at $info G $x $y] gx gy
    rect metal1 [expr {$x - 0.13}] [expr {2 * $y - $gy}] [expr {$x + 0.13}] $gy
}

# tie a source to its own guard ring
proc tie {info x y flip} {
    lassign [at $info S $x $y $flip] sx sy
    set rx [expr {$x + ($flip ? -[ring $info x2] : [ring $info x2])}]
    rect metal1 $sx [expr {$sy - 0.08}] $rx [expr {$sy + 0.08}]
}

# lead a strip out through the guard ring on Metal2, to x_end
# A tall escape keeps its inner end short, for a gate via close beside the strip.
proc escape {info pin x y flip x_end {tall 0}} {
    lassign [at $info $pin $x $y $flip] px py
    set out [expr {$x_end > $px ? 1 : -1}]
    if {$tall} {
        set vx [expr {$px + $out * 0.02}]
        set inner [expr {$vx - $out * 0.105}]
        set half 0.15
    } else {
        set vx $px
        set inner [expr {$px - $out * 0.15}]
        set half 0.105
    }
    square via1 $vx $py 0.2
    rect metal2 $inner [expr {$py - $half}] $x_end [expr {$py + $half}]
    return $py
}

# generate the devices
set mos_pins {D S G B}
set small {polycov 20 viagate 0 viasrc 0 viadrn 0 guard 1}
set sw [device vco_coarse_switch sg13_lv_nmos [list w [expr {$switch_w / $switch_fingers}] \
    l $switch_l nf $switch_fingers diffcov 10 guard 1 conn_gates 1 viasrc 0 viadrn 0] {D0 S1 G B}]
set pd [device vco_coarse_pulldown sg13_lv_nmos [concat [list w $pulldown_w l $pulldown_l] $small] $mos_pins]
set pu [device vco_coarse_pullup sg13_lv_pmos [concat [list w $pullup_w l $pullup_l] $small] $mos_pins]
set cu [device vco_coarse_unitcap cap_cmim [list w $cap_unit l $cap_unit] {C1 C2}]
set cb [device vco_coarse_basecap cap_cmim [list w $cap_base l $cap_base] {C1 C2}]
set cd [device vco_coarse_decap cap_cmim [list w $cap_decap l $cap_decap] {C1 C2}]
set drive {guard 1 viasrc 0 viadrn 0}
set n1 [device vco_coarse_drive1n sg13_lv_nmos [concat [list w $drive1_n_w l $drive_l] $drive] $mos_pins]
set p1 [device vco_coarse_drive1p sg13_lv_pmos [concat [list w $drive1_p_w l $drive_l] $drive] $mos_pins]
set n2 [device vco_coarse_drive2n sg13_lv_nmos [concat [list w $drive2_n_w l $drive_l] $drive] $mos_pins]
set p2 [device vco_coarse_drive2p sg13_lv_pmos [concat [list w $drive2_p_w l $drive_l] $drive] $mos_pins]
set vn [device vco_coarse_offsink sg13_lv_nmos [concat [list w $offsink_w l $offsink_l] $small] $mos_pins]
set vp [device vco_coarse_offdiode sg13_lv_pmos [concat [list w $offdiode_w l $offdiode_l] $small] $mos_pins]

# split the switch contacts, A's over the upper half of its strips and B's over the lower
# Full-length contact strips side by side once coupled A to B by 3.6 fF a unit and held the
# extracted on/off ratio at 3.2. Here A and B meet only end to end on the centre line, since
# every 0.5 um of side-by-side overlap cost about 0.16 of on/off ratio at fast_hot.
lassign [dict get $sw D0] strip0
lassign [dict get $sw S1] strip1
set strip_pitch [expr {$strip1 - $strip0}]
set outer_strip [expr {abs($strip0)}]
lassign [dict get $sw G] - switch_gate_y
set switch_gate_y [expr {-abs($switch_gate_y)}]
set plate_gap 0.12
set plate_back 0.45
# keep the plates 0.24 um clear of the drive via stack's Metal3 pad on the lower gate bus
set plate_end [expr {-$switch_gate_y - 0.2 - 0.24}]
set plate_half [expr {($switch_fingers - 1) * $strip_pitch / 2.0 + 0.13}]
set plate_reach [expr {$plate_half - $strip_pitch / 2.0}]
set contact_end [expr {$switch_w / $switch_fingers / 2.0 - 0.07}]

load vco_coarse_switch
set a_strips {}
set b_strips {}
for {set k 0} {$k <= $switch_fingers} {incr k} {
    set x [expr {$strip0 + $k * $strip_pitch}]

    # clear the generator's centre contact
    box values [expr {$x - 0.13}] -0.3 [expr {$x + 0.13}] 0.3
    erase ndc
    erase m1
    rect ndiff [expr {$x - 0.08}] -0.3 [expr {$x + 0.08}] 0.3

    # contact the strip over its own half, with one Via1 column and two Via2 columns
    # Metal2 is widened for the second Via2 column only past the plates' set-back (0.036 of
    # on/off ratio at fast_hot). Metal1 widened the same way for Via1 cost 0.075.
    set side [expr {$k % 2 ? 1 : -1}]
    if {$side < 0} { lappend a_strips $x } else { lappend b_strips $x }
    rect ndc [expr {$x - 0.08}] [expr {-$side * $plate_gap}] [expr {$x + 0.08}] [expr {-$side * $contact_end}]
    rect metal1 [expr {$x - 0.13}] [expr {-$side * $plate_gap}] [expr {$x + 0.13}] [expr {-$side * $contact_end}]
    rect via1 [expr {$x - 0.1}] [expr {-$side * ($plate_gap + 0.05)}] [expr {$x + 0.1}] [expr {-$side * ($plate_end - 0.05)}]
    rect metal2 [expr {$x - 0.1}] [expr {-$side * $plate_gap}] [expr {$x + 0.1}] [expr {-$side * $plate_end}]
    rect metal2 [expr {$x - 0.305}] [expr {-$side * $plate_back}] [expr {$x + 0.305}] [expr {-$side * $plate_end}]
    rect via2 [expr {$x - 0.1}] [expr {-$side * ($plate_gap + 0.05)}] [expr {$x + 0.1}] [expr {-$side * ($plate_back - 0.01)}]
    foreach dx {-0.205 0.205} {
        rect via2 [expr {$x + $dx - 0.1}] [expr {-$side * ($plate_back + 0.1)}] [expr {$x + $dx + 0.1}] [expr {-$side * ($plate_end - 0.05)}]
    }
}

# join each side's strips with a Metal3 plate
# The plates stay back from the centre line except over their own via columns, where A's and
# B's plates would otherwise face each other end to end across the whole switch. The set-back
# gained 0.058 of on/off ratio at fast_hot.
foreach side {-1 1} {
    set xc [expr {$side * $strip_pitch / 2.0}]
    rect metal3 [expr {$xc - $plate_half}] [expr {-$side * $plate_back}] [expr {$xc + $plate_half}] [expr {-$side * $plate_end}]
}
foreach x [concat $a_strips $b_strips] {
    set side [expr {[lsearch $a_strips $x] >= 0 ? -1 : 1}]
    rect metal3 [expr {$x - 0.1}] [expr {-$side * $plate_gap}] [expr {$x + 0.1}] [expr {-$side * $plate_back}]
}
puts "vco_coarse: devices generated"

load vco_coarse
box values 0 0 0 0

# lay out the left half of a unit row; the right half is its mirror image
# make rows as tall as the switch, or as a MIM top plate and its TopMetal1 spacing
set pitch [expr {max([edge $sw y2] - [edge $sw y1], [edge $cu y2] - [edge $cu y1] - 1.6 + 1.7)}]
set pd_x [expr {[edge $sw x1] - [edge $pd x2]}]
set pu_x [expr {[edge $sw x1] - 0.3 - [edge $pu x2]}]
set spine_x [expr {$pu_x + [edge $pu x1] - 0.9}]
set cap_x [expr {$spine_x - 0.55 - 0.6 - [edge $cu x2]}]
set vdd_x [expr {$pu_x + [ring $pu x1]}]

# keep the pull-down and pull-up at the row's edges, clear of the straps
set row_edge [expr {$pitch / 2.0 - 0.5}]
set pd_y [expr {-$row_edge - [edge $pd y1]}]
set pu_y [expr {$row_edge - [edge $pu y2]}]

# run the upper gate line above the off rail, clear of the landings
set gate_y 3.5

# land each switch node's strap on TopMetal1 between the spine and the drive buses
# The landing keeps 2 um from the outer drive bus. At 0.24 um its coupling to that bus cost
# 0.08 of on/off ratio at fast_hot. It stops 0.56 um below the pull-up's ring and reaches
# 1.6 um past the centre line, where its own side has no other metal.
set bus_edge 0
dict for {bit x} $bus_x { set bus_edge [expr {max($bus_edge, abs($x))}] }
set landing_top 1.6
set landing_bottom -1.6
set landing_outer [expr {-$spine_x + 0.16}]
set landing_inner [expr {$bus_edge + 2.5}]
via_array vco_coarse_landing 3 6 [expr {$landing_outer - $landing_inner}] [expr {$landing_top - $landing_bottom}]
load vco_coarse

# draw one switched unit, MIMs on both sides and the switch on the axis
proc unit {y bit} {
    global sw pd pu cu pd_x pd_y pu_x pu_y spine_x cap_x gate_y bus_x voff_x switch_gate_y
    global plate_gap plate_back outer_strip plate_end plate_reach landing_top landing_bottom landing_outer landing_inner
    place vco_coarse_switch 0 $y
    foreach side {-1 1} {
        set flip [expr {$side > 0}]
        set xd [expr {-$side * $pd_x}]
        set yd [expr {$y + $pd_y}]
        set xu [expr {-$side * $pu_x}]
        set yu [expr {$y + $pu_y}]
        set xs [expr {-$side * $spine_x}]
        set xc [expr {-$side * $cap_x}]
        place vco_coarse_pulldown $xd $yd $flip
        place vco_coarse_pullup $xu $yu $flip
        place vco_coarse_unitcap $xc $y
        lengthen $pd $xd $yd $flip
        lengthen $pu $xu $yu $flip
        join_gate $pd $xd $yd
        join_gate $pu $xu $yu

        # tie the pull-down source and ring to the switch ring
        tie $pd $xd $yd $flip
        set ring_in [expr {$xd - $side * [ring $pd x2]}]
        rect metal1 $ring_in [expr {$yd - 0.08}] [expr {$side * [ring $sw x2]}] [expr {$yd + 0.08}]

        # strap the switch node out to its spine, A above the centre line and B below
        rect metal3 [expr {-$side * $plate_reach}] [expr {$y - $side * $plate_back}] \
            [expr {$side * $landing_outer}] [expr {$y - $side * $landing_top}]
        rect metal3 [expr {$side * ($outer_strip - 0.1)}] [expr {$y - $side * $plate_gap}] \
            [expr {$side * $landing_outer}] [expr {$y - $side * $plate_back}]
        set dy [escape $pd D $xd $yd $flip $xs 1]
        set uy [escape $pu D $xu $yu $flip $xs 1]
        stack $xs $dy 2 3
        stack $xs $uy 2 3
        vwire metal3 $xs [expr {$dy - 0.2}] [expr {$uy + 0.2}] 0.32

        # bring the MIM top plate down to the strap
        set landing_y [expr {$y - $side * ($landing_bottom + $landing_top) / 2.0}]
        place vco_coarse_landing [expr {$side * ($landing_outer + $landing_inner) / 2.0}] $landing_y
        rect metal6 [expr {$xc - $side * ([edge $cu x2] - 0.8)}] [expr {$y - $side * ($landing_bottom - 0.3)}] \
            [expr {$side * $landing_inner}] [expr {$y - $side * ($landing_top + 0.4)}]

        # join the pull-down gate to the switch gate's lower bus on Metal2
        stack $xd $yd 1 2 1
        hwire metal2 0 $xd [expr {$y + $switch_gate_y}] 0.29

        # join the pull-up gate to the drive line on Metal4
        stack $xu $yu 1 4 1
        vwire metal4 $xu $yu [expr {$y + $gate_y}] 0.3
        hwire metal4 $xu 0 [expr {$y + $gate_y}] 0.3

        # take the off rail from the pull-up source
        set ox [expr {$xu - $side * ([ring $pu x2] + 0.4)}]
        set oy [escape $pu S $xu $yu $flip $ox]
        stack $ox $oy 2 3
        hwire metal3 $ox 0 $oy 0.32
    }

    # connect both gate lines to the drive bus and the off rail to its bus
    # The lower line meets the bus below the switch, so no gate wire crosses the plates.
    set bx [dict get $bus_x $bit]
    stack $bx [expr {$y + $switch_gate_y}] 2 5
    stack $bx [expr {$y + $gate_y}] 4 5
    lassign [at $pu S $pu_x [expr {$y + $pu_y}]] - oy
    stack $voff_x $oy 3 5
}

# draw the unit rows, leaving the two ends for the base pair
set bottom [expr {-([llength $rows] + 1) * $pitch / 2.0}]
set row 0
set unit_y {}
foreach bit $rows {
    set y [expr {$bottom + ($row + 1) * $pitch}]
    unit $y $bit
    lappend unit_y $y
    incr row
}
puts "vco_coarse: [llength $rows] unit rows drawn"
set base_low $bottom
set base_high [expr {$bottom + ($row + 1) * $pitch}]
set array_low [lindex $unit_y 0]
set array_high [lindex $unit_y end]

# chain the switch guard rings
foreach y [lrange $unit_y 0 end-1] {
    foreach side {-1 1} {
        set x [expr {$side * [ring $sw x2]}]
        vwire metal1 $x [expr {$y + [ring $sw y2]}] [expr {$y + $pitch + [ring $sw y1]}] 0.16
    }
}

# place the base pair, XCB2 on LP at the top and XCB1 on LN at the bottom
# Each top plate crosses the axis on TopMetal1 to a landing on the other column, so both
# tank nodes see one MIM bottom plate and one landing. Both sit at the columns' inner edges
# to keep the straps short.
set inner [expr {$cap_x + [edge $cu x2]}]
set base_x [expr {$inner - [edge $cb x2]}]
set land_x [expr {$inner - 0.55}]
place vco_coarse_basecap $base_x $base_high
rect metal6 [expr {$inner - 0.8}] [expr {$base_high - 0.85}] [expr {-$land_x + 0.85}] [expr {$base_high + 0.85}]
topvia [expr {-$land_x}] $base_high
place vco_coarse_basecap [expr {-$base_x}] $base_low
rect metal6 [expr {-$inner + 0.8}] [expr {$base_low - 0.85}] [expr {$land_x - 0.85}] [expr {$base_low + 0.85}]
topvia $land_x $base_low

# join the tank columns on Metal5, with narrow links out to the base pair
set column_low [expr {$base_low - [edge $cb y2]}]
set unit_low [expr {$array_low - [edge $cu y2]}]
set unit_high [expr {$array_high + [edge $cu y2]}]
foreach side {-1 1} {
    set x [expr {-$side * $cap_x}]
    rect metal5 [expr {$x + [edge $cu x1]}] $unit_low [expr {$x + [edge $cu x2]}] $unit_high
    set edge_x [expr {-$side * $inner}]
    rect metal5 $edge_x $base_low [expr {$edge_x + $side * 2.0}] $unit_low
    rect metal5 $edge_x $unit_high [expr {$edge_x + $side * 2.0}] $base_high
}

# widen each column outward, beyond the MIMs
# Each um adds about 1.5 fF to LP and LN with every unit on, which sets the width. A TopMetal1
# rail in its place passed little current through its one TopVia1 column for the same cost.
set column_out [expr {-$cap_x + [edge $cu x2]}]
set column_widen 2.3
foreach side {-1 1} {
    rect metal5 [expr {$side * $column_out}] $unit_low [expr {$side * ($column_out + $column_widen)}] $unit_high
}

# run VDD to the pull-up wells along both sides
set pu_top [expr {$array_high + $pu_y}]
set vdd_rail [expr {$column_low - 2.0}]
foreach side {-1 1} {
    vwire metal1 [expr {$side * $vdd_x}] $vdd_rail [expr {$pu_top + [ring $pu y1]}] 0.16
}

# place the drivers and the off rail below the array
# The p row sits under the array with VDD on its upper ring edge; the n row and VSS follow.
set p_y [expr {$vdd_rail - [ring $p2 y2]}]
set n_y [expr {$p_y + [edge $p2 y1] - 0.6 - [edge $n2 y2]}]
set vss_rail [expr {$n_y + [ring $n2 y1]}]
set mid_y [expr {($p_y + [edge $p2 y1] + $n_y + [edge $n2 y2]) / 2.0}]
set column_pitch [expr {[edge $p2 x2] - [edge $p2 x1] + 1.0}]

# draw one bit driver; both inverters are mirrored so that their drains leave to the right
proc driver {x bit} {
    global n1 p1 n2 p2 p_y n_y vdd_rail vss_rail mid_y column_pitch bus_x
    set x2 [expr {$x + $column_pitch}]
    set outputs {}
    foreach {ni pi ncell pcell xi} [list $n1 $p1 vco_coarse_drive1n vco_coarse_drive1p $x \
            $n2 $p2 vco_coarse_drive2n vco_coarse_drive2p $x2] {
        set yn [expr {$vss_rail - [ring $ni y1]}]
        set yp [expr {$vdd_rail - [ring $pi y2]}]
        place $ncell $xi $yn 1
        place $pcell $xi $yp 1
        tie $ni $xi $yn 1
        tie $pi $xi $yp 1
        rect metal1 [expr {$xi + [ring $ni x1]}] [expr {$yn + [ring $ni y1] - 0.08}] [expr {$xi + [ring $ni x2]}] [expr {$yn + [ring $ni y1] + 0.08}]
        rect metal1 [expr {$xi + [ring $pi x1]}] [expr {$yp + [ring $pi y2] - 0.08}] [expr {$xi + [ring $pi x2]}] [expr {$yp + [ring $pi y2] + 0.08}]

        # join the gates on Metal2 between the rows, and pad the outer contacts
        lassign [at $ni G $xi $yn 1] - gn
        set gp [expr {2 * $yp - [lindex [at $pi G $xi $yp 1] 1]}]
        vwire metal2 $xi $gn $gp 0.28
        rect metal2 [expr {$xi - 0.14}] [expr {2 * $yn - $gn + 0.145}] [expr {$xi + 0.14}] [expr {2 * $yn - $gn - 0.4}]
        rect metal2 [expr {$xi - 0.14}] [expr {2 * $yp - $gp - 0.145}] [expr {$xi + 0.14}] [expr {2 * $yp - $gp + 0.4}]

        # lead the drains out on Metal2 and join them on Metal3
        set xo [expr {$xi - [ring $ni x1] + 0.4}]
        set dn [escape $ni D $xi $yn 1 $xo]
        set dp [escape $pi D $xi $yp 1 $xo]
        stack $xo $dn 2 3
        stack $xo $dp 2 3
        vwire metal3 $xo [expr {$dn - 0.2}] [expr {$dp + 0.2}] 0.32
        lappend outputs $xo $dp
    }

    # drive the second inverter's gate from the first
    lassign $outputs x_mid - x_out y_out
    stack $x2 $mid_y 2 3
    hwire metal3 [expr {$x_mid - 0.16}] $x2 $mid_y 0.32
    return [list $x $x_out $y_out]
}

# place the four drivers, the outer ones routed higher so that no route crosses another
set driver_width [expr {2 * $column_pitch}]
set route_y [expr {$vdd_rail + 1.0}]
foreach {bit x level} [list 3 [expr {-2.6 - 2 * $driver_width}] 2 \
        2 [expr {-2.6 - $driver_width}] 1 \
        1 [expr {2.6 + 0.6}] 1 \
        0 [expr {2.6 + 0.6 + $driver_width}] 2] {
    lassign [driver $x $bit] x_in x_out y_out
    set yr [expr {$route_y + $level * 0.8}]
    set bx [dict get $bus_x $bit]
    stack $x_out $y_out 3 4
    vwire metal4 $x_out [expr {$y_out - 0.2}] [expr {$yr + 0.15}] 0.3
    hwire metal4 $x_out $bx $yr 0.3
    stack $bx $yr 4 5
    vwire metal5 $bx $yr [expr {$array_high + $gate_y}] 0.5
    text B$bit metal2 $x_in $mid_y [expr {3 + $bit}]
    if {$bit == 0} { text D0 metal5 $bx [expr {$array_low + $gate_y}] }
}

# build the off rail from a diode-connected PMOS over a long NMOS sink, at the right end
set off_x [expr {2.6 + 0.6 + 2 * $driver_width + [edge $vn x2] + 0.4}]
set vn_y [expr {$vss_rail - [ring $vn y1]}]
set vp_y [expr {$vdd_rail - [ring $vp y2]}]
place vco_coarse_offsink $off_x $vn_y
place vco_coarse_offdiode $off_x $vp_y
lengthen $vn $off_x $vn_y 0
join_gate $vn $off_x $vn_y
join_gate $vp $off_x $vp_y
tie $vn $off_x $vn_y 0
tie $vp $off_x $vp_y 0
rect metal1 [expr {$off_x + [ring $vn x1]}] [expr {$vn_y + [ring $vn y1] - 0.08}] [expr {$off_x + [ring $vn x2]}] [expr {$vn_y + [ring $vn y1] + 0.08}]
rect metal1 [expr {$off_x + [ring $vp x1]}] [expr {$vp_y + [ring $vp y2] - 0.08}] [expr {$off_x + [ring $vp x2]}] [expr {$vp_y + [ring $vp y2] + 0.08}]

# join the diode's drain to its gate on Metal1, then to the sink drain
lassign [at $vp D $off_x $vp_y] dx dy
rect metal1 $dx [expr {$dy - 0.08}] $off_x [expr {$dy + 0.08}]
set xo [expr {$off_x + [ring $vn x1] - 0.4}]
set d1 [escape $vp D $off_x $vp_y 0 $xo]
lassign [at $vn D $off_x $vn_y] vdx vdy
set d2 [escape $vn D $off_x $vn_y 0 $xo]
stack $xo $d1 2 3
stack $xo $d2 2 3
vwire metal3 $xo [expr {$d2 - 0.2}] [expr {$d1 + 0.2}] 0.32

# tie the sink gate to the diode's well ring, beside its source
stack $off_x $vn_y 1 2
set turn_y [expr {$vp_y - 0.45}]
set ring_side [expr {$off_x + [ring $vp x2]}]
vwire metal2 $off_x $vn_y [expr {$turn_y + 0.15}] 0.3
hwire metal2 [expr {$off_x - 0.15}] [expr {$ring_side + 0.15}] $turn_y 0.3
square metal1 $ring_side $turn_y 0.3
square via1 $ring_side $turn_y 0.2

# bring the off rail up to its bus, which runs down to the decoupling MIM
stack $xo $mid_y 3 4
hwire metal4 $xo $voff_x $mid_y 0.3
stack $voff_x $mid_y 4 5

# place the decoupling MIM below the n row, bottom plate on VSS
set decap_y [expr {$vss_rail - 1.0 - [edge $cd y2]}]
place vco_coarse_decap 0 $decap_y
set land_y [expr {$decap_y + [edge $cd y2] + 0.9}]
rect metal6 -0.85 $decap_y 0.85 [expr {$land_y + 0.85}]
topvia $voff_x $land_y
vwire metal5 $voff_x $land_y [expr {$array_high + 3.0}] 0.5
rect metal1 [expr {[edge $cd x1]}] [expr {$vss_rail - 0.08}] [expr {[edge $cd x2]}] [expr {$vss_rail + 0.08}]
foreach x [list [expr {[edge $cd x1] + 0.5}] [expr {[edge $cd x2] - 0.5}]] {
    stack $x [expr {$decap_y + [edge $cd y2] - 0.35}] 1 5
    vwire metal1 $x [expr {$decap_y + [edge $cd y2] - 0.55}] $vss_rail 0.3
}

# draw the rails across both rows, and carry the switch rings' VSS over on Metal2
hwire metal1 [expr {-2.6 - 2 * $driver_width - 1.5}] [expr {$off_x + [edge $vn x2]}] $vss_rail 0.16
hwire metal1 [expr {min($vdd_x, -2.6 - 2 * $driver_width) - 1.5}] [expr {$off_x + [ring $vp x2]}] $vdd_rail 0.16
foreach side {-1 1} {
    set x [expr {$side * [ring $sw x2]}]
    vwire metal1 $x [expr {$vdd_rail + 0.6}] [expr {$array_low + [ring $sw y1]}] 0.16
    square metal1 $x [expr {$vdd_rail + 0.6}] 0.3
    stack $x [expr {$vdd_rail + 0.6}] 1 2
    vwire metal2 $x $vss_rail [expr {$vdd_rail + 0.6}] 0.3
    square metal1 $x $vss_rail 0.3
    stack $x $vss_rail 1 2
}

# label the ports and the probed nets
text LP metal5 $cap_x 0 1
text LN metal5 [expr {-$cap_x}] 0 2
text VDD metal1 0 $vdd_rail 7
text VSS metal1 [expr {$off_x}] $vss_rail 8
text VOFF metal5 $voff_x [expr {$array_low}]
set centre [lindex $unit_y [lsearch $rows 0]]
text SA0 metal3 $spine_x $centre
text SB0 metal3 [expr {-$spine_x}] $centre

select top cell
puts "vco_coarse: outline [box values] um"
file mkdir build/layout
gds write build/layout/vco_coarse.gds
puts "vco_coarse: wrote build/layout/vco_coarse.gds"
quit -noprompt
