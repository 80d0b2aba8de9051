# Current DAC core layout

# Ladder unit and leg construction
# construction parallel: a leg is one unit, the series element two units in parallel
# construction series: a leg is two units in series, the series element one unit
set unit_w 4
set unit_l 13
set construction series
set dummies 1

# Steering cascode fingers (W L), the finger count of each leg, and of the termination cascode
set cascode_w 0.5
set cascode_l 1
set cascode_fingers {1 64 2 32 3 16 4 8 5 4 6 2 7 1}
set termination_fingers 1
set fingers_per_row 16

# Dump supply pfet (W L)
set dump_supply {16 1}

# Steering drivers (W L)
set driver {
    inv_n {0.42 0.15} inv_p {0.84 0.15}
    pull_up {2 0.35} pull_down {0.42 4}
}

# Reference sinks, each split into fingers that alternate P N N P
set sink_w 30
set sink_l 20
set sink_fingers 2

set output build/layout/dac.gds
if {[info exists env(DAC_GDS)]} {set output $env(DAC_GDS)}

# Geometry
set grid 0.005
set track_pitch 0.8
set riser_width 0.2

proc snapv {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [snapv $x1]; set y1 [snapv $y1]
    set x2 [snapv $x2]; set y2 [snapv $y2]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Terminals collected by net: each is {x y} on metal1
array set pins {}

proc pin {net x y {layer metal1}} {
    global pins
    lappend pins($net) [list [snapv $x] [snapv $y] $layer]
}

# Draw one transistor from the kit generator with its lower left corner at x y.
# Returns its width and height. Terminals go to the nets given, the source strip on the left.
set devices 0
proc mos {device x y w l drain gate source} {
    global devices
    incr devices
    box ${x}um ${y}um ${x}um ${y}um
    # A short gate takes its contact at the top only, because a bottom contact alone is under the metal1 area rule
    set bottom [expr {$l >= 1.0}]
    magic::gencell sky130::sky130_fd_pr__$device M$devices w $w l $l nf 1 m 1 guard 0 botc $bottom
    if {[string match pfet* $device]} {
        set dx 0.18; set width [expr {$l + 0.94}]
        if {$bottom} {set dy 0.5; set gy 0.82; set height 1.0} else {set dy 0.31; set gy 0.63; set height 0.81}
    } else {
        set dx 0; set width [expr {$l + 0.58}]
        if {$bottom} {set dy 0.44; set gy 0.715; set height 0.88} else {set dy 0.13; set gy 0.405; set height 0.57}
    }
    set gy [expr {$w + $gy}]
    set height [expr {$w + $height}]
    set mid [expr {$y + $dy + $w / 2.0}]
    pin $source [expr {$x + $dx + 0.145}] $mid
    pin $drain [expr {$x + $dx + $l + 0.435}] $mid
    set gy [expr {$y + $gy}]
    if {$l >= 1.0} {
        pin $gate [expr {$x + $dx + 0.29 + $l / 2.0}] $gy
    } else {
        # Jog the gate contact clear of the drain strip, so that its riser does not crowd the drain riser
        set gx [expr {$x + $width + 0.45}]
        rect metal1 [expr {$x + $dx + 0.31}] [expr {$gy - 0.115}] $gx [expr {$gy + 0.115}]
        pin $gate $gx $gy
        set width [expr {$width + 0.6}]
    }
    return [list $width $height $mid]
}

# Substrate or well tap on metal1, centred on x y
proc tap {kind net x y length {vertical 1}} {
    if {$vertical} {
        set hx 0.085; set hy [expr {$length / 2.0}]
    } else {
        set hx [expr {$length / 2.0}]; set hy 0.085
    }
    if {$kind == "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff [expr {$x - $hx - 0.12}] [expr {$y - $hy - 0.12}] [expr {$x + $hx + 0.12}] [expr {$y + $hy + 0.12}]
    rect locali [expr {$x - $hx}] [expr {$y - $hy - 0.08}] [expr {$x + $hx}] [expr {$y + $hy + 0.08}]
    rect metal1 [expr {$x - $hx - 0.03}] [expr {$y - $hy - 0.06}] [expr {$x + $hx + 0.03}] [expr {$y + $hy + 0.06}]
    rect $cont [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect mcon [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    if {$net != ""} {pin $net $x $y}
}

# Metal2 riser, refused where it would touch another net's riser
set risers {}
proc riser {net x y1 y2} {
    global risers riser_width
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    foreach other $risers {
        lassign $other onet ox oy1 oy2
        if {$onet != $net && abs($ox - $x) < 0.43 && $y1 < $oy2 + 0.5 && $oy1 < $y2 + 0.5} {
            error "riser of $net at $x $y1..$y2 meets $onet at $ox $oy1..$oy2"
        }
    }
    lappend risers [list $net $x $y1 $y2]
    set hw [expr {$riser_width / 2.0}]
    rect metal2 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
}

# Route each terminal of a net with a metal2 riser to its metal3 track at y
proc route {net track} {
    global pins label_at
    set xs {}
    foreach point $pins($net) {
        lassign $point x y layer
        if {$layer == "metal1"} {via1_at $x $y}
        riser $net $x $y $track
        via2_at $x $track
        lappend xs $x
    }
    set xs [lsort -real $xs]
    # Keep a short track over the metal3 minimum area
    set end [expr {max([lindex $xs end], [lindex $xs 0] + 0.6)}]
    rect metal3 [expr {[lindex $xs 0] - 0.165}] [expr {$track - 0.165}] [expr {$end + 0.165}] [expr {$track + 0.165}]
    set label_at($net) [list metal3 [lindex $xs 0] $track]
    unset pins($net)
}

# Route each terminal of a net with a metal2 riser onto a metal1 rail at y
proc route_rail {net rail} {
    global pins riser_width
    foreach point $pins($net) {
        lassign $point x y
        via1_at $x $y
        riser $net $x $y $rail
        via1_at $x $rail
    }
    unset pins($net)
}

cellname create dac
load dac
snap internal

# Ladder units of one side, in order from node A: {drain source}
proc ladder_units {side} {
    global construction
    set units {}
    set node A$side
    for {set k 1} {$k <= 7} {incr k} {
        set next N$side[expr {$k + 1}]
        if {$construction == "parallel"} {
            lappend units [list T$side$k $node]
            if {$k < 7} {
                lappend units [list $next $node] [list $next $node]
            }
        } else {
            lappend units [list T$side$k M$side$k] [list M$side$k $node]
            if {$k < 7} {lappend units [list $next $node]}
        }
        if {$k < 7} {set node $next}
    }
    if {$construction == "parallel"} {
        lappend units [list T${side}T $node]
    } else {
        lappend units [list T${side}T M${side}T] [list M${side}T $node]
    }
    return $units
}

# Interleave P and N units pair by pair, alternating the order for a common centroid
set units_p [ladder_units P]
set units_n [ladder_units N]
set row {}
for {set d 0} {$d < $dummies} {incr d} {lappend row dummy}
for {set i 0} {$i < [llength $units_p]} {incr i} {
    if {$i % 2 == 0} {
        lappend row [lindex $units_p $i] [lindex $units_n $i]
    } else {
        lappend row [lindex $units_n $i] [lindex $units_p $i]
    }
}
for {set d 0} {$d < $dummies} {incr d} {lappend row dummy}

# Floor plan, bottom to top: ring, sinks, node channel, ladder row, leg channel, steering row,
# steering channel, ring
set node_nets {}
foreach unit [concat $units_p $units_n] {
    foreach net $unit {
        if {![string match T* $net] && [lsearch $node_nets $net] < 0} {lappend node_nets $net}
    }
}
set leg_nets {}
foreach side {P N} {
    for {set k 1} {$k <= 7} {incr k} {lappend leg_nets T$side$k}
    lappend leg_nets T${side}T
}
lappend leg_nets DUMP

set ring_y 0.0
set sink_y 3.0
set sink_h [expr {$sink_w / $sink_fingers + 0.88}]
set node_y0 [expr {$sink_y + $sink_h + 1.5}]
set ladder_y [expr {$node_y0 + ([llength $node_nets] + 1) * $track_pitch + 1.5}]
set unit_h [expr {$unit_w + 0.88}]
set leg_y0 [expr {$ladder_y + $unit_h + 1.5}]
set steer_y [expr {$leg_y0 + [llength $leg_nets] * $track_pitch + 2.0}]

# Ladder row
set pitch [expr {$unit_l + 0.58 + 1.2}]
set x0 4.0
set legs {}
set gate_first ""
set slot 0
foreach unit $row {
    set x [expr {$x0 + $slot * $pitch}]
    if {$unit == "dummy"} {
        mos nfet_01v8 $x $ladder_y $unit_w $unit_l VSS VSS_GATE VSS
        unset pins(VSS_GATE)
        # Tie the dummy's gate to its own strips
        rect metal1 [expr {$x + 0.03}] [expr {$ladder_y + $unit_w + 0.44}] [expr {$x + $unit_l + 0.55}] [expr {$ladder_y + $unit_w + 0.83}]
        rect metal1 [expr {$x + 0.03}] [expr {$ladder_y + 0.05}] [expr {$x + $unit_l + 0.55}] [expr {$ladder_y + 0.44}]
    } else {
        lassign $unit drain source
        mos nfet_01v8 $x $ladder_y $unit_w $unit_l $drain VGL $source
        if {$gate_first == ""} {set gate_first $x}
        set gate_last $x
    }
    incr slot
}
set row_end [expr {$x0 + $slot * $pitch}]

# Gate rails above and below the active units
unset pins(VGL)
foreach gy [list [expr {$ladder_y + $unit_w + 0.6}] [expr {$ladder_y + 0.05}]] {
    rect metal1 [expr {$gate_first + 0.31}] $gy [expr {$gate_last + $unit_l + 0.27}] [expr {$gy + 0.23}]
}
set vgl_y [expr {$ladder_y + $unit_w + 0.715}]

# Reference sinks, fingers P N N P, centred under the row
set finger_w [expr {double($sink_w) / $sink_fingers}]
# Keep the sink risers under the middles of the units, clear of the unit risers
set sink_pitch [expr {ceil(($sink_l + 2.6) / $pitch) * $pitch}]
set order {}
for {set f 0} {$f < $sink_fingers} {incr f} {
    if {$f % 2 == 0} {lappend order P N} else {lappend order N P}
}
set sx [expr {$x0 + 1.0 + round(($row_end - $x0) / 2.0 / $pitch - [llength $order] * $sink_pitch / $pitch / 2.0) * $pitch}]
foreach side $order {
    mos nfet_01v8 $sx $sink_y $finger_w $sink_l A$side VBN VSS
    set sx [expr {$sx + $sink_pitch}]
}

# Steering cell: cascode pocket, then the drivers in the substrate, then the pfets in their wells

# Draw one row of cascode fingers with its lower left corner at x y. Returns the centres of its
# source and drain strips, the source strips first, and the centre of its gate contacts.
proc finger_row {x y fingers} {
    global devices cascode_w cascode_l
    incr devices
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt M$devices w $cascode_w l $cascode_l nf $fingers m 1 guard 0 topc 1 botc 0
    set pitch [expr {$cascode_l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {lappend strips [expr {$x + 0.145 + $k * $pitch}]}
    return [list $strips [expr {$y + 0.13 + $cascode_w / 2.0}] [expr {$y + $cascode_w + 0.405}]]
}

# Join the strips of a finger row to the metal2 bars of the terminal (even strips) and the drain
proc strap_row {strips y leg_bar drain_bar} {
    set k 0
    foreach sx $strips {
        via1_at $sx $y
        if {$k % 2 == 0} {set bar $leg_bar} else {set bar $drain_bar}
        rect metal2 [expr {$sx - 0.13}] $y [expr {$sx + 0.13}] $bar
        incr k
    }
}

# Cascode pocket: pairs of finger rows, the dump cascode below the shared terminal bar and the node
# cascode above it, in an isolated p-well whose body is the leg terminal.
# node is {drain gate} of the node cascode, or empty; dump is {drain gate}.
proc pocket {x y fingers leg node dump} {
    global cascode_w cascode_l fingers_per_row
    set height [expr {$cascode_w + 0.57}]
    set pitch [expr {$cascode_l + 0.29}]
    set margin 1.5
    set inner_x [expr {$x + $margin}]
    set inner_y [expr {$y + $margin}]
    set pairs [expr {($fingers + $fingers_per_row - 1) / $fingers_per_row}]
    set per_row [expr {($fingers + $pairs - 1) / $pairs}]
    lassign $dump dump_net dump_gate
    lassign $node node_net node_gate

    set tap_x [expr {$inner_x + 0.21}]
    set leg_x [expr {$inner_x + 1.2}]
    set row_x [expr {$inner_x + 2.0}]
    set row_end [expr {$row_x + 0.145 + $per_row * $pitch}]
    set far_tap_x [expr {$row_end + 0.75}]
    set node_gate_x [expr {$row_end + 1.5}]
    set dump_gate_x [expr {$row_end + 2.3}]
    set dump_x [expr {$row_x + 0.6}]
    set node_x [expr {$row_end - 0.6}]

    set base $inner_y
    set left $fingers
    set bars {}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set count [expr {min($per_row, $left)}]
        set left [expr {$left - $count}]
        set row_right [expr {$row_x + 0.145 + $count * $pitch + 0.13}]

        # Dump cascode row and its bars
        set dump_bar [expr {$base + 0.2}]
        rect metal2 [expr {$row_x + 0.015}] $base $row_right [expr {$base + 0.4}]
        set y1 [expr {$base + 0.55}]
        lassign [finger_row $row_x $y1 $count] strips strip_y gate_y
        set leg_bar [expr {$y1 + $height + 0.35}]
        rect metal2 $tap_x [expr {$leg_bar - 0.2}] $row_right [expr {$leg_bar + 0.2}]
        via1_at $tap_x $leg_bar
        strap_row $strips $strip_y $leg_bar $dump_bar
        rect metal1 [expr {$row_x + 0.31}] [expr {$gate_y - 0.115}] [expr {$dump_gate_x + 0.13}] [expr {$gate_y + 0.115}]
        via1_at $dump_gate_x $gate_y
        lappend bars dump $dump_bar leg $leg_bar dump_gate $gate_y
        set top [expr {$leg_bar + 0.2}]

        # Node cascode row above the terminal bar
        if {$node != ""} {
            set y2 [expr {$y1 + $height + 0.6}]
            lassign [finger_row $row_x $y2 $count] strips strip_y gate_y
            set node_bar [expr {$y2 + $height + 0.35}]
            rect metal2 [expr {$row_x + 0.015}] [expr {$node_bar - 0.2}] $row_right [expr {$node_bar + 0.2}]
            strap_row $strips $strip_y $leg_bar $node_bar
            rect metal1 [expr {$row_x + 0.31}] [expr {$gate_y - 0.115}] [expr {$node_gate_x + 0.13}] [expr {$gate_y + 0.115}]
            via1_at $node_gate_x $gate_y
            lappend bars node $node_bar node_gate $gate_y
            set top [expr {$node_bar + 0.2}]
        }
        set base [expr {$top + 0.35}]
    }

    # Join the pairs: terminal and gates on metal2 columns, drains on metal3 columns
    set first [dict create]
    set last [dict create]
    foreach {kind level} $bars {
        if {![dict exists $first $kind]} {dict set first $kind $level}
        dict set last $kind $level
    }
    rect metal2 [expr {$leg_x - 0.15}] [expr {[dict get $first leg] - 0.2}] [expr {$leg_x + 0.15}] [expr {[dict get $last leg] + 0.2}]
    rect metal2 [expr {$dump_gate_x - 0.13}] [dict get $first dump_gate] [expr {$dump_gate_x + 0.13}] [dict get $last dump_gate]
    if {$pairs > 1} {
        foreach {kind level} $bars {
            if {$kind == "dump"} {via2_at $dump_x $level}
        }
        rect metal3 [expr {$dump_x - 0.15}] [dict get $first dump] [expr {$dump_x + 0.15}] [dict get $last dump]
    }
    if {$node != ""} {
        rect metal2 [expr {$node_gate_x - 0.13}] [dict get $first node_gate] [expr {$node_gate_x + 0.13}] [dict get $last node_gate]
    }
    if {$node != "" && $pairs > 1} {
        foreach {kind level} $bars {
            if {$kind == "node"} {via2_at $node_x $level}
        }
        rect metal3 [expr {$node_x - 0.15}] [dict get $first node] [expr {$node_x + 0.15}] [dict get $last node]
    }

    # Exits: terminal and dump down, gates and node up
    pin $leg $leg_x [dict get $first leg] metal2
    pin $dump_net $dump_x [dict get $first dump] metal2
    pin $dump_gate $dump_gate_x [dict get $last dump_gate] metal2
    if {$node != ""} {
        pin $node_net $node_x [dict get $last node] metal2
        pin $node_gate $node_gate_x [dict get $last node_gate] metal2
    }

    # Body tap on the terminal, along the rows
    set tap_bottom [dict get $first leg]
    set tap_top [dict get $last leg]
    tap p "" $tap_x [expr {($tap_bottom + $tap_top) / 2.0}] [expr {max(0.6, $tap_top - $tap_bottom + 0.4)}]
    # Add a second tap beyond the rows, on local interconnect only because the gate bars cross it, so
    # that no finger is more than 15 um from a tap
    set tap_length [expr {max(0.6, $tap_top - $tap_bottom + 0.4)}]
    set tap_middle [expr {($tap_bottom + $tap_top) / 2.0}]
    set half [expr {$tap_length / 2.0}]
    rect psd [expr {$far_tap_x - 0.205}] [expr {$tap_middle - $half - 0.12}] [expr {$far_tap_x + 0.205}] [expr {$tap_middle + $half + 0.12}]
    rect locali [expr {$far_tap_x - 0.085}] [expr {$tap_middle - $half - 0.08}] [expr {$far_tap_x + 0.085}] [expr {$tap_middle + $half + 0.08}]
    rect psc [expr {$far_tap_x - 0.085}] [expr {$tap_middle - $half}] [expr {$far_tap_x + 0.085}] [expr {$tap_middle + $half}]

    set right [expr {$dump_gate_x + 0.2 + $margin}]
    set top [expr {$top + $margin}]
    box ${x}um ${y}um ${right}um ${top}um
    sky130::deep_nwell_draw
    # Tie the ring to VDD along its top side
    set ry [expr {$top + 0.03}]
    rect metal1 [expr {$x + 0.3}] [expr {$ry - 0.115}] [expr {$right - 0.3}] [expr {$ry + 0.115}]
    rect mcon [expr {$x + 0.4}] [expr {$ry - 0.085}] [expr {$right - 0.4}] [expr {$ry + 0.085}]
    pin VDD [expr {$x + 0.8}] $ry
    return [list [expr {$right + 0.43}] [expr {$top + 0.43}]]
}

proc steer_cell {x y side k fingers} {
    global driver
    set leg T$side$k
    set en EN_$side$k
    lassign [pocket $x $y $fingers $leg [list ACC$side GA_$side$k] [list DUMP GD_$side$k]] right
    # Keep the drivers and wells 4.5 um from the deep n-well
    set dx [expr {$right + 4.6}]
    set dy [expr {$y + 1.5}]
    lassign [dict get $driver pull_down] w l
    lassign [mos nfet_01v8 $dx $dy $w $l GA_$side$k ENB_$side$k VSS] width
    set dx [expr {$dx + $width + 0.9}]
    lassign [mos nfet_01v8 $dx $dy $w $l GD_$side$k $en VSS] width
    set dx [expr {$dx + $width + 0.9}]
    lassign [dict get $driver inv_n] w l
    lassign [mos nfet_01v8 $dx $dy $w $l ENB_$side$k $en VSS] width
    set dx [expr {$dx + $width + 0.6}]
    tap p VSS $dx [expr {$dy + 0.65}] 0.6
    set dx [expr {$dx + 2.0}]

    # Pull-ups in a well on VCL
    set well_x $dx
    lassign [dict get $driver pull_up] w l
    set dx [expr {$dx + 0.5}]
    lassign [mos pfet_01v8_lvt $dx $dy $w $l GA_$side$k ENB_$side$k VCL] width
    set dx [expr {$dx + $width + 0.6}]
    lassign [mos pfet_01v8_lvt $dx $dy $w $l GD_$side$k $en VCL] width height
    set dx [expr {$dx + $width + 0.5}]
    tap n VCL $dx [expr {$dy + $height / 2.0}] 0.6
    set dx [expr {$dx + 0.5}]
    rect nwell $well_x [expr {$dy - 0.3}] $dx [expr {$dy + $height + 0.3}]
    set dx [expr {$dx + 1.4}]

    # Inverter pfet in a well on VDD
    set well_x $dx
    lassign [dict get $driver inv_p] w l
    set dx [expr {$dx + 0.5}]
    lassign [mos pfet_01v8 $dx $dy $w $l ENB_$side$k $en VDD] width height
    set dx [expr {$dx + $width + 0.5}]
    tap n VDD $dx [expr {$dy + $height / 2.0}] 0.6
    set dx [expr {$dx + 0.5}]
    rect nwell $well_x [expr {$dy - 0.3}] $dx [expr {$dy + $height + 0.3}]
    return [expr {$dx + 4.7}]
}

# Place each steering cell at its leg, or just right of the cell before it
proc leg_x {net} {
    global row x0 pitch
    set slot 0
    foreach unit $row {
        if {[lindex $unit 0] == $net} {return [expr {$x0 + $slot * $pitch + $pitch - 1.2}]}
        incr slot
    }
    error "no unit drives $net"
}

set sx $x0
for {set k 1} {$k <= 7} {incr k} {
    foreach side {P N} {
        set sx [expr {max($sx, [leg_x T$side$k] - 3.0)}]
        set sx [steer_cell $sx $steer_y $side $k [dict get $cascode_fingers $k]]
    }
}
foreach side {P N} {
    set sx [expr {max($sx, [leg_x T${side}T] - 3.0)}]
    lassign [pocket $sx $steer_y $termination_fingers T${side}T "" {DUMP VCL}] right
    set sx [expr {$right + 6.4}]
}

# Dump supply, diode-connected, in its own well on VDD
set well_x $sx
lassign $dump_supply w l
lassign [mos pfet_01v8_lvt [expr {$sx + 0.5}] [expr {$steer_y + 1.5}] $w $l DUMP DUMP VDD] width height
set sx [expr {$sx + 0.5 + $width + 0.5}]
tap n VDD $sx [expr {$steer_y + 1.5 + $height / 2.0}] [expr {$height - 1.0}]
set sx [expr {$sx + 0.5}]
rect nwell $well_x [expr {$steer_y + 1.2}] $sx [expr {$steer_y + 1.8 + $height}]
set sx [expr {$sx + 2.0}]
set block_right [expr {max($sx, $row_end) + 2.0}]

set ring_left 1.0
set ring_right [expr {$block_right + 1.0}]

# Steering channel
# Each accumulator track runs between two VSS shields, so that neither couples to a switching track
# and both see the same neighbours
set global_nets {SHIELD ACCP SHIELD ACCN SHIELD VDD VCL}
set local_nets {GA GD ENB EN}
set steer_top 0
foreach net [array names pins] {
    foreach point $pins($net) {set steer_top [expr {max($steer_top, [lindex $point 1])}]}
}
set track [expr {$steer_top + 1.5}]
foreach net $global_nets {
    if {$net == "SHIELD"} {
        # Tie the shield to the guard ring at both ends
        rect metal3 [expr {$ring_left - 0.165}] [expr {$track - 0.165}] [expr {$ring_right + 0.165}] [expr {$track + 0.165}]
        foreach x [list $ring_left $ring_right] {
            via1_at $x $track
            via2_at $x $track
        }
    } else {
        route $net $track
        set track_of($net) $track
    }
    set track [expr {$track + $track_pitch}]
}
foreach prefix $local_nets {
    foreach net [array names pins ${prefix}_*] {route $net $track}
    set track_of($prefix) $track
    set track [expr {$track + $track_pitch}]
}
set ring_top [expr {$track + 1.0}]

# Leg channel, the terminals of the legs and of the steering cells, and the dump
set track $leg_y0
foreach net $leg_nets {
    route $net $track
    set track_of($net) $track
    set track [expr {$track + $track_pitch}]
}

# Node channel
set track $node_y0
foreach net [concat VBN AP AN [lsearch -all -inline -not -regexp $node_nets {^A[PN]$}]] {
    route $net $track
    set track_of($net) $track
    set track [expr {$track + $track_pitch}]
}

# Guard ring on VSS
tap p "" $ring_left [expr {($ring_y + $ring_top) / 2.0}] [expr {$ring_top - $ring_y}] 1
tap p "" $ring_right [expr {($ring_y + $ring_top) / 2.0}] [expr {$ring_top - $ring_y}] 1
tap p "" [expr {($ring_left + $ring_right) / 2.0}] $ring_y [expr {$ring_right - $ring_left}] 0
tap p "" [expr {($ring_left + $ring_right) / 2.0}] $ring_top [expr {$ring_right - $ring_left}] 0

# Substrate taps along the ladder row and the sinks, within the latch-up distance of every device
set ring_middle [expr {($ring_left + $ring_right) / 2.0}]
set ring_length [expr {$ring_right - $ring_left}]
foreach y [list [expr {$sink_y - 0.6}] [expr {$sink_y + $sink_h + 0.6}] [expr {$ladder_y - 0.6}] [expr {$ladder_y + $unit_h + 0.6}]] {
    tap p "" $ring_middle $y $ring_length 0
}

# Substrate terminals to the nearest ring side
set upper {}
set lower {}
foreach point $pins(VSS) {
    if {[lindex $point 1] > $steer_y} {lappend upper $point} else {lappend lower $point}
}
set pins(VSS) $upper
route_rail VSS $ring_top
set pins(VSS) $lower
route_rail VSS $ring_y

# Ports
set label_at(VGL) [list metal1 [expr {$gate_first + $unit_l / 2.0}] $vgl_y]
set label_at(VSS) [list metal1 [expr {($ring_left + $ring_right) / 2.0}] $ring_y]
set ports {VBN VGL VCL ACCP ACCN}
foreach side {P N} {
    for {set k 1} {$k <= 7} {incr k} {lappend ports EN_$side$k}
}
lappend ports VDD VSS
foreach name $ports {
    lassign $label_at($name) layer x y
    box [snapv [expr {$x - 0.1}]]um [snapv [expr {$y - 0.1}]]um [snapv [expr {$x + 0.1}]]um [snapv [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# Leftover terminals mean a net was never routed
if {[array size pins] > 0} {error "unrouted nets: [array names pins]"}

select top cell
lassign [box values] llx lly urx ury
puts "dac: [expr {($urx - $llx) * $grid}] x [expr {($ury - $lly) * $grid}] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
