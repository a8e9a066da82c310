set sizes_file [expr {[info exists env(NOTCH_SIZES)] ? $env(NOTCH_SIZES) : "build/layout/sizes.tcl"}]
set gds_file [expr {[info exists env(NOTCH_GDS)] ? $env(NOTCH_GDS) : "build/layout/notch_core.gds"}]
set pins_file [file rootname $gds_file].pins.tcl
set cell_name notch_core
source [file join [file dirname [info script]] common.tcl]

# SIZES

# Keys this cell reads
set expected {}
foreach device {mn mr mt} {
    lappend expected $device.model word $device.w_um double $device.l_um double \
        $device.ng integer $device.rfmode integer
}
lappend expected cf.unit_w_um double cf.unit_l_um double cf.units integer \
    cf.rows integer cf.columns integer cf.holes word bias.if_ma double bias.iref_ma double

# Finger size of one transistor
proc finger {device} {
    global size
    set model $size($device.model)
    set ng $size($device.ng)
    if {$size($device.rfmode) != 0} {
        fail "$device: rfmode $size($device.rfmode) is not drawn by this generator"
    }
    if {[info commands sg13g2::${model}_draw] eq "" || ![string match *nmos $model]} {
        fail "$device: $model is not an nmos device of the kit"
    }
    if {![string is integer -strict $ng] || $ng < 1} {
        fail "$device: ng $ng is not a positive integer"
    }
    set w [expr {double($size($device.w_um)) / $ng}]
    set l [expr {double($size($device.l_um))}]
    if {![on_grid $w 0.01] || ![on_grid $l 0.01]} {
        fail "$device: finger $w x $l um is off the 10 nm grid"
    }
    if {$w < 0.5 || $l < 0.3} {
        fail "$device: finger $w x $l um is below the 0.5 x 0.3 um this layout draws"
    }
    return [list $model $w $l $ng]
}

# Gate contacts stay on M1, which leaves M2 free for the drain and source
# strips. The cells carry no port labels, since names such as D0 would repeat
# in every instance of the flattened GDS.
proc mos_cell {model w l nf} {
    device_cell $model w $w l $l nf $nf viagate 0 doports 0
}

# Mirror unit order, a palindrome
proc mirror_order {units_r units_t} {
    if {$units_r % 2 == 1 && $units_t % 2 == 1} {
        fail "mirror: $units_r Mr and $units_t Mt units cannot be laid out symmetrically in one row"
    }
    set middle {}
    if {$units_r % 2 == 1} {set middle r}
    if {$units_t % 2 == 1} {set middle t}
    set half_r [expr {$units_r / 2}]
    set half_t [expr {$units_t / 2}]
    set count [expr {$half_r + $half_t}]
    set half {}
    for {set i 0} {$i < $count} {incr i} {
        # Mr units spread evenly
        if {($i + 1) * $half_r / $count > $i * $half_r / $count} {
            lappend half r
        } else {
            lappend half t
        }
    }
    return [concat $half $middle [lreverse $half]]
}

# ROW GEOMETRY
# Every row has its diffusion top at y = 0. Offsets below follow the kit's
# generator rules for fingers of at least 0.3 um length and 0.5 um width.

set gate_pad_offset 0.22     ;# diffusion edge to gate contact centre
set bar_half 0.105           ;# half height of the gate bars
set ring_offset 0.875        ;# diffusion edge to guard ring centre
set ring_metal 0.5
set ring_diffusion 0.3
set ring_clearance 0.6       ;# outer strip diffusion to guard ring diffusion
set dummy_gap 0.25           ;# Mn diffusion to its dummies
set bus_low 1.5              ;# diffusion edge to the near side of an M3 bus
set bus_width 1.5

proc strip_m2 {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Gate bars over active fingers
proc gate_bars {row} {
    global gate_pad_offset bar_half
    set xs {}
    foreach {x role} [dict get $row fingers] {
        if {$role eq "active"} {lappend xs $x}
    }
    set pad_half [expr {([dict get $row l] - 0.14) / 2.0 + 0.05}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $pad_half}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $pad_half}]
    foreach y [list $gate_pad_offset [expr {-[dict get $row w] - $gate_pad_offset}]] {
        rect m1 $x1 [expr {$y - $bar_half}] $x2 [expr {$y + $bar_half}]
    }
}

# Dummy gates to outer strips
proc dummy_ties {row} {
    global gate_pad_offset bar_half
    set w [dict get $row w]
    set pad_half [expr {([dict get $row l] - 0.14) / 2.0 + 0.05}]
    set y_pad [expr {-$w - $gate_pad_offset}]
    foreach {x outer} [dict get $row dummies] {
        # The unused top contact grows for the M1 area rule
        set top_half [expr {max($pad_half, 0.23)}]
        rect m1 [expr {$x - $top_half}] [expr {$gate_pad_offset - $bar_half}] \
            [expr {$x + $top_half}] [expr {$gate_pad_offset + $bar_half}]
        rect m1 [expr {$outer - 0.15}] [expr {$y_pad - $bar_half}] \
            [expr {$outer + 0.15}] [expr {-$w + 0.1}]
        if {$x > $outer} {
            rect m1 [expr {$outer - 0.15}] [expr {$y_pad - $bar_half}] \
                [expr {$x + $pad_half}] [expr {$y_pad + $bar_half}]
        } else {
            rect m1 [expr {$x - $pad_half}] [expr {$y_pad - $bar_half}] \
                [expr {$outer + 0.15}] [expr {$y_pad + $bar_half}]
        }
    }
}

# Strips to their nets
proc strip_routes {row} {
    global bus_low bus_width ring_offset gate_pad_offset
    set w [dict get $row w]
    set via_low [expr {$bus_low + 0.25}]
    set via_high [expr {$bus_low + $bus_width - 0.25}]
    foreach {x net} [dict get $row strips] {
        switch $net {
            src {
                strip_m2 $x [expr {-$w / 2.0}] [expr {$via_high + 0.1}]
                rect via2 [expr {$x - 0.1}] $via_low [expr {$x + 0.1}] $via_high
            }
            vdd {
                set y0 [expr {-$w - $bus_low}]
                strip_m2 $x [expr {-$w / 2.0}] [expr {$y0 - $bus_width + 0.15}]
                rect via2 [expr {$x - 0.1}] [expr {$y0 - 0.25}] [expr {$x + 0.1}] \
                    [expr {$y0 - $bus_width + 0.25}]
            }
            vss {
                set y0 [expr {-$w - $ring_offset}]
                strip_m2 $x [expr {-$w / 2.0}] [expr {$y0 - 0.2}]
                rect via1 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] \
                    [expr {$y0 + 0.15}]
            }
            diode {
                # Mr drain joins both gate bars and leads down to the inotch pin
                rect m1 [expr {$x - 0.15}] [expr {-$w - $gate_pad_offset}] \
                    [expr {$x + 0.15}] $gate_pad_offset
                strip_m2 $x [expr {-$w / 2.0}] [dict get $row exit]
            }
        }
    }
}

# M2 pin pad under leads
proc pin_pad {xs width bottom} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $width / 2.0}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $width / 2.0}]
    rect m2 $x1 $bottom $x2 [expr {$bottom + 0.6}]
    return [list [expr {($x1 + $x2) / 2.0}] [expr {$bottom + 0.3}]]
}

# Gate straps of the centre fingers
proc gate_straps {row width} {
    global gate_pad_offset
    set w [dict get $row w]
    set bottom [dict get $row exit]
    set y_top $gate_pad_offset
    set y_bottom [expr {-$w - $gate_pad_offset}]
    set xs [dict get $row straps]
    foreach x $xs {
        rect m2 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] \
            [expr {$y_top + 0.15}]
        foreach y [list $y_top $y_bottom] {
            rect via1 [expr {$x - $width / 2.0}] [expr {$y - 0.1}] \
                [expr {$x + $width / 2.0}] [expr {$y + 0.1}]
        }
    }
    return [pin_pad $xs $width $bottom]
}

# Widest strap between two strips
proc strap_width {pitch} {
    set width [expr {min(0.6, floor(($pitch - 0.2 - 2 * 0.24) * 100.0 + 1e-6) / 100.0)}]
    if {$width < 0.2} {
        fail "finger pitch $pitch um leaves no room for a gate strap"
    }
    return $width
}

# Substrate tie ring on centre lines
proc guard_ring {x1 y1 x2 y2} {
    global ring_metal ring_diffusion
    set hm [expr {$ring_metal / 2.0}]
    set hd [expr {$ring_diffusion / 2.0}]
    set hc 0.08
    foreach {layer h} [list psd $hd m1 $hm psc $hc] {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
}

proc row_ring {row} {
    global ring_offset ring_clearance ring_diffusion
    set w [dict get $row w]
    set xs {}
    foreach {x net} [dict get $row strips] {lappend xs $x}
    set reach [expr {0.15 + $ring_clearance + $ring_diffusion / 2.0}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
    guard_ring $x1 [expr {-$w - $ring_offset}] $x2 $ring_offset
    return [list $x1 $x2]
}

proc draw_row {row} {
    foreach {cell x} [dict get $row cells] {
        place $cell $x [expr {-[dict get $row w] / 2.0}]
    }
    gate_bars $row
    dummy_ties $row
    strip_routes $row
    return [row_ring $row]
}

# M3 bus over one net's strips
proc strip_bus {rows net y1 y2} {
    set xs {}
    foreach row $rows {
        foreach {x n} [dict get $row strips] {
            if {$n eq $net} {lappend xs $x}
        }
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $y1 \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y2
}

# CAPACITOR BANK GEOMETRY

set plane_margin 1.2         ;# M5 plane beyond the outer unit bottom plates
set strip_height 20.0        ;# M5 plane beside the bank
set unit_gap 1.8             ;# least MIM to MIM space between units
set plate_inset 0.2          ;# the kit's TopMetal1 top plate inside its MIM
set tie_width 2.0            ;# dummy top plate ties on TopMetal1, at most
set tm1_space 1.64
set tm2_width 2.0
set tm2_space 2.0
set pad_one 1.9              ;# one TopVia2 cut with its enclosures
set pad_four 3.86            ;# two by two TopVia2 cuts
set wire_max 3.86            ;# widest TopMetal2 row bus or trunk

# Holes of the active array, as a dict of "row column" keys. The array comes
# from hootir; this only checks that it holds the units.
proc bank_holes {units rows columns text} {
    if {![string is integer -strict $units] || $units < 1} {
        fail "cf: units $units is not a positive integer"
    }
    if {$rows < 1 || $columns < 1} {
        fail "cf: a $rows x $columns array is empty"
    }
    set holes {}
    if {$text ne "none"} {
        foreach slot [split $text ,] {
            if {![regexp {^([0-9]+):([0-9]+)$} $slot -> row column]} {
                fail "cf: hole \"$slot\" is not ROW:COLUMN"
            }
            scan "$row $column" "%d %d" row column
            if {$row >= $rows || $column >= $columns} {
                fail "cf: hole $slot lies outside the $rows x $columns array"
            }
            if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
                fail "cf: hole $slot is not on the edge of the array, so its tie cannot reach the ring"
            }
            if {[dict exists $holes "$row $column"]} {
                fail "cf: hole $slot is given twice"
            }
            dict set holes "$row $column" 1
        }
    }
    if {$rows * $columns - [dict size $holes] != $units} {
        fail "cf: a $rows x $columns array with [dict size $holes] holes does not hold $units units"
    }
    return $holes
}

# Unit pitch along one axis. It keeps the MIM gap, a hole's tie clear of the
# active top plates beside it and of the next tie on TopMetal1, and two
# TopMetal2 wires with their space.
proc unit_pitch {unit tie} {
    global unit_gap plate_inset tm1_space tm2_width tm2_space
    set plate [expr {$unit - 2 * $plate_inset}]
    set pitch [expr {max($unit + $unit_gap, $plate / 2.0 + $tm1_space + $tie / 2.0,
                         $tie + $tm1_space, $tm2_width + $tm2_space)}]
    return [expr {ceil($pitch * 100.0 - 1e-6) / 100.0}]
}

if {[catch {

    file delete -force $gds_file $pins_file
    read_sizes $sizes_file $expected
    drc off

    lassign [finger mn] model_n w_n l_n ng_n
    lassign [finger mr] model_r w_r l_r ng_r
    lassign [finger mt] model_t w_t l_t ng_t
    if {$model_r ne $model_t || abs($w_r - $w_t) > 1e-9 || abs($l_r - $l_t) > 1e-9} {
        fail "mirror: Mr and Mt fingers differ ($model_r $w_r x $l_r, $model_t $w_t x $l_t um)"
    }
    if {$ng_r % 2 || $ng_t % 2} {
        fail "mirror: ng of Mr ($ng_r) and Mt ($ng_t) must be even for two-finger units"
    }

    set unit_w [expr {double($size(cf.unit_w_um))}]
    set unit_l [expr {double($size(cf.unit_l_um))}]
    set units $size(cf.units)
    set rows $size(cf.rows)
    set columns $size(cf.columns)
    set holes [bank_holes $units $rows $columns $size(cf.holes)]
    if {![on_grid $unit_w 0.01] || ![on_grid $unit_l 0.01]} {
        fail "cf: unit $unit_w x $unit_l um is off the 10 nm grid"
    }
    set plate_w [expr {$unit_w - 2 * $plate_inset}]
    set plate_l [expr {$unit_l - 2 * $plate_inset}]
    if {min($plate_w, $plate_l) < $pad_one} {
        fail "cf: unit $unit_w x $unit_l um leaves no room for a TopVia2 pad on its top plate"
    }

    cellname create notch_core
    load notch_core

    # DEVICE CELLS

    set cell_n [mos_cell $model_n $w_n $l_n $ng_n]
    set cell_nd [mos_cell $model_n $w_n $l_n 1]
    set cell_u [mos_cell $model_t $w_t $l_t 2]
    set cell_md [mos_cell $model_t $w_t $l_t 1]
    set cell_c [device_cell cap_cmim w $unit_w l $unit_l doports 0]

    # NOTCH ROW
    # Mn sits on x = 0 under the bank. Its outer strips are vdd, so src
    # keeps the smaller share of junction area. The dummies are on vss and
    # cannot share diffusion with vdd, so they stand apart.

    set pitch_n [expr {$l_n + 0.38}]
    set strips_n {}
    for {set i 0} {$i <= $ng_n} {incr i} {
        set x [expr {($i - $ng_n / 2.0) * $pitch_n}]
        lappend strips_n $x [expr {$i % 2 ? "src" : "vdd"}]
    }
    set edge_n [expr {$ng_n / 2.0 * $pitch_n}]
    set dummy_n [expr {$edge_n + 0.3 + $dummy_gap + $pitch_n / 2.0}]
    set fingers_n {}
    for {set i 0} {$i < $ng_n} {incr i} {
        lappend fingers_n [expr {($i + 0.5 - $ng_n / 2.0) * $pitch_n}] active
    }
    lappend fingers_n [expr {-$dummy_n}] dummy $dummy_n dummy
    set outer_n [expr {$dummy_n + $pitch_n / 2.0}]
    lappend strips_n [expr {-$outer_n}] vss [expr {-$dummy_n + $pitch_n / 2.0}] vss \
        [expr {$dummy_n - $pitch_n / 2.0}] vss $outer_n vss
    if {$ng_n % 2} {
        set straps_n [list 0.0]
    } else {
        set straps_n [list [expr {-$pitch_n / 2.0}] [expr {$pitch_n / 2.0}]]
    }
    set row_n [dict create w $w_n l $l_n fingers $fingers_n strips $strips_n \
        dummies [list [expr {-$dummy_n}] [expr {-$outer_n}] $dummy_n $outer_n] \
        straps $straps_n exit [expr {-$w_n - $bus_low - $bus_width - 0.9}] \
        cells [list $cell_n 0.0 $cell_nd [expr {-$dummy_n}] $cell_nd $dummy_n]]

    # MIRROR ROW
    # Two-finger units share their vss strips, and the dummies share the outer ones.

    set pitch_m [expr {$l_t + 0.38}]
    set order [mirror_order [expr {$ng_r / 2}] [expr {$ng_t / 2}]]
    set fingers_total [expr {2 * [llength $order] + 2}]
    set x0_m [expr {$outer_n + 2 * ($ring_clearance + 0.15 + $ring_diffusion / 2.0)}]
    set strips_m [list $x0_m vss]
    set fingers_m {}
    set cells_m [list $cell_md [expr {$x0_m + $pitch_m / 2.0}]]
    for {set j 1} {$j < $fingers_total} {incr j} {
        lappend strips_m [expr {$x0_m + $j * $pitch_m}] vss
    }
    lappend strips_m [expr {$x0_m + $fingers_total * $pitch_m}] vss
    for {set u 0} {$u < [llength $order]} {incr u} {
        set centre [expr {$x0_m + (2 + 2 * $u) * $pitch_m}]
        lappend cells_m $cell_u $centre
        lappend fingers_m [expr {$centre - $pitch_m / 2.0}] active \
            [expr {$centre + $pitch_m / 2.0}] active
        set drain_index [expr {2 * (2 + 2 * $u) + 1}]
        lset strips_m $drain_index [expr {[lindex $order $u] eq "t" ? "src" : "diode"}]
    }
    set last_m [expr {$x0_m + ($fingers_total - 0.5) * $pitch_m}]
    lappend cells_m $cell_md $last_m
    lappend fingers_m [expr {$x0_m + $pitch_m / 2.0}] dummy $last_m dummy
    set row_m [dict create w $w_t l $l_t fingers $fingers_m strips $strips_m \
        dummies [list [expr {$x0_m + $pitch_m / 2.0}] $x0_m \
                      $last_m [expr {$x0_m + $fingers_total * $pitch_m}]] \
        exit [expr {-$w_t - $ring_offset - 1.2}] cells $cells_m]

    # TRANSISTOR ROWS

    lassign [draw_row $row_n] ring_left ring_shared
    lassign [draw_row $row_m] ring_shared_m ring_right
    strip_bus [list $row_n $row_m] src $bus_low [expr {$bus_low + $bus_width}]
    strip_bus [list $row_n] vdd [expr {-$w_n - $bus_low - $bus_width}] [expr {-$w_n - $bus_low}]
    set gate_pin [gate_straps $row_n [strap_width $pitch_n]]
    set diodes {}
    foreach {x net} $strips_m {
        if {$net eq "diode"} {lappend diodes $x}
    }
    set inotch_pin [pin_pad $diodes 0.6 [dict get $row_m exit]]

    # CAPACITOR BANK
    # The active units fill the rows x columns array but its holes, inside a
    # ring of dummy units. All bottom plates sit on one M5 plane on vss.

    set tie [expr {min($tie_width, $plate_w, $plate_l)}]
    set pitch_x [unit_pitch $unit_w $tie]
    set pitch_y [unit_pitch $unit_l $tie]
    set grid_rows [expr {$rows + 2}]
    set grid_columns [expr {$columns + 2}]
    set hub_top 5.5
    set plane_bottom [expr {$hub_top + 2.5}]
    set y_first [expr {$plane_bottom + $plane_margin + 0.6 + $unit_l / 2.0}]

    # Row buses and trunks on TopMetal2, and the TopVia2 pad of each unit
    set bus [expr {min($pitch_y - $tm2_space, $wire_max)}]
    set trunk [expr {min($pitch_x - $tm2_space, $wire_max)}]
    set pad [expr {min($plate_w, $plate_l, $bus) >= $pad_four ? $pad_four : $pad_one}]
    if {$columns % 2} {
        set trunks [list 0.0]
    } else {
        set trunks [list [expr {-$pitch_x / 2.0}] [expr {$pitch_x / 2.0}]]
    }

    # The plane covers the bank, and a strip along its lower edge reaches the
    # guard ring ties. The strip stays low because M5 without MIM over it needs
    # slits once it is wider than 30 um both ways. The cell above joins the strip.
    set half_x [expr {($grid_columns - 1) / 2.0 * $pitch_x}]
    set bank_x2 [expr {$half_x + $unit_w / 2.0 + 0.6 + $plane_margin}]
    set plane_x1 [expr {min(-$bank_x2, $ring_left - 1.0)}]
    set plane_x2 [expr {max($bank_x2, $ring_right + 1.0)}]
    set plane_top [expr {$y_first + ($grid_rows - 1) * $pitch_y + $unit_l / 2.0 + 0.6 + $plane_margin}]
    set strip_top [expr {min($plane_top, $plane_bottom + $strip_height)}]
    rect m5 [expr {-$bank_x2}] $plane_bottom $bank_x2 $plane_top
    rect m5 $plane_x1 $plane_bottom $plane_x2 $strip_top

    set row_buses {}
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            set x [expr {($c - ($grid_columns - 1) / 2.0) * $pitch_x}]
            set y [expr {$y_first + $r * $pitch_y}]
            place $cell_c $x $y
            set row [expr {$r - 1}]
            set column [expr {$c - 1}]
            set ring [expr {$r == 0 || $r == $grid_rows - 1 || $c == 0 || $c == $grid_columns - 1}]

            if {!$ring && ![dict exists $holes "$row $column"]} {
                centred via6 $x $y $pad $pad
                dict lappend row_buses $r $x
                continue
            }

            if {!$ring} {
                # A hole's top plate joins the ring unit beside it, which is on
                # vss too, so the tie never passes an active top plate.
                if {$row == 0} {
                    rect m6 [expr {$x - $tie / 2.0}] $y [expr {$x + $tie / 2.0}] [expr {$y - $pitch_y}]
                } elseif {$row == $rows - 1} {
                    rect m6 [expr {$x - $tie / 2.0}] $y [expr {$x + $tie / 2.0}] [expr {$y + $pitch_y}]
                } elseif {$column == 0} {
                    rect m6 $x [expr {$y - $tie / 2.0}] [expr {$x - $pitch_x}] [expr {$y + $tie / 2.0}]
                } else {
                    rect m6 $x [expr {$y - $tie / 2.0}] [expr {$x + $pitch_x}] [expr {$y + $tie / 2.0}]
                }
                continue
            }

            # Ring top plate out to the plane
            if {$c == 0} {
                set dx -1; set dy 0
            } elseif {$c == $grid_columns - 1} {
                set dx 1; set dy 0
            } elseif {$r == 0} {
                set dx 0; set dy -1
            } else {
                set dx 0; set dy 1
            }
            set reach [expr {$dx != 0 ? $unit_w / 2.0 : $unit_l / 2.0}]
            set near [expr {$reach - 0.7}]
            set far [expr {$reach + 1.64}]
            set via_near [expr {$reach + 0.7}]
            set via_far [expr {$reach + 1.32}]
            if {$dx != 0} {
                rect m6 [expr {$x + $dx * $near}] [expr {$y - $tie / 2.0}] \
                    [expr {$x + $dx * $far}] [expr {$y + $tie / 2.0}]
                rect via5 [expr {$x + $dx * $via_near}] [expr {$y - 0.31}] \
                    [expr {$x + $dx * $via_far}] [expr {$y + 0.31}]
            } else {
                rect m6 [expr {$x - $tie / 2.0}] [expr {$y + $dy * $near}] \
                    [expr {$x + $tie / 2.0}] [expr {$y + $dy * $far}]
                rect via5 [expr {$x - 0.31}] [expr {$y + $dy * $via_near}] \
                    [expr {$x + 0.31}] [expr {$y + $dy * $via_far}]
            }
        }
    }

    # SOURCE NET
    # A TopMetal2 bus runs along each row over the pads. Trunks over the centre
    # column or columns join the buses and run down to the hub, where a via
    # stack lands on the M3 bus over the transistor rows.

    set bus_tops {}
    dict for {r xs} $row_buses {
        set y [expr {$y_first + $r * $pitch_y}]
        set x1 [expr {min([tcl::mathfunc::min {*}$xs] - $pad / 2.0,
                          [lindex $trunks 0] - $trunk / 2.0)}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $pad / 2.0,
                          [lindex $trunks end] + $trunk / 2.0)}]
        rect m7 $x1 [expr {$y - $bus / 2.0}] $x2 [expr {$y + $bus / 2.0}]
        lappend bus_tops [expr {$y + $bus / 2.0}]
    }
    set trunk_top [tcl::mathfunc::max {*}$bus_tops]
    foreach x $trunks {
        rect m7 [expr {$x - $trunk / 2.0}] [expr {$hub_top - $trunk}] \
            [expr {$x + $trunk / 2.0}] $trunk_top
    }
    rect m7 [expr {[lindex $trunks 0] - $trunk / 2.0}] [expr {$hub_top - $trunk}] \
        [expr {[lindex $trunks end] + $trunk / 2.0}] $hub_top
    set hub_y [expr {($bus_low + $hub_top) / 2.0}]
    set hub_size [expr {$hub_top - $bus_low}]
    foreach layer {m3 m4 m5 m6 m7} {
        centred $layer 0.0 $hub_y $hub_size $hub_size
    }
    # The M3-M4 cuts keep clear of the via2 cuts of the strips under the hub
    rect via3 -1.5 [expr {$bus_low + $bus_width + 0.2}] 1.5 [expr {$hub_top - 0.5}]
    rect via4 -1.5 [expr {$bus_low + 0.5}] 1.5 [expr {$hub_top - 0.5}]
    centred via5 0.0 $hub_y 2.72 2.72
    centred via6 0.0 $hub_y 3.86 3.86

    # SUBSTRATE AND PLANE TIES
    # M4 straps join the guard rings at their outer top corners to the plane.

    foreach x [list $ring_left $ring_right] {
        via_stack $x $ring_offset 0.4 1 4
        rect m4 [expr {$x - 0.5}] [expr {$ring_offset - 0.3}] [expr {$x + 0.5}] \
            [expr {$plane_bottom + 1.0}]
        rect via4 [expr {$x - 0.4}] [expr {$plane_bottom + 0.2}] [expr {$x + 0.4}] \
            [expr {$plane_bottom + 0.8}]
    }

    # PORTS

    set pins [dict create gate [list m2 {*}$gate_pin] inotch [list m2 {*}$inotch_pin] \
        vdd [list m3 [expr {$pitch_n / 2.0}] [expr {-$w_n - $bus_low - $bus_width / 2.0}]] \
        vss [list m1 [expr {$ring_left - 0.2}] [expr {-$w_n / 2.0}]]]
    dict for {name place} $pins {
        port_label $name {*}$place
    }

    # OUTPUT

    select top cell
    set bounds [box values]
    puts "notch_core: [format %.3f [expr {([lindex $bounds 2] - [lindex $bounds 0])}]] x\
        [format %.3f [expr {([lindex $bounds 3] - [lindex $bounds 1])}]] um, units $units in $rows rows of $columns\
        with [dict size $holes] holes and [expr {$grid_rows * $grid_columns - $units}] dummies,\
        mirror order $order"
    file mkdir [file dirname $gds_file]
    gds write $gds_file
    if {![file exists $gds_file]} {
        fail "Magic wrote no $gds_file"
    }

    # Pin places, the gate pad's width and the plane's strip, for the cell above
    set channel [open $pins_file w]
    dict for {name place} $pins {
        lassign $place metal x y
        puts $channel [list set core($name) [list $metal [format %.3f $x] [format %.3f $y]]]
    }
    set straps [dict get $row_n straps]
    puts $channel "set core(gate_pad_width) [format %.3f [expr {[tcl::mathfunc::max {*}$straps] -
        [tcl::mathfunc::min {*}$straps] + [strap_width $pitch_n]}]]"
    puts $channel [list set core(bounds) $bounds]
    puts $channel [list set core(plane) [list [format %.3f $plane_x1] [format %.3f $plane_bottom] \
        [format %.3f $plane_x2] [format %.3f $strip_top]]]
    close $channel

} problem]} {
    fail $problem
}
quit -noprompt
