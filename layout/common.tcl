proc fail {message} {
    puts stderr "$::cell_name: $message"
    exit 1
}

# SIZES

# Lines of set size(KEY) VALUE, blanks and comments; expected is a list of key and type
proc read_sizes {path expected} {
    global size
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set size\(([a-z0-9_]+\.[a-z0-9_]+)\) +([^ ]+)$} $line -> key value]} {
            close $channel
            fail "$path:$number: cannot read \"$line\""
        }
        if {[info exists size($key)]} {
            close $channel
            fail "$path:$number: size($key) is set twice"
        }
        set size($key) $value
    }
    close $channel

    foreach {key kind} $expected {
        if {![info exists size($key)]} {
            fail "$path has no size($key)"
        }
        if {$kind ne "word" && ![string is $kind -strict $size($key)]} {
            fail "$path: size($key) = $size($key) is not of type $kind"
        }
    }
}

proc on_grid {value step} {
    expr {abs($value / $step - round($value / $step)) < 1e-6}
}

# DRAWING HELPERS

proc um {value} {
    format "%.3fum" [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc device_cell {gencell args} {
    set parameters [dict merge [sg13g2::${gencell}_defaults] [dict create {*}$args]]
    set parameters [sg13g2::${gencell}_check $parameters]
    foreach key {w l nf} {
        if {[dict exists $args $key] &&
            abs([dict get $parameters $key] - [dict get $args $key]) > 1e-9} {
            fail "$gencell: the kit changed $key to [dict get $parameters $key]"
        }
    }
    return [magic::gencell_makecell sg13g2::$gencell {*}$parameters]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select clear
    select area label
    port make
    select clear
}

# Stacked vias between two metals
proc via_stack {x y size from to} {
    set metals {m1 m2 m3 m4 m5 m6 m7}
    set vias {via1 via2 via3 via4 via5 via6}
    for {set i [expr {$from - 1}]} {$i < $to} {incr i} {
        centred [lindex $metals $i] $x $y [expr {$size + 0.2}] [expr {$size + 0.2}]
    }
    for {set i [expr {$from - 1}]} {$i < $to - 1} {incr i} {
        centred [lindex $vias $i] $x $y $size $size
    }
}
