# Bus, port labels and GDS of a drawn block

# Source it at the end of a block's script, once its stubs, spans, bus slots and ports are set

# Draw the stubs and tracks, each track only between its first and last stub
puts "drawing the bus"
foreach stub $stubs {
    lassign $stub x y net half
    draw_rect metal3 [expr {$x - $half}] [expr {$bus($net) - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
    draw_via via3 $x $bus($net)
}
foreach net $bus_nets {
    set left [expr {[tcl::mathfunc::min {*}$span($net)] - 0.6}]
    set right [expr {[tcl::mathfunc::max {*}$span($net)] + 0.3}]
    draw_rect metal4 $left [expr {$bus($net) - 0.15}] $right [expr {$bus($net) + 0.15}]
    set track_start($net) $left
}

# Label the ports on their tracks
set index 1
foreach net $ports {
    box values [on_grid [expr {$track_start($net) + 0.05}]] [on_grid [expr {$bus($net) - 0.1}]] \
        [on_grid [expr {$track_start($net) + 0.25}]] [on_grid [expr {$bus($net) + 0.1}]]
    label $net c metal4
    port make $index
    incr index
}

# Write the GDS
select top cell
puts "bounding box [box values]"
gds write $out_dir/$cell.gds
puts "wrote $out_dir/$cell.gds"
quit -noprompt
