set gds_file [expr {[info exists env(NOTCH_GDS)] ? $env(NOTCH_GDS) : "build/layout/notch.gds"}]
set out_file [expr {[info exists env(NOTCH_WIRING)] ? $env(NOTCH_WIRING) : "build/extraction/notch.wiring.spice"}]
set cell_name extract_notch
source [file join [file dirname [info script]] common.tcl]

# Magic extracts the cell without its spiral, which it would read as a short
# from x to the gate. Devices and wiring come out as in the sign-off's own run.

if {[catch {

    file delete -force $out_file
    crashbackups stop
    drc off
    gds read $gds_file
    if {[cellname list exists notch] eq 0} {fail "$gds_file has no cell notch"}
    load notch
    select top cell
    expand

    # The spiral is the one use of the kit's inductor2
    set spirals 0
    foreach use [cellname list childinst notch] {
        if {[string match inductor2* [instance list celldef $use]]} {
            select cell $use
            delete
            incr spirals
        }
    }
    if {$spirals != 1} {fail "notch holds $spirals spirals, where one is drawn"}

    flatten notch_wiring
    load notch_wiring
    select top cell
    file mkdir [file dirname $out_file]
    cd [file dirname $out_file]
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o [file tail $out_file]
    if {![file exists [file tail $out_file]]} {fail "Magic wrote no $out_file"}

} problem]} {
    fail $problem
}
quit -noprompt
