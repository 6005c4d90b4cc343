set here [file dirname [file normalize [info script]]]
foreach part {draw devices pullup} {
    source [file join $here lib $part.tcl]
}
package require json

set cell oltrig_pullup
set build [file normalize [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]]

# TEMPLATE BAND
# The pad places the cell over its nwell1 band, so the size, the well
# overhang and the rim of the tap come from the template.
set channel [open [file join $here .. template padring.json]]
set template [::json::json2dict [read $channel]]
close $channel
foreach band [dict get $template edge_bands] {
    if {[dict get $band band] eq "nwell1"} {
        set edge([dict get $band layer]) $band
    }
}
set width [dict get $template pad_cell_width]
set band_bottom [dict get $edge(NWell) y0]
set height [expr {[dict get $edge(NWell) y1] - $band_bottom}]
set overhang [dict get $edge(NWell) overhang]
set rim [expr {[dict get $edge(Activ) y0] - $band_bottom}]
if {abs([dict get $edge(NWell) y1] - [dict get $edge(Activ) y1] - $rim) > 1e-6} {
    error "the nwell1 tap is not centred in its well"
}

# PULL-UP SIZE
# One finger sources 61 uA per um at VDDIO - 0.4 V (tt, 27 C, VDDIO 3.3 V,
# gate at 0 V), so eight 10 um fingers, 80 um in all, give 4.9 mA against
# the 4 mA drive row and leave margin for corners and wiring.
set fingers 8
set finger_width 10.0
set length 0.5

# At the 6 mA limit a strip between two fingers carries 1.5 mA. Its Metal2
# is 1.2 um wide against Metal2's 2 mA per um, and two Via1 columns run the
# length of the finger.
set strip 1.0
set strip_metal 1.2
set via_width 0.62
set array_width [expr {$fingers * ($strip + $length) + $strip}]

# SMALL DEVICES
# Three rows share two gates. The lower row holds XWELL_SUPPLY and XWELL_PAD,
# the upper XPASS_P and XTRACK and the sense row XSENSE_DOWN and XSENSE, so
# the left gate is on pad in all three and the right gate on iovdd. The reset
# row on top holds XPASS_SENSE and XRESET on gates of their own, sense on the
# left and gate on the right. Its drive and gate strips lie under the lines
# that leave the upper row.
set small_strip 0.6
set small_length 0.5
set supply_width 2.0
set track_width 4.0
set sense_width 2.0
set row_gap 1.0
set pass_width 4.0
set pass_length 0.6
set column_width [expr {3 * $small_strip + 2 * $small_length}]

# GUARD RINGS
# The P+ ring stands NW.f1 from both wells and keeps them 2.04 um apart,
# over NW.b1. Each well is wide enough for the DRC deck to put nBuLay 1 um
# inside it, and at this gap the two nBuLay regions are 4.04 um apart (NBL.c)
# and each lies 3.04 um from the other well (NBL.d).
set ring 0.8
set ring_gap [rule NW.f1]
set well_gap [expr {2 * $ring_gap + $ring}]

# BUSES AND LINES
set bus 4.0
set line 0.4

# PLACEMENT
# The floating well holds the pull-up, the small devices to its right and
# the well tie under both. The column of small devices is taller than the
# pull-up and sets the top of the well. The pass nMOS stands above the
# column, outside the well. The hole sits low in the band, so the pad bus
# that leaves the bottom edge is short.
set column_gap 0.8
set via_room 1.0
set tie 0.3
set tie_space 0.5
set pass_space 0.6
set hole_width [expr {2 * $well_gap + [rule NW.c1] + $array_width + $column_gap + $column_width + $via_room + [rule NW.e1]}]
set hole_left [on_grid [expr {($width - $hole_width) / 2.0}]]
set hole_bottom 3.0

set well_left [expr {$hole_left + $well_gap}]
set array_x [expr {$well_left + [rule NW.c1]}]
set column_x [expr {$array_x + $array_width + $column_gap}]
set column_right [expr {$column_x + $column_width}]
set tie_right [expr {$column_right + $via_room}]
set well_right [expr {$tie_right + [rule NW.e1]}]
set hole_right [expr {$well_right + $well_gap}]
set pass_x [expr {$column_x - 0.6}]

set well_bottom [expr {$hole_bottom + $well_gap}]
set tie_y [expr {$well_bottom + [rule NW.e1]}]
set array_y [expr {$tie_y + $tie + $tie_space}]
set array_top [expr {$array_y + $finger_width}]
set bar_y [expr {$array_top + 0.25}]
set bar_top [expr {$bar_y + 0.4}]
set upper_y [expr {$array_y + $supply_width + $row_gap}]
set upper_top [expr {$upper_y + $track_width}]
set sense_y [expr {$upper_top + $row_gap}]
set sense_top [expr {$sense_y + $sense_width}]
set reset_y [expr {$sense_top + $row_gap}]
set reset_top [expr {$reset_y + $sense_width}]
set well_top [expr {$reset_top + [rule NW.c1]}]
set pass_y [expr {$well_top + [rule NW.d1]}]
set pass_top [expr {$pass_y + 2 * $small_strip + $pass_length}]
set ring_top [expr {$pass_top + $pass_space + $ring}]
set hole_top [expr {$ring_top + $ring_gap}]

begin_cell $cell

# OUTER RING
# The iovdd tap fills the band round the hole, as in the kit's pads, so the
# N+ guard stands right at the hole and iovdd has the whole band to reach
# both side edges.
tap_band $width $height $overhang $rim [list $hole_left $hole_bottom $hole_right $hole_top]

# INNER RING
set ring_x [expr {$hole_left + $ring_gap}]
set ring_y [expr {$hole_bottom + $ring_gap}]
substrate_ring $ring_x $ring_y [expr {$hole_right - $ring_gap}] $ring_top $ring

# FLOATING WELL
paint_rect nwell $well_left $well_bottom $well_right $well_top
set enclosure [rule Cnt.c]
contact_row hvnsd hvnsc [expr {$array_x + $enclosure}] [expr {$tie_y + $enclosure}] [expr {$tie_right - $enclosure}] [expr {$tie_y + $tie - $enclosure}]
paint_rect metal1 $array_x $tie_y $tie_right [expr {$tie_y + $tie}]

# PULL-UP
place_frame $array_x $array_y
set pullup [finger_row p $finger_width $length $fingers $strip]
set strips [dict get $pullup strips]
set channels [dict get $pullup channels]
set last_source [lindex $strips end]

# Gate bar
foreach channel $channels {
    lassign $channel x1 y1 x2 y2
    paint_rect poly $x1 [expr {$y1 - [rule Gat.c]}] $x2 $bar_top
}
set gate_left [lindex $channels 0 0]
set gate_right [lindex $channels end 2]
paint_rect poly $gate_left $bar_y $gate_right $bar_top
contact_row poly pc [expr {$gate_left + $enclosure}] [expr {$bar_y + 0.12}] [expr {$gate_right - $enclosure}] [expr {$bar_y + 0.28}]

# Sources up, drains down
set bus_y [expr {$array_top + 0.3}]
set bar_high [expr {$array_y - 0.15}]
set index 0
foreach box $strips {
    lassign $box x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    via1_area [expr {$middle - $via_width / 2.0}] [expr {$array_y + 0.2}] [expr {$middle + $via_width / 2.0}] [expr {$array_top - 0.2}]
    set left [expr {$middle - $strip_metal / 2.0}]
    set right [expr {$middle + $strip_metal / 2.0}]
    if {$index % 2 == 0} {
        paint_rect metal2 $left [expr {$array_y + 0.15}] $right [expr {$bus_y + 1.0}]
    } else {
        paint_rect metal2 $left $bar_high $right [expr {$array_top - 0.15}]
    }
    incr index
}

# SMALL DEVICES
place_frame $column_x $array_y
set lower [dict get [finger_row p $supply_width $small_length 2 $small_strip] strips]
place_frame $column_x $upper_y
set upper [dict get [finger_row p $track_width $small_length 2 $small_strip] strips]
place_frame $column_x $sense_y
set sense_row [dict get [finger_row p $sense_width $small_length 2 $small_strip] strips]
place_frame $column_x $reset_y
set reset_row [dict get [finger_row p $sense_width $small_length 2 $small_strip] strips]

set pad_gate [expr {$column_x + $small_strip + $small_length / 2.0}]
set iovdd_gate [expr {$pad_gate + $small_strip + $small_length}]
set half [expr {$small_length / 2.0}]
paint_rect poly [expr {$pad_gate - $half}] [expr {$array_y - [rule Gat.c]}] [expr {$pad_gate + $half}] [expr {$sense_top + [rule Gat.c]}]
paint_rect poly [expr {$iovdd_gate - $half}] [expr {$array_y - [rule Gat.c]}] [expr {$iovdd_gate + $half}] [expr {$sense_top + [rule Gat.c]}]

# The reset row's sense gate starts 0.27 um above the end of the pad gate,
# over Gat.b, so its contact fits in the gap below the row.
set sense_contact [expr {$sense_top + 0.6}]
paint_rect poly [expr {$pad_gate - $half}] [expr {$sense_contact - 0.15}] [expr {$pad_gate + $half}] [expr {$reset_top + [rule Gat.c]}]
paint_rect poly [expr {$iovdd_gate - $half}] [expr {$reset_y - [rule Gat.c]}] [expr {$iovdd_gate + $half}] [expr {$reset_top + 0.65}]

# The pad gate is contacted between the lower and upper rows and joins the
# pad strips on its right. The iovdd gate is contacted above the upper row
# and joins the last pull-up source and the sense row's iovdd strip.
set gap_middle [expr {$array_y + $supply_width + $row_gap / 2.0}]
paint_rect pc [expr {$pad_gate - 0.08}] [expr {$gap_middle - 0.08}] [expr {$pad_gate + 0.08}] [expr {$gap_middle + 0.08}]
lassign [lindex $lower 2] x1 y1 x2 y2
paint_rect metal1 $x1 $y1 $x2 [lindex $upper 2 3]
paint_rect metal1 [expr {$pad_gate - 0.13}] [expr {$gap_middle - 0.2}] $x2 [expr {$gap_middle + 0.2}]

set contact_y [expr {$upper_top + 0.42}]
paint_rect pc [expr {$iovdd_gate - 0.08}] $contact_y [expr {$iovdd_gate + 0.08}] [expr {$contact_y + 0.16}]
paint_rect metal1 [lindex $last_source 0] [expr {$upper_top + 0.3}] [expr {$iovdd_gate + 0.13}] [expr {$upper_top + 0.7}]
lassign [lindex $sense_row 0] x1 y1 x2 y2
paint_rect metal1 $x1 [expr {$upper_top + 0.3}] $x2 $y1

# Sense
# The middle strip of the sense row, the right strip of the reset row and
# the reset row's left gate meet in the gap between the two rows.
paint_rect pc [expr {$pad_gate - 0.08}] [expr {$sense_contact - 0.08}] [expr {$pad_gate + 0.08}] [expr {$sense_contact + 0.08}]
lassign [lindex $sense_row 1] x1 y1 x2 y2
paint_rect metal1 $x1 $y2 $x2 $sense_contact
lassign [lindex $reset_row 2] x1 y1 x2 y2
paint_rect metal1 $x1 $sense_contact $x2 $y1
set sense_strap [list [expr {$pad_gate - 0.13}] [expr {$sense_contact - 0.2}] $x2 [expr {$sense_contact + 0.2}]]
paint_rect metal1 {*}$sense_strap
net_label sense metal1 {*}$sense_strap

# Supply and well straps
lassign [lindex $lower 0] x1 y1 x2 y2
paint_rect metal1 [lindex $last_source 2] [expr {$array_y + 0.3}] $x1 [expr {$array_y + 1.7}]
lassign [lindex $lower 1] x1 y1 x2 y2
paint_rect metal1 $x1 [expr {$tie_y + $tie}] $x2 $y2

# PASS NMOS
# It is turned, so the drive and gate lines cross both of its strips on
# their way up and each drops onto its own. The gate reaches the iovdd bus
# on Metal1.
place_frame $pass_x $pass_y 1
finger_row n $pass_width $pass_length 1 $small_strip
set channel_low [expr {$pass_y + $small_strip}]
paint_rect poly [expr {$pass_x - 0.69}] $channel_low [expr {$pass_x + $pass_width + [rule Gat.c]}] [expr {$channel_low + $pass_length}]
set pass_gate [expr {$channel_low + $pass_length / 2.0}]
paint_rect pc [expr {$pass_x - 0.62}] [expr {$pass_gate - 0.08}] [expr {$pass_x - 0.46}] [expr {$pass_gate + 0.08}]
set bus_tap [expr {[lindex $last_source 0] + 0.2}]
paint_rect metal1 $bus_tap [expr {$pass_gate - 0.2}] [expr {$pass_x - 0.41}] [expr {$pass_gate + 0.2}]
via1_area [expr {$bus_tap + 0.05}] [expr {$pass_gate - 0.1}] [expr {$bus_tap + 0.25}] [expr {$pass_gate + 0.1}]

# IOVDD BUS
# The bus covers every pull-up source and drops onto the tap fill above the
# hole through a Via1 array.
set bus_left [expr {[lindex $strips 0 0] + ($strip - $strip_metal) / 2.0}]
set bus_right [expr {[lindex $last_source 2] + ($strip_metal - $strip) / 2.0}]
set bus_top [expr {$hole_top + [rule NW.e] + $bus + 0.3}]
paint_rect metal2 $bus_left $bus_y $bus_right $bus_top
via1_area [expr {$bus_left + 0.3}] [expr {$hole_top + [rule NW.e] + 0.5}] [expr {$bus_right - 0.3}] [expr {$bus_top - 0.3}]

# PAD BUS
# The drains and the pad strips of the small devices meet in a bar, and a
# trunk takes the bar down to the bottom edge.
set pad_middle [expr {$column_right - $small_strip / 2.0}]
set bar_left [expr {[lindex $strips 1 0] + ($strip - $strip_metal) / 2.0}]
set bar_right [expr {$pad_middle + $line / 2.0}]
set bar_low [expr {$bar_high - $bus}]
paint_rect metal2 $bar_left $bar_low $bar_right $bar_high
set trunk_middle [on_grid [expr {($bar_left + $bar_right) / 2.0}]]
set trunk [list [expr {$trunk_middle - $bus / 2.0}] 0 [expr {$trunk_middle + $bus / 2.0}] $bar_low]
paint_rect metal2 {*}$trunk

via1_area [expr {$pad_middle - 0.1}] [expr {$array_y + 0.2}] [expr {$pad_middle + 0.1}] [expr {$array_y + $supply_width - 0.2}]
via1_area [expr {$pad_middle - 0.1}] [expr {$upper_y + 0.2}] [expr {$pad_middle + 0.1}] [expr {$upper_top - 0.2}]
paint_rect metal2 [expr {$pad_middle - $line / 2.0}] $bar_high [expr {$pad_middle + $line / 2.0}] [expr {$upper_top - 0.15}]

# LINES TO THE TOP EDGE
set drive_middle [expr {$column_x + $small_strip / 2.0}]
set gate_middle [expr {$drive_middle + $small_strip + $small_length}]
set well_middle [expr {$column_right + $via_room / 2.0}]

foreach middle [list $drive_middle $gate_middle] {
    via1_area [expr {$middle - 0.1}] [expr {$upper_y + 0.2}] [expr {$middle + 0.1}] [expr {$upper_top - 0.2}]
    via1_area [expr {$middle - 0.1}] [expr {$reset_y + 0.2}] [expr {$middle + 0.1}] [expr {$reset_top - 0.2}]
    paint_rect metal2 [expr {$middle - $line / 2.0}] [expr {$upper_y + 0.15}] [expr {$middle + $line / 2.0}] $height
}
via1_area [expr {$drive_middle - 0.1}] [expr {$pass_y + 0.2}] [expr {$drive_middle + 0.1}] [expr {$pass_y + 0.4}]
via1_area [expr {$gate_middle - 0.1}] [expr {$pass_top - 0.4}] [expr {$gate_middle + 0.1}] [expr {$pass_top - 0.2}]

# Gate strap
# The column rises past the gate bar, so the strap climbs between the
# pull-up and the column to the reset row's gate contact, which joins the
# gate strip under the gate line. The riser runs beside the reset row's
# 0.6 um strip, so it stands M1.e from the column.
set riser_right [expr {$column_x - [rule M1.e]}]
set riser_left [expr {$riser_right - $line}]
paint_rect metal1 $gate_left [expr {$array_top + 0.2}] $riser_right [expr {$array_top + 0.7}]
paint_rect metal1 $riser_left [expr {$array_top + 0.2}] $riser_right [expr {$reset_top + 0.7}]
paint_rect pc [expr {$iovdd_gate - 0.08}] [expr {$reset_top + 0.42}] [expr {$iovdd_gate + 0.08}] [expr {$reset_top + 0.58}]
paint_rect metal1 $riser_left [expr {$reset_top + 0.3}] [expr {$iovdd_gate + 0.13}] [expr {$reset_top + 0.7}]
lassign [lindex $reset_row 1] x1 y1 x2 y2
paint_rect metal1 $x1 $y2 $x2 [expr {$reset_top + 0.3}]

# Well from the tie and the sense row
via1_area [expr {$well_middle - 0.1}] [expr {$tie_y + 0.05}] [expr {$well_middle + 0.1}] [expr {$tie_y + 0.25}]
paint_rect metal2 [expr {$well_middle - $line / 2.0}] $tie_y [expr {$well_middle + $line / 2.0}] $height
lassign [lindex $sense_row 2] x1 y1 x2 y2
paint_rect metal1 $x2 [expr {$sense_y + 0.3}] [expr {$well_middle + 0.15}] [expr {$sense_top - 0.3}]
via1_area [expr {$well_middle - 0.1}] [expr {$sense_y + 0.3}] [expr {$well_middle + 0.1}] [expr {$sense_top - 0.3}]

# IOVSS STRIP
# Metal2 over the left side of the P+ ring, where the pad drops Via2 from
# its iovss bus.
paint_rect metal2 $ring_x $ring_y [expr {$ring_x + $ring}] $ring_top
via1_area [expr {$ring_x + 0.3}] [expr {$ring_y + 0.3}] [expr {$ring_x + 0.5}] [expr {$ring_top - 0.3}]

# PORTS
port_label pad metal2 1 [lindex $trunk 0] 0 [lindex $trunk 2] 1.0
foreach {name middle} [list drive $drive_middle gate $gate_middle well $well_middle] index {2 3 4} {
    port_label $name metal2 $index [expr {$middle - $line / 2.0}] [expr {$height - 1.0}] [expr {$middle + $line / 2.0}] $height
}
port_label iovdd metal1 5 0 [expr {$height / 2.0 - 0.5}] 1.0 [expr {$height / 2.0 + 0.5}]
port_label iovss metal2 6 $ring_x [expr {$ring_y + 1.0}] [expr {$ring_x + $ring}] [expr {$ring_y + 2.0}]

set_boundary 0 0 $width $height
write_cell $cell $build
quit -noprompt
