set library [file join [file dirname [file normalize [info script]]] lib]
foreach part {draw devices diodes trigger} {
    source [file join $library $part.tcl]
}

set cell oltrig_trigger_d8
set build [file normalize [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]]

begin_cell $cell
set drawn [trigger_circuit 8]

# INTERNAL NETS
foreach net {cathode p1_drain half gate} layer {metal2 metal1 metal1 metal1} {
    net_label $net $layer {*}[dict get $drawn $net]
}

# PORTS
port_label anode metal2 1 {*}[dict get $drawn anode]
port_label trig metal2 2 {*}[dict get $drawn trig]
port_label iovdd metal1 3 {*}[dict get $drawn iovdd]
port_label iovss metal1 4 {*}[dict get $drawn iovss]

set_boundary 0 0 [dict get $drawn width] [dict get $drawn height]
write_cell $cell $build
quit -noprompt
