# TRIGGER CIRCUIT
# The diode string lies along the bottom. Above it, from right to left, stand
# P1 over the cathode end of the string, the series device, the two divider
# devices and N1, with the gate resistor across the top. Everything above
# the string is placed from the cathode riser, so the three cells differ only
# in the string and in their width. Returns the port and net boxes and the
# cell size.

# N1 holds the array's body against the drain junctions on fast pad edges,
# not only against leakage, which sets its width (R17).
set n1_fingers 4
set n1_width 10.0
set n1_length 0.6
set n1_strip 0.5

proc trigger_circuit {diodes} {
    global diode_pitch n1_fingers n1_width n1_length n1_strip

    # PLACEMENT
    # The resistor reaches 21.5 um left of the riser, so a short string starts
    # further right.
    set margin 0.5
    set string_x [expr {max($margin, $margin + 21.5 - 3.25 - $diode_pitch * ($diodes - 1))}]
    set string_y $margin
    lassign [diode_origin $string_x $string_y [expr {$diodes - 1}]] last_x unit_y
    set riser [expr {$last_x + 2.05}]

    # Wells above the string stay 2.2 um from its nBuLay (NBL.d).
    set well_bottom 7.5
    set mos_y [expr {$well_bottom + 1.42}]
    set mos_top [expr {$mos_y + 10.0}]
    set p1_x [expr {$riser - 0.36}]
    set series_x [expr {$p1_x - 4.22}]
    set bottom_x [expr {$series_x - 5.10}]
    set top_x [expr {$bottom_x - 3.54}]
    set divider_y [expr {$well_bottom + 12.96}]
    set gate_y [expr {$mos_top + 0.88}]
    set resistor_y [expr {$divider_y + 2.44}]
    set resistor_x [expr {$p1_x - 20.53}]

    # N1 stands left of the divider, 1 um clear of its well, level with P1.
    set n1_span [expr {($n1_fingers + 1) * $n1_strip + $n1_fingers * $n1_length}]
    set n1_x [expr {$top_x - 1.62 - $n1_span}]
    set n1_top [expr {$mos_y + $n1_width}]
    if {$n1_top < $mos_y + 6.0} {
        error "N1 fingers of $n1_width um end below the trig port, whose vias would short them to the gate pad"
    }

    # DEVICES
    set string [diode_string $diodes $string_x $string_y]
    place_frame $p1_x $mos_y 0 1
    set p1 [hv_mos p 10.0 0.5]
    place_frame $series_x $mos_y 0 1
    set series [hv_mos p 10.0 0.5]
    place_frame $n1_x $mos_y
    set n1 [finger_row n $n1_width $n1_length $n1_fingers $n1_strip]
    place_frame $bottom_x $divider_y 1 1
    set bottom [hv_mos p 0.5 12.0 beyond 11.79]
    place_frame $top_x $divider_y 1 1
    set top [hv_mos p 0.5 12.0 beyond 11.79]
    lassign [rppd_bar $resistor_x $resistor_y 0.5 20.0] iovdd_pad gate_pad

    # CATHODE
    lassign [dict get $string base$diodes] x1 y1 x2 y2
    via1_area [expr {$x1 + 0.05}] [expr {$y1 + 0.34}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    lassign [dict get $p1 source] x1 y1 x2 y2
    via1_area [expr {$x1 + 0.05}] [expr {$mos_y + 0.07}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    set cathode [list [expr {$riser - 0.5}] [expr {$unit_y + 0.33}] [expr {$riser + 0.5}] $y2]
    paint_rect metal2 {*}$cathode

    # P1 DRAIN
    set p1_drain [list [lindex [dict get $series source] 0] [expr {$mos_y + 0.02}] [lindex [dict get $p1 drain] 2] [expr {$mos_top - 0.02}]]
    paint_rect metal1 {*}$p1_drain

    # TRIG
    # The port runs on Metal2 from the left edge over N1 to the series
    # device's drain, and drops onto every N1 drain on its way.
    lassign [dict get $series drain] x1 y1 x2 y2
    set trig_low [expr {$mos_y + 2.5}]
    via1_area [expr {$x1 + 0.05}] $trig_low [expr {$x2 - 0.05}] [expr {$trig_low + 3.0}]
    set trig_port [list 0 [expr {$trig_low - 0.05}] $x2 [expr {$trig_low + 3.05}]]
    paint_rect metal2 {*}$trig_port
    set index 0
    foreach strip [dict get $n1 strips] {
        if {$index % 2 == 1} {
            lassign $strip x1 y1 x2 y2
            set middle [expr {($x1 + $x2) / 2.0}]
            via1_area [expr {$middle - 0.1}] $trig_low [expr {$middle + 0.1}] [expr {$trig_low + 3.0}]
        }
        incr index
    }

    # GATE
    # The line runs on Metal1 from P1 to just past the half strip, and on
    # Metal2 over the divider to a Metal1 pad on N1's poly bar.
    set link_x [expr {$top_x + 2.12}]
    set gate [list $link_x $gate_y [lindex [dict get $p1 gate] 2] [expr {$gate_y + 0.5}]]
    paint_rect metal1 {*}$gate
    lassign [dict get $p1 gate] x1 y1 x2 y2
    paint_rect metal1 $x1 $y1 $x2 [lindex $gate_pad 3]

    set channels [dict get $n1 channels]
    set bar_y [expr {$n1_top + 0.25}]
    set bar_top [expr {$bar_y + 0.4}]
    foreach channel $channels {
        lassign $channel x1 y1 x2 y2
        paint_rect poly $x1 [expr {$y1 - [rule Gat.c]}] $x2 $bar_top
    }
    set gate_left [lindex $channels 0 0]
    set gate_right [lindex $channels end 2]
    set enclosure [rule Cnt.c]
    paint_rect poly $gate_left $bar_y $gate_right $bar_top
    contact_row poly pc [expr {$gate_left + $enclosure}] [expr {$bar_y + 0.12}] [expr {$gate_right - $enclosure}] [expr {$bar_y + 0.28}]
    paint_rect metal1 $gate_left [expr {$bar_y + 0.12}] $gate_right [expr {$gate_y + 0.5}]

    via1_area [expr {$gate_right - 0.35}] [expr {$gate_y + 0.1}] [expr {$gate_right - 0.05}] [expr {$gate_y + 0.4}]
    via1_area [expr {$link_x + 0.05}] [expr {$gate_y + 0.1}] [expr {$link_x + 0.35}] [expr {$gate_y + 0.4}]
    paint_rect metal2 [expr {$gate_right - 0.4}] [expr {$gate_y + 0.05}] [expr {$link_x + 0.4}] [expr {$gate_y + 0.45}]

    # HALF
    # Metal1 joins the divider devices in the gap between their wells, and
    # Metal2 takes half over the gate line to the series device.
    lassign [dict get $top gate] x1 y1 x2 y2
    set joint_low [lindex [dict get $top drain] 1]
    set strip_x [expr {$x2 + 0.36}]
    set half [list $strip_x $joint_low [expr {$strip_x + 0.5}] [lindex [dict get $bottom source] 3]]
    paint_rect metal1 {*}$half
    paint_rect metal1 [lindex [dict get $top drain] 0] $joint_low [lindex $half 2] [expr {$joint_low + 0.5}]
    paint_rect metal1 $x1 $joint_low $x2 $y2
    set joint_high [expr {[lindex $half 3] - 0.4}]
    paint_rect metal1 $strip_x $joint_high [lindex [dict get $bottom source] 2] [lindex $half 3]

    lassign [dict get $bottom source] x1 y1 x2 y2
    via1_area [expr {$x1 + 0.05}] [expr {$joint_high + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    lassign [dict get $series gate] x1 y1 x2 y2
    via1_area [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    paint_rect metal2 $x1 $y1 $x2 [lindex $half 3]
    paint_rect metal2 [lindex [dict get $bottom source] 0] $joint_high $x2 [lindex $half 3]

    # IOVSS
    # N1's sources join a substrate tie below the row, which reaches the top
    # of the collector ring under the last source. The lower divider device
    # reaches the ring over a strip of its own to the right.
    set ring_top [lindex [dict get $string ring] 3]
    set tie_low [expr {$mos_y - 0.73}]
    set tie_high [expr {$mos_y - 0.57}]
    contact_row hvpsd hvpsc [expr {$n1_x + 0.2}] $tie_low [expr {$n1_x + $n1_span - 0.2}] $tie_high
    set index 0
    foreach strip [dict get $n1 strips] {
        lassign $strip x1 y1 x2 y2
        if {$index % 2 == 0} {
            paint_rect metal1 $x1 $tie_low $x2 $y1
        }
        incr index
    }
    lassign [lindex [dict get $n1 strips] end] x1 y1 x2 y2
    paint_rect metal1 $x1 [expr {$ring_top - 0.5}] $x2 $tie_high

    lassign [dict get $bottom gate] x1 y1 x2 y2
    set drain_low [lindex [dict get $bottom drain] 1]
    set iovss [list [expr {$bottom_x + 1.17}] [expr {$ring_top - 0.5}] [expr {$bottom_x + 1.97}] [expr {$drain_low + 0.5}]]
    paint_rect metal1 {*}$iovss
    paint_rect metal1 $x1 $drain_low $x2 $y2
    paint_rect metal1 [lindex [dict get $bottom drain] 0] $drain_low [lindex $iovss 0] [expr {$drain_low + 0.5}]

    # IOVDD
    lassign $iovdd_pad x1 y1 x2 y2
    set rail_y [expr {$divider_y + 1.44}]
    set iovdd [list $x1 $rail_y [lindex [dict get $top source] 2] [expr {$rail_y + 0.5}]]
    paint_rect metal1 {*}$iovdd
    paint_rect metal1 $x1 $rail_y $x2 $y2
    lassign [dict get $top source] x1 y1 x2 y2
    paint_rect metal1 $x1 $y2 $x2 $rail_y

    # ANODE
    lassign [dict get $string emitter1] x1 y1 x2 y2
    via1_area [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    set anode [list 0 $y1 $x2 $y2]
    paint_rect metal2 {*}$anode

    lassign [dict get $string ring] x1 y1 x2 y2
    set width [expr {$x2 + $margin}]
    set height [expr {$resistor_y + 0.5 + 0.18 + $margin}]
    set iovss [list $x1 $y1 $x2 [expr {$y1 + 0.5}]]
    return [dict create anode $anode trig $trig_port iovdd $iovdd iovss $iovss \
                cathode $cathode p1_drain $p1_drain half $half gate $gate \
                string $string width $width height $height]
}

# LABELS AND OUTPUT
# The inner nets are plain labels, so the extracted netlist keeps their names
# for the benches without making them pins.

proc finish_trigger_cell {cell drawn build} {
    foreach net {cathode p1_drain half gate} layer {metal2 metal1 metal1 metal1} {
        net_label $net $layer {*}[dict get $drawn $net]
    }

    port_label anode metal2 1 {*}[dict get $drawn anode]
    port_label trig metal2 2 {*}[dict get $drawn trig]
    port_label iovdd metal1 3 {*}[dict get $drawn iovdd]
    port_label iovss metal1 4 {*}[dict get $drawn iovss]

    set_boundary 0 0 [dict get $drawn width] [dict get $drawn height]
    write_cell $cell $build
}
