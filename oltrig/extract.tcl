crashbackups stop
drc off
locking disable
gds read $env(EXTRACT_GDS)
if {[cellname list exists $env(EXTRACT_CELL)] eq 0} {
    puts stderr "EXTRACT FAILED: the GDS has no cell $env(EXTRACT_CELL)"
    quit -noprompt
}
load $env(EXTRACT_CELL)
select top cell
expand

# EXTRACTION
# The options are those of signoff's own extraction, so both netlists
# carry the same devices and capacitances.
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $env(EXTRACT_NETLIST)
puts "EXTRACT FINISHED"
quit -noprompt
