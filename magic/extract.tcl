# Flat extraction with device and wiring capacitance and no wiring resistance.
# Called as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/extract.tcl GDS CELL OUT
crashbackups stop
drc off
set arguments [lrange $argv [expr {[llength $argv] - 3}] end]
lassign $arguments gds cell out
if {[catch {
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in $gds" }
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    port makeall
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $out
} problem]} {
    puts stderr "extract: $problem"
    exit 1
}
quit -noprompt
