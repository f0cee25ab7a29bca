# Flat extraction with device and wiring capacitance, and with wiring resistance when
# the mode is rc, at the full detail of the sign-off command's resistance extraction.
# Called as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/extract.tcl GDS CELL OUT c|rc
crashbackups stop
drc off
set arguments [lrange $argv [expr {[llength $argv] - 4}] end]
lassign $arguments gds cell out mode
if {[catch {
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in $gds" }
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    if {$mode ne "c" && $mode ne "rc"} { error "mode $mode is neither c nor rc" }
    port makeall
    extract do local
    if {$mode eq "c"} { extract no resistance }
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    if {$mode eq "rc"} {
        extresist simplify off
        extresist threshold 0
        extresist tolerance 1e-6
        extresist all
        ext2spice extresist on
    }
    ext2spice -o $out
} problem]} {
    puts stderr "extract: $problem"
    exit 1
}
quit -noprompt
