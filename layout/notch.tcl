set sizes_file [expr {[info exists env(NOTCH_SIZES)] ? $env(NOTCH_SIZES) : "build/layout/sizes.tcl"}]
set gds_file [expr {[info exists env(NOTCH_GDS)] ? $env(NOTCH_GDS) : "build/layout/notch.gds"}]
set build [file dirname $gds_file]
set cell_name notch
source [file join [file dirname [info script]] common.tcl]

set expected {cn.w_um double cn.l_um double cn.units integer}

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
# turned over, so that the gate pad of Mn faces LB. Cn is a row of units under
# the lead from LA, beside the core and clear of it.

set gap 6.0              ;# pins to the top of the core
set stack_y -3.5         ;# via stack from the gate pad up to TopMetal1
set stack_size 1.2
set lead_clearance 1.0   ;# TopMetal1 lead from LA above the top of the core
set cn_clearance 3.0     ;# Cn to the core, which the M5 link crosses
set cn_gap 1.8           ;# MIM to MIM between units of Cn
set plate_inset 0.8      ;# unit outline to the kit's TopMetal1 top plate
set link_width 3.0       ;# M5 from the bottom plates of Cn to the core's plane
set link_margin 1.0      ;# link inside the plate and the strip

# Rectangles as x1 y1 x2 y2
proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

proc inside {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 >= $bx1 && $ay1 >= $by1 && $ax2 <= $bx2 && $ay2 <= $by2}
}

proc clipped {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]
}

proc shown {box} {
    join [lmap value $box {format %.2f $value}] " "
}

if {[catch {

    file delete -force $gds_file [file join $build notch.leads.tcl]
    read_sizes $sizes_file $expected
    if {$size(cn.units) < 1} {
        fail "cn: units $size(cn.units) is not a positive integer"
    }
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
    # Turned by 180 degrees about its origin, which lands at (core_x, core_y).
    # The floorplan follows the pin file; the checks below hold it to the
    # outline of the core as drawn.
    lassign $core(gate) metal gate_x gate_y
    lassign $core(bounds) bounds_x1 bounds_y1 bounds_x2 bounds_y2
    set pin_low [expr {$spiral(lb_y) - 1.0}]
    set core_x [expr {$spiral(lb_x) + $gate_x}]
    set core_y [expr {$pin_low - $gap + $bounds_y1}]
    box values 0 0 0 0
    getcell notch_core 180 child 0 0 parent [um $core_x] [um $core_y]
    set core_drawn [box values]
    proc turned {x y} {
        list [expr {$::core_x - $x}] [expr {$::core_y - $y}]
    }
    set core_left [expr {$core_x - $bounds_x2}]
    set core_top [expr {$core_y - $bounds_y1}]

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
    # The units stand in a row whose right edge is under LA, or clear of the
    # core where the core reaches past LA. The top plates are TopMetal1 in the
    # kit's cell, so the lead from LA runs over their upper edges and joins them.
    set cell_cn [device_cell cap_cmim w $size(cn.w_um) l $size(cn.l_um) doports 0]
    load $cell_cn
    select top cell
    lassign [box values] cn_x1 cn_y1 cn_x2 cn_y2
    load notch
    set cn_pitch [expr {$size(cn.w_um) + $cn_gap}]
    set cn_right [expr {min($spiral(la_x) + $lead, $core_left - $cn_clearance)}]
    set cn_y [expr {$pin_low - $cn_y2}]
    set cn_boxes {}
    for {set unit 0} {$unit < $size(cn.units)} {incr unit} {
        set x [expr {$cn_right - $cn_x2 - $unit * $cn_pitch}]
        place $cell_cn $x $cn_y
        lappend cn_boxes [list [expr {$x + $cn_x1}] [expr {$cn_y + $cn_y1}] \
            [expr {$x + $cn_x2}] [expr {$cn_y + $cn_y2}]]
    }
    set plate_x1 [lindex $cn_boxes end 0]
    set plate_y1 [expr {$cn_y + $cn_y1}]
    set plate_y2 [expr {$cn_y + $cn_y2}]
    set cn_box [list $plate_x1 $plate_y1 $cn_right $plate_y2]

    # Bottom plates on one M5 plate, the gaps between units filled
    rect m5 {*}$cn_box

    # Lead from LA, down from the pin and along the tops of the units
    set lead_y1 [expr {$core_top + $lead_clearance}]
    set lead_boxes [list \
        [list [expr {$spiral(la_x) - $lead}] $lead_y1 [expr {$spiral(la_x) + $lead}] $spiral(la_y)] \
        [list [expr {$plate_x1 + $plate_inset}] $lead_y1 [expr {$spiral(la_x) + $lead}] $pin_low]]
    foreach box $lead_boxes {
        rect m6 {*}$box
    }

    # M5 LINK
    # From the plate of Cn to the core's plane strip, which is on vss. A link at
    # a height that the plate and the strip share runs straight across; otherwise
    # a leg down from the plate's right edge takes it to the strip below.
    lassign $core(plane) strip_x1 strip_y1 strip_x2 strip_y2
    lassign [turned $strip_x2 $strip_y2] strip_left strip_bottom
    lassign [turned $strip_x1 $strip_y1] strip_right strip_top
    set strip [list $strip_left $strip_bottom $strip_right $strip_top]
    set low [expr {$strip_bottom + $link_margin}]
    set high [expr {$strip_top - $link_margin}]
    if {$high - $low < $link_width} {
        fail "the core's plane strip ([shown $strip]) is too narrow for the M5 link"
    }
    set shared_low [expr {max($low, $plate_y1 + $link_margin)}]
    set shared_high [expr {min($high, $plate_y2 - $link_margin)}]
    set link_x1 [expr {$cn_right - $link_width}]
    set link_x2 [expr {$strip_left + 2.0 * $link_width}]
    if {$shared_high - $shared_low >= $link_width} {
        set link_y [expr {($shared_low + $shared_high - $link_width) / 2.0}]
        set link_boxes [list [list $link_x1 $link_y $link_x2 [expr {$link_y + $link_width}]]]
    } elseif {$low > $plate_y2 - $link_margin} {
        fail "the core's plane strip ([shown $strip]) lies above Cn, where this floorplan never puts it"
    } else {
        set link_y [expr {$high - $link_width}]
        set link_boxes [list \
            [list $link_x1 $link_y $cn_right [expr {$plate_y1 + $link_margin}]] \
            [list $link_x1 $link_y $link_x2 [expr {$link_y + $link_width}]]]
    }
    foreach box $link_boxes {
        rect m5 {*}$box
    }

    # CLEARANCE FROM THE CORE
    # Cn and its lead are on x, and the link may enter the core only on its
    # plane strip; anything else inside the core's outline would short x to vss.
    foreach box [concat $cn_boxes $lead_boxes] {
        if {[overlaps $box $core_drawn]} {
            fail "Cn or its lead ([shown $box]) would overlap the core ([shown $core_drawn]) and short x to vss"
        }
    }
    if {![inside $strip $core_drawn]} {
        fail "the plane strip of notch_core.pins.tcl ([shown $strip]) lies outside the core ([shown $core_drawn])"
    }
    foreach box $link_boxes {
        if {[overlaps $box $core_drawn] && ![inside [clipped $box $core_drawn] $strip]} {
            fail "the M5 link ([shown $box]) would cross the core ([shown $core_drawn]) off its plane strip ([shown $strip])"
        }
    }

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
        [format %.3f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] um, Cn $size(cn.units) x\
        $size(cn.w_um) x $size(cn.l_um) um"
    gds write $gds_file
    if {![file exists $gds_file]} {
        fail "Magic wrote no $gds_file"
    }

    # Leads outside the PCell for the extraction, which adds them to Lf in
    # series. Only metal that carries the current of Lf between the label of x
    # and the gate counts: the pin down to the label of x, and the pin down to
    # the via stack of the gate. The lead on to Cn is a branch of node x and
    # stays out.
    set channel [open [file join $build notch.leads.tcl] w]
    foreach {name x end} [list la $spiral(la_x) [expr {$pin_low - 1.0}] lb $spiral(lb_x) $stack_y] {
        puts $channel [list set lead($name) [list [format %.3f $x] [format %.3f $pin_low] \
            [format %.3f $x] [format %.3f $end] [format %.3f $spiral(pin_width)]]]
    }
    close $channel

} problem]} {
    fail $problem
}
quit -noprompt
