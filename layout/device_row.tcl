# Device rows around a bus

# Open the caller's cell with the paint helpers
# The caller sets cell, out_dir, ports, labels, sensitive, pairs, shielded and
# shield, then calls draw_cell with an upper and a lower row. Every terminal
# reaches a Metal4 bus track between the rows, on Metal3 from above and on
# Metal5 from below.
source layout/paint.tcl

set track_pitch 0.7
set row_bottom 2.0
set row_clearance 2.5

# Record a stub, and place its via2 when painting
proc draw_stub {x y net side} {
    global stubs span painting
    if {$painting} {
        draw_via via2 $x $y
        lappend stubs [list $x $y $net $side]
    } else {
        lappend span($net) $x
    }
}

# Swap every net of a pair for its partner
proc mirror_nets {nets} {
    global pairs
    set result {}
    foreach net $nets {
        foreach pair $pairs {
            lassign $pair a b
            if {$net eq $a} {set net $b} elseif {$net eq $b} {set net $a}
        }
        lappend result $net
    }
    return $result
}

proc half_width {device} {
    lassign $device type w l columns gates
    return [expr {[llength $gates] * ($l + 0.38) / 2.0 + 0.91}]
}

# Place one guarded transistor at cx and wire each column, gate and ring tap
# Columns and gates are listed left to right, and fingers of one instance may
# belong to different schematic devices. An upper row has its gate contacts
# and taps below the devices, next to the bus; a lower row is drawn as its
# mirror image in y.
proc draw_mos {device cx side taps} {
    global cell row_bottom lower_top painting
    lassign $device type w l columns gates body
    set fingers [llength $gates]
    if {[llength $columns] != $fingers + 1} {error "$type: [llength $columns] columns for $fingers gates"}
    set pitch [expr {$l + 0.38}]
    set ring_x [expr {$fingers * $pitch / 2.0 + 0.51}]
    set ring_y [expr {$w / 2.0 + 0.59}]
    set dir [expr {$side eq "upper" ? 1 : -1}]
    set cy [expr {$side eq "upper" ? $row_bottom + $ring_y : $lower_top - $ring_y}]
    if {$painting} {
        puts "placing $type w=$w l=$l nf=$fingers at $cx"
        set name [magic::gencell_makecell sg13g2::$type w $w l $l nf $fingers guard 1 \
            viasrc 0 viadrn 0 viagate 0 doports 0]
        load $cell
        place_cell $name $cx $cy
    }

    # Give each column a via1 and a Metal2 pad
    # On a thin-oxide device the gate pads lie only 0.255 um to the side of the
    # columns, so both pads are 0.3 um wide, take their endcaps on the sides and
    # end flush with their vias where they face each other.
    set thin [expr {$pitch < 0.8}]
    set near_end [expr {$thin ? 0.1 : 0.15}]
    set pad [expr {$thin ? 0.15 : 0.1}]
    set column_y $cy
    set x0 [expr {$cx - $fingers * $pitch / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$painting} {
            draw_via via1 $x $column_y
            draw_rect metal2 [expr {$x - $pad}] [expr {$column_y - $dir * $near_end}] [expr {$x + $pad}] [expr {$column_y + $dir * 0.65}]
        }
        draw_stub $x $column_y [lindex $columns $k] $side
    }

    # Give each gate contact next to the bus a via1 and a Metal2 pad
    # A thin-oxide gate lies too close to its columns for a Metal3 stub, so a
    # Metal2 jog outside the ring takes its stub 0.7 um to the right.
    set gate_y [expr {$cy - $dir * ($w / 2.0 + 0.22)}]
    set gate_far [expr {$cy + $dir * ($w / 2.0 + 0.22)}]
    set jog [expr {$thin ? 0.7 : 0.0}]
    if {$jog > 0 && $fingers > 1} {error "$type: a thin-oxide device is drawn one finger at a time"}
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$x0 + ($k + 0.5) * $pitch}]
        if {$painting} {
            draw_rect metal1 [expr {$x - 0.21}] [expr {$gate_y - 0.11}] [expr {$x + 0.21}] [expr {$gate_y + 0.11}]
            draw_rect metal1 [expr {$x - 0.21}] [expr {$gate_far - 0.11}] [expr {$x + 0.21}] [expr {$gate_far + 0.11}]
            draw_via via1 $x $gate_y
            draw_rect metal2 [expr {$x - $pad}] [expr {$gate_y - $dir * 0.65}] [expr {$x + $pad}] [expr {$gate_y + $dir * $near_end}]
        }
        if {$jog > 0} {
            set stub_y [expr {$gate_y - $dir * 0.55}]
            if {$painting} {
                draw_rect metal2 [expr {$x - 0.1}] [expr {$stub_y - 0.1}] [expr {$x + $jog + 0.25}] [expr {$stub_y + 0.1}]
            }
            draw_stub [expr {$x + $jog}] $stub_y [lindex $gates $k] $side
        } else {
            draw_stub $x $gate_y [lindex $gates $k] $side
        }
    }

    # Tap the ring at its corners next to the bus
    foreach tap $taps {
        set tap_x [expr {$tap eq "left" ? $cx - $ring_x - 0.1 : $cx + $ring_x + 0.1}]
        set tap_y [expr {$cy - $dir * $ring_y}]
        if {$painting} {
            draw_rect metal1 [expr {$tap_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$tap_x + 0.2}] [expr {$tap_y + 0.2}]
            draw_rect metal2 [expr {$tap_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$tap_x + 0.2}] [expr {$tap_y + 0.2}]
            draw_via via1 $tap_x $tap_y
        }
        draw_stub $tap_x $tap_y $body $side
    }
}

# Draw a row left to right from x = 0
# A row is either {plain device gap device gap ...} or {mirror centre device
# gap device gap ...}, whose devices run outward from the centre device at
# x = 0 to the left and return mirrored, with every pair swapped, to the right.
proc draw_row {row side} {
    set kind [lindex $row 0]
    set entries [lrange $row 1 end]
    if {$kind eq "plain"} {
        set edge 0.0
        foreach {device gap} $entries {
            set half [half_width $device]
            set cx [on_grid [expr {$edge + $half}]]
            draw_mos $device $cx $side left
            set edge [expr {$cx + $half + $gap}]
        }
        return
    }
    set centre [lindex $entries 0]
    draw_mos $centre 0.0 $side {left right}
    set edge [half_width $centre]
    foreach {gap device} [lrange $entries 1 end] {
        set half [half_width $device]
        set cx [on_grid [expr {$edge + $gap + $half}]]
        draw_mos $device -$cx $side left
        lassign $device type w l columns gates body
        set mirrored [list $type $w $l [mirror_nets [lreverse $columns]] [mirror_nets [lreverse $gates]] $body]
        draw_mos $mirrored $cx $side right
        set edge [expr {$cx + $half}]
    }
}

# Check whether a slot is free over a list of intervals
proc slot_free {slot intervals} {
    global taken
    if {$slot < 0} {return [expr {$slot == -1}]}
    if {![info exists taken($slot)]} {return 1}
    foreach used $taken($slot) {
        lassign $used a b
        foreach interval $intervals {
            lassign $interval left right
            if {$a < $right && $left < $b} {return 0}
        }
    }
    return 1
}

proc span_of {net} {
    global span
    return [list [expr {[tcl::mathfunc::min {*}$span($net)] - 1.0}] [expr {[tcl::mathfunc::max {*}$span($net)] + 1.0}]]
}

# Give each net a bus slot, first come first served in the order of nets
# The nets of a pair share one slot where their tracks keep 0.21 um apart, or else
# take two adjacent slots and stubs of equal length, which reach both tracks.
# A sensitive net keeps the slots on either side of it empty; a shielded pair
# gets tracks of the shield net there instead, across the whole cell, so that
# both of its nets see the same neighbours.
proc assign_slots {nets} {
    global span sensitive shielded pairs taken bus_slot stub_end shield_slots
    array unset taken
    set shield_slots {}
    set all {}
    foreach net [array names span] {
        if {$net ni $nets} {error "net $net has no place in the bus order"}
        lappend all {*}$span($net)
    }
    set whole [list [expr {[tcl::mathfunc::min {*}$all] - 2.0}] [expr {[tcl::mathfunc::max {*}$all] + 2.0}]]
    set done {}
    foreach net $nets {
        if {$net in $done || ![info exists span($net)]} continue
        set group [list $net]
        foreach pair $pairs {
            if {$net in $pair} {set group $pair}
        }
        set intervals {}
        foreach member $group {lappend intervals [span_of $member]}
        set width 1
        if {[llength $group] == 2} {
            lassign $group first second
            set gap [expr {max([tcl::mathfunc::min {*}$span($second)] - [tcl::mathfunc::max {*}$span($first)], \
                [tcl::mathfunc::min {*}$span($first)] - [tcl::mathfunc::max {*}$span($second)])}]
            if {$gap < 0.81} {set width 2}
        }
        set guard [expr {$net in $sensitive || $net in $shielded}]
        set guard_intervals [expr {$net in $shielded ? [list $whole] : $intervals}]
        set slot [expr {$net in $shielded ? 1 : 0}]
        while {1} {
            set free 1
            for {set d [expr {-$guard}]} {$d < $width + $guard} {incr d} {
                set inner [expr {$d >= 0 && $d < $width}]
                if {![slot_free [expr {$slot + $d}] [expr {$inner ? $intervals : $guard_intervals}]]} {set free 0}
            }
            if {$free} break
            incr slot
        }
        for {set d [expr {-$guard}]} {$d < $width + $guard} {incr d} {
            set inner [expr {$d >= 0 && $d < $width}]
            if {$slot + $d >= 0} {
                foreach interval [expr {$inner ? $intervals : $guard_intervals}] {
                    lappend taken([expr {$slot + $d}]) $interval
                }
            }
            if {!$inner && $net in $shielded} {lappend shield_slots [expr {$slot + $d}]}
        }
        set k 0
        foreach member $group {
            set bus_slot($member) [expr {$slot + ($width == 2 ? $k : 0)}]
            set stub_end($member) [list $slot [expr {$slot + $width - 1}]]
            lappend done $member
            incr k
        }
    }
    set deepest 0
    foreach net [array names bus_slot] {
        if {$bus_slot($net) > $deepest} {set deepest $bus_slot($net)}
    }
    foreach slot $shield_slots {
        if {$slot > $deepest} {set deepest $slot}
    }
    return $deepest
}

proc slot_y {slot} {
    global track_pitch
    return [on_grid [expr {-0.5 - $slot * $track_pitch}]]
}

# Draw both rows and the bus, then label the ports
proc draw_cell {upper lower nets} {
    global painting stubs span lower_top row_clearance bus_slot stub_end ports labels shield shield_slots

    # Collect the spans, then give out the slots
    set painting 0
    set lower_top 0.0
    draw_row $upper upper
    draw_row $lower lower
    set deepest [assign_slots $nets]
    set lower_top [expr {[slot_y $deepest] - $row_clearance - 0.5}]

    # Draw the devices
    set painting 1
    set stubs {}
    draw_row $upper upper
    draw_row $lower lower

    # Draw the stubs
    puts "drawing the bus"
    foreach stub $stubs {
        lassign $stub x y net side
        lassign $stub_end($net) near far
        set track [slot_y $bus_slot($net)]
        if {$side eq "upper"} {
            draw_rect metal3 [expr {$x - 0.1}] [expr {[slot_y $far] - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            draw_via via3 $x $track
            continue
        }

        # Take a lower stub up on Metal5, clear of the upper row's Metal3
        # The pads under its via stack keep Metal3 and Metal4 above their minimum area.
        draw_rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        draw_rect metal4 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        draw_via via3 $x $y
        draw_via via4 $x $y
        draw_rect metal5 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {[slot_y $near] + 0.15}]
        draw_via via4 $x $track
    }
    # Run both tracks of a pair in two slots over both spans, so that the two
    # halves of the cell see the same tracks
    foreach net [array names bus_slot] {
        set extent $span($net)
        lassign $stub_end($net) near far
        if {$near != $far} {lappend extent {*}$span([mirror_nets $net])}
        set left [expr {[tcl::mathfunc::min {*}$extent] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$extent] + 0.3}]
        set track [slot_y $bus_slot($net)]
        draw_rect metal4 $left [expr {$track - 0.15}] $right [expr {$track + 0.15}]
        set track_start($net) $left
    }

    # Draw the shields over the shield net's extent, joined to every stub of it that crosses them
    foreach slot $shield_slots {
        set y [slot_y $slot]
        draw_rect metal4 [expr {[tcl::mathfunc::min {*}$span($shield)] - 0.3}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$span($shield)] + 0.3}] [expr {$y + 0.15}]
        set joined 0
        foreach stub $stubs {
            lassign $stub x stub_y net side
            if {$net ne $shield} continue
            set track [slot_y $bus_slot($net)]
            if {$side eq "upper" && $y > $track && $y < $stub_y} {
                draw_via via3 $x $y
                incr joined
            } elseif {$side eq "lower" && $y < $track && $y > $stub_y} {
                draw_via via4 $x $y
                incr joined
            }
        }
        if {$joined == 0} {error "the shield in slot $slot is not joined to $shield"}
    }

    # Label the ports, then the inner nets that benches probe
    set index 1
    foreach net [concat $ports $labels] {
        if {![info exists bus_slot($net)]} {error "label $net has no track"}
        set track [slot_y $bus_slot($net)]
        box values [on_grid [expr {$track_start($net) + 0.05}]] [on_grid [expr {$track - 0.1}]] \
            [on_grid [expr {$track_start($net) + 0.25}]] [on_grid [expr {$track + 0.1}]]
        label $net c metal4
        if {$net in $ports} {
            port make $index
            incr index
        }
    }
}

# Write the GDS
proc write_cell {} {
    global cell out_dir
    file mkdir $out_dir
    select top cell
    puts "bounding box [box values]"
    gds write $out_dir/$cell.gds
    puts "wrote $out_dir/$cell.gds"
}
