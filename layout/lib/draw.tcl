source [file join [file dirname [file normalize [info script]]] rules.tcl]

# DRAWING PRIMITIVES
# Coordinates are in um. Every rectangle is snapped to the 5 nm grid before it
# is painted, because Magic silently rounds off-grid boxes.

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc to_um {value} {
    return "[on_grid $value]um"
}

proc paint_rect {layer x1 y1 x2 y2} {
    box [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
    paint $layer
}

proc erase_rect {layer x1 y1 x2 y2} {
    box [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
    erase $layer
}

# CONTACT ROWS
# A Magic contact area is flush with its Metal1, so Metal1 is painted 50 nm
# past the ends of the row to meet M1.c1.

proc contact_row {diffusion contact x1 y1 x2 y2} {
    set enclosure [rule Cnt.c]
    set endcap [rule M1.c1]
    paint_rect $diffusion [expr {$x1 - $enclosure}] [expr {$y1 - $enclosure}] [expr {$x2 + $enclosure}] [expr {$y2 + $enclosure}]
    paint_rect $contact $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        paint_rect metal1 [expr {$x1 - $endcap}] $y1 [expr {$x2 + $endcap}] $y2
    } else {
        paint_rect metal1 $x1 [expr {$y1 - $endcap}] $x2 [expr {$y2 + $endcap}]
    }
}

# Via1 areas narrower than 0.20 um get no cut in the GDS, so every via area
# is at least that wide.
proc via1_area {x1 y1 x2 y2} {
    if {$x2 - $x1 < 0.2 - 1e-9 || $y2 - $y1 < 0.2 - 1e-9} {
        error "via1 area [list $x1 $y1 $x2 $y2] is under 0.20 um"
    }
    set lower [rule V1.c1]
    set upper [rule M2.c1]
    paint_rect metal1 [expr {$x1 - $lower}] [expr {$y1 - $lower}] [expr {$x2 + $lower}] [expr {$y2 + $lower}]
    paint_rect metal2 [expr {$x1 - $upper}] [expr {$y1 - $upper}] [expr {$x2 + $upper}] [expr {$y2 + $upper}]
    paint_rect via1 $x1 $y1 $x2 $y2
}

# PORTS

proc port_label {name layer index x1 y1 x2 y2} {
    box [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
    label $name c $layer
    port $name make $index
    port $name class inout
}

# CELL FRAME

proc begin_cell {name} {
    drc off
    snap internal
    load $name -silent
    select top cell
    erase *
}

proc set_boundary {x1 y1 x2 y2} {
    box [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
    property FIXED_BBOX [box values]
}

# Magic names a cell after the path given to save or gds write, so each
# output is written from inside its own folder.
proc write_cell {name build} {
    set here [pwd]
    file mkdir [file join $build mag] [file join $build gds]
    cd [file join $build mag]
    save $name
    cd [file join $build gds]
    gds write $name
    cd $here
}
