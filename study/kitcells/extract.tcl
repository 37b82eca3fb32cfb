# ============================================================================
# extract.tcl  Capacitance-only Magic extraction of one GDS cell
# ============================================================================

# Magic in batch mode goes on after a Tcl error, so every step runs inside
# one catch and the last line of the log says how it ended.
crashbackups stop
drc off

if {[catch {
    set gds     $env(EXTRACT_GDS)
    set cell    $env(EXTRACT_CELL)
    set netlist $env(EXTRACT_NETLIST)

    # layout
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "no cell $cell in $gds"
    }
    load $cell
    select top cell
    expand

    # nominal ngspice style, devices and coupling capacitance
    extract style ngspice()
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # flat subcircuit, every capacitance kept
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $netlist
} problem]} {
    puts "EXTRACT FAILED: $problem"
} else {
    puts "EXTRACT DONE"
}
quit -noprompt
