# DEVICE FRAME
# Devices are drawn in their own coordinates, u along the channel and v across
# it. A frame places that origin, mirrors u and turns u upwards as asked.

set frame {0 0 0 0}

proc place_frame {x y {turned 0} {mirrored 0}} {
    global frame
    set frame [list $x $y $turned $mirrored]
}

proc frame_box {u1 v1 u2 v2} {
    global frame
    lassign $frame x y turned mirrored
    if {$mirrored} {
        lassign [list [expr {-$u2}] [expr {-$u1}]] u1 u2
    }
    if {$turned} {
        return [list [expr {$x + $v1}] [expr {$y + $u1}] [expr {$x + $v2}] [expr {$y + $u2}]]
    }
    return [list [expr {$x + $u1}] [expr {$y + $v1}] [expr {$x + $u2}] [expr {$y + $v2}]]
}

proc frame_rect {layer u1 v1 u2 v2} {
    paint_rect $layer {*}[frame_box $u1 $v1 $u2 $v2]
}

proc frame_contacts {diffusion contact u1 v1 u2 v2} {
    contact_row $diffusion $contact {*}[frame_box $u1 $v1 $u2 $v2]
}

proc net_label {name layer x1 y1 x2 y2} {
    box [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
    label $name c $layer
}

# THICK-OXIDE MOS
# One finger with its gate contact beyond the top of the active. The tie sits
# under the active ("below") or past the source ("beyond"). A well wider than
# 3 um in both directions gets an nBuLay of its own in the DRC deck, so the
# tie never widens the well of a tall device. Returns the metal boxes.

proc hv_mos {kind width length {tie below} {gate_at {}}} {
    set sd 0.34
    set far [expr {$length + $sd}]
    if {$gate_at eq ""} {
        set gate_at [expr {$length / 2.0}]
    }
    if {$kind eq "p"} {
        lassign {hvpdiff hvpdc hvpmos hvnsd hvnsc} diffusion contact channel tie_diffusion tie_contact
    } else {
        lassign {hvndiff hvndc hvnmos hvpsd hvpsc} diffusion contact channel tie_diffusion tie_contact
    }

    # Active and gate
    frame_rect $diffusion -$sd 0 0 $width
    frame_rect $diffusion $length 0 $far $width
    frame_rect $channel 0 0 $length $width
    frame_rect poly 0 -0.18 $length [expr {$width + 0.18}]
    frame_rect poly [expr {min(0, $gate_at - 0.21)}] $width [expr {max($length, $gate_at + 0.21)}] [expr {$width + 0.37}]
    frame_rect pc [expr {$gate_at - 0.14}] [expr {$width + 0.14}] [expr {$gate_at + 0.14}] [expr {$width + 0.3}]
    set gate [frame_box [expr {$gate_at - 0.16}] [expr {$width + 0.14}] [expr {$gate_at + 0.16}] [expr {$width + 0.46}]]
    paint_rect metal1 {*}$gate

    # Source and drain, each with 0.5 um of Metal1 widened away from the gate
    set top [expr {$width - 0.07}]
    frame_contacts $diffusion $contact -0.27 0.07 -0.11 $top
    frame_contacts $diffusion $contact [expr {$length + 0.11}] 0.07 [expr {$length + 0.27}] $top
    set source [frame_box -0.61 0.02 -0.11 [expr {$width - 0.02}]]
    set drain [frame_box [expr {$length + 0.11}] 0.02 [expr {$length + 0.61}] [expr {$width - 0.02}]]

    # Tie and well
    if {$tie eq "below"} {
        frame_contacts $tie_diffusion $tie_contact -0.27 -0.73 [expr {$length + 0.27}] -0.57
        set source [frame_box -0.61 -0.73 -0.11 [expr {$width - 0.02}]]
        set well [frame_box -[expr {$sd + 0.62}] -1.42 [expr {$far + 0.62}] [expr {$width + 0.62}]]
    } else {
        frame_contacts $tie_diffusion $tie_contact -0.92 0.07 -0.76 $top
        set source [frame_box -0.92 0.02 -0.11 [expr {$width - 0.02}]]
        set well [frame_box -1.61 -0.62 [expr {$far + 0.62}] [expr {$width + 0.62}]]
    }
    paint_rect metal1 {*}$source
    paint_rect metal1 {*}$drain
    if {$kind eq "p"} {
        paint_rect nwell {*}$well
    }
    return [dict create source $source drain $drain gate $gate well $well]
}

# FINGER ROW
# Gates stand side by side in the frame of devices.tcl, and each pair of
# neighbours shares the strip between them. A strip wide enough for two
# contact columns gets two. Every strip gets its Metal1, and poly beyond the
# active, vias and straps are left to the caller. Returns the strips' Metal1
# and the channels, in cell coordinates.

proc finger_row {kind width length gates strip} {
    if {$kind eq "p"} {
        lassign {hvpdiff hvpdc hvpmos} diffusion contact channel
    } else {
        lassign {hvndiff hvndc hvnmos} diffusion contact channel
    }
    set pair [expr {2 * [rule Cnt.a] + [rule Cnt.b]}]
    set columns [expr {$strip >= $pair + 2 * [rule Cnt.f] ? $pair : [rule Cnt.a]}]
    set enclosure [rule Cnt.c]
    set inset [expr {$enclosure - [rule M1.c1]}]

    set strips {}
    set channels {}
    for {set index 0} {$index <= $gates} {incr index} {
        set u1 [expr {$index * ($strip + $length)}]
        set u2 [expr {$u1 + $strip}]
        set middle [expr {($u1 + $u2) / 2.0}]
        frame_rect $diffusion $u1 0 $u2 $width
        frame_contacts $diffusion $contact [expr {$middle - $columns / 2.0}] $enclosure [expr {$middle + $columns / 2.0}] [expr {$width - $enclosure}]
        set metal [frame_box $u1 $inset $u2 [expr {$width - $inset}]]
        paint_rect metal1 {*}$metal
        lappend strips $metal
        if {$index < $gates} {
            frame_rect $channel $u2 0 [expr {$u2 + $length}] $width
            lappend channels [frame_box $u2 0 [expr {$u2 + $length}] $width]
        }
    }
    return [dict create strips $strips channels $channels]
}

# RPPD
# A straight bar along x from its left head. Magic leaves EXTBlock out of its
# GDS, and without it the bar reads back as plain poly, so the block is given
# as a mask hint over the whole poly plus 0.18 um (Rppd.d). The contacts stand
# exactly 0.20 um from the SalBlock (Rppd.c). Returns the two contact pads.

proc rppd_bar {x y width length} {
    set right [expr {$x + $length}]
    paint_rect poly [expr {$x - 0.43}] $y $x [expr {$y + $width}]
    paint_rect poly $right $y [expr {$right + 0.43}] [expr {$y + $width}]
    paint_rect pres $x $y $right [expr {$y + $width}]

    set middle [expr {$y + $width / 2.0}]
    set pads {}
    foreach centre [list [expr {$x - 0.28}] [expr {$right + 0.28}]] {
        paint_rect pc [expr {$centre - 0.08}] [expr {$middle - 0.08}] [expr {$centre + 0.08}] [expr {$middle + 0.08}]
        set pad [list [expr {$centre - 0.2}] [expr {$middle - 0.2}] [expr {$centre + 0.2}] [expr {$middle + 0.2}]]
        paint_rect metal1 {*}$pad
        lappend pads $pad
    }

    box [to_um [expr {$x - 0.61}]] [to_um [expr {$y - 0.18}]] [to_um [expr {$right + 0.61}]] [to_um [expr {$y + $width + 0.18}]]
    property MASKHINTS_EXTBLOCK [box values]
    return $pads
}
