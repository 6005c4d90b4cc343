# TRIGGER CIRCUIT
# The diode string lies along the bottom. Above it, from right to left, stand
# P1 over the cathode end of the string, the series device, N1 and the two
# divider devices, with the gate resistor across the top. Everything above
# the string is placed from the cathode riser, so the three cells differ only
# in the string and in their width. Returns the port and net boxes and the
# cell size.

proc trigger_circuit {diodes} {
    global diode_pitch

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
    set n1_x [expr {$series_x - 3.02}]
    set bottom_x [expr {$n1_x - 2.08}]
    set top_x [expr {$bottom_x - 3.54}]
    set divider_y [expr {$well_bottom + 12.96}]
    set gate_y [expr {$mos_top + 0.88}]
    set resistor_y [expr {$divider_y + 2.44}]
    set resistor_x [expr {$p1_x - 20.53}]

    # DEVICES
    set string [diode_string $diodes $string_x $string_y]
    place_frame $p1_x $mos_y 0 1
    set p1 [hv_mos p 10.0 0.5]
    place_frame $series_x $mos_y 0 1
    set series [hv_mos p 10.0 0.5]
    place_frame $n1_x [expr {$mos_top - 2.0}]
    set n1 [hv_mos n 2.0 0.6]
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
    set trig [list [lindex [dict get $n1 drain] 0] [expr {$mos_top - 1.98}] [lindex [dict get $series drain] 2] [expr {$mos_top - 0.02}]]
    paint_rect metal1 {*}$trig
    lassign [dict get $series drain] x1 y1 x2 y2
    set trig_low [expr {$mos_y + 2.5}]
    via1_area [expr {$x1 + 0.05}] $trig_low [expr {$x2 - 0.05}] [expr {$trig_low + 3.0}]
    set trig_port [list 0 [expr {$trig_low - 0.05}] $x2 [expr {$trig_low + 3.05}]]
    paint_rect metal2 {*}$trig_port

    # GATE
    set gate [list [lindex [dict get $n1 gate] 0] $gate_y [lindex [dict get $p1 gate] 2] [expr {$gate_y + 0.5}]]
    paint_rect metal1 {*}$gate
    lassign [dict get $n1 gate] x1 y1 x2 y2
    paint_rect metal1 $x1 $y1 $x2 $gate_y
    lassign [dict get $p1 gate] x1 y1 x2 y2
    paint_rect metal1 $x1 $y1 $x2 [lindex $gate_pad 3]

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
    # N1's source and the lower divider device reach the top of the collector
    # ring over one strip left of N1.
    lassign [dict get $n1 source] x1 y1 x2 y2
    set iovss [list [expr {$x2 - 0.8}] [expr {[lindex [dict get $string ring] 3] - 0.5}] $x2 $y2]
    paint_rect metal1 {*}$iovss
    lassign [dict get $bottom gate] x1 y1 x2 y2
    set drain_low [lindex [dict get $bottom drain] 1]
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
