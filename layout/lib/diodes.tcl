# PNP DIODE STRING
# Each unit is a pnpMPA standing upright: emitter 0.7 x 2.0 um, base well
# 2.34 x 3.64 um, the size that the kit's generator draws. Magic's GDS reader
# finds a pnp only in a base well whose nBuLay is under 2.28 um wide, so the
# well must not grow. Neighbouring bases are on different nets and their
# nBuLay stand 3.20 um apart (NBL.c), which sets the pitch.

set diode_pitch 5.02
set diode_ring 0.5
set diode_margin [expr {$diode_ring + 0.7}]

proc diode_origin {x y index} {
    global diode_pitch diode_margin
    return [list [expr {$x + $diode_margin + $index * $diode_pitch}] [expr {$y + $diode_margin}]]
}

proc diode_unit {x y} {
    paint_rect pnp $x $y [expr {$x + 2.34}] [expr {$y + 3.64}]

    # Base ring
    paint_rect nsubdiff [expr {$x + 0.31}] [expr {$y + 0.31}] [expr {$x + 2.03}] [expr {$y + 0.61}]
    paint_rect nsubdiff [expr {$x + 0.31}] [expr {$y + 3.03}] [expr {$x + 2.03}] [expr {$y + 3.33}]
    paint_rect nsubdiff [expr {$x + 0.31}] [expr {$y + 0.31}] [expr {$x + 0.61}] [expr {$y + 3.33}]
    paint_rect nsubdiff [expr {$x + 1.73}] [expr {$y + 0.31}] [expr {$x + 2.03}] [expr {$y + 3.33}]

    # Base contacts
    # The ring has no contacts along its top, where the emitter Metal1 leaves
    # the base metal, which is a U open upwards.
    contact_row nsubdiff nsubdiffcont [expr {$x + 0.38}] [expr {$y + 0.38}] [expr {$x + 0.54}] [expr {$y + 3.26}]
    contact_row nsubdiff nsubdiffcont [expr {$x + 1.8}] [expr {$y + 0.38}] [expr {$x + 1.96}] [expr {$y + 3.26}]
    contact_row nsubdiff nsubdiffcont [expr {$x + 0.72}] [expr {$y + 0.38}] [expr {$x + 1.62}] [expr {$y + 0.54}]
    paint_rect metal1 [expr {$x + 0.04}] [expr {$y + 0.04}] [expr {$x + 0.54}] [expr {$y + 3.31}]
    paint_rect metal1 [expr {$x + 1.8}] [expr {$y + 0.04}] [expr {$x + 2.3}] [expr {$y + 3.31}]
    paint_rect metal1 [expr {$x + 0.04}] [expr {$y + 0.04}] [expr {$x + 2.3}] [expr {$y + 0.54}]

    # Emitter
    contact_row pdiff pdiffc [expr {$x + 0.89}] [expr {$y + 0.89}] [expr {$x + 1.45}] [expr {$y + 2.75}]
}

# Units run left to right from the anode. Each base feeds the next emitter
# over a Metal1 link above the wells, and every collector is the substrate,
# tied by a P+ ring with a rung between units. The rung Metal1 stops under
# the links. Returns the metal of each emitter and base, and the ring.

proc diode_string {count x y} {
    global diode_pitch diode_ring
    set last [expr {$count - 1}]
    lassign [diode_origin $x $y $last] last_x base_y
    set right [expr {$last_x + 2.34 + 0.7 + $diode_ring}]
    set top [expr {$base_y + 3.64 + 0.7 + $diode_ring}]
    set result [dict create ring [list $x $y $right $top]]

    # Units and links
    for {set index 0} {$index < $count} {incr index} {
        lassign [diode_origin $x $y $index] unit_x unit_y
        diode_unit $unit_x $unit_y
        set number [expr {$index + 1}]
        dict set result emitter$number [list [expr {$unit_x + 0.89}] [expr {$unit_y + 0.84}] [expr {$unit_x + 1.45}] [expr {$unit_y + 4.05}]]
        dict set result base$number [list [expr {$unit_x + 1.8}] [expr {$unit_y + 0.04}] [expr {$unit_x + 2.3}] [expr {$unit_y + 3.31}]]
        paint_rect metal1 [expr {$unit_x + 0.89}] [expr {$unit_y + 2.8}] [expr {$unit_x + 1.45}] [expr {$unit_y + 4.05}]
        if {$index > 0} {
            paint_rect metal1 [expr {$unit_x - $diode_pitch + 1.8}] [expr {$unit_y + 3.55}] [expr {$unit_x + 1.45}] [expr {$unit_y + 4.05}]
            paint_rect metal1 [expr {$unit_x - $diode_pitch + 1.8}] [expr {$unit_y + 3.31}] [expr {$unit_x - $diode_pitch + 2.3}] [expr {$unit_y + 3.55}]
        }
    }

    # Collector ring
    set inner_bottom [expr {$y + $diode_ring}]
    set inner_top [expr {$top - $diode_ring}]
    set collector [list \
        [list $x $y $right $inner_bottom] \
        [list $x $inner_top $right $top] \
        [list $x $y [expr {$x + $diode_ring}] $top] \
        [list [expr {$right - $diode_ring}] $y $right $top]]
    foreach side $collector {
        paint_rect psubdiff {*}$side
        paint_rect metal1 {*}$side
    }
    contact_row psubdiff psubdiffcont [expr {$x + 0.17}] [expr {$y + 0.17}] [expr {$right - 0.17}] [expr {$y + 0.33}]
    contact_row psubdiff psubdiffcont [expr {$x + 0.17}] [expr {$top - 0.33}] [expr {$right - 0.17}] [expr {$top - 0.17}]
    foreach column [list [expr {$x + 0.17}] [expr {$right - 0.33}]] {
        contact_row psubdiff psubdiffcont $column [expr {$base_y - 0.65}] [expr {$column + 0.16}] [expr {$inner_top - 0.21}]
    }

    # Rungs
    for {set index 0} {$index < $last} {incr index} {
        lassign [diode_origin $x $y $index] unit_x unit_y
        set rung [expr {$unit_x + 3.43}]
        paint_rect psubdiff $rung $y [expr {$rung + 0.5}] $top
        contact_row psubdiff psubdiffcont [expr {$rung + 0.17}] [expr {$unit_y - 0.65}] [expr {$rung + 0.33}] [expr {$unit_y + 3.28}]
        paint_rect metal1 $rung $y [expr {$rung + 0.5}] [expr {$unit_y + 3.35}]
        lappend collector [list $rung $y [expr {$rung + 0.5}] $top]
    }

    # Magic grows pSD 0.2 um past the collector P+ only within 1.1 um of a
    # base well, which leaves a 0.08 um pSD notch halfway between two units
    # (pSD.b). A mask hint gives the whole ring and every rung that 0.2 um.
    set hints {}
    foreach side $collector {
        lassign $side x1 y1 x2 y2
        box [to_um [expr {$x1 - 0.2}]] [to_um [expr {$y1 - 0.2}]] [to_um [expr {$x2 + 0.2}]] [to_um [expr {$y2 + 0.2}]]
        lappend hints {*}[box values]
    }
    property MASKHINTS_PSD $hints
    return $result
}
