# Current DAC core layout

# Ladder unit and leg construction
# construction parallel: a leg is one unit, the series element two units in parallel
# construction series: a leg is two units in series, the series element one unit
set unit_w 4
set unit_l 8
set construction series
set dummies 1

# Terminal cascode unit (W L), the units of each leg and of the termination, and the most units in a row
set cascode_w 1
set cascode_l 4
set cascode_units {1 64 2 32 3 16 4 8 5 4 6 2 7 1}
set termination_units 1
set units_per_row 16

# Dump supply pfet (W L)
set dump_supply {16 0.5}

# Steering switches and their drivers (W L)
set driver {
    switch {2 0.15}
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
set shield_pitch 3.0
set cell_gap 8.5
set node_jog 1.0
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
# accumulator tracks, ring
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
lappend leg_nets VCS

set ring_y 0.0
set sink_y 3.0
set sink_h [expr {$sink_w / $sink_fingers + 0.88}]
set node_y0 [expr {$sink_y + $sink_h + 1.5}]
set ladder_y [expr {$node_y0 + ([llength $node_nets] + 1) * $track_pitch + 1.5}]
set unit_h [expr {$unit_w + 0.88}]
set leg_y0 [expr {$ladder_y + $unit_h + 1.5}]
set steer_y [expr {$leg_y0 + [llength $leg_nets] * $track_pitch + 2.0}]

# Height of a cascode block of so many units
proc block_height {units} {
    global cascode_w units_per_row
    set rows [expr {($units + $units_per_row - 1) / $units_per_row}]
    return [expr {$rows * ($cascode_w + 2.02) - 0.35}]
}

# Steering row, bottom to top: cascode blocks, the cell channel, then the switches and drivers
set block_top 0
foreach {k units} $cascode_units {set block_top [expr {max($block_top, [block_height $units])}]}
set cell_nets {GA GD ENB EN VSS VDD DUMP}
set cell_y0 [expr {$steer_y + $block_top + 1.0}]
set strip_y [expr {$cell_y0 + ([llength $cell_nets] - 1) * $track_pitch + 1.0}]
set strip_top $strip_y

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

# Steering cells: the terminal cascode units in rows, the switches and drivers above them

# Draw the cascode units of one leg in rows of fingers with the lower left corner at x y. Terminal bars
# run under the rows and drain bars over them. The terminal and the gate leave downward and the drain
# upward. Returns the right edge, the top and the x of the drain exit.
proc cascode_block {x y units leg drain} {
    global devices cascode_w cascode_l units_per_row
    set pitch [expr {$cascode_l + 0.29}]
    set rows [expr {($units + $units_per_row - 1) / $units_per_row}]
    set per_row [expr {($units + $rows - 1) / $rows}]
    set leg_x [expr {$x + 0.15}]
    set row_x [expr {$x + 0.6}]
    set drain_x [expr {$row_x + 0.6}]
    set row_end [expr {$row_x + 0.145 + $per_row * $pitch}]
    set gate_x [expr {$row_end + 0.6}]

    set base $y
    set left $units
    set levels {}
    for {set row 0} {$row < $rows} {incr row} {
        set count [expr {min($per_row, $left)}]
        set left [expr {$left - $count}]
        set row_right [expr {$row_x + 0.145 + $count * $pitch + 0.13}]
        set leg_bar [expr {$base + 0.2}]
        set row_y [expr {$base + 0.55}]
        set drain_bar [expr {$row_y + $cascode_w + 0.92}]
        set gate_y [expr {$row_y + $cascode_w + 0.405}]

        # one row of fingers
        incr devices
        box ${row_x}um ${row_y}um ${row_x}um ${row_y}um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 M$devices w $cascode_w l $cascode_l nf $count m 1 guard 0 topc 1 botc 0

        # strap the strips to the terminal bar (even) and the drain bar (odd)
        rect metal2 $x [expr {$leg_bar - 0.2}] $row_right [expr {$leg_bar + 0.2}]
        rect metal2 [expr {$row_x + 0.015}] [expr {$drain_bar - 0.2}] $row_right [expr {$drain_bar + 0.2}]
        set mid [expr {$row_y + 0.13 + $cascode_w / 2.0}]
        for {set strip 0} {$strip <= $count} {incr strip} {
            set strip_x [expr {$row_x + 0.145 + $strip * $pitch}]
            via1_at $strip_x $mid
            if {$strip % 2 == 0} {set bar $leg_bar} else {set bar $drain_bar}
            rect metal2 [expr {$strip_x - 0.13}] $mid [expr {$strip_x + 0.13}] $bar
        }

        # gate bar out to the gate column
        rect metal1 [expr {$row_x + 0.31}] [expr {$gate_y - 0.115}] [expr {$gate_x + 0.13}] [expr {$gate_y + 0.115}]
        via1_at $gate_x $gate_y
        lappend levels [list $leg_bar $drain_bar $gate_y]
        set base [expr {$drain_bar + 0.55}]
    }

    # join the rows: terminal and gate on metal2 columns, drain on a metal3 column
    lassign [lindex $levels 0] first_leg first_drain first_gate
    lassign [lindex $levels end] last_leg last_drain last_gate
    rect metal2 $x [expr {$first_leg - 0.2}] [expr {$x + 0.3}] [expr {$last_leg + 0.2}]
    rect metal2 [expr {$gate_x - 0.13}] $first_gate [expr {$gate_x + 0.13}] $last_gate
    if {$rows > 1} {
        foreach level $levels {via2_at $drain_x [lindex $level 1]}
        rect metal3 [expr {$drain_x - 0.15}] $first_drain [expr {$drain_x + 0.15}] $last_drain
    }

    pin $leg $leg_x $first_leg metal2
    pin VCS $gate_x $first_gate metal2
    pin $drain $drain_x $last_drain metal2
    return [list [expr {$gate_x + 0.2}] [expr {$last_drain + 0.2}] $drain_x]
}

proc steer_cell {x y side k units} {
    global driver pins cell_gap node_jog strip_y strip_top
    set cell $side$k
    set en EN_$cell
    lassign [cascode_block $x $y $units T$cell X_$cell] block_right top drain_x
    set dy $strip_y

    # two-way switch, the node strip outermost
    lassign [dict get $driver switch] w l
    set dx [expr {$drain_x - 0.585}]
    lassign [mos nfet_01v8_lvt $dx $dy $w $l X_$cell GA_$cell ACC$side] width

    # Jog the node exit left, away from the switch gate riser
    lassign [lindex $pins(ACC$side) end] node_x node_y
    set jog_x [snapv [expr {$node_x - $node_jog}]]
    rect metal1 [expr {$jog_x - 0.13}] [expr {$node_y - 0.115}] $node_x [expr {$node_y + 0.115}]
    set pins(ACC$side) [lreplace $pins(ACC$side) end end [list $jog_x $node_y metal1]]
    set dx [expr {$dx + $width + 0.9}]
    lassign [mos nfet_01v8_lvt $dx $dy $w $l DUMP GD_$cell X_$cell] width
    set dx [expr {$dx + $width + 0.6}]

    # Join the cascode drain to both switches on metal1 under the node switch gate, so that X needs no
    # track and the gate riser can pass over it
    lassign $pins(X_$cell) exit node_side dump_side
    lassign $exit exit_x exit_y
    lassign $node_side node_x switch_y
    lassign $dump_side dump_x
    via1_at $node_x $switch_y
    riser X_$cell $exit_x $exit_y $switch_y
    rect metal1 $node_x [expr {$switch_y - 0.115}] $dump_x [expr {$switch_y + 0.115}]
    unset pins(X_$cell)

    # substrate tap between the switches and the pull-downs
    tap p VSS $dx [expr {$dy + 0.65}] 0.6
    set dx [expr {$dx + 0.9}]

    # pull-downs and inverter nfet
    lassign [dict get $driver pull_down] w l
    lassign [mos nfet_01v8 $dx $dy $w $l GA_$cell ENB_$cell VSS] width
    set dx [expr {$dx + $width + 0.9}]
    lassign [mos nfet_01v8 $dx $dy $w $l GD_$cell $en VSS] width
    set dx [expr {$dx + $width + 0.9}]
    lassign [dict get $driver inv_n] w l
    lassign [mos nfet_01v8 $dx $dy $w $l ENB_$cell $en VSS] width
    set dx [expr {$dx + $width + 1.4}]

    # pull-ups and inverter pfet in one well on VDD
    set well_x $dx
    set dx [expr {$dx + 0.5}]
    lassign [dict get $driver pull_up] w l
    lassign [mos pfet_01v8 $dx $dy $w $l GA_$cell ENB_$cell VDD] width height
    set strip_top [expr {max($strip_top, $dy + $height)}]
    set dx [expr {$dx + $width + 0.6}]
    lassign [mos pfet_01v8 $dx $dy $w $l GD_$cell $en VDD] width
    set dx [expr {$dx + $width + 0.6}]
    lassign [dict get $driver inv_p] w l
    lassign [mos pfet_01v8 $dx $dy $w $l ENB_$cell $en VDD] width
    set dx [expr {$dx + $width + 0.5}]
    tap n VDD $dx [expr {$dy + $height / 2.0}] 0.6
    set dx [expr {$dx + 0.5}]
    rect nwell $well_x [expr {$dy - 0.3}] $dx [expr {$dy + $height + 0.3}]

    # Keep the next node switch as far from this well as from any other neighbour, so that both nodes
    # see the same surroundings
    return [expr {max($dx, $block_right) + $cell_gap}]
}

# Drain strip of the ladder unit that drives a leg terminal
proc leg_x {net} {
    global row x0 pitch unit_l
    set slot 0
    foreach unit $row {
        if {[lindex $unit 0] == $net} {return [expr {$x0 + $slot * $pitch + $unit_l + 0.435}]}
        incr slot
    }
    error "no unit drives $net"
}

# Place each P cell with its terminal over its leg, or just right of the cell before it. Each N cell
# follows its P cell at one fixed distance, so that the two node tracks are copies of each other.
set sx $x0
set pair_pitch 0
for {set k 1} {$k <= 7} {incr k} {
    set units [dict get $cascode_units $k]
    set px [expr {max($sx, [leg_x TP$k] - 0.15)}]
    set pair_pitch [expr {max($pair_pitch, [steer_cell $px $steer_y P $k $units] - $px)}]
    set sx [steer_cell [expr {$px + $pair_pitch}] $steer_y N $k $units]
}
foreach side {P N} {
    set sx [expr {max($sx, [leg_x T${side}T] - 0.15)}]
    lassign [cascode_block $sx $steer_y $termination_units T${side}T DUMP] right
    set sx [expr {$right + 1.0}]
}
set sx [expr {$sx + 1.0}]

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

# Cell channel, under the drivers, so that no riser crosses the node tracks above them
set track $cell_y0
foreach prefix $cell_nets {
    switch $prefix {
        VSS {
            # Take the drivers' substrate terminals to a track tied to the ring at both ends
            set upper {}
            set lower {}
            foreach point $pins(VSS) {
                if {[lindex $point 1] > $cell_y0} {lappend upper $point} else {lappend lower $point}
            }
            set pins(VSS) $upper
            route VSS $track
            set pins(VSS) $lower
            rect metal3 [expr {$ring_left - 0.165}] [expr {$track - 0.165}] [expr {$ring_right + 0.165}] [expr {$track + 0.165}]
            foreach x [list $ring_left $ring_right] {
                via1_at $x $track
                via2_at $x $track
            }
        }
        VDD - DUMP {route $prefix $track}
        default {
            foreach net [array names pins ${prefix}_*] {route $net $track}
        }
    }
    set track [expr {$track + $track_pitch}]
}

# Each accumulator track runs between two VSS shields at a wide pitch, which keeps the drivers away
# for little capacitance. Every node riser climbs to the upper node track, so that both nodes get the
# same risers and crossings.
set shield_y [expr {$strip_top + 1.0}]
set node_top [expr {$shield_y + 3 * $shield_pitch}]
foreach net {ACCP ACCN} {
    set node_track [expr {$shield_y + $shield_pitch}]
    set xs {}
    foreach point $pins($net) {
        lassign $point x y
        via1_at $x $y
        riser $net $x $y [expr {$node_top + 0.185}]
        via2_at $x $node_track
        lappend xs $x
    }
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.165}] [expr {$node_track - 0.165}] [expr {[lindex $xs end] + 0.165}] [expr {$node_track + 0.165}]
    # Put the port at the middle of the track, where the comparator taps it
    set label_at($net) [list metal3 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $node_track]
    unset pins($net)
    set shield_y [expr {$shield_y + 2 * $shield_pitch}]
}

# Shields tied to the guard ring at both ends
foreach step {0 2 4} {
    set y [expr {$node_top - (3 - $step) * $shield_pitch}]
    rect metal3 [expr {$ring_left - 0.165}] [expr {$y - 0.165}] [expr {$ring_right + 0.165}] [expr {$y + 0.165}]
    foreach x [list $ring_left $ring_right] {
        via1_at $x $y
        via2_at $x $y
    }
}
set ring_top [expr {$node_top + $shield_pitch + 1.0}]

# Leg channel: the leg terminals and the cascode gate bias
set track $leg_y0
foreach net $leg_nets {
    route $net $track
    set track [expr {$track + $track_pitch}]
}

# Node channel
set track $node_y0
foreach net [concat VBN AP AN [lsearch -all -inline -not -regexp $node_nets {^A[PN]$}]] {
    route $net $track
    set track [expr {$track + $track_pitch}]
}

# Guard ring on VSS
tap p "" $ring_left [expr {($ring_y + $ring_top) / 2.0}] [expr {$ring_top - $ring_y}] 1
tap p "" $ring_right [expr {($ring_y + $ring_top) / 2.0}] [expr {$ring_top - $ring_y}] 1
tap p "" [expr {($ring_left + $ring_right) / 2.0}] $ring_y [expr {$ring_right - $ring_left}] 0
tap p "" [expr {($ring_left + $ring_right) / 2.0}] $ring_top [expr {$ring_right - $ring_left}] 0

# Substrate taps along the sinks, the ladder row and the steering row, within the latch-up distance of
# every device
set ring_middle [expr {($ring_left + $ring_right) / 2.0}]
set ring_length [expr {$ring_right - $ring_left}]
foreach y [list [expr {$sink_y - 0.6}] [expr {$sink_y + $sink_h + 0.6}] [expr {$ladder_y - 0.6}] [expr {$ladder_y + $unit_h + 0.6}] [expr {$steer_y - 0.6}]] {
    tap p "" $ring_middle $y $ring_length 0
}

# Substrate terminals of the ladder row and the sinks to the lower ring side
route_rail VSS $ring_y

# Ports
set label_at(VGL) [list metal1 [expr {$gate_first + $unit_l / 2.0}] $vgl_y]
set label_at(VSS) [list metal1 [expr {($ring_left + $ring_right) / 2.0}] $ring_y]
set ports {VBN VGL VCS ACCP ACCN}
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
