# Syltune bank RC extraction

set cell [lindex $argv end]
set out build/bank_rc

# Magic exits with 0 after an error in its script, so every step runs inside
# catch and a failure ends the run with exit 1.
if {[catch {
    # Read the drawn cell
    crashbackups stop
    drc off
    gds read build/layout/$cell.gds
    if {[cellname list exists $cell] eq 0} {
        error "build/layout/$cell.gds holds no cell $cell"
    }

    # Flatten it first, because extresist leaves the devices of subcells on
    # each net's lumped node instead of the resistor network.
    load $cell
    flatten ${cell}_rc
    load ${cell}_rc
    select top cell

    # Extract wiring resistance and all capacitance into the output folder
    file mkdir $out
    cd $out
    file delete -force ${cell}_rc.spice
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o ${cell}_rc.spice

    # Check that the netlist was written
    if {![file exists ${cell}_rc.spice]} {
        error "ext2spice wrote no $out/${cell}_rc.spice"
    }
} problem]} {
    puts stderr "extract_rc: $problem"
    exit 1
}
puts "wrote $out/${cell}_rc.spice"
quit -noprompt
