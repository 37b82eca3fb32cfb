# ============================================================================
# ports.tcl  Port names of one cell as Magic reads its GDS
# ============================================================================

# Magic in batch mode goes on after a Tcl error, so every step runs inside
# one catch and the result file ends with done or failed.
crashbackups stop
drc off

set out [open $env(PORTS_OUT) w]
if {[catch {
    set cell $env(PORTS_CELL)
    set gds  $env(PORTS_GDS)

    # layout
    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        error "no cell $cell in $gds"
    }
    load $cell
    select top cell

    # ports by index; port first needs the box that select leaves
    set index [port first]
    set count 0
    while {$index >= 0} {
        if {[incr count] > 1000} {
            error "port list of $cell does not end"
        }
        puts $out "port $index [port $index name]"
        set index [port $index next]
    }
} problem]} {
    puts $out "failed [string map {"\n" " "} $problem]"
} else {
    puts $out "done"
}
close $out
quit -noprompt
