drc off
gds readonly true

# SUPPLY STOPS
# getnode stops at the first supply label it meets, because walking the whole
# iovss node, substrate included, takes seconds. A stop on the label of a
# subcell port walks the node again in full to find its name in the cell.
set supplies $env(PROBE_SUPPLIES)
foreach name $supplies { getnode abort $name }
set out [open $env(PROBE_OUT) w]

proc probe {id x y types} {
    global out supplies
    box $x $y [expr {$x + 0.005}] [expr {$y + 0.005}]
    foreach type $types {
        select clear
        select area $type
        if {[llength [lindex [what -list] 0]] == 0} continue
        set names [lsort -unique [getnode]]
        set path [split [lindex $names 0] /]
        if {[llength $path] > 1 && [lindex $path end] in $supplies} {
            getnode abort
            set names [lsort -unique [getnode]]
            foreach name $supplies { getnode abort $name }
        }
        puts $out [list NODE $id {*}$names]
        return
    }
    puts $out [list NOPAINT $id]
}

# PROBES
# One line a probe: cell, shape number, x and y in um, then the Magic types to try.
if {[catch {
    gds read $env(PROBE_GDS)
    set stream [open $env(PROBE_LIST)]
    set lines [split [read $stream] \n]
    close $stream
    set loaded ""
    foreach line $lines {
        if {[llength $line] == 0} continue
        lassign $line cell id x y
        if {$cell ne $loaded} {
            load $cell
            select top cell
            expand
            set loaded $cell
        }
        probe $id $x $y [lrange $line 4 end]
    }
} message]} {
    puts $out [list ERROR $message]
}
puts $out DONE
close $out
quit -noprompt
