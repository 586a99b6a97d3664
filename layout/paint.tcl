# Layout cell and paint helpers

# Open the caller's cell
cellname create $cell
load $cell
snap internal
units microns
drc off

# Paint and via helpers, in um
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc draw_rect {layer x1 y1 x2 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

proc draw_via {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place_cell {name x y} {
    select clear
    box values 0 0 0 0
    getcell $name child 0 0 parent [on_grid $x] [on_grid $y]
    select clear
}
