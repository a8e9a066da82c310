set sizes_file [expr {[info exists env(NOTCH_SIZES)] ? $env(NOTCH_SIZES) : "build/layout/sizes.tcl"}]
set gds_file [expr {[info exists env(NOTCH_GDS)] ? $env(NOTCH_GDS) : "build/layout/notch.gds"}]
set build [file dirname $gds_file]
set cell_name notch
source [file join [file dirname [info script]] common.tcl]

set expected {cn.w_um double cn.l_um double}

# Pin files of the parts, lines of set NAME(KEY) VALUE
proc read_pins {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[string trim $line] ne "" &&
            ![regexp {^set (core|spiral)\([a-z0-9_]+\) [-a-z0-9. {}]+$} $line]} {
            fail "$path: cannot read \"$line\""
        }
    }
    uplevel #0 $text
}

# FLOORPLAN
# The spiral's pins sit on the lower edge of its keep-out at y = 0. The core is
# turned over, so that the gate pad of Mn faces LB, and Cn sits under LA.

set gap 6.0              ;# pins to the top of the core and of Cn
set stack_y -3.5         ;# via stack from the gate pad up to TopMetal1
set stack_size 1.2
set link_width 3.0       ;# M5 from the bottom plate of Cn to the core's plane

if {[catch {

    file delete -force $gds_file [file join $build notch.leads.tcl]
    read_sizes $sizes_file $expected
    read_pins [file join $build notch_core.pins.tcl]
    read_pins [file join $build lf.pins.tcl]
    foreach key {gate inotch vdd vss gate_pad_width bounds plane} {
        if {![info exists core($key)]} {fail "notch_core.pins.tcl has no core($key)"}
    }
    foreach key {la_x la_y lb_x lb_y pin_width pin_metal} {
        if {![info exists spiral($key)]} {fail "lf.pins.tcl has no spiral($key)"}
    }
    if {$spiral(pin_metal) ne "m6"} {
        fail "the spiral's pins are on $spiral(pin_metal); this cell joins TopMetal1 pins only"
    }

    drc off
    gds readonly true
    gds read [file join $build notch_core.gds]
    gds read [file join $build lf.gds]
    foreach part {notch_core inductor2} {
        if {[cellname list exists $part] eq 0} {fail "no cell $part was read"}
    }

    cellname create notch
    load notch

    # SPIRAL
    box values 0 0 0 0
    getcell inductor2 child 0 0 parent 0 0

    # CORE
    # Turned by 180 degrees about its origin, which lands at (core_x, core_y)
    lassign $core(gate) metal gate_x gate_y
    lassign $core(bounds) - bottom
    set pin_low [expr {$spiral(lb_y) - 1.0}]
    set core_x [expr {$spiral(lb_x) + $gate_x}]
    set core_y [expr {$pin_low - $gap + $bottom}]
    box values 0 0 0 0
    getcell notch_core 180 child 0 0 parent [um $core_x] [um $core_y]
    proc turned {x y} {
        list [expr {$::core_x - $x}] [expr {$::core_y - $y}]
    }

    # GATE LEAD
    # The M2 pad of the gate grows up to a via stack under the TopMetal1 lead from LB.
    lassign [turned $gate_x $gate_y] pad_x pad_y
    set half [expr {$core(gate_pad_width) / 2.0}]
    rect m2 [expr {$pad_x - $half}] $pad_y [expr {$pad_x + $half}] [expr {$stack_y + 0.7}]
    via_stack $pad_x $stack_y $stack_size 2 6
    set lead [expr {$spiral(pin_width) / 2.0}]
    rect m6 [expr {$spiral(lb_x) - $lead}] [expr {$stack_y - 1.0}] \
        [expr {$spiral(lb_x) + $lead}] $spiral(lb_y)

    # CN
    # Its top plate is TopMetal1 in the kit's cell, so the lead from LA runs onto it.
    set cell_cn [device_cell cap_cmim w $size(cn.w_um) l $size(cn.l_um) doports 0]
    load $cell_cn
    select top cell
    lassign [box values] cn_x1 cn_y1 cn_x2 cn_y2
    load notch
    set cn_y [expr {$pin_low - $gap - $cn_y2}]
    place $cell_cn $spiral(la_x) $cn_y
    rect m6 [expr {$spiral(la_x) - $lead}] $cn_y [expr {$spiral(la_x) + $lead}] $spiral(la_y)

    # Bottom plate to the core's M5 plane, which is on vss
    # The strip runs well below both the plate and the plane's top edge, so that it
    # leaves no narrow M5 gap under the plate.
    lassign $core(plane) plane_x1 plane_y1 plane_x2 plane_y2
    lassign [turned $plane_x2 $plane_y1] plane_left plane_top
    lassign [turned $plane_x1 $plane_y2] plane_right plane_bottom
    set plate_bottom [expr {$cn_y + $cn_y1}]
    set link_y [expr {min($plane_top, $plate_bottom) - 2.0 * $link_width}]
    if {$link_y < $plane_bottom} {
        fail "the M5 link to the plane would run below the plane"
    }
    set link_x1 [expr {$spiral(la_x) - $link_width / 2.0}]
    rect m5 $link_x1 [expr {$plate_bottom + 1.0}] [expr {$link_x1 + $link_width}] $link_y
    rect m5 $link_x1 $link_y [expr {$plane_left + 2.0 * $link_width}] [expr {$link_y + $link_width}]

    # PORTS
    # Each port is labelled on a square of its own metal over the part's pin.
    port_label x m6 $spiral(la_x) [expr {$pin_low - 1.0}]
    foreach name {inotch vdd vss} {
        lassign $core($name) metal x y
        lassign [turned $x $y] x y
        centred $metal $x $y 0.3 0.3
        port_label $name $metal $x $y
    }
    # The net between LB and the gate keeps its schematic name in the extraction
    box values [um $spiral(lb_x)] [um [expr {$pin_low - 1.0}]] [um $spiral(lb_x)] [um [expr {$pin_low - 1.0}]]
    label gate c m6

    # OUTPUT
    select top cell
    set bounds [box values]
    puts "notch: [format %.3f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] x\
        [format %.3f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] um, Cn $size(cn.w_um) x $size(cn.l_um) um"
    gds write $gds_file
    if {![file exists $gds_file]} {
        fail "Magic wrote no $gds_file"
    }

    # Leads outside the PCell, from its pins to Cn and to the via stack, for the extraction
    set channel [open [file join $build notch.leads.tcl] w]
    foreach {name x end} [list la $spiral(la_x) [expr {$pin_low - $gap}] lb $spiral(lb_x) $stack_y] {
        puts $channel [list set lead($name) [list [format %.3f $x] [format %.3f $pin_low] \
            [format %.3f $x] [format %.3f $end] [format %.3f $spiral(pin_width)]]]
    }
    close $channel

} problem]} {
    fail $problem
}
quit -noprompt
