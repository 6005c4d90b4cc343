set library [file join [file dirname [file normalize [info script]]] lib]
foreach part {draw finger} {
    source [file join $library $part.tcl]
}

set build [file normalize [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]]
stack_finger
write_cell oltrig_stack_finger $build
quit -noprompt
