# STACK FINGER
# Draws oltrig_stack_finger and returns its size and the gate straps that an
# array bridges, in the finger's coordinates.

proc mirror {x1 x2} {
    global centre
    return [list [expr {2 * $centre - $x2}] [expr {2 * $centre - $x1}]]
}

proc paint_mirrored {layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    lassign [mirror $x1 $x2] x1 x2
    paint_rect $layer $x1 $y1 $x2 $y2
}

proc mirror_contacts {diffusion contact x1 y1 x2 y2} {
    contact_row $diffusion $contact $x1 $y1 $x2 $y2
    lassign [mirror $x1 $x2] x1 x2
    contact_row $diffusion $contact $x1 $y1 $x2 $y2
}

proc mirror_vias {x1 y1 x2 y2} {
    via1_area $x1 $y1 $x2 $y2
    lassign [mirror $x1 $x2] x1 x2
    via1_area $x1 $y1 $x2 $y2
}

proc stack_finger {} {
    global centre

    # DIMENSIONS
    # One stacked channel pair sinks 0.10 mA per um of width at 0.4 V (tt, 27 C,
    # VDDIO 3.3 V), so 24 um per channel gives a single driven finger 4.9 mA and
    # leaves margin over the 4 mA class for the extracted drain and source wiring.
    set width 24.0
    set length 0.6
    set shared 0.5

    # BALLAST
    # The drain contacts stand 1.65 um from the top gate. SalBlock covers the
    # drain from the gate to Sal.e short of the contacts, so 1.45 um of
    # unsilicided N+ lies in series with every part of the junction and a
    # snapping channel spreads its current along the width.
    set drain_contact_gap 1.65

    # SALBLOCK AT EVERY GATE EDGE
    # The kit's extraction takes a thick-oxide nFET under the ESD marking for
    # an ESD device only where unsilicided N+ meets both sides of its gate. The
    # blocks overlap each gate edge by as much as leaves Sal.b of silicided poly
    # along the gate, so the gates keep their silicide. The source block is
    # then as narrow as Sal.a allows, and the source contacts stand Sal.e
    # beyond it.
    set salblock_overlap [expr {($length - [rule Sal.b]) / 2.0}]
    set source_block [expr {[rule Sal.a] - $salblock_overlap}]

    # N-WELL RING
    # The well closes round the finger, as wide at the ends as beside the sources,
    # so every path from the trigger strip to the pad's guard ring passes under it.
    # NW.e1 refuses an N+ active that crosses a well edge, so the well cannot run
    # under the source as in the paper. It lies at NW.d1 beyond the source, around
    # an N+ tie that the source metal joins.
    set tie_width [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
    set tie_left [rule NW.e1]
    set ring [expr {$tie_left + $tie_width + [rule NW.e1]}]

    # Left half, from the outer N-well tie to the trigger strip. The right half is
    # the mirror image about the strip centre.
    set source_left [expr {$ring + [rule NW.d1]}]
    set source_contact_left [expr {$source_left + [rule Cnt.c]}]
    set gate_bottom_left [expr {$source_contact_left + [rule Cnt.a] + [rule Sal.e] + $source_block}]
    set shared_left [expr {$gate_bottom_left + $length}]
    set gate_top_left [expr {$shared_left + $shared}]
    set drain_left [expr {$gate_top_left + $length}]
    set drain_contact_left [expr {$drain_left + $drain_contact_gap}]
    set drain_right [expr {$drain_contact_left + [rule Cnt.a] + [rule Cnt.c]}]

    # The strip is 0.25 um of STI from the drain N+ (Act.b, pSD.d).
    set strip_half [expr {[rule Cnt.a] / 2.0 + [rule Cnt.c]}]
    set strip_left [expr {$drain_right + 0.25}]
    set centre [expr {$strip_left + $strip_half}]
    set cell_width [expr {2 * $centre}]

    set bottom [expr {$ring + [rule NW.d1]}]
    set top [expr {$bottom + $width}]
    set row_bottom [expr {$bottom + 0.2}]
    set row_top [expr {$top - 0.2}]
    set cell_top [expr {$top + 3.5}]

    begin_cell oltrig_stack_finger

    # ACTIVE AND GATES
    paint_mirrored hvndiff $source_left $bottom $drain_right $top
    paint_mirrored hvnmos $gate_bottom_left $bottom $shared_left $top
    paint_mirrored hvnmos $gate_top_left $bottom $drain_left $top

    # Each gate is contacted at one end only: the bottom gate below the active
    # and the top gate above it, so the two Metal1 straps never cross. The
    # SalBlock covers every gate end cap by Sal.c, and the poly that leads to
    # the contacts runs Sal.d clear of it.
    set block_reach [expr {[rule Gat.c] + [rule Sal.c]}]
    set lead [expr {[rule Cnt.a] + 2 * [rule Cnt.d]}]
    set bottom_lead [expr {$bottom - $block_reach - [rule Sal.d] - $lead}]
    set top_lead [expr {$top + $block_reach + [rule Sal.d]}]
    paint_mirrored poly $gate_bottom_left $bottom_lead $shared_left $bottom
    paint_mirrored poly $gate_bottom_left $top $shared_left [expr {$top + [rule Gat.c]}]
    paint_mirrored poly [expr {$gate_bottom_left - 0.5}] $bottom_lead $shared_left [expr {$bottom_lead + $lead}]
    paint_mirrored poly $gate_top_left $top $drain_left [expr {$top_lead + $lead}]
    paint_mirrored poly $gate_top_left [expr {$bottom - [rule Gat.c]}] $drain_left $bottom
    paint_mirrored poly $gate_top_left $top_lead [expr {$drain_left + 0.5}] [expr {$top_lead + $lead}]

    # SALBLOCK AND ESD MARKING
    set hints {}
    set blocks [list \
        [expr {$gate_bottom_left - $source_block}] [expr {$gate_bottom_left + $salblock_overlap}] \
        [expr {$shared_left - $salblock_overlap}] [expr {$gate_top_left + $salblock_overlap}] \
        [expr {$drain_left - $salblock_overlap}] [expr {$drain_contact_left - [rule Sal.e]}]]
    foreach {x1 x2} $blocks {
        foreach {left right} [list $x1 $x2 {*}[mirror $x1 $x2]] {
            box [to_um $left] [to_um [expr {$bottom - $block_reach}]] [to_um $right] [to_um [expr {$top + $block_reach}]]
            lappend hints {*}[box values]
        }
    }
    property MASKHINTS_SBLK $hints
    box [to_um $source_left] [to_um $bottom] [to_um [expr {2 * $centre - $source_left}]] [to_um $top]
    property MASKHINTS_ESDID [box values]

    # SOURCE AND DRAIN CONTACTS
    mirror_contacts hvndiff hvndc $source_contact_left $row_bottom [expr {$source_contact_left + [rule Cnt.a]}] $row_top
    mirror_contacts hvndiff hvndc $drain_contact_left $row_bottom [expr {$drain_contact_left + [rule Cnt.a]}] $row_top

    # TRIGGER STRIP
    paint_rect hvpsd [expr {$centre - $strip_half}] [expr {$row_bottom - [rule Cnt.c]}] [expr {$centre + $strip_half}] [expr {$row_top + [rule Cnt.c]}]
    contact_row hvpsd hvpsc [expr {$centre - [rule Cnt.a] / 2.0}] $row_bottom [expr {$centre + [rule Cnt.a] / 2.0}] $row_top

    # N-WELL RING AND TIES
    set ring_top [expr {$top + [rule NW.d1] + $ring}]
    paint_mirrored nwell 0 0 $ring $ring_top
    paint_rect nwell 0 0 $cell_width $ring
    paint_rect nwell 0 [expr {$top + [rule NW.d1]}] $cell_width $ring_top
    mirror_contacts hvnsd hvnsc [expr {$tie_left + [rule Cnt.c]}] $row_bottom [expr {$tie_left + [rule Cnt.c] + [rule Cnt.a]}] $row_top

    # GATE CONTACTS AND STRAPS
    # The top strap runs to both edges, so abutting fingers share gate_top. The
    # bottom strap stops short of them, because the array drives some bottom
    # gates and holds the others off.
    set bottom_gate_contact [expr {$bottom_lead + [rule Cnt.d]}]
    set bottom_strap [list [expr {$gate_bottom_left - 0.48}] $bottom_gate_contact [expr {2 * $centre - $gate_bottom_left + 0.48}] [expr {$bottom_gate_contact + 0.16}]]
    paint_mirrored pc [expr {$gate_bottom_left - 0.43}] $bottom_gate_contact [expr {$shared_left - [rule Cnt.d]}] [expr {$bottom_gate_contact + [rule Cnt.a]}]
    paint_rect metal1 {*}$bottom_strap

    set top_gate_contact [expr {$top_lead + [rule Cnt.d]}]
    paint_mirrored pc [expr {$gate_top_left + [rule Cnt.d]}] $top_gate_contact [expr {$drain_left + 0.43}] [expr {$top_gate_contact + [rule Cnt.a]}]
    set top_strap [list 0 $top_gate_contact $cell_width [expr {$top_gate_contact + 0.16}]]
    paint_rect metal1 {*}$top_strap

    # SOURCE AND DRAIN METAL
    # Via1 runs the whole length of every source and drain, beside the contact
    # rows, so Metal1 carries current only across its own width.
    set via_bottom $row_bottom
    set via_top $row_top
    set endcap [rule M1.c1]
    set tie_contact_right [expr {$tie_left + [rule Cnt.c] + [rule Cnt.a]}]
    paint_mirrored metal1 [expr {$tie_left + [rule Cnt.c] - $endcap}] [expr {$row_bottom - $endcap}] [expr {$source_contact_left + [rule Cnt.a] + $endcap}] [expr {$row_top + $endcap}]
    mirror_vias [expr {$tie_contact_right + 0.2}] $via_bottom [expr {$source_contact_left - 0.2}] $via_top
    paint_mirrored metal1 [expr {$drain_contact_left - 0.91}] [expr {$row_bottom - $endcap}] [expr {$drain_contact_left + [rule Cnt.a] + $endcap}] [expr {$row_top + $endcap}]
    mirror_vias [expr {$drain_contact_left - 0.86}] $via_bottom [expr {$drain_contact_left - 0.2}] $via_top
    paint_rect metal1 [expr {$centre - [rule Cnt.a] / 2.0 - $endcap}] [expr {$row_bottom - $endcap}] [expr {$centre + [rule Cnt.a] / 2.0 + $endcap}] [expr {$top + 0.39}]

    # PAD AND IOVSS ON METAL2
    # pad leaves at the bottom edge and iovss along the top edge, so the pad
    # brings each to its own bus without a crossing. Each stripe covers only
    # its own Metal1, because a wider pad stripe beside the iovss stripes added
    # 20 fF of wiring to the pad, which the schematic cannot hold.
    set pad_left [expr {$drain_contact_left - 0.91}]
    set iovss_right [expr {$source_contact_left + [rule Cnt.a] + 0.1}]
    # The crossing is 2 um high, so the 4 mA of a driven finger stays within
    # Metal2's DC limit however the pad taps it.
    set crossing [expr {$top + 1.5}]
    paint_rect metal2 $pad_left 0 [expr {2 * $centre - $pad_left}] [expr {$via_top + 0.05}]
    paint_mirrored metal2 0 [expr {$via_bottom - 0.05}] $iovss_right $crossing
    paint_rect metal2 0 $crossing $cell_width $cell_top

    # TRIGGER EXIT
    # trig climbs to Metal2 over the gate_top strap and leaves the top edge on
    # Metal1, under the iovss crossing.
    via1_area [expr {$centre - 0.1}] [expr {$top + 0.14}] [expr {$centre + 0.1}] [expr {$top + 0.34}]
    set exit_bottom [expr {$top_gate_contact + [rule Cnt.a] + [rule M1.b]}]
    set exit_via [expr {$exit_bottom + [rule V1.c1]}]
    via1_area [expr {$centre - 0.1}] $exit_via [expr {$centre + 0.1}] [expr {$exit_via + 0.2}]
    paint_rect metal2 [expr {$centre - 0.15}] [expr {$top + 0.09}] [expr {$centre + 0.15}] [expr {$exit_via + 0.2 + [rule M2.c1]}]
    paint_rect metal1 [expr {$centre - 0.15}] $exit_bottom [expr {$centre + 0.15}] $cell_top

    # PORTS
    port_label pad metal2 1 [expr {$centre - 0.5}] 0.5 [expr {$centre + 0.5}] 1.5
    port_label gate_top metal1 2 [expr {$centre - 0.5}] $top_gate_contact [expr {$centre + 0.5}] [expr {$top_gate_contact + 0.16}]
    port_label gate_bottom metal1 3 [expr {$centre - 0.5}] $bottom_gate_contact [expr {$centre + 0.5}] [expr {$bottom_gate_contact + 0.16}]
    port_label trig metal1 4 [expr {$centre - 0.15}] [expr {$crossing + 0.2}] [expr {$centre + 0.15}] [expr {$cell_top - 0.2}]
    port_label iovss metal2 5 [expr {$centre - 0.5}] [expr {$crossing + 0.2}] [expr {$centre + 0.5}] [expr {$cell_top - 0.2}]

    set_boundary 0 0 $cell_width $cell_top
    return [dict create width $cell_width height $cell_top bottom_strap $bottom_strap top_strap $top_strap]
}
