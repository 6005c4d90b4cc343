# SUBSTRATE RING
# A closed P+ ring under Metal1, with a contact row along every side. The
# side rows stop short of the top and bottom rows, so no cut of one row
# comes closer than Cnt.b to a cut of another. Returns the four sides,
# bottom, top, left and right.

proc substrate_ring {x1 y1 x2 y2 ring} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $ring}]] \
        [list $x1 [expr {$y2 - $ring}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $ring}] $y2] \
        [list [expr {$x2 - $ring}] $y1 $x2 $y2]]
    foreach side $sides {
        paint_rect hvpsd {*}$side
        paint_rect metal1 {*}$side
    }

    set inset [expr {($ring - [rule Cnt.a]) / 2.0}]
    set cut [rule Cnt.a]
    foreach y [list [expr {$y1 + $inset}] [expr {$y2 - $inset - $cut}]] {
        contact_row hvpsd hvpsc [expr {$x1 + $inset}] $y [expr {$x2 - $inset}] [expr {$y + $cut}]
    }
    set low [expr {$y1 + $ring + [rule Cnt.b]}]
    set high [expr {$y2 - $ring - [rule Cnt.b]}]
    foreach x [list [expr {$x1 + $inset}] [expr {$x2 - $inset - $cut}]] {
        contact_row hvpsd hvpsc $x $low [expr {$x + $cut}] $high
    }
    return $sides
}

# TAP BAND
# The N-well runs across the cell and past both side edges, with a hole for
# the guarded circuit. Thin-oxide N+ and Metal1 fill the band from the rim
# to NW.e short of the hole. Contact rows run across the band at most 6.5 um
# apart, split where they meet the hole, and a ring of rows stands round the
# hole, so no N+ lies further than LU.d from a contact. Returns the fill.

proc tap_band {width height overhang rim hole} {
    lassign $hole hole_x1 hole_y1 hole_x2 hole_y2
    paint_rect nwell -$overhang 0 [expr {$width + $overhang}] $height
    erase_rect nwell {*}$hole

    # Fill
    set keep [rule NW.e]
    set x1 [expr {$hole_x1 - $keep}]
    set y1 [expr {$hole_y1 - $keep}]
    set x2 [expr {$hole_x2 + $keep}]
    set y2 [expr {$hole_y2 + $keep}]
    set top [expr {$height - $rim}]
    set fill [list \
        [list 0 $rim $width $y1] \
        [list 0 $y2 $width $top] \
        [list 0 $y1 $x1 $y2] \
        [list $x2 $y1 $width $y2]]
    foreach part $fill {
        paint_rect nsubdiff {*}$part
        paint_rect metal1 {*}$part
    }

    # Rows across the band
    set cut [rule Cnt.a]
    set margin 0.3
    set left $margin
    set right [expr {$width - $margin}]
    set near [expr {$margin + $cut}]
    set clear [expr {$near + [rule Cnt.b]}]
    set count [expr {int(ceil(($top - $rim) / 6.5))}]
    set spacing [expr {($top - $rim) / $count}]
    set across {}
    for {set index 0} {$index < $count} {incr index} {
        set y [expr {$rim + ($index + 0.5) * $spacing - $cut / 2.0}]
        if {$y + $cut > $y1 - $clear && $y < $y2 + $clear} {
            contact_row nsubdiff nsubdiffcont $left $y [expr {$x1 - $clear}] [expr {$y + $cut}]
            contact_row nsubdiff nsubdiffcont [expr {$x2 + $clear}] $y $right [expr {$y + $cut}]
        } else {
            contact_row nsubdiff nsubdiffcont $left $y $right [expr {$y + $cut}]
            lappend across [expr {$y + $cut / 2.0}]
        }
    }

    # Slots
    # Slt.c refuses Metal1 over 30 um wide, so a gap splits the fill above
    # and below the hole where it is taller than that. The gap lies between
    # two rows and stops short of the side edges, which keeps the Metal1 band
    # whole there.
    set side 2.0
    foreach {low high} [list $rim $y1 $y2 $top] {
        if {$high - $low <= [rule Slt.c]} {
            continue
        }
        set best {}
        foreach lower [lrange $across 0 end-1] upper [lrange $across 1 end] {
            set middle [expr {($lower + $upper) / 2.0}]
            if {$middle > $low && $middle < $high && ($best eq "" || abs($middle - ($low + $high) / 2.0) < abs($best - ($low + $high) / 2.0))} {
                set best $middle
            }
        }
        erase_rect metal1 $side [expr {$best - 0.5}] [expr {$width - $side}] [expr {$best + 0.5}]
    }

    # Ring round the hole
    foreach y [list [expr {$y1 - $near}] [expr {$y2 + $margin}]] {
        contact_row nsubdiff nsubdiffcont [expr {$x1 - $near}] $y [expr {$x2 + $near}] [expr {$y + $cut}]
    }
    set low [expr {$y1 + [rule Cnt.b]}]
    set high [expr {$y2 - [rule Cnt.b]}]
    foreach x [list [expr {$x1 - $near}] [expr {$x2 + $margin}]] {
        contact_row nsubdiff nsubdiffcont $x $low [expr {$x + $cut}] $high
    }
    return $fill
}
