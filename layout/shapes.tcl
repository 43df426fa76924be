# =============================================================================
# shapes.tcl  Geometry helpers shared by the Magic layouts
# =============================================================================

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Rectangles of a saved cell, in um, by layer
proc cell_rects {name} {
    set file [open $name.mag r]
    set text [read $file]
    close $file
    set unit 0.01
    set layer ""
    set rects [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return $rects
}

proc bounds {rectangles} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rectangles {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc all_rects {rects} {
    set found {}
    dict for {layer list} $rects {
        if {$layer ni {checkpaint labels properties end}} {
            lappend found {*}$list
        }
    }
    return $found
}

# Kit generator's device around the origin of its own cell
proc generate {name kind parameters} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $parameters]
    save $name
}

# -----------------------------------------------------------------------------
# Passive and tie cells shared by the tank and the core
# -----------------------------------------------------------------------------

# Each script sets cell_prefix, which names the generated cells.

proc rppd_cell {width length} {
    global cells cell_prefix
    set name [string map {. p} "${cell_prefix}_rppd_${width}_$length"]
    if {[dict exists $cells $name]} { return $name }
    generate $name rppd [list w $width l $length m 1 nx 1 bar 0 guard 0 doports 0]
    set rects [cell_rects $name]
    set top {}; set bottom {}
    foreach r [concat [dict get $rects via1] [dict get $rects metal2]] {
        if {[lindex $r 1] > 0} { lappend top $r } else { lappend bottom $r }
    }
    dict set cells $name [dict create kind rppd bounds [bounds [all_rects $rects]] \
        top [bounds $top] bottom [bounds $bottom]]
    return $name
}

proc cmim_cell {width length} {
    global cells cell_prefix
    set name [string map {. p} "${cell_prefix}_cmim_${width}_$length"]
    if {[dict exists $cells $name]} { return $name }
    generate $name cap_cmim [list w $width l $length nx 1 ny 1 doports 0]
    set rects [cell_rects $name]
    dict set cells $name [dict create kind cmim bounds [bounds [all_rects $rects]] \
        bottom [bounds [dict get $rects metal5]] top [bounds [dict get $rects mimcapcontact]]]
    return $name
}

# Body tie, one column as tall as its row: substrate (p) or n-well (n)
proc tie_cell {type height} {
    global cells cell_prefix
    set name [string map {. p} "${cell_prefix}_tie_${type}_$height"]
    if {[dict exists $cells $name]} { return $name }
    load $name -silent
    set half [expr {$height / 2.0}]
    set reach [expr {$half - 0.5}]
    box values -0.15 [snap [expr {-$reach}]] 0.15 [snap $reach]
    if {$type eq "p"} {
        sg13g2::subconn_draw
    } else {
        paint nsc
        rect nsd -0.22 [expr {-$reach - 0.07}] 0.22 [expr {$reach + 0.07}]
        rect metal1 -0.15 [expr {-$reach - 0.05}] 0.15 [expr {$reach + 0.05}]
    }
    rect via1 -0.1 [expr {-$reach + 0.03}] 0.1 [expr {$reach - 0.03}]
    rect metal2 -0.1 [expr {-$half}] 0.1 $half
    save $name
    dict set cells $name [dict create kind tie bounds [list -0.22 [expr {-$half}] 0.22 $half]]
    return $name
}
