set library [file join [file dirname [file normalize [info script]]] lib]
foreach part {draw finger} {
    source [file join $library $part.tcl]
}

set cell oltrig_stack_array
set build [file normalize [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]]

# FINGERS
# Five fingers give the paper's 240 um of stacked channel width for ESD. The
# first is driven and sinks the 4 mA class at 0.4 V on its own; the other
# four hold their bottom gates on gate_esd, which the pad keeps at iovss.
set fingers 5
set driven 1

# The finger is drawn in this session from its own procedure, so its size
# and straps are never restated here and its SalBlock hints, which Magic does
# not keep in a saved cell, reach this GDS.
set finger [stack_finger]
set pitch [dict get $finger width]
set finger_height [dict get $finger height]
lassign [dict get $finger bottom_strap] strap_left strap_bottom strap_right strap_top
lassign [dict get $finger top_strap] top_strap_left top_strap_bottom top_strap_right top_strap_top

# The pad bar below the fingers joins their pad stripes, and the trig bus
# above them their trigger exits.
set bar 3.0
set bus 0.6
set width [expr {$fingers * $pitch}]
set height [expr {$bar + $finger_height + $bus}]

begin_cell $cell

# PLACEMENT
for {set index 0} {$index < $fingers} {incr index} {
    box position [to_um [expr {$index * $pitch}]] [to_um $bar]
    getcell oltrig_stack_finger
}

# BOTTOM GATE BRIDGES
# gate_bottom leaves the driven finger at the left edge. gate_esd joins the
# others and leaves at the right edge.
set y1 [expr {$bar + $strap_bottom}]
set y2 [expr {$bar + $strap_top}]
paint_rect metal1 0 $y1 $strap_left $y2
for {set index $driven} {$index < $fingers - 1} {incr index} {
    paint_rect metal1 [expr {$index * $pitch + $strap_right}] $y1 [expr {($index + 1) * $pitch + $strap_left}] $y2
}
paint_rect metal1 [expr {($fingers - 1) * $pitch + $strap_right}] $y1 $width $y2

# PAD BAR AND TRIG BUS
paint_rect metal2 0 0 $width $bar
set bus_bottom [expr {$bar + $finger_height}]
paint_rect metal1 0 $bus_bottom $width $height

# PORTS
set gate_top_y1 [expr {$bar + $top_strap_bottom}]
set gate_top_y2 [expr {$bar + $top_strap_top}]
paint_rect metal1 0 $gate_top_y1 1.0 $gate_top_y2
set iovss_y [expr {$bus_bottom - 1.0}]
paint_rect metal2 0 $iovss_y 1.0 $bus_bottom

port_label pad metal2 1 0.5 0.5 1.5 2.5
port_label gate_top metal1 2 0 $gate_top_y1 1.0 $gate_top_y2
port_label gate_bottom metal1 3 0 $y1 1.0 $y2
port_label gate_esd metal1 4 [expr {$width - 1.0}] $y1 $width $y2
port_label trig metal1 5 0.5 $bus_bottom 1.5 $height
port_label iovss metal2 6 0 $iovss_y 1.0 $bus_bottom

set_boundary 0 0 $width $height
write_cell $cell $build
quit -noprompt
