# Magic's full DRC count of the drawn vga_core, in a Magic run of its own: running it in the
# run that writes the GDS spoils that GDS (rppd loses pSD). LAYOUT_MAG names the top cell
# that layout/vga_core.tcl wrote. Prints one line per rule and "errors = N"; exits 1 when
# anything fails or no count comes.
crashbackups stop
if {[catch {
    # load makes an empty cell of a missing name without a word
    if {![file exists $env(LAYOUT_MAG).mag]} {error "no $env(LAYOUT_MAG).mag"}
    load $env(LAYOUT_MAG)
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {error "$env(LAYOUT_MAG) is empty"}
    expand
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    if {![string is integer -strict $count]} {error "no count from drc"}
    foreach {rule boxes} [drc listall why] {
        puts "rule [llength $boxes] $rule"
    }
    puts "errors = $count"
} problem]} {
    puts stderr "magic_drc failed: $problem"
    exit 1
}
quit -noprompt
