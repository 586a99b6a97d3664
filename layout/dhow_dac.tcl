# DAC phase generator layout

set cell dhow_dac
set out_dir build/layout
file mkdir $out_dir

source layout/paint.tcl

# Collect the bus stubs; the bus lies below y = 0 and is laid out at the end
set ports {clk bit bit_b rst trim0 trim1 trim2 trim3 trim4 trim5 p1 p2 strobe tcm tcmb tin tinb
    trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 resetb avdd vss}
set track_pitch 1.0
set stubs {}
set cursor 1.0
set row_bottom 2.0

# Leave the inner nodes of a stack in their shared diffusion
set local_nets {tin_mid tcm_nmid p1_start_mid p2_start_mid}

proc draw_stub {x y net {half 0.1}} {
    global stubs span local_nets
    draw_via via2 $x $y
    if {$net in $local_nets} return
    lappend stubs [list $x $y $net $half]
    lappend span($net) $x
}

# Place one guarded transistor and wire each column, gate and ring to the bus
# Fingers of one instance may belong to different schematic devices, which is
# how the stacks and the inverter pairs share their diffusion.
proc draw_mos {type w l columns gates body} {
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
    load dhow_dac
    place_cell $name $cx $cy

    # Give each column and lower gate contact its own via1 and a Metal2 pad
    # The kit's own vias leave pads under the M1.d and M2.d areas on 0.5 um
    # devices, so the cell is drawn without them, as in the integrator core.
    set x0 [expr {$cx - $fingers * $pitch / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set net [lindex $columns $k]
        if {$net in $::local_nets} continue
        draw_via via1 $x $cy
        draw_rect metal2 [expr {$x - 0.1}] [expr {$cy - 0.15}] [expr {$x + 0.1}] [expr {$cy + 0.65}]
        draw_stub $x $cy $net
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

    set cursor [expr {$cx + $ring_x}]
}

# Place a MIM load, its top plate on a TopMetal1 bar to a Metal5 island at its right
proc draw_cap {side top bottom} {
    global cursor row_bottom stubs span
    set half [expr {$side / 2.0 + 0.6}]
    set cx [on_grid [expr {$cursor + $half}]]
    set cy [on_grid [expr {$row_bottom + $half}]]
    puts "placing cap_cmim $side x $side at $cx"
    set name [magic::gencell_makecell sg13g2::cap_cmim w $side l $side cap_surround 0 doports 0]
    load dhow_dac
    place_cell $name $cx $cy
    set island_x [expr {$cx + $half + 0.71}]
    draw_rect metal5 [expr {$island_x - 0.41}] [expr {$cy - 0.8}] [expr {$island_x + 0.41}] [expr {$cy + 0.8}]
    draw_via via5 $island_x [expr {$cy + 0.3}] 0.62
    draw_rect metal6 $cx [expr {$cy + 0.3 - 0.82}] [expr {$island_x + 0.63}] [expr {$cy + 0.3 + 0.82}]

    # Drop both plates through via4 and via3 to Metal3 stubs
    foreach {x y net} [list $island_x [expr {$cy - 0.5}] $top [expr {$cx - $half + 0.3}] $cy $bottom] {
        draw_via via4 $x $y
        draw_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        draw_via via3 $x $y
        lappend stubs [list $x $y $net 0.1]
        lappend span($net) $x
    }
    set cursor [expr {$island_x + 0.63}]
}

# Space each device from the last by the rule of the two wells
set gap(nmos,nmos) 2.5
set gap(pmos,pmos) 4.0
set last_type ""
proc device {type w l columns gates} {
    global cursor gap last_type
    set kind [expr {$type eq "cap" ? "cap" : [string range $type end-3 end]}]
    if {$last_type ne ""} {
        set key $last_type,$kind
        set cursor [expr {$cursor + ([info exists gap($key)] ? $gap($key) : 5.0)}]
    }
    set last_type $kind
    if {$kind eq "cap"} {
        draw_cap $w [lindex $columns 0] [lindex $columns 1]
    } else {
        draw_mos $type $w $l $columns $gates [expr {$kind eq "nmos" ? "vss" : "avdd"}]
    }
}

# Draw the reset and trim inverters, each NMOS next to its PMOS
puts "drawing the static inverters"
set n sg13_hv_nmos
set p sg13_hv_pmos
device $n 0.5 0.45 {resetb vss} {rst}
device $p 1 0.45 {resetb avdd} {rst}
foreach {low high} {0 1 2 3 4 5} {
    device $n 0.5 0.45 [list trimb$low vss trimb$high] [list trim$low trim$high]
    device $p 1 0.45 [list trimb$low avdd trimb$high] [list trim$low trim$high]
}

# Draw the top-plate logic
puts "drawing the top-plate logic"
device $p 1 0.45 {avdd tinb avdd} {p2_start bit}
device $n 1 0.45 {tinb tin_mid vss tcm_nmid tcmb} {p2_start bit bit_b p2_start}
device $n 0.5 0.45 {tcmb vss tin} {p1_start tinb}
device $p 1 0.45 {tin avdd tcm} {tinb tcmb}
device $p 2 0.45 {tcm_pmid tcmb tcm_pmid avdd} {bit_b p2_start p1_start}

# Draw the clock inverter and the start gates
puts "drawing the start gates"
device $n 0.5 0.45 {tcm vss clock_b} {tcmb clk}
device $n 0.5 0.45 {vss p1_start vss p2_start vss} {clk p2 clock_b p1}
device $p 1.5 0.45 {clock_b avdd} {clk}
device $p 2 0.45 {p1_start p1_start_mid avdd p2_start_mid p2_start} {p2 clk clock_b p1}

# Draw the phase delays and drivers around their loads
# The long devices go outside the switches, so that the wiring on p1_slow and
# p2_slow, which slows the ramp into the drivers and costs crowbar current,
# stays short.
puts "drawing the phase delays"
device $p 0.5 12 {p1_slow_pmid avdd p2_slow_pmid} {vss vss}
device $p 0.5 0.45 {p1_slow p1_slow_pmid} {p1_start}
device $p 0.5 0.45 {p2_slow p2_slow_pmid} {p2_start}
device $p 4 0.45 {p1 avdd p2} {p1_slow p2_slow}
device cap 6.5 6.5 {p1_slow vss} {}
device cap 6.5 6.5 {p2_slow vss} {}
device $n 2 0.45 {p1 vss p2} {p1_slow p2_slow}
device $n 0.5 0.45 {p1_slow p1_slow_nmid} {p1_start}
device $n 0.5 0.45 {p2_slow p2_slow_nmid} {p2_start}
device $n 0.5 12 {p1_slow_nmid vss p2_slow_nmid} {avdd avdd}

# Draw the strobe delay
puts "drawing the strobe delay"
device $n 0.5 8 {strobe_b vss} {p1}
device $n 1 0.45 {strobe vss} {strobe_b}
device $p 2 0.45 {strobe avdd} {strobe_b}
device $p 0.5 8 {strobe_b avdd} {p1}

# Give each net a bus slot, first come first served, sharing slots where spans do not overlap
puts "laying out the bus"
proc span_of {net} {
    global span
    return [list [expr {[tcl::mathfunc::min {*}$span($net)] - 1.0}] [expr {[tcl::mathfunc::max {*}$span($net)] + 1.0}]]
}

proc slot_free {slot left right} {
    global taken
    if {![info exists taken($slot)]} {return 1}
    foreach interval $taken($slot) {
        lassign $interval a b
        if {$a < $right && $left < $b} {return 0}
    }
    return 1
}

# The delay outputs take the top slots, with their neighbours kept empty.
# Coupling from p1 or p2 back onto a slow driver input acts as Miller
# capacitance and stretches the drivers' crowbar current; the first routing,
# with p2 beside p2_slow, drew 6 uA more than the schematic at typical.
set sensitive {p1_slow p2_slow}
set bus_nets [concat $sensitive [lsort [lmap net [array names span] {
    expr {$net in $sensitive ? [continue] : $net}
}]]]
foreach net $ports {
    if {$net ni $bus_nets} {error "port $net has no stub"}
}
foreach net $bus_nets {
    if {[llength $span($net)] < 2} {error "net $net has a single stub"}
    lassign [span_of $net] left right
    set guard [expr {$net in $sensitive}]
    set slot 0
    while {1} {
        set free 1
        for {set d -$guard} {$d <= $guard} {incr d} {
            if {$slot + $d >= 0 && ![slot_free [expr {$slot + $d}] $left $right]} {set free 0}
        }
        if {$free} break
        incr slot
    }
    for {set d -$guard} {$d <= $guard} {incr d} {
        if {$slot + $d >= 0} {lappend taken([expr {$slot + $d}]) [list $left $right]}
    }
    set bus($net) [on_grid [expr {-0.5 - $slot * $track_pitch}]]
    puts "track $slot: $net from [format %.1f $left] to [format %.1f $right]"
}

# Draw the bus, label the ports and write the GDS
source layout/bus.tcl
