# =============================================================================
# divider.tcl  Magic layout of the RAGLO divide-by-two
# =============================================================================

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Sizes follow xschem/divider.sch. MOS rows give the total width, length and
# fingers, then drain, gate and source. Resistors give width and length, then
# their two ends. Capacitors give width and length, then top and bottom plate.

set devices {
  M3a  nmos  10    0.13   2   {i_n           q_n           master_track}
  M3b  nmos  10    0.13   2   {i_n           q_n           master_track}
  M4a  nmos  10    0.13   2   {i_p           q_p           master_track}
  M4b  nmos  10    0.13   2   {i_p           q_p           master_track}
  M5a  nmos  8     0.13   2   {i_n           i_p           master_hold}
  M5b  nmos  8     0.13   2   {i_n           i_p           master_hold}
  M6a  nmos  8     0.13   2   {i_p           i_n           master_hold}
  M6b  nmos  8     0.13   2   {i_p           i_n           master_hold}
  M1a  nmos  16    0.13   4   {master_track  clock_gate_p  vss}
  M1b  nmos  16    0.13   4   {master_track  clock_gate_p  vss}
  M2a  nmos  6     0.13   2   {master_hold   clock_gate_n  vss}
  M2b  nmos  6     0.13   2   {master_hold   clock_gate_n  vss}
  M9a  nmos  10    0.13   2   {q_n           i_p           slave_track}
  M9b  nmos  10    0.13   2   {q_n           i_p           slave_track}
  M10a nmos  10    0.13   2   {q_p           i_n           slave_track}
  M10b nmos  10    0.13   2   {q_p           i_n           slave_track}
  M11a nmos  8     0.13   2   {q_n           q_p           slave_hold}
  M11b nmos  8     0.13   2   {q_n           q_p           slave_hold}
  M12a nmos  8     0.13   2   {q_p           q_n           slave_hold}
  M12b nmos  8     0.13   2   {q_p           q_n           slave_hold}
  M7a  nmos  16    0.13   4   {slave_track   clock_gate_n  vss}
  M7b  nmos  16    0.13   4   {slave_track   clock_gate_n  vss}
  M8a  nmos  6     0.13   2   {slave_hold    clock_gate_p  vss}
  M8b  nmos  6     0.13   2   {slave_hold    clock_gate_p  vss}
  M13  nmos  1.2   0.13   1   {ib            ib            vss}
  R1a  rppd  3     8.52   1   {vdd           i_p}
  R1b  rppd  3     8.52   1   {vdd           i_p}
  R2a  rppd  3     8.52   1   {vdd           i_n}
  R2b  rppd  3     8.52   1   {vdd           i_n}
  R3a  rppd  3     8.52   1   {vdd           q_p}
  R3b  rppd  3     8.52   1   {vdd           q_p}
  R4a  rppd  3     8.52   1   {vdd           q_n}
  R4b  rppd  3     8.52   1   {vdd           q_n}
  R5   rppd  0.5   7.59   1   {ib            clock_gate_p}
  R6   rppd  0.5   7.59   1   {ib            clock_gate_n}
  C1   cmim  13    13     1   {clk_p         clock_gate_p}
  C2   cmim  13    13     1   {clk_n         clock_gate_n}
  C3   cmim  20    20     1   {ib            vss}
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

# Rows from top to bottom, pieces from left to right. A piece is DEVICE:FINGERS
# for a MOS, DEVICE for a resistor or capacitor, dummy:DEVICE:FINGERS for a
# grounded MOS dummy, dummy:DEVICE for a grounded resistor dummy, and tap for
# a substrate tie. The fingers of every MOS must add up to its own total.

# The capacitors come last, in a row of their own named caps.

set rows {
  loads  {tap dummy:R1a R1a R2a R2b R1b R3a R4a R4b R3b dummy:R1a tap}
  data   {tap dummy:M3a:2 M3a:2 M9a:2 M4a:2 M10a:2 M10b:2 M4b:2 M9b:2 M3b:2 dummy:M3a:2 tap}
  cross  {tap dummy:M6a:2 M6a:2 M12a:2 M5a:2 M11a:2 M11b:2 M5b:2 M12b:2 M6b:2 dummy:M6a:2 tap}
  clock  {tap dummy:M1a:2 M1a:4 M7a:4 M2a:2 M8a:2 M8b:2 M2b:2 M7b:4 M1b:4 dummy:M1a:2 tap}
  bias   {tap M13:1 dummy:R5 R5 R6 dummy:R5 tap}
  caps   {C1 C3 C2}
}

# Vertical trunks from left to right. I and Q nets mirror about the centre.
# A net tied to a capacitor and not listed here gets its trunk over that
# capacitor.

set trunk_order {i_n i_p master_track master_hold ib vss slave_hold slave_track q_p q_n}

# Tracks in each channel, nearest the row first. Sources come before drains,
# so that a drain stub never runs beside a source stub below the fingers.
set track_order {vss master_track slave_track master_hold slave_hold ib
                 clock_gate_p clock_gate_n i_n q_n i_p q_p vdd}

set ports {vdd vss clk_p clk_n i_p i_n q_p q_n ib}

# Outputs climb to Metal5 for their trunks, two levels further from the
# substrate and from the Metal3 tracks that they cross.
set high_nets {i_p i_n q_p q_n}

# -----------------------------------------------------------------------------
# Drawing rules (um)
# -----------------------------------------------------------------------------

set piece_gap    0.8
set track_width  0.3
set track_pitch  1.0
set trunk_width  0.3
set trunk_pitch  2.0
set row_clear    0.6
set stub_width   0.3
set tab_length   3.0

# -----------------------------------------------------------------------------
# Geometry helpers
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] shapes.tcl]

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------

# Each cell is drawn by the kit's generator around its own origin. Its shape
# is then read back from the saved file: bounds, terminals and plates.

set cells [dict create]

proc mos_cell {width length fingers} {
    global cells
    set name [string map {. p} "divider_nmos_${width}_${length}_$fingers"]
    if {[dict exists $cells $name]} { return $name }
    # Source and drain stay on Metal1 over the fingers, where Metal2 would
    # double their coupling. Each stub leaves through Via1 below the finger.
    generate $name sg13_lv_nmos [list w $width l $length nf $fingers m 1 guard 0 \
        topc 1 botc 0 full_metal 1 doports 0 viasrc 0 viadrn 0]
    set rects [cell_rects $name]
    set diffusion_top [lindex [bounds [dict get $rects ndiff]] 3]

    # source and drain contacts, left to right
    set stripes {}
    foreach contact [dict get $rects ndiffc] {
        lassign $contact x1 y1 x2 y2
        lappend stripes [list [expr {($x1 + $x2) / 2.0}] $y1]
    }
    set stripes [lsort -real -index 0 $stripes]

    # gate pads above the diffusion
    set pads {}
    foreach r [concat [dict get $rects via1] [dict get $rects metal2]] {
        if {[lindex $r 1] > $diffusion_top} { lappend pads $r }
    }
    set gate_metal1 {}
    foreach r [dict get $rects metal1] {
        if {[lindex $r 1] > $diffusion_top} { lappend gate_metal1 $r }
    }
    dict set cells $name [dict create kind nmos bounds [bounds [all_rects $rects]] \
        stripes $stripes gate [bounds $pads] gate_metal1 [bounds $gate_metal1]]
    return $name
}

proc rppd_cell {width length} {
    global cells
    set name [string map {. p} "divider_rppd_${width}_$length"]
    if {[dict exists $cells $name]} { return $name }
    generate $name rppd [list w $width l $length m 1 nx 1 bar 0 guard 0 doports 0]
    set rects [cell_rects $name]
    set top {}; set bottom {}
    foreach r [concat [dict get $rects via1] [dict get $rects metal2]] {
        if {[lindex $r 1] > 0} { lappend top $r } else { lappend bottom $r }
    }
    dict set cells $name [dict create kind rppd bounds [bounds [all_rects $rects]] \
        top [bounds $top] bottom [bounds $bottom] poly [bounds [dict get $rects poly]]]
    return $name
}

proc cmim_cell {width length} {
    global cells
    set name [string map {. p} "divider_cmim_${width}_$length"]
    if {[dict exists $cells $name]} { return $name }
    generate $name cap_cmim [list w $width l $length nx 1 ny 1 doports 0]
    set rects [cell_rects $name]
    dict set cells $name [dict create kind cmim bounds [bounds [all_rects $rects]] \
        bottom [bounds [dict get $rects metal5]] top [bounds [dict get $rects mimcapcontact]]]
    return $name
}

# Substrate tie, one column as tall as its row's devices
proc tap_cell {height} {
    global cells
    set name [string map {. p} "divider_tap_$height"]
    if {[dict exists $cells $name]} { return $name }
    load $name -silent
    set half [expr {$height / 2.0}]
    box values -0.15 [snap [expr {-$half + 0.07}]] 0.15 [snap [expr {$half - 0.07}]]
    sg13g2::subconn_draw
    rect via1 -0.1 [expr {-$half + 0.1}] 0.1 [expr {$half - 0.1}]
    rect metal2 -0.1 [expr {-$half + 0.05}] 0.1 [expr {$half - 0.05}]
    save $name
    dict set cells $name [dict create kind tap bounds [list -0.22 [expr {-$half}] 0.22 $half] \
        stripe [list 0 -0.1 0.1 [expr {-$half + 0.05}]]]
    return $name
}

# -----------------------------------------------------------------------------
# Device table
# -----------------------------------------------------------------------------

set table [dict create]
foreach {name kind width length fingers terminals} $devices {
    dict set table $name [dict create kind $kind w $width l $length ng $fingers nets $terminals]
}

proc device {name key} {
    global table
    if {![dict exists $table $name]} { error "placement names $name, which is not in the device table" }
    return [dict get $table $name $key]
}

proc finger_width {name} {
    return [snap [expr {double([device $name w]) / [device $name ng]}]]
}

# Every MOS finger is placed exactly once
set placed [dict create]
foreach {row pieces} $rows {
    foreach piece $pieces {
        set parts [split $piece :]
        if {[llength $parts] == 2 && [lindex $parts 0] ne "dummy"} {
            dict incr placed [lindex $parts 0] [lindex $parts 1]
        } elseif {[llength $parts] == 1 && $piece ne "tap"} {
            dict incr placed $piece 1
        }
    }
}
dict for {name entry} $table {
    set wanted [dict get $entry ng]
    if {[dict get $entry kind] ne "nmos"} { set wanted 1 }
    set got [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$got != $wanted} { error "$name has $wanted fingers in the table and $got placed" }
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

# A placed piece is {piece cell x y}. Its terminals are
# {side net x1 x2 edge layer}: a Metal2 stub leaves its edge upwards (side up)
# or downwards (side down) towards the net's track, through Via1 where the
# terminal is on Metal1.

proc piece_terminals {piece cell} {
    global cells stub_width
    set info [dict get $cells $cell]
    set parts [split $piece :]
    set terminals {}
    switch [dict get $info kind] {
        nmos {
            if {[lindex $parts 0] eq "dummy"} {
                lassign {vss vss vss} drain gate source
            } else {
                lassign [device [lindex $parts 0] nets] drain gate source
            }
            lassign [dict get $info gate] x1 y1 x2 y2
            set middle [expr {($x1 + $x2) / 2.0}]
            set half [expr {$stub_width / 2.0}]
            lappend terminals [list up $gate [expr {$middle - $half}] [expr {$middle + $half}] $y2 metal2]
            set index 0
            foreach stripe [dict get $info stripes] {
                lassign $stripe x bottom
                set net [expr {$index % 2 == 0 ? $source : $drain}]
                lappend terminals [list down $net [expr {$x - 0.1}] [expr {$x + 0.1}] $bottom metal1]
                incr index
            }
        }
        rppd {
            if {[lindex $parts 0] eq "dummy"} {
                lassign {vss vss} upper lower
            } else {
                lassign [device $piece nets] upper lower
            }
            set half [expr {$stub_width / 2.0}]
            lassign [dict get $info top] x1 y1 x2 y2
            set middle [expr {($x1 + $x2) / 2.0}]
            lappend terminals [list up $upper [expr {$middle - $half}] [expr {$middle + $half}] $y2 metal2]
            lassign [dict get $info bottom] x1 y1 x2 y2
            set middle [expr {($x1 + $x2) / 2.0}]
            lappend terminals [list down $lower [expr {$middle - $half}] [expr {$middle + $half}] $y1 metal2]
        }
        tap {
            lassign [dict get $info stripe] x sx1 sx2 bottom
            lappend terminals [list down vss $sx1 $sx2 $bottom metal2]
        }
    }
    return $terminals
}

proc piece_cell {piece height} {
    set parts [split $piece :]
    if {$piece eq "tap"} { return [tap_cell $height] }
    if {[lindex $parts 0] eq "dummy"} {
        set parts [lrange $parts 1 end]
    }
    set name [lindex $parts 0]
    switch [device $name kind] {
        nmos { return [mos_cell [finger_width $name] [device $name l] [lindex $parts 1]] }
        rppd { return [rppd_cell [device $name w] [device $name l]] }
        cmim { return [cmim_cell [device $name w] [device $name l]] }
    }
}

# Row height without its taps, so that the taps can match it
proc row_height {pieces} {
    global cells
    set height 0
    foreach piece $pieces {
        if {$piece eq "tap"} { continue }
        set cell [piece_cell $piece 1]
        lassign [dict get $cells $cell bounds] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

# Pieces of a row side by side, centred on x = 0, with their own centres at y = 0
proc lay_row {pieces} {
    global cells piece_gap
    set height [row_height $pieces]
    set width 0
    set list {}
    foreach piece $pieces {
        set cell [piece_cell $piece [snap [expr {$height - 1.0}]]]
        lassign [dict get $cells $cell bounds] x1 y1 x2 y2
        lappend list [list $piece $cell [expr {$width - $x1}] [expr {-($y1 + $y2) / 2.0}]]
        set width [expr {$width + $x2 - $x1 + $piece_gap}]
    }
    set width [expr {$width - $piece_gap}]
    set shift [expr {-$width / 2.0}]
    return [lmap item $list {
        lassign $item piece cell x y
        list $piece $cell [snap [expr {$x + $shift}]] [snap $y]
    }]
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

set layout {}
foreach {row pieces} $rows {
    lappend layout $row [lay_row $pieces]
}
load divider -silent

# Nets of a channel, nearest the row first
proc ordered {nets} {
    global track_order
    set ranked {}
    foreach net [lsort -unique $nets] {
        set rank [lsearch $track_order $net]
        if {$rank < 0} { error "net $net has no place in the track order" }
        lappend ranked [list $rank $net]
    }
    return [lmap entry [lsort -integer -index 0 $ranked] {lindex $entry 1}]
}

# Stubs of every row, up and down
set stubs {}
foreach {row items} $layout {
    if {$row eq "caps"} { break }
    set up {}; set down {}
    foreach item $items {
        lassign $item piece cell x0 y0
        foreach terminal [piece_terminals $piece $cell] {
            lassign $terminal side net x1 x2 edge layer
            lappend $side [list $net [expr {$x0 + $x1}] [expr {$x0 + $x2}] [expr {$y0 + $edge}] $layer]
        }
    }
    lappend stubs [list $row $items $up $down]
}

# Track order of a channel from top to bottom. The rows above and below
# share one track for a net that both reach. A stub coming down must end
# above any stub of another net coming up in the same column, so nets are
# sorted with that as a hard rule and the track order as a preference. Where
# the rule cannot be met, each row keeps its own tracks.
proc channel_nets {above below} {
    global track_order
    set upper [lsort -unique [lmap t $above {lindex $t 0}]]
    set lower [lsort -unique [lmap t $below {lindex $t 0}]]
    set nets [lsort -unique [concat $upper $lower]]
    set rank [dict create]
    foreach net $nets {
        set place [lsearch $track_order $net]
        if {$place < 0} { error "net $net has no place in the track order" }
        set count [llength $track_order]
        if {$net ni $lower} {
            dict set rank $net $place
        } elseif {$net ni $upper} {
            dict set rank $net [expr {3 * $count - $place}]
        } else {
            dict set rank $net [expr {$count + $place}]
        }
    }

    set before [dict create]
    foreach net $nets { dict set before $net {} }
    foreach a $above {
        lassign $a upper_net ax1 ax2
        foreach b $below {
            lassign $b lower_net bx1 bx2
            if {$upper_net eq $lower_net} { continue }
            if {$ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21} {
                if {$upper_net ni [dict get $before $lower_net]} {
                    dict lappend before $lower_net $upper_net
                }
            }
        }
    }

    set order {}
    set left $nets
    while {[llength $left] > 0} {
        set ready {}
        foreach net $left {
            set waiting 0
            foreach other [dict get $before $net] {
                if {$other in $left} { set waiting 1 }
            }
            if {!$waiting} { lappend ready [list [dict get $rank $net] $net] }
        }
        if {[llength $ready] == 0} {
            set upper_order [lmap n [lsort -command {apply {{a b} {
                expr {[lsearch $::track_order $a] - [lsearch $::track_order $b]}}}} $upper] {list upper $n}]
            set lower_order [lmap n [lsort -decreasing -command {apply {{a b} {
                expr {[lsearch $::track_order $a] - [lsearch $::track_order $b]}}}} $lower] {list lower $n}]
            return [concat $upper_order $lower_order]
        }
        set net [lindex [lsort -integer -index 0 $ready] 0 1]
        lappend order [list both $net]
        set left [lsearch -all -inline -not -exact $left $net]
    }
    return $order
}

# Walk down: a channel, the row below it, and so on
set y 0.0
set placed_rows {}
set above {}
set down_tracks [dict create]
foreach entry $stubs {
    lassign $entry row items up down
    set up_tracks [dict create]
    foreach track [channel_nets $above $up] {
        lassign $track side net
        set y [expr {$y - $track_pitch}]
        if {$side in {both upper}} { dict set down_tracks $net $y }
        if {$side in {both lower}} { dict set up_tracks $net $y }
    }
    if {[llength $placed_rows] > 0} {
        lset placed_rows end 6 $down_tracks
    }

    set height [row_height [lmap item $items {lindex $item 0}]]
    set centre [expr {$y - $track_pitch / 2.0 - $row_clear - $height / 2.0}]
    set y [expr {$centre - $height / 2.0 - $row_clear}]
    lappend placed_rows [list $row $items [snap $centre] $up $up_tracks $down {}]
    set above $down
    set down_tracks [dict create]
}
foreach track [channel_nets $above {}] {
    lassign $track side net
    set y [expr {$y - $track_pitch}]
    dict set down_tracks $net $y
}
lset placed_rows end 6 $down_tracks
set y [expr {$y - $row_clear}]

# -----------------------------------------------------------------------------
# Devices and stubs
# -----------------------------------------------------------------------------

set half_track [expr {$track_width / 2.0}]
set spans [dict create]
set landings [dict create]

proc reach {net x1 x2 track_y} {
    global spans
    set key [list $net $track_y]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] a b
        set x1 [expr {min($a, $x1)}]
        set x2 [expr {max($b, $x2)}]
    }
    dict set spans $key [list $x1 $x2]
}

foreach placed $placed_rows {
    lassign $placed row items centre up up_tracks down down_tracks
    foreach item $items {
        lassign $item piece cell x0 y0
        box values $x0 [expr {$centre + $y0}] $x0 [expr {$centre + $y0}]
        getcell $cell child 0 0
        if {[dict get $cells $cell kind] eq "nmos"} {
            lassign [dict get $cells $cell gate] x1 y1 x2 y2
            set y0 [expr {$y0 + $centre}]
            rect metal2 [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]

            # At L = 0.13 um the generator leaves 0.08 um between the gate
            # pads of neighbouring fingers, under the Metal1 space rule.
            lassign [dict get $cells $cell gate_metal1] x1 y1 x2 y2
            rect metal1 [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
        }
    }
    foreach side {up down} {
        set side_tracks [set ${side}_tracks]
        foreach terminal [set $side] {
            lassign $terminal net x1 x2 edge layer
            set edge [expr {$edge + $centre}]
            set track_y [dict get $side_tracks $net]
            if {$layer eq "metal1"} {
                set middle [expr {($x1 + $x2) / 2.0}]
                rect metal1 [expr {$middle - 0.13}] [expr {$edge + 0.05}] [expr {$middle + 0.13}] [expr {$edge - 0.4}]
                rect via1 $x1 [expr {$edge - 0.35}] $x2 [expr {$edge - 0.05}]
                set edge [expr {$edge - 0.35}]
            }
            if {$side eq "up"} {
                rect metal2 $x1 [expr {$edge - 0.05}] $x2 [expr {$track_y + $half_track}]
            } else {
                rect metal2 $x1 [expr {$edge + 0.05}] $x2 [expr {$track_y - $half_track}]
            }
            dict lappend landings [list $net $track_y] [list $x1 $x2]
            reach $net $x1 $x2 $track_y
        }
    }
}

# Via2 where stubs land on their track. Landings of one net closer than the
# Metal2 space, one from each side of a shared channel, become one.
dict for {key pieces} $landings {
    lassign $key net track_y
    set merged {}
    foreach piece [lsort -real -index 0 $pieces] {
        lassign $piece x1 x2
        if {[llength $merged] > 0 && $x1 < [lindex $merged end 1] + 0.25} {
            lset merged end 1 [expr {max([lindex $merged end 1], $x2)}]
        } else {
            lappend merged [list $x1 $x2]
        }
    }
    foreach piece $merged {
        lassign $piece x1 x2
        rect metal2 $x1 [expr {$track_y - $half_track}] $x2 [expr {$track_y + $half_track}]
        rect via2 $x1 [expr {$track_y - 0.15}] $x2 [expr {$track_y + 0.15}]
    }
}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

set caps [lindex $layout [expr {[lsearch $layout caps] + 1}]]
set cap_top [expr {$y - $tab_length}]
set cap_height 0
foreach item $caps {
    lassign [dict get $cells [lindex $item 1] bounds] x1 y1 x2 y2
    set cap_height [expr {max($cap_height, $y2 - $y1)}]
}
set cap_centre [snap [expr {$cap_top - $cap_height / 2.0}]]

# Trunk positions: the listed ones from the centre out, then one over each
# capacitor for a plate net that has none
set trunks {}
set count [llength $trunk_order]
set index 0
foreach net $trunk_order {
    lappend trunks $net [snap [expr {($index - ($count - 1) / 2.0) * $trunk_pitch}]]
    incr index
}
set plates {}
foreach item $caps {
    lassign $item piece cell x0 y0
    set y0 [expr {$y0 + $cap_centre}]
    box values $x0 $y0 $x0 $y0
    getcell $cell child 0 0
    lassign [device $piece nets] top_net bottom_net
    lassign [dict get $cells $cell top] tx1 ty1 tx2 ty2
    lassign [dict get $cells $cell bottom] bx1 by1 bx2 by2
    set plate_top [expr {$y0 + $by2}]
    foreach {plate net} [list top $top_net bottom $bottom_net] {
        if {$net in $ports && $net ni $trunk_order && $plate eq "top"} {
            lappend plates port $net [expr {$x0 + ($tx1 + $tx2) / 2.0}] [expr {$y0 + ($ty1 + $ty2) / 2.0}]
            continue
        }
        if {$net ni $trunk_order} {
            lappend trunks $net [snap $x0]
        }
        set positions {}
        foreach {name x} $trunks { if {$name eq $net} { lappend positions $x } }
        set x [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : 1}}}} $positions] 0]
        if {$x < $x0 + $bx1 + 1.0 || $x > $x0 + $bx2 - 1.0} {
            error "the $net trunk at $x misses capacitor $piece"
        }
        lappend plates $plate $net $x $plate_top
    }
}

# Tabs from the plates up to their trunks. A top plate climbs on TopMetal1
# and comes down through TopVia1 beyond the bottom plate.
set tab_end [expr {$cap_top + $tab_length - 0.6}]
foreach {plate net x edge} $plates {
    switch $plate {
        port {
            centred metal6 $x $edge 2.0 2.0
            box values [snap [expr {$x - 1.0}]] [snap [expr {$edge - 1.0}]] [snap [expr {$x + 1.0}]] [snap [expr {$edge + 1.0}]]
            label $net c metal6
            port make
        }
        bottom {
            rect metal5 [expr {$x - 0.5}] [expr {$edge - 0.5}] [expr {$x + 0.5}] [expr {$tab_end + 0.3}]
            centred via4 $x $tab_end 0.4 0.4
            dict lappend spans [list $net cap] $x
        }
        top {
            set landing [expr {$edge + 1.5}]
            rect metal6 [expr {$x - 0.82}] [expr {$edge - 2.0}] [expr {$x + 0.82}] [expr {$landing + 0.82}]
            centred via5 $x $landing 0.62 0.62
            rect metal5 [expr {$x - 0.5}] [expr {$landing - 0.5}] [expr {$x + 0.5}] [expr {$tab_end + 0.3}]
            centred via4 $x $tab_end 0.4 0.4
            dict lappend spans [list $net cap] $x
        }
    }
}

# -----------------------------------------------------------------------------
# Tracks and trunks
# -----------------------------------------------------------------------------

set half_trunk [expr {$trunk_width / 2.0}]
set net_tracks [dict create]
dict for {key span} $spans {
    lassign $key net track_y
    if {$track_y eq "cap"} { continue }
    dict lappend net_tracks $net $track_y
}
foreach {net x} $trunks {
    if {![dict exists $net_tracks $net]} { continue }
    foreach track_y [dict get $net_tracks $net] {
        reach $net [expr {$x - $half_trunk}] [expr {$x + $half_trunk}] $track_y
    }
}
dict for {key span} $spans {
    lassign $key net track_y
    if {$track_y eq "cap"} { continue }
    lassign $span x1 x2
    rect metal3 $x1 [expr {$track_y - $half_track}] $x2 [expr {$track_y + $half_track}]
}

dict for {net levels} $net_tracks {
    if {[llength $levels] > 1 && $net ni $trunks} {
        error "net $net has [llength $levels] tracks and no place in the trunk order"
    }
}

set labelled {}
foreach {net x} $trunks {
    if {![dict exists $net_tracks $net]} { continue }
    set levels [dict get $net_tracks $net]
    if {[llength $levels] < 2 && ![dict exists $spans [list $net cap]]} { continue }
    set high [tcl::mathfunc::max {*}$levels]
    set low [tcl::mathfunc::min {*}$levels]
    if {[dict exists $spans [list $net cap]] && $x in [dict get $spans [list $net cap]]} {
        set low [expr {$tab_end - 0.3}]
    }
    set layer [expr {$net in $high_nets ? "metal5" : "metal4"}]
    rect $layer [expr {$x - $half_trunk}] [expr {$low - $half_track}] [expr {$x + $half_trunk}] [expr {$high + $half_track}]
    foreach track_y $levels {
        centred via3 $x $track_y 0.4 0.4
        if {$layer eq "metal5"} { centred via4 $x $track_y 0.4 0.4 }
    }
    if {$net in $ports && $net ni $labelled} {
        box values [snap [expr {$x - $half_trunk}]] [snap [expr {$high - $half_track}]] \
            [snap [expr {$x + $half_trunk}]] [snap [expr {$high + $half_track}]]
        label $net c $layer
        port make
        lappend labelled $net
    }
}

# Ports with a single track are labelled on it
foreach net $ports {
    if {$net in $labelled || ![dict exists $net_tracks $net]} { continue }
    set track_y [lindex [dict get $net_tracks $net] 0]
    lassign [dict get $spans [list $net $track_y]] x1 x2
    box values [snap $x1] [snap [expr {$track_y - $half_track}]] [snap $x2] [snap [expr {$track_y + $half_track}]]
    label $net c metal3
    port make
    lappend labelled $net
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
puts "divider bounds [box values]"
save divider
gds write divider_magic.gds
