# Integrator core layout

set cell dhow_integrator
set out_dir build/layout
file mkdir $out_dir

source layout/paint.tcl

# Collect the bus stubs; the bus lies below y = 0 and is laid out at the end
# Adjacent tracks and stubs couple some 0.1 to 0.2 fF/um, so the sensitive
# nets take the top slots, where their stubs are short, with an empty slot on
# either side, and nets whose spans do not overlap share a slot.
set ports {vin int out vcm vref avdd vss ibias tcm tcmb tin tinb bp bn
    trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 rst rstb}
set sensitive {fold_out fold_mirror mirror vin load_mirror load_out
    tail out int top}
set quiet {vcm ncascode nbias pcascode ibias vref bottom0 bottom1 bottom2 bottom3 bottom4
    bottom5 bottom6 trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4
    trimb5 tcm tcmb tin tinb bp bn rst rstb avdd vss}
set nets [concat $sensitive $quiet]
set track_pitch 0.7
set stubs {}
foreach net $nets {set span($net) {}}

# Place a via2 and leave a Metal3 stub from it down to the net's track
# A chain node's pin instead keeps its via2 for a Metal3 column up to its track.
proc draw_stub {x y net {half 0.1}} {
    global stubs span local_nets local_pins
    draw_via via2 $x $y
    if {$net in $local_nets} {
        lappend local_pins($net) [list $x $y]
        return
    }
    lappend stubs [list $x $y $net $half]
    lappend span($net) $x
}

# Place one guarded transistor and wire each column, gate and ring to the bus
# Columns and gates are listed left to right; fingers of one instance may belong to
# different schematic devices, which is how the matched pairs are interleaved.
set row_bottom 2.0

proc draw_mos {type w l columns gates body gap} {
    global cursor row_bottom
    set fingers [llength $gates]
    set pitch [expr {$l + 0.38}]
    set ring_x [expr {$fingers * $pitch / 2.0 + 0.51}]
    set ring_y [expr {$w / 2.0 + 0.59}]
    set cx [on_grid [expr {$cursor + $ring_x + 0.4}]]
    set cy [on_grid [expr {$row_bottom + $ring_y}]]
    puts "placing $type w=$w l=$l nf=$fingers at $cx"
    set name [magic::gencell_makecell sg13g2::$type w $w l $l nf $fingers guard 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    load dhow_integrator
    place_cell $name $cx $cy

    # Give each column and lower gate contact its own via1 and a Metal2 pad
    # The kit's own vias leave pads under the M1.d and M2.d areas on 0.5 um
    # devices, and a longer pad beside its gate pads breaks M2 spacing, so the
    # cell is drawn without them. The gate's Metal1 pad sits 0.18 um from both
    # the column and the ring.
    set x0 [expr {$cx - $fingers * $pitch / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        draw_via via1 $x $cy
        draw_rect metal2 [expr {$x - 0.1}] [expr {$cy - 0.15}] [expr {$x + 0.1}] [expr {$cy + 0.65}]
        draw_stub $x $cy [lindex $columns $k]
    }
    set gate_y [expr {$cy - $w / 2.0 - 0.22}]
    set gate_top [expr {$cy + $w / 2.0 + 0.22}]
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$x0 + ($k + 0.5) * $pitch}]
        draw_rect metal1 [expr {$x - 0.21}] [expr {$gate_y - 0.11}] [expr {$x + 0.21}] [expr {$gate_y + 0.11}]
        draw_rect metal1 [expr {$x - 0.21}] [expr {$gate_top - 0.11}] [expr {$x + 0.21}] [expr {$gate_top + 0.11}]
        draw_via via1 $x $gate_y
        draw_rect metal2 [expr {$x - 0.1}] [expr {$gate_y - 0.65}] [expr {$x + 0.1}] [expr {$gate_y + 0.15}]
        draw_stub $x $gate_y [lindex $gates $k]
    }

    # Tap the ring at its lower left corner
    set tap_x [expr {$cx - $ring_x - 0.1}]
    set tap_y [expr {$cy - $ring_y}]
    draw_rect metal1 [expr {$tap_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$tap_x + 0.2}] [expr {$tap_y + 0.2}]
    draw_rect metal2 [expr {$tap_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$tap_x + 0.2}] [expr {$tap_y + 0.2}]
    draw_via via1 $tap_x $tap_y
    draw_stub $tap_x $tap_y $body

    set cursor [expr {$cx + $ring_x + $gap}]
}

# Describe the capacitor array, a row at a time
# A unit is {top bottom w l}, written top/bottom, top/bottom/side or
# top/bottom/w/l. A row is a mode, the net of its TopMetal1 strip and its
# units. A "bridge" row joins each dummy's plate to the edge dummy's, so that no
# strip-net track runs under the core; a "track" row takes every plate to a
# Metal4 track below it.
# A row's strip is as tall as its first unit, 1.75 um in the Cint and dummy
# rows and 1.64 um, TopMetal1's minimum, in the DAC rows, so that the strip's
# edges fall on the MIM's edges rather than on the bottom plate.
set unit_w 1.16
set unit_l 1.75
proc unit_list {args} {
    global unit_w unit_l
    set row {}
    foreach entry $args {
        lassign [split $entry /] top bottom w l
        if {$w eq ""} {
            lappend row [list $top $bottom $unit_w $unit_l]
        } elseif {$l eq ""} {
            lappend row [list $top $bottom $w $w]
        } else {
            lappend row [list $top $bottom $w $l]
        }
    }
    return $row
}

# Ring the array with dummy rows and columns
set dummy_row [list track vss [unit_list {*}[lrepeat 15 vss/vss]]]

# Keep the bottom plates' main tracks outside the strip, whose edges couple to
# Metal4 in the gaps between plates; an empty slot is written as a dash.
set cint_order {vin - - - - int}
set cint_left [list bridge vin [unit_list vin/vin vin/vin {*}[lrepeat 12 vin/int] vin/vin] $cint_order]
set cint_right [list bridge vin [unit_list vin/vin {*}[lrepeat 12 vin/int] vin/vin vin/vin] $cint_order]
set cint_row [list bridge vin [unit_list vin/vin {*}[lrepeat 13 vin/int] vin/vin] $cint_order]

# Size the DAC units
# Each group's units together with the coupling drawn around them give its
# weight, so the sizes follow the extracted core, not the bare MIM.
set dummy_size 1.14/1.64
set main_size 1.18/1.64
set weight_size 1.14/1.58
set chain1_size 1.56
set chain2_size 1.54/1.94

# Write a DAC row by key: D a dummy, 0 the main packet, 1 to 6 a weight, A and B
# the top units of the chains
proc dac_units {args} {
    global dummy_size main_size weight_size chain1_size chain2_size
    set entries {}
    foreach key $args {
        switch -- $key {
            D {lappend entries top/top/$dummy_size}
            0 {lappend entries top/bottom0/$main_size}
            A {lappend entries top/chain1a/$chain1_size}
            B {lappend entries top/chain2/$chain2_size}
            default {lappend entries top/bottom$key/$weight_size}
        }
    }
    return [unit_list {*}$entries]
}

# Interleave the DAC rows, dummies at the left
# No bottom track then runs under a dummy, whose plates are both top.
set dac_lower [list bridge top [dac_units D D D D 6 0 5 0 6 0 0 A 6 B 0] {bottom0 - bottom6 - bottom5 -}]
set dac_middle [list bridge top [dac_units D D D 0 6 5 0 4 0 3 0 4 5 6 0] {bottom0 bottom6 bottom5 bottom4 bottom3 -}]
set dac_upper [list bridge top [dac_units D D D D D 0 6 0 0 6 0 5 0 6 0] {bottom0 - bottom6 - bottom5 -}]

# Put the chains' inner units right under their top units
# Metal5 joins each inner node's plate to its island, and a short track and
# column reach its reset switch under the array.
set chain_units [unit_list {*}[lrepeat 11 vss/vss] chain1a/chain1b/$chain1_size \
    chain1b/bottom1/$chain1_size chain2/bottom2/$chain2_size vss/vss]
set chain_row [list track vss $chain_units {vss - - - bottom1 bottom2}]
set local_nets {chain1a chain1b chain2}

# Stack the rows, the DAC and chain rows at the bottom
# There their collectors reach the bus soonest. A dummy row keeps the top strips
# away from Cint's strip and plates.
set rows [list $dummy_row $chain_row $dac_lower $dac_middle $dac_upper $dummy_row \
    $cint_left $cint_row $cint_row $cint_row $cint_row $cint_right $dummy_row]
set chain_index 1
set lower_index 2

# Set the array geometry
set pitch_x 3.4
set array_x 3.8
set offsets {-1.125 -0.675 -0.225 0.225 0.675 1.125}
set tracks {}

# The kit's 0.2 um contact inset leaves no room for a Vmim cut in a unit under
# 1.54 um, so the contact fills the MIM; the cut keeps its 0.36 um enclosure (MIM.d).
proc cap_cell {w l} {
    global capcells
    set key $w/$l
    if {![info exists capcells($key)]} {
        set capcells($key) [magic::gencell_makecell sg13g2::cap_cmim w $w l $l cap_surround 0 doports 0]
        load dhow_integrator
    }
    return $capcells($key)
}

proc add_track {net y} {
    global tracks
    lappend tracks [list $net $y]
}

proc plate_half {unit} {
    return [list [expr {[lindex $unit 2] / 2.0 + 0.6}] [expr {[lindex $unit 3] / 2.0 + 0.6}]]
}

proc row_half {units} {
    set half 0
    foreach unit $units {
        set h [lindex [plate_half $unit] 1]
        if {$h > $half} {set half $h}
    }
    return $half
}

# Connect a Metal4 track to a plate through via4, and remember the via
proc add_drop {x y} {
    global via4_list
    draw_via via4 $x $y
    lappend via4_list [list $x $y]
}

# Draw one row centred at y and return the y where the next row's plates may start
proc cap_row {row y index} {
    global pitch_x array_x offsets unit_l local_nets placed islands
    lassign $row mode strip units order
    set count [llength $units]
    set half_height [row_half $units]
    puts "drawing a $mode row of $count units at y=$y"

    # Give each bottom net a track below the row, the strip net first, unless
    # the row lists its own order
    set under [list $strip]
    foreach unit $units {
        set bottom [lindex $unit 1]
        if {$bottom ne $strip && [lsearch $under $bottom] < 0} {lappend under $bottom}
    }
    if {$order ne ""} {set under $order}
    set track_y {}
    foreach net $under offset [lrange $offsets 0 [expr {[llength $under] - 1}]] {
        if {$net ne "-"} {dict set track_y $net [expr {$y + $offset}]}
    }

    # Give each isolated top plate a track above the row
    set over {}
    foreach unit $units {
        set top [lindex $unit 0]
        if {$top ne $strip && [lsearch $over $top] < 0} {lappend over $top}
    }
    set plate_top [expr {$y + $half_height}]
    set island_bottom [expr {$plate_top + 0.3}]
    # Space the island tracks well apart, since each couples to its neighbour
    # all the way to its columns
    set over_y {}
    set over_pitch 1.5
    set k 0
    foreach net $over {
        dict set over_y $net [expr {$island_bottom + 0.97 + $k * $over_pitch}]
        incr k
    }
    set island_top [expr {$island_bottom + 0.97 + ($k - 1) * $over_pitch + 0.25}]
    set bar_top [expr {$island_bottom + 1.04}]
    set islands($index) [list $island_bottom $island_top]

    # Match the strip to the first unit's top-plate pad, which would otherwise
    # leave notches beside the bar that joins the DAC strips
    set strip_half [expr {[lindex $units 0 3] / 2.0}]
    set segment_start ""
    for {set c 0} {$c < $count} {incr c} {
        set unit [lindex $units $c]
        lassign $unit top bottom w l
        lassign [plate_half $unit] half_x half_y
        set x [expr {$array_x + $c * $pitch_x}]
        place_cell [cap_cell $w $l] $x $y
        dict set placed $index,$c [list $x $y $half_x $half_y]
        set edge [expr {$c == 0 ? "left" : ($c == $count - 1 ? "right" : "")}]

        # Join the bottom plate
        if {$bottom eq $strip && $mode eq "bridge"} {
            if {$edge eq "" && $c < $count / 2} {
                draw_rect metal5 [expr {$x - $pitch_x + $half_x}] [expr {$y - $half_y}] \
                    [expr {$x - $half_x}] [expr {$y + $half_y}]
            } elseif {$edge eq ""} {
                draw_rect metal5 [expr {$x + $half_x}] [expr {$y - $half_y}] \
                    [expr {$x + $pitch_x - $half_x}] [expr {$y + $half_y}]
            }
        } elseif {$bottom ni $local_nets || [dict exists $track_y $bottom]} {
            add_drop [expr {$x - $half_x + 0.3}] [dict get $track_y $bottom]
        }

        # Short an edge dummy's plates and take the strip down at the right edge
        if {$edge ne "" && $bottom eq $strip} {
            set side [expr {$edge eq "left" ? -1 : 1}]
            set outer [expr {$x + $side * ($half_x + 1.1)}]
            draw_rect metal5 [expr {$x + $side * $half_x}] [expr {$y - $half_y}] $outer [expr {$y + $half_y}]
            draw_via via5 [expr {$x + $side * ($half_x + 0.55)}] $y 0.62
            if {$edge eq "right" && $mode eq "bridge" && [dict exists $track_y $strip]} {
                add_drop [expr {$x + $half_x + 0.55}] [dict get $track_y $strip]
            }
        }

        # Extend the strip over this unit, or take an isolated top plate up to its island
        if {$top eq $strip} {
            set left [expr {$edge eq "left" ? $x - $half_x - 1.18 : $x - 0.82}]
            set right [expr {$edge eq "right" ? $x + $half_x + 1.18 : $x + 0.82}]
            if {$segment_start eq ""} {set segment_start $left}
            set segment_end $right
            set next [lindex $units [expr {$c + 1}]]
            if {$c == $count - 1 || [lindex $next 0] ne $strip} {
                draw_rect metal6 $segment_start [expr {$y - $strip_half}] $segment_end [expr {$y + $strip_half}]
                set segment_start ""
            }
        } else {
            draw_rect metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] $bar_top
            draw_rect metal5 [expr {$x - 0.41}] $island_bottom [expr {$x + 0.41}] $island_top
            draw_via via5 $x [expr {$island_bottom + 0.41}] 0.62
            add_drop $x [dict get $over_y $top]
        }
    }

    # Record the row's tracks for the collectors
    dict for {net ty} $track_y {add_track $net $ty}
    dict for {net ty} $over_y {add_track $net $ty}

    if {[llength $over] == 0} {
        return [expr {$plate_top + 0.68}]
    }
    # Keep the next row's strip 1.64 um clear of the bars
    return [expr {max($island_top + 0.3, $bar_top + 1.2)}]
}

puts "drawing the capacitor array"
set via4_list {}
set placed {}
set next_bottom 4.5
set centres {}
set index 0
foreach row $rows {
    set half [row_half [lindex $row 2]]
    set y [on_grid [expr {$next_bottom + $half}]]
    lappend centres $y
    set next_bottom [cap_row $row $y $index]
    incr index
}
set array_top $next_bottom

# Join the three DAC strips at their right ends, so that one drop serves them
# all; the bar keeps 0.6 um from the edge MIMs (MIM.e)
set edge_w [lindex [split $main_size /] 0]
set join_x [expr {$array_x + 14 * $pitch_x + $edge_w / 2.0 + 0.6}]
set lower_y [lindex $centres [lsearch -exact $rows $dac_lower]]
set middle_y [lindex $centres [lsearch -exact $rows $dac_middle]]
set upper_y [lindex $centres [lsearch -exact $rows $dac_upper]]
draw_rect metal6 $join_x [expr {$lower_y - 0.82}] [expr {$join_x + 1.64}] [expr {$upper_y + 0.82}]

# Take top down from the bar between the lower and middle rows' tracks
# Metal5 carries it over the other collectors to its own, which has a vss
# column on either side.
set collectors {vin - int - bottom0 bottom6 bottom5 vss bottom4 bottom3 bottom2 bottom1 - vss top vss}
set array_right [expr {$array_x + 15 * $pitch_x}]
set top_x [expr {$array_right + 1.0 + [lsearch -exact $collectors top] * 0.8}]
set drop_y [expr {($lower_y + $middle_y) / 2.0}]
set island_x [expr {$join_x + 0.82}]
draw_rect metal5 [expr {$island_x - 0.41}] [expr {$drop_y - 0.41}] [expr {$island_x + 0.41}] [expr {$drop_y + 0.41}]
draw_via via5 $island_x $drop_y 0.62
draw_rect metal5 $island_x [expr {$drop_y - 0.2}] [expr {$top_x + 0.2}] [expr {$drop_y + 0.2}]
add_drop $top_x $drop_y
draw_rect metal4 [expr {$top_x - 0.3}] [expr {$drop_y - 0.15}] [expr {$top_x + 0.3}] [expr {$drop_y + 0.15}]
add_track top $drop_y

# Join the chains' inner nodes to the units above them
puts "joining the chains"
lassign $islands($chain_index) island_bottom island_top
foreach column {11 13} {
    lassign [dict get $placed $chain_index,$column] x
    lassign [dict get $placed $lower_index,$column] - unit_y - unit_half
    draw_rect metal5 [expr {$x - 0.41}] [expr {$island_top - 0.1}] [expr {$x + 0.41}] \
        [expr {$unit_y - $unit_half + 0.1}]
}

# Join chain1b's plate to the next unit's island, clear of its own island
lassign [dict get $placed $chain_index,11] x y half_x half_y
lassign [dict get $placed $chain_index,12] next_x
draw_rect metal5 [expr {$x + $half_x - 0.3}] [expr {$y + $half_y - 0.1}] [expr {$x + $half_x}] \
    [expr {$island_bottom + 0.3}]
draw_rect metal5 [expr {$x + $half_x - 0.3}] $island_bottom [expr {$next_x - 0.3}] [expr {$island_bottom + 0.3}]

# Draw the chain resets under the array, below the chains' islands
# Each pin takes a Metal3 column straight up to its node's island track, so a
# chain node never reaches the bus.
puts "drawing the chain resets"
set gap_nmos 2.5
set gap_pmos 4.0
set gap_wells 5.0
set cursor 26.0
draw_mos sg13_hv_nmos 0.5 0.45 {chain1a vcm chain1b} {rst rst} vss $gap_nmos
draw_mos sg13_hv_nmos 0.5 0.45 {chain2 vcm} {rst} vss $gap_wells
draw_mos sg13_hv_pmos 0.5 0.45 {chain1a vcm chain1b} {rstb rstb} avdd $gap_pmos
draw_mos sg13_hv_pmos 0.5 0.45 {chain2 vcm} {rstb} avdd $gap_wells
if {$cursor - $gap_wells > $array_right - 3.0} {error "the chain resets run past the array"}

# Run each chain node's track over its pins and take a column up from each
foreach net $local_nets {
    set entry [lsearch -inline -index 0 $tracks $net]
    if {$entry eq "" || ![info exists local_pins($net)]} {error "chain node $net is not wired"}
    set ty [lindex $entry 1]
    set xs {}
    foreach v $via4_list {
        lassign $v via_x via_y
        if {abs($via_y - $ty) < 0.01} {lappend xs $via_x}
    }
    foreach pin $local_pins($net) {
        lassign $pin x y
        lappend xs $x
        draw_rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
        draw_via via3 $x $ty
    }
    draw_rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.12}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.12}]
}

# Run every other array track to its collector, a Metal3 column down to the bus
# Each dash leaves a column empty beside a sensitive collector, and top comes
# last, nearest its switches.
foreach entry $tracks {
    set name [lindex $entry 0]
    if {$name ni $collectors && $name ni $local_nets} {error "no collector for $name"}
}
set k -1
foreach net $collectors {
    incr k
    if {$net eq "-"} continue
    set x [expr {$array_right + 1.0 + $k * 0.8}]
    set top_y 0
    foreach entry $tracks {
        lassign $entry name ty
        if {$name ne $net} continue
        set start 1e9
        foreach v $via4_list {
            lassign $v via_x via_y
            if {abs($via_y - $ty) < 0.01 && $via_x < $start} {set start $via_x}
        }
        draw_rect metal4 [expr {$start - 0.2}] [expr {$ty - 0.12}] [expr {$x + 0.25}] [expr {$ty + 0.12}]
        draw_via via3 $x $ty
        if {$ty > $top_y} {set top_y $ty}
    }
    lappend stubs [list $x $top_y $net 0.15]
    lappend span($net) $x
}
set cursor [expr {$array_right + 1.0 + [llength $collectors] * 0.8 + 3.0}]

# Draw the other switches next to the array, top switches first
# The bottom-plate switches come after Cint's reset, so that no bottom-plate
# stub crosses top's bus track.
puts "drawing the switches"
draw_mos sg13_hv_nmos 0.5 0.45 {vcm top vin} {tcm tin} vss $gap_wells
draw_mos sg13_hv_pmos 0.5 0.45 {vcm top vin} {tcmb tinb} avdd $gap_pmos
draw_mos sg13_hv_pmos 0.5 0.45 {int vin} {rstb} avdd $gap_wells
draw_mos sg13_hv_nmos 0.5 0.45 {int vin} {rst} vss $gap_nmos
draw_mos sg13_hv_nmos 1 0.45 {vref bottom0 vss} {bp bn} vss $gap_nmos
for {set k 1} {$k <= 6} {incr k} {
    set bit [expr {$k - 1}]
    draw_mos sg13_hv_nmos 0.5 0.45 [list bottom0 bottom$k vss] [list trim$bit trimb$bit] vss \
        [expr {$k < 6 ? $gap_nmos : $gap_wells}]
}

# Draw the OTA, keeping the folding and mirror nodes short
puts "drawing the OTA"
draw_mos sg13_hv_pmos 5 1 {fold_out tail fold_mirror tail fold_out} {vin vcm vcm vin} tail $gap_wells
draw_mos sg13_hv_nmos 4 1 {out fold_out} {ncascode} vss $gap_nmos
draw_mos sg13_hv_nmos 4 1 {mirror fold_mirror} {ncascode} vss $gap_wells
draw_mos sg13_hv_pmos 4 0.5 {mirror load_mirror} {pcascode} avdd $gap_pmos
draw_mos sg13_hv_pmos 4 0.5 {out load_out} {pcascode} avdd $gap_pmos
draw_mos sg13_hv_pmos 2 0.5 {load_mirror avdd load_out} {mirror mirror} avdd $gap_pmos

# Draw the sinks
draw_mos sg13_hv_nmos 2 4 {fold_out vss fold_mirror vss fold_out vss fold_mirror vss fold_out vss fold_mirror} \
    {nbias nbias nbias nbias nbias nbias nbias nbias nbias nbias} vss $gap_nmos
set cursor [expr {$cursor - $gap_nmos + $gap_wells}]

# Draw the compensation capacitor
# Its top plate reaches TopVia1 on a Metal5 island at its right, and both plates
# drop through via4 and via3 to Metal3 stubs.
puts "drawing the compensation capacitor"
set side 8.89
set half [expr {$side / 2.0 + 0.6}]
set cx [on_grid [expr {$cursor + $half}]]
set cy [on_grid [expr {$row_bottom + $half}]]
place_cell [cap_cell $side $side] $cx $cy
set island_x [expr {$cx + $half + 0.71}]
draw_rect metal5 [expr {$island_x - 0.41}] [expr {$cy - 0.8}] [expr {$island_x + 0.41}] [expr {$cy + 0.8}]
draw_via via5 $island_x [expr {$cy + 0.3}] 0.62
draw_rect metal6 $cx [expr {$cy + 0.3 - 0.82}] [expr {$island_x + 0.63}] [expr {$cy + 0.3 + 0.82}]
foreach {x y net} [list $island_x [expr {$cy - 0.5}] out [expr {$cx - $half + 0.3}] $cy vss] {
    draw_via via4 $x $y
    draw_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw_via via3 $x $y
    lappend stubs [list $x $y $net 0.1]
    lappend span($net) $x
}
set cursor [expr {$island_x + 0.63 + $gap_wells}]

# Draw the bias
draw_mos sg13_hv_nmos 2 4 {nbias vss pcascode} {nbias nbias} vss $gap_nmos
draw_mos sg13_hv_nmos 0.5 8 {ncascode vss} {ncascode} vss $gap_wells
draw_mos sg13_hv_pmos 2 4 {tail avdd tail avdd ibias avdd tail avdd tail} \
    {ibias ibias ibias ibias ibias ibias ibias ibias} avdd $gap_pmos
draw_mos sg13_hv_pmos 2 4 {nbias avdd ncascode} {ibias ibias} avdd $gap_pmos
draw_mos sg13_hv_pmos 1.75 5 {pcascode avdd} {pcascode} avdd $gap_pmos

# Give each net a bus slot, first come first served in the order of nets
# A sensitive net needs its neighbouring slots free over its span and keeps
# them empty.
puts "laying out the bus"
proc span_of {net} {
    global span
    return [list [expr {[tcl::mathfunc::min {*}$span($net)] - 1.0}] [expr {[tcl::mathfunc::max {*}$span($net)] + 1.0}]]
}

proc slot_free {slot left right} {
    global taken
    if {$slot < 0 || ![info exists taken($slot)]} {return [expr {$slot >= -1}]}
    foreach interval $taken($slot) {
        lassign $interval a b
        if {$a < $right && $left < $b} {return 0}
    }
    return 1
}

set bus_nets {}
foreach net $nets {
    if {[llength $span($net)] > 0} {lappend bus_nets $net}
}
foreach net $bus_nets {
    lassign [span_of $net] left right
    set guard [expr {$net in $sensitive}]
    set slot 0
    while {1} {
        set free 1
        for {set d [expr {-$guard}]} {$d <= $guard} {incr d} {
            if {![slot_free [expr {$slot + $d}] $left $right]} {set free 0}
        }
        if {$free} break
        incr slot
    }
    for {set d [expr {-$guard}]} {$d <= $guard} {incr d} {
        if {$slot + $d >= 0} {lappend taken([expr {$slot + $d}]) [list $left $right]}
    }
    set bus($net) [on_grid [expr {-0.5 - $slot * $track_pitch}]]
}

# Draw the bus, label the ports and write the GDS
source layout/bus.tcl
