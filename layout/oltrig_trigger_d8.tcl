set library [file join [file dirname [file normalize [info script]]] lib]
foreach part {draw devices diodes trigger} {
    source [file join $library $part.tcl]
}

set cell oltrig_trigger_d8
set build [file normalize [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]]

begin_cell $cell
set drawn [trigger_circuit 8]
finish_trigger_cell $cell $drawn $build
quit -noprompt
