# Sampling core layout

snap internal
drc off
load core

# Round to the 5 nm grid
proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

# Square of a layer around a point
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a kit device with its origin at x, y
proc place {generator name x y parameters} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$parameters
    select cell $name
    set definition [instance list celldef]
    delete
    getcell $definition child 0 0 parent [q $x]um [q $y]um
    identify $name
}

# Vertical tracks, drawn last from their lowest to their highest via
set track_x [dict create]
set track_y [dict create]

proc track {side net x} {
    global track_x
    dict set track_x $side,$net $x
}

# Drop a via stack from a line on the given layer to a track
proc land {side net layer y} {
    global track_x track_y
    set x [dict get $track_x $side,$net]
    dict lappend track_y $side,$net $y
    if {$layer eq "m1"} {
        square m1 $x $y 0.4
        square via1 $x $y 0.3
    }
    square m2 $x $y 0.4
    square via2 $x $y 0.4
}

# Run a line to a track and land it
proc run {side net layer x y height} {
    global track_x
    set end [dict get $track_x $side,$net]
    set half [expr {$height / 2.0}]
    rect $layer [expr {min($x, $end)}] [expr {$y - $half}] [expr {max($x, $end)}] [expr {$y + $half}]
    land $side $net $layer $y
}

# Via from a diffusion strip to metal 2, with the longer m1 overlap along the strip
proc contact {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.22}] [expr {$x + 0.13}] [expr {$y + 0.22}]
    square via1 $x $y 0.26
}

# Kit transistor in its guard ring, wired out to the tracks. The pitches and offsets below
# are where the kit's generator draws strips, gate pads and ring metal, and must follow it.
proc transistor {name model nf width gate source drain body x y side direction} {
    if {[string match nfet* $model]} {
        set length 0.15
        set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
        set pad {0.16 0.39}
        set ring {0.67 0.90}
    } else {
        set length 0.35
        set pitch 0.64
        set pad {0.205 0.435}
        set ring {0.715 0.945}
    }
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf $nf
    dict set parameters viasrc +40
    dict set parameters viadrn -40
    dict set parameters viagb 100
    place sky130_fd_pr__$model $name $x $y $parameters

    set half [expr {$width / 2.0}]
    set span [expr {$nf * $pitch / 2.0}]
    set first [expr {$x - $span}]
    set last [expr {$x + $span}]

    # Gate rows, both ends of every finger
    foreach sign {1 -1} {
        set low [expr {$y + $sign * ($half + [lindex $pad 0])}]
        set high [expr {$y + $sign * ($half + [lindex $pad 1])}]
        set row [expr {($low + $high) / 2.0}]
        rect m1 [expr {$first + $pitch / 2.0 - 0.16}] [expr {min($low, $high)}] \
            [expr {$last - $pitch / 2.0 + 0.16}] [expr {max($low, $high)}]
        run $side $gate m1 $x $row 0.23
    }

    # Body tie along the bottom of the guard ring
    set ring_y [expr {$y - $half - ([lindex $ring 0] + [lindex $ring 1]) / 2.0}]
    run $side $body m1 $x $ring_y 0.23

    # Strips: even ones carry m1 at the top, odd ones at the bottom
    set top [expr {$y + $half - 0.085}]
    set bottom [expr {$y - $half + 0.085}]
    set via_y [expr {$top - 0.14}]
    set bar_y [expr {$bottom + 0.15}]
    if {$nf == 1} {
        # One finger: the strip on the exit side leaves on m1, the other through a via
        set near [expr {$direction > 0 ? $last : $first}]
        set far [expr {$direction > 0 ? $first : $last}]
        set near_y [expr {$direction > 0 ? $bar_y : $via_y}]
        set far_y [expr {$direction > 0 ? $via_y : $bar_y}]
        contact $far $far_y
        # the line starts past the via on the side away from its track
        global track_x
        set end [dict get $track_x $side,$source]
        run $side $source m2 [expr {$end < $far ? $far + 0.13 : $far - 0.13}] $far_y 0.36
        rect m1 [expr {$near - 0.115}] [expr {$near_y - 0.15}] [expr {$near + 0.115}] [expr {$near_y + 0.15}]
        run $side $drain m1 $near $near_y 0.3
        return
    }
    for {set strip 0} {$strip <= $nf} {incr strip 2} {
        contact [expr {$first + $strip * $pitch}] $via_y
    }
    rect m2 [expr {$first - 0.13}] [expr {$via_y - 0.18}] [expr {$last + 0.13}] [expr {$via_y + 0.18}]
    run $side $source m2 $x $via_y 0.36
    rect m1 [expr {$first + $pitch - 0.115}] [expr {$bottom}] \
        [expr {$last - $pitch + 0.115}] [expr {$bottom + 0.3}]
    run $side $drain m1 $x $bar_y 0.3
}

# Test resistor, vertical, body ring tied on its left side
proc resistor {name net_a net_b body x y side direction} {
    set parameters [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set parameters l 9.2
    dict set parameters [expr {$direction > 0 ? "viagl" : "viagr"}] 100
    place sky130_fd_pr__res_high_po_0p35 $name $x $y $parameters
    foreach net [list $net_a $net_b] sign {1 -1} {
        set terminal [expr {$y + $sign * 5.6}]
        rect m1 [expr {$x - 0.125}] [expr {$terminal - 0.15}] [expr {$x + 0.125}] [expr {$terminal + 0.15}]
        run $side $net m1 $x $terminal 0.3
    }
    run $side $body m1 [expr {$x - $direction * 0.74}] $y 0.3
}

# Capacitor array
set unit_width 24.06
set unit_height 22.6
set pitch_x 26.0
set channel 16.4
set pitch_y [expr {$unit_height + $channel}]
set columns 6
set rows 9
set array_width [expr {($columns + 2) * $pitch_x - ($pitch_x - $unit_width)}]

# Left half, rows from the bottom; right half is its mirror with the plates reversed
set plan {
    {D  B  D}
    {B  B  B}
    {B  R1 R2}
    {R1 H  R2}
    {R2 R1 H}
    {H  R2 R1}
    {R2 R1 B}
    {B  B  B}
    {D  B  D}
}
set plates [dict create H {xp xn} R1 {c1p c1n} R2 {c2p c2n} B {bp bn}]

proc column_x {column} {
    global pitch_x unit_width
    return [expr {($column + 1) * $pitch_x + $unit_width / 2.0}]
}

proc row_y {row} {
    global pitch_y channel unit_height
    return [expr {$channel + $unit_height / 2.0 + ($row + 1) * $pitch_y}]
}

# Every unit as {column row top bottom}, dummies with empty nets
set units {}
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set kind D
        if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} {
            set half_column [expr {$column < 3 ? $column : 5 - $column}]
            set kind [lindex $plan $row $half_column]
        }
        if {$kind eq "D" && $row >= 0 && $row < $rows && $column >= 0 && $column < $columns} {
            # An inner dummy sits shorted on the buffer plate of its own side
            set net [expr {$column < 3 ? "bp" : "bn"}]
            lappend units [list $column $row $net $net]
        } elseif {$kind eq "D"} {
            lappend units [list $column $row {} {}]
        } elseif {$column < 3} {
            lappend units [list $column $row {*}[dict get $plates $kind]]
        } else {
            lappend units [list $column $row {*}[lreverse [dict get $plates $kind]]]
        }
    }
}

# Tracks of each channel hold the P nets, then the N nets in mirror order. C_R1 and C_R2
# swap places from row to row to see the same neighbors.
set channel_nets [dict create]
foreach unit $units {
    lassign $unit column row top bottom
    foreach net [list $top $bottom] {
        if {$net ne "" && [string index $net end] eq "p"} {
            dict set channel_nets $row $net 1
        }
    }
}
set track_pitch 2.6
set channel_tracks [dict create]
dict for {row present} $channel_nets {
    set order [expr {$row % 2 ? {c1p xp bp c2p} : {c2p xp bp c1p}}]
    set tracks {}
    foreach net $order {
        if {[dict exists $present $net]} {
            lappend tracks $net
        }
    }
    foreach net [lreverse $tracks] {
        lappend tracks [string replace $net end end n]
    }
    dict set channel_tracks $row $tracks
}

proc channel_y {row net} {
    global channel_tracks unit_height track_pitch
    set index [lsearch [dict get $channel_tracks $row] $net]
    return [expr {[row_y $row] - $unit_height / 2.0 - 1.8 - $index * $track_pitch}]
}

# Draw the units and their drops into the channel below
set unit_parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set unit_parameters w 22.2
dict set unit_parameters l 22.2
set reach [dict create]
set count 0
set ring_left -1.75
set ring_right [expr {$array_width + 1.75}]
foreach unit $units {
    lassign $unit column row top bottom
    set x [column_x $column]
    set y [row_y $row]
    place sky130_fd_pr__cap_mim_m3_1 C$count $x $y $unit_parameters
    incr count
    set top_x [expr {$x - 6.5}]
    set bottom_x [expr {$x + 3.5}]
    set edge [expr {$y - $unit_height / 2.0}]
    if {$top eq ""} {
        # Short a ring dummy's plates and run them to the ring's spine on its side
        set drop [expr {$edge - 1.8}]
        set from [expr {$top_x - 0.3}]
        set to [expr {$bottom_x + 0.5}]
        if {$column < 0} {
            set from $ring_left
        } elseif {$column >= $columns} {
            set to $ring_right
        }
        rect m4 [expr {$top_x - 0.5}] [expr {$drop - 0.3}] [expr {$top_x + 0.5}] [expr {$edge + 0.8}]
        rect m3 [expr {$bottom_x - 0.5}] [expr {$drop - 0.3}] [expr {$bottom_x + 0.5}] [expr {$edge + 0.8}]
        rect m3 $from [expr {$drop - 0.3}] $to [expr {$drop + 0.3}]
        square via3 $top_x $drop 0.5
        continue
    }
    set top_y [channel_y $row $top]
    set bottom_y [channel_y $row $bottom]
    rect m4 [expr {$top_x - 0.5}] [expr {$top_y - 0.3}] [expr {$top_x + 0.5}] [expr {$edge + 0.8}]
    square m3 $top_x $top_y 0.6
    square via3 $top_x $top_y 0.5
    square via2 $top_x $top_y 0.5
    rect m3 [expr {$bottom_x - 0.5}] [expr {$bottom_y - 0.3}] [expr {$bottom_x + 0.5}] [expr {$edge + 0.8}]
    square via2 $bottom_x $bottom_y 0.5
    foreach net [list $top $bottom] drop_x [list $top_x $bottom_x] {
        set key $row,$net
        if {[string index $net end] eq "p"} {
            dict set reach $key [expr {max([dict get [dict merge [dict create $key 0] $reach] $key], $drop_x)}]
        } else {
            dict set reach $key [expr {min([dict get [dict merge [dict create $key 1e9] $reach] $key], $drop_x)}]
        }
    }
}

puts "core: [llength $units] capacitor units placed"

# Ring dummies: full bars along the bottom and top rows, spines down both sides
foreach row [list -1 $rows] {
    set drop [expr {[row_y $row] - $unit_height / 2.0 - 1.8}]
    rect m3 $ring_left [expr {$drop - 0.3}] $ring_right [expr {$drop + 0.3}]
}
set ring_bottom [expr {[row_y -1] - $unit_height / 2.0 - 2.1}]
set ring_top [expr {[row_y $rows] - $unit_height / 2.0 - 1.5}]
rect m3 $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top
rect m3 [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top

# Channel lines: P nets run to the left spines, N nets to the right ones
set spine_nets {bp c2p c1p xp}
set index 0
foreach net $spine_nets {
    track left $net [expr {-3.0 - $index * 6.0}]
    track right [string replace $net end end n] [expr {$array_width + 3.0 + $index * 6.0}]
    incr index
}
dict for {key x} $reach {
    lassign [split $key ,] row net
    set y [channel_y $row $net]
    set side [expr {[string index $net end] eq "p" ? "left" : "right"}]
    run $side $net m2 [expr {$side eq "left" ? $x + 0.3 : $x - 0.3}] $y 0.4
}

# The far plates of the rotating capacitors, beside the spines
set spine_end [expr {3.0 + ($index - 1) * 6.0}]
set index 1
foreach net {c2n c1n} {
    track left $net [expr {-$spine_end - $index * 1.2}]
    track right [string map {c2n c2p c1n c1p} $net] [expr {$array_width + $spine_end + $index * 1.2}]
    incr index
}

# The two columns of switches stand under the array, either side of its axis, with the
# gate, supply, gm, vcm and test tracks of both in one bundle between them: the join of
# the two sides is then short. At the least spacing and with the columns outside the
# array, a gate line carried ten times the gate load of its switches. The list runs from
# the axis outward; the gm nodes keep two empty pitches from every other track and sit
# next to the column, and 12 um clear the widest switch and its ring.
set bundle_nets {vdd vss tswp tswn z2p z2n z1p z1n r2p r2n r1p r1n s2p s2n s1p s1n lo2p lo2n lo1p lo1n
    - - tip tp vcm - - gmn - - gmp}
set bundle_pitch 2.0
set centre [expr {$array_width / 2.0}]
set index 0
foreach net $bundle_nets {
    if {$net ne "-"} {
        track left $net [expr {$centre - 2.0 - $index * $bundle_pitch}]
        track right [string map {tp tn tip tin} $net] [expr {$centre + 2.0 + $index * $bundle_pitch}]
    }
    incr index
}
set column_offset [expr {$centre - 2.0 - ($index - 1) * $bundle_pitch - 12.0}]
set gate_nets {lo1n lo1p lo2n lo2p s1n s1p s2n s2p r1n r1p r2n r2p z1n z1p z2n z2p tswn tswp vss vdd}
set band_pitch 2.0

# The LO lines and the gm nodes join above the stack, the gm nodes three pitches apart
set top_joins {lo1n lo1p lo2n lo2p - - gmp - - gmn}
set top_join_y -6.0
set stack_top [expr {$top_join_y - [llength $top_joins] * $band_pitch}]

# Switches of each side, stacked below the array: name, model, fingers, finger width, gate, source, drain.
# The LO and test switches come first, next to the top join, so the gm and LO tracks stay short.
# The S and R dummies have source and drain on one net and stand next to their switches.
set left_devices {
    MLAPN nfet_01v8_lvt 2 4 lo1n gmp xp
    MLAPP pfet_01v8_lvt 2 2 lo1p gmp xp
    MLBNN nfet_01v8_lvt 2 4 lo2n gmn xp
    MLBNP pfet_01v8_lvt 2 2 lo2p gmn xp
    MTPN nfet_01v8_lvt 1 1 tswn gmp tp
    MTPP pfet_01v8_lvt 1 1 tswp gmp tp
    MS1PDX nfet_01v8_lvt 12 3 s1p xp xp
    MS2PDX nfet_01v8_lvt 12 3 s2p xp xp
    MS1PN nfet_01v8_lvt 20 4 s1n xp c1p
    MS1PP pfet_01v8_lvt 12 4 s1p xp c1p
    MS2PN nfet_01v8_lvt 20 4 s2n xp c2p
    MS2PP pfet_01v8_lvt 12 4 s2p xp c2p
    MS1PDC nfet_01v8_lvt 12 3 s1p c1p c1p
    MS2PDC nfet_01v8_lvt 12 3 s2p c2p c2p
    MR1PN nfet_01v8_lvt 32 4 r1n c1p bp
    MR1PP pfet_01v8_lvt 32 4 r1p c1p bp
    MR2PN nfet_01v8_lvt 32 4 r2n c2p bp
    MR2PP pfet_01v8_lvt 32 4 r2p c2p bp
    MR1PDC nfet_01v8_lvt 14 4 r1p c1p c1p
    MR2PDC nfet_01v8_lvt 14 4 r2p c2p c2p
    MZ1SN nfet_01v8_lvt 22 4 z1n c1p c1n
    MZ1SP pfet_01v8_lvt 4 3 z1p c1p c1n
    MZ1PN nfet_01v8_lvt 1 2 z1n c1p vcm
    MZ1PP pfet_01v8_lvt 1 1 z1p c1p vcm
    MZ2PN nfet_01v8_lvt 1 2 z2n c2p vcm
    MZ2PP pfet_01v8_lvt 1 1 z2p c2p vcm
}
set right_devices {
    MLANN nfet_01v8_lvt 2 4 lo1n gmn xn
    MLANP pfet_01v8_lvt 2 2 lo1p gmn xn
    MLBPN nfet_01v8_lvt 2 4 lo2n gmp xn
    MLBPP pfet_01v8_lvt 2 2 lo2p gmp xn
    MTNN nfet_01v8_lvt 1 1 tswn gmn tn
    MTNP pfet_01v8_lvt 1 1 tswp gmn tn
    MS1NDX nfet_01v8_lvt 12 3 s1p xn xn
    MS2NDX nfet_01v8_lvt 12 3 s2p xn xn
    MS1NN nfet_01v8_lvt 20 4 s1n xn c1n
    MS1NP pfet_01v8_lvt 12 4 s1p xn c1n
    MS2NN nfet_01v8_lvt 20 4 s2n xn c2n
    MS2NP pfet_01v8_lvt 12 4 s2p xn c2n
    MS1NDC nfet_01v8_lvt 12 3 s1p c1n c1n
    MS2NDC nfet_01v8_lvt 12 3 s2p c2n c2n
    MR1NN nfet_01v8_lvt 32 4 r1n c1n bn
    MR1NP pfet_01v8_lvt 32 4 r1p c1n bn
    MR2NN nfet_01v8_lvt 32 4 r2n c2n bn
    MR2NP pfet_01v8_lvt 32 4 r2p c2n bn
    MR1NDC nfet_01v8_lvt 14 4 r1p c1n c1n
    MR2NDC nfet_01v8_lvt 14 4 r2p c2n c2n
    MZ2SN nfet_01v8_lvt 22 4 z2n c2p c2n
    MZ2SP pfet_01v8_lvt 4 3 z2p c2p c2n
    MZ1NN nfet_01v8_lvt 1 2 z1n c1n vcm
    MZ1NP pfet_01v8_lvt 1 1 z1p c1n vcm
    MZ2NN nfet_01v8_lvt 1 2 z2n c2n vcm
    MZ2NP pfet_01v8_lvt 1 1 z2p c2n vcm
}

# Pin hold switches of each side, placed upward from the top of the stack
set left_holds {
    MHPN nfet_01v8_lvt 1 1 tswp tip vcm
    MHPP pfet_01v8_lvt 1 1 tswn tip vcm
}
set right_holds {
    MHNN nfet_01v8_lvt 1 1 tswp tin vcm
    MHNP pfet_01v8_lvt 1 1 tswn tin vcm
}
foreach side {left right} devices [list $left_devices $right_devices] holds [list $left_holds $right_holds] {
    set direction [expr {$side eq "left" ? 1 : -1}]
    set x [expr {$side eq "left" ? $column_offset : $array_width - $column_offset}]

    # Keep them off the stack's span, so the gate and plate tracks below do not grow
    set y -4.0
    foreach {name model nf finger gate source drain} $holds {
        set body [expr {[string match nfet* $model] ? "vss" : "vdd"}]
        set y [expr {$y + $finger / 2.0 + 1.2}]
        transistor $name $model $nf $finger $gate $source $drain $body $x $y $side $direction
        set y [expr {$y + $finger / 2.0 + 1.2 + 2.0}]
    }

    set y $stack_top
    foreach {name model nf finger gate source drain} $devices {
        set body [expr {[string match nfet* $model] ? "vss" : "vdd"}]
        set y [expr {$y - $finger / 2.0 - 1.2 - 2.0}]
        transistor $name $model $nf $finger $gate $source $drain $body $x $y $side $direction
        set y [expr {$y - $finger / 2.0 - 1.2}]
    }
    set y [expr {$y - 10.0}]
    if {$side eq "left"} {
        resistor RTP tip tp vss $x $y left 1
    } else {
        resistor RTN tin tn vss $x $y right -1
    }
    set bottom_y [expr {$y - 10.0}]
}

puts "core: [expr {([llength $left_devices] + [llength $left_holds]) / 7 * 2}] transistors and 2 resistors placed"

# Join the LO gate lines and the gm nodes between the holds and the stack
set index 0
foreach net $top_joins {
    if {$net ne "-"} {
        set y [expr {$top_join_y - $index * $band_pitch}]
        rect m2 [dict get $track_x left,$net] [expr {$y - 0.25}] [dict get $track_x right,$net] [expr {$y + 0.25}]
        land left $net m2 $y
        land right $net m2 $y
    }
    incr index
}

# Join the two sides under everything. Both plates of each rotating capacitor cross the
# band, so each plate carries the same wire, and they sit at its two ends.
set joins [concat {c1n c1p vss} [lrange $gate_nets 4 end-2] {vdd vcm c2p c2n}]
set index 0
foreach net $joins {
    if {$net eq "-"} {
        incr index
        continue
    }
    set y [expr {$bottom_y - $index * $band_pitch}]
    set x0 [dict get $track_x left,$net]
    set x1 [dict get $track_x right,$net]
    if {$net eq "vss"} {
        # reach the dummy ring's left spine
        set x0 [expr {min($x0, $ring_left)}]
    }
    rect m2 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    land left $net m2 $y
    land right $net m2 $y
    if {$net eq "vss"} {
        # Ground the dummy ring through its left spine
        set ring_x [expr {$ring_left + 0.25}]
        rect m3 [expr {$ring_x - 0.25}] [expr {$y - 0.3}] [expr {$ring_x + 0.25}] $ring_bottom
        square via2 $ring_x $y 0.4
    }
    incr index
}

# Tracks from their lowest to their highest via
dict for {key points} $track_y {
    set x [dict get $track_x $key]
    rect m3 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$points] - 0.3}] \
        [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$points] + 0.3}]
}

# Port labels on the left tracks, the N-side outputs on the right ones
set ports {vdd vss gmp gmn vcm lo1n lo1p lo2n lo2p s1n s1p s2n s2p r1n r1p r2n r2p z1n z1p z2n z2p tswn tswp tip tin bp bn}
foreach net $ports {
    set side [expr {$net in {tin bn} ? "right" : "left"}]
    set x [dict get $track_x $side,$net]
    set y [tcl::mathfunc::max {*}[dict get $track_y $side,$net]]
    box [q [expr {$x - 0.2}]]um [q [expr {$y}]]um [q [expr {$x + 0.2}]]um [q [expr {$y + 0.2}]]um
    label $net n metal3
    port make
}

# Write the cell
select top cell
file mkdir build/layout
gds write build/layout/core.gds
puts "core: wrote build/layout/core.gds"
quit -noprompt
