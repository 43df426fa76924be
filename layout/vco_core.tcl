# =============================================================================
# vco_core.tcl  Magic layout of the RAGLO VCO core
# =============================================================================

source [file join [file dirname [info script]] shapes.tcl]
set cell_prefix core

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Sizes follow xschem/vco_core.sch. MOS rows give the total width, length and
# fingers, then drain, gate and source. Resistors give width and length, then
# their upper and lower ends. Capacitors give width and length, then top and
# bottom plate.

set devices {
  MNP  nmos  70    0.3    14  {p          n          vss}
  MNN  nmos  70    0.3    14  {n          p          vss}
  MPP  pmos  115   0.2    23  {p          n          top}
  MPN  pmos  115   0.2    23  {n          p          top}
  MEN  pmos  240   0.13   16  {top        enb        tail}
  MT   pmos  420   0.5    28  {tail       tail_gate  vdd}
  MD   pmos  30    0.5    2   {ib         ib         vdd}
  RF1  rppd  0.5   7.59   1   {ib         filt}
  RF2  rppd  0.5   38.8   1   {tail_gate  filt}
  CF1  cmim  73    73     1   {vdd        filt}
  CF2  cmim  11.5  11.5   1   {vdd        tail_gate}
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

# Rows from top to bottom, each with the side its gates face, its body net and
# its pieces from left to right. A piece is DEVICE:FINGERS for a MOS, DEVICE
# for a resistor or capacitor, dummy:DEVICE:FINGERS for a MOS dummy tied to
# the body, and tap for a body tie. Terminals other than gates face the other
# side. Both pairs are interleaved ABBA in units of two fingers (one at the
# ends of the pMOS row, whose devices have 23), and each row reads the same
# from the right with the devices of a pair swapped, so p and n mirror about
# the centre. No pMOS may lie more than 20 um from an n-well
# tie (LU.a), hence the ties inside the wider rows.

set rows {
  npair   up    vss  {tap dummy:MNP:2 MNP:2 MNN:4 MNP:4 MNN:4 MNP:4 MNN:4 MNP:4 MNN:2
                      dummy:MNP:2 tap}
  ppair   up    top  {tap dummy:MPP:2 MPP:1 MPN:2 MPP:4 MPN:4 MPP:4 MPN:4 MPP:4 tap
                      MPN:4 MPP:4 MPN:4 MPP:4 MPN:4 MPP:2 MPN:1 dummy:MPP:2 tap}
  tail    down  vdd  {tap MD:1 MT:14 tap MEN:16 tap MT:14 MD:1 tap}
  filter  up    vss  {CF2 RF1 RF2 CF1}
}

# Tracks of the channels above, between and below the rows, top to bottom.
# NET:above serves the row above only, NET:below the row below, a bare NET
# both, and - leaves a track free. Between the pairs, one p and one n track
# take both the nMOS drains and the pMOS gates. A free track keeps p and n
# apart from each other, because their mutual capacitance counts twice in
# the load on each side, and from the vss and top tracks. Below the pMOS
# pair, p and n lie between two top tracks, so that each has ground beside
# it. The p and n orders are chosen so that their stubs add up alike.

set channels {
  {n:below - p:below}
  {vss:above - p - n}
  {top:above - p:above - n:above - top:below ib:below tail:below vdd:below}
  {enb:above ib tail_gate}
}

set wide_nets {p n top tail vdd vss}
set ports {vdd vss p n ib enb}

# The p and n rails on TopMetal1, 4 um wide and centred at x = -4 um (p) and
# x = +4 um (n), run from the top edge of the cell (y = 0) down over both
# pairs and pick up every p and n track. The tank's rails abut them there.
set rails {p -1 n 1}

# Trunks on Metal4 join a net's tracks in several channels, just beyond both
# ends of the named row. TopMetal1 straps take vdd from its track down to
# a bar over the capacitors' top plates.
set trunks {top ppair ib tail}
set straps {vdd {-10.0 10.0}}

# -----------------------------------------------------------------------------
# Drawing rules (um)
# -----------------------------------------------------------------------------

set piece_gap    0.8
set track_width  0.3
set wide_width   0.5
set track_pitch  1.0
set trunk_width  0.6
set row_clear    0.6
set stub_width   0.3
set rail_width   4.0
set rail_offset  4.0
set strap_width  2.0
set bar_height   2.0
set tab_length   3.5
set well_margin  0.5
set drain_keep   1.0

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------

# Each cell is drawn by the kit's generator around its own origin. Its shape
# is then read back from the saved file: bounds, terminals and plates.

set cells [dict create]

proc mos_cell {kind width length fingers side} {
    global cells
    set name [string map {. p} "core_${kind}_${width}_${length}_${fingers}_$side"]
    if {[dict exists $cells $name]} { return $name }
    # Source and drain stay on Metal1 over the fingers. Each stub leaves
    # through Via1 beyond the finger, on the side away from the gates.
    set gates [expr {$side eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    generate $name sg13_lv_$kind [list w $width l $length nf $fingers m 1 guard 0 \
        {*}$gates full_metal 1 doports 0 viasrc 0 viadrn 0]
    set rects [cell_rects $name]
    set prefix [string index $kind 0]
    lassign [bounds [dict get $rects ${prefix}diff]] dx1 dy1 dx2 dy2

    # source and drain contacts, left to right
    set stripes {}
    foreach contact [dict get $rects ${prefix}diffc] {
        lassign $contact x1 y1 x2 y2
        lappend stripes [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    set stripes [lsort -real -index 0 $stripes]

    # gate pads beyond the diffusion
    set pads {}
    foreach r [concat [dict get $rects via1] [dict get $rects metal2]] {
        if {$side eq "up" ? [lindex $r 1] > $dy2 : [lindex $r 3] < $dy1} { lappend pads $r }
    }
    set gate_metal1 {}
    foreach r [dict get $rects metal1] {
        if {$side eq "up" ? [lindex $r 1] > $dy2 : [lindex $r 3] < $dy1} { lappend gate_metal1 $r }
    }
    dict set cells $name [dict create kind mos bounds [bounds [all_rects $rects]] \
        stripes $stripes gate [bounds $pads] gate_metal1 [bounds $gate_metal1]]
    return $name
}

# Copy of a MOS cell whose stripes of one parity (odd or even, counted from
# the left) keep their contacts and Metal1 only over drain_keep um at the
# stub's end. Used on the pair drains, because Metal1 there lies beside the
# gates and sources and loads p and n. The drains then have fewer contacts.
proc trimmed_cell {base parity} {
    global cells drain_keep
    set name ${base}_$parity
    if {[dict exists $cells $name]} { return $name }
    set info [dict get $cells $base]
    set diffusion [expr {[string match core_nmos* $base] ? "ndiff" : "pdiff"}]
    set up [string match *_up $base]
    file copy -force $base.mag $name.mag
    load $name -silent
    set index 0
    foreach stripe [dict get $info stripes] {
        if {$index % 2 == ($parity eq "odd")} {
            lassign $stripe x bottom top
            if {$up} {
                set y1 [expr {$bottom + $drain_keep}]; set y2 $top
            } else {
                set y1 $bottom; set y2 [expr {$top - $drain_keep}]
            }
            box values [snap [expr {$x - 0.13}]] [snap $y1] [snap [expr {$x + 0.13}]] [snap $y2]
            erase ${diffusion}c
            erase metal1
            box values [snap [expr {$x - 0.08}]] [snap $y1] [snap [expr {$x + 0.08}]] [snap $y2]
            paint $diffusion
        }
        incr index
    }
    save $name
    dict set cells $name $info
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

proc is_mos {name} {
    return [expr {[device $name kind] in {nmos pmos}}]
}

# Every MOS finger, resistor and capacitor is placed exactly once
set placed [dict create]
foreach {row side body pieces} $rows {
    foreach piece $pieces {
        set parts [split $piece :]
        if {[llength $parts] == 2} {
            dict incr placed [lindex $parts 0] [lindex $parts 1]
        } elseif {[llength $parts] == 1 && $piece ne "tap"} {
            dict incr placed $piece 1
        }
    }
}
dict for {name entry} $table {
    set wanted [expr {[is_mos $name] ? [dict get $entry ng] : 1}]
    set got [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$got != $wanted} { error "$name has $wanted fingers in the table and $got placed" }
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

proc row_type {pieces} {
    foreach piece $pieces {
        set parts [split $piece :]
        if {[llength $parts] > 1 && [device [lindex $parts end-1] kind] eq "pmos"} { return n }
    }
    return p
}

proc piece_cell {piece side type height} {
    if {$piece eq "tap"} { return [tie_cell $type $height] }
    set parts [split $piece :]
    if {[lindex $parts 0] eq "dummy"} { set parts [lrange $parts 1 end] }
    set name [lindex $parts 0]
    switch [device $name kind] {
        nmos - pmos {
            return [mos_cell [device $name kind] [finger_width $name] [device $name l] \
                [lindex $parts 1] $side]
        }
        rppd { return [rppd_cell [device $name w] [device $name l]] }
        cmim { return [cmim_cell [device $name w] [device $name l]] }
    }
}

# Pieces side by side, centred on x = 0, with their tops at y = 0. Ties are
# as tall as the row and centred on it.
proc lay_row {pieces side} {
    global cells piece_gap
    set type [row_type $pieces]
    set height 0
    foreach piece $pieces {
        if {$piece eq "tap"} { continue }
        set cell [piece_cell $piece $side $type 1]
        lassign [dict get $cells $cell bounds] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    set width 0
    set list {}
    foreach piece $pieces {
        set cell [piece_cell $piece $side $type [snap $height]]
        lassign [dict get $cells $cell bounds] x1 y1 x2 y2
        set y [expr {$piece eq "tap" ? -$height / 2.0 : -$y2}]
        lappend list [list $piece $cell [expr {$width - $x1}] $y]
        set width [expr {$width + $x2 - $x1 + $piece_gap}]
    }
    set shift [expr {-($width - $piece_gap) / 2.0}]
    set items [lmap item $list {
        lassign $item piece cell x y
        list $piece $cell [snap [expr {$x + $shift}]] [snap $y]
    }]
    return [list $items [snap $height]]
}

# Terminals of a placed piece, {side net x1 x2 edge layer}, in the row's
# frame. A stub leaves the edge upwards (up) or downwards (down), through
# Via1 where the terminal is on Metal1.
proc piece_terminals {piece cell x0 y0 side body} {
    global cells stub_width
    set info [dict get $cells $cell]
    set parts [split $piece :]
    set away [expr {$side eq "up" ? "down" : "up"}]
    set half [expr {$stub_width / 2.0}]
    set terminals {}
    switch [dict get $info kind] {
        mos {
            if {[lindex $parts 0] eq "dummy"} {
                lassign [list $body $body] drain source
            } else {
                lassign [device [lindex $parts 0] nets] drain gate source
                lassign [dict get $info gate] x1 y1 x2 y2
                set middle [expr {$x0 + ($x1 + $x2) / 2.0}]
                set edge [expr {$y0 + ($side eq "up" ? $y2 : $y1)}]
                lappend terminals [list $side $gate [expr {$middle - $half}] \
                    [expr {$middle + $half}] $edge metal2]
            }

            # An odd piece right of the centre starts from its right end, so
            # that its source faces the row end as its mirror image's does.
            set stripes [dict get $info stripes]
            set count [llength $stripes]
            set index 0
            foreach stripe $stripes {
                lassign $stripe x bottom top
                set x [expr {$x0 + $x}]
                set order [expr {$x0 > 0 && $count % 2 == 0 ? $count - 1 - $index : $index}]
                set net [expr {$order % 2 == 0 ? $source : $drain}]
                set edge [expr {$y0 + ($away eq "down" ? $bottom : $top)}]
                lappend terminals [list $away $net [expr {$x - 0.1}] [expr {$x + 0.1}] $edge metal1]
                incr index
            }
        }
        tie {
            lassign [dict get $info bounds] x1 y1 x2 y2
            set edge [expr {$y0 + ($away eq "down" ? $y1 : $y2)}]
            lappend terminals [list $away $body [expr {$x0 - 0.1}] [expr {$x0 + 0.1}] $edge metal2]
        }
        rppd {
            lassign [lindex [device $piece nets] 0] upper
            lassign [dict get $info top] x1 y1 x2 y2
            set middle [expr {$x0 + ($x1 + $x2) / 2.0}]
            lappend terminals [list up $upper [expr {$middle - $half}] [expr {$middle + $half}] \
                [expr {$y0 + $y2}] metal2]
        }
    }
    return $terminals
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

if {[llength $channels] != [llength $rows] / 4} {
    error "[llength $channels] channels for [expr {[llength $rows] / 4}] rows"
}

# Drains on p and n are trimmed, with the parity that piece_terminals gives
# them
set layout {}
foreach {row side body pieces} $rows {
    lassign [lay_row $pieces $side] items height
    set items [lmap item $items {
        lassign $item piece cell x0 y0
        if {[dict get $cells $cell kind] eq "mos" && ![string match dummy:* $piece]
                && [lindex [device [lindex [split $piece :] 0] nets] 0] in [dict keys $rails]} {
            set count [llength [dict get $cells $cell stripes]]
            set cell [trimmed_cell $cell [expr {$x0 > 0 && $count % 2 == 0 ? "even" : "odd"}]]
        }
        list $piece $cell $x0 $y0
    }]
    lappend layout [dict create name $row side $side body $body items $items height $height]
}
load vco_core -silent

# Walk down from the top edge: a channel, the row below it, and so on. The
# capacitors' vdd bar sits between the last channel and the filter row.
set track_y [dict create]
set row_tops {}
set y 0.0
set index 0
foreach channel $channels {
    foreach track $channel {
        set y [expr {$y - $track_pitch}]
        if {$track ne "-"} { dict set track_y [list $index $track] $y }
    }
    set y [expr {$y - $track_pitch / 2.0 - $row_clear}]
    if {$index == [llength $layout] - 1} {
        set bar_top [expr {$y - 0.4}]
        set y [expr {$y - $tab_length}]
    }
    lappend row_tops [snap $y]
    set y [expr {$y - [dict get [lindex $layout $index] height] - $row_clear}]
    incr index
}

# Track of a net in a channel for a stub coming down (from the row above) or
# up (from the row below)
proc track_of {channel net side} {
    global track_y
    set own [expr {$side eq "down" ? "above" : "below"}]
    foreach key [list "$net:$own" $net] {
        if {[dict exists $track_y [list $channel $key]]} {
            return [dict get $track_y [list $channel $key]]
        }
    }
    error "channel $channel has no track for $net coming $side"
}

proc track_half {net} {
    global wide_nets wide_width track_width
    return [expr {($net in $wide_nets ? $wide_width : $track_width) / 2.0}]
}

# -----------------------------------------------------------------------------
# Devices and stubs
# -----------------------------------------------------------------------------

set spans [dict create]
set landings [dict create]
set stubs {}
set well_rows {}

proc reach {net track x1 x2} {
    global spans
    set key [list $net $track]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] a b
        set x1 [expr {min($a, $x1)}]
        set x2 [expr {max($b, $x2)}]
    }
    dict set spans $key [list $x1 $x2]
}

set placed_rows {}
set index 0
foreach row $layout top $row_tops {
    dict with row {}
    set type [row_type [lmap item $items {lindex $item 0}]]
    set placed_items {}
    foreach item $items {
        lassign $item piece cell x0 y0
        set y0 [expr {$y0 + $top}]
        box values $x0 $y0 $x0 $y0
        getcell $cell child 0 0
        lappend placed_items [list $piece $cell $x0 $y0]
        # Gates are joined on Metal2. pMOS cells keep a Metal1 bar as well,
        # because their gate pads at L = 0.2 um or less leave notches under
        # the Metal1 space (M1.b).
        if {[dict get $cells $cell kind] eq "mos"} {
            set bars {metal2 gate}
            if {![string match core_nmos* $cell]} { lappend bars metal1 gate_metal1 }
            foreach {layer key} $bars {
                lassign [dict get $cells $cell $key] x1 y1 x2 y2
                rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
            }
        }
    }

    # Dummy gates join the tie beside them on Metal2
    for {set i 0} {$i < [llength $placed_items]} {incr i} {
        lassign [lindex $placed_items $i] piece cell x0 y0
        if {![string match dummy:* $piece]} { continue }
        set neighbour [expr {$x0 < 0 ? $i - 1 : $i + 1}]
        lassign [lindex $placed_items $neighbour] tie tie_cell tie_x
        if {$tie ne "tap"} { error "dummy $piece in row $name has no tie beside it" }
        lassign [dict get $cells $cell gate] x1 y1 x2 y2
        rect metal2 $tie_x [expr {$y0 + $y1}] [expr {$x0 + ($x1 + $x2) / 2.0}] [expr {$y0 + $y2}]
    }

    # One well over each pMOS row and its ties
    if {$type eq "n"} {
        set all {}
        foreach item $placed_items {
            lassign $item piece cell x0 y0
            lassign [dict get $cells $cell bounds] x1 y1 x2 y2
            lappend all [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
        }
        lassign [bounds $all] x1 y1 x2 y2
        rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
            [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    }

    foreach item $placed_items {
        lassign $item piece cell x0 y0
        foreach terminal [piece_terminals $piece $cell $x0 $y0 $side $body] {
            lassign $terminal direction net x1 x2 edge layer
            set channel [expr {$direction eq "up" ? $index : $index + 1}]
            set track [track_of $channel $net $direction]
            set sign [expr {$direction eq "up" ? 1 : -1}]
            if {$layer eq "metal1"} {
                set middle [expr {($x1 + $x2) / 2.0}]
                rect metal1 [expr {$middle - 0.13}] [expr {$edge - 0.05 * $sign}] \
                    [expr {$middle + 0.13}] [expr {$edge + 0.4 * $sign}]
                rect via1 $x1 [expr {$edge + 0.05 * $sign}] $x2 [expr {$edge + 0.35 * $sign}]
                set edge [expr {$edge + 0.35 * $sign}]
            }
            set half [track_half $net]
            rect metal2 $x1 [expr {$edge - 0.05 * $sign}] $x2 [expr {$track + $half * $sign}]
            dict lappend landings [list $net $track] [list $x1 $x2]
            lappend stubs [list $direction $net $x1 $x2 $edge $track]
            reach $net $track $x1 $x2
        }
    }
    lappend placed_rows $placed_items
    incr index
}

# A stub coming down must end above every stub of another net coming up in
# the same column
foreach down $stubs {
    lassign $down direction net x1 x2 edge track
    if {$direction ne "down"} { continue }
    foreach up $stubs {
        lassign $up other_direction other_net ux1 ux2 other_edge other_track
        if {$other_direction ne "up" || $other_net eq $net} { continue }
        if {$ux1 < $x2 + 0.21 && $x1 < $ux2 + 0.21 \
                && max($track, $other_edge) < min($edge, $other_track)} {
            error "stubs of $net and $other_net collide at x = $x1"
        }
    }
}

# Via2 where stubs land on their track. Landings of one net closer than the
# Metal2 space become one.
dict for {key pieces} $landings {
    lassign $key net track
    set half [track_half $net]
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
        rect metal2 $x1 [expr {$track - $half}] $x2 [expr {$track + $half}]
        rect via2 $x1 [expr {$track - 0.15}] $x2 [expr {$track + 0.15}]
    }
}

# -----------------------------------------------------------------------------
# Capacitors and resistor ends
# -----------------------------------------------------------------------------

proc via_stack {x y from to} {
    set layers {metal2 metal3 metal4 metal5 metal6}
    set vias   {via2 via3 via4 via5}
    set pads   {0.3 0.5 0.5 1.0 1.64}
    set cuts   {0.3 0.4 0.4 0.62}
    for {set level $from} {$level < $to} {incr level} {
        set index [expr {$level - 2}]
        centred [lindex $layers $index] $x $y [lindex $pads $index] [lindex $pads $index]
        centred [lindex $vias $index] $x $y [lindex $cuts $index] [lindex $cuts $index]
    }
    centred [lindex $layers [expr {$to - 2}]] $x $y [lindex $pads [expr {$to - 2}]] \
        [lindex $pads [expr {$to - 2}]]
}

set last [expr {[llength $layout] - 1}]
set bar_bottom [expr {$bar_top - $bar_height}]
set bar_x1 1e9
set bar_x2 -1e9
set plates [dict create]
foreach item [lindex $placed_rows $last] {
    lassign $item piece cell x0 y0
    if {[dict get $cells $cell kind] ne "cmim"} { continue }
    lassign [device $piece nets] top_net bottom_net
    if {$top_net ne "vdd"} { error "capacitor $piece has its top plate on $top_net, not vdd" }

    # top plate up to the vdd bar on TopMetal1
    lassign [dict get $cells $cell top] x1 y1 x2 y2
    rect metal6 [expr {$x0 + $x1}] [expr {$y0 + $y2 - 2.0}] [expr {$x0 + $x2}] $bar_bottom
    set bar_x1 [expr {min($bar_x1, $x0 + $x1)}]
    set bar_x2 [expr {max($bar_x2, $x0 + $x2)}]

    # bottom plate up to its track on Metal5, or kept for the resistors
    lassign [dict get $cells $cell bottom] x1 y1 x2 y2
    set plate [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
    if {[dict exists $track_y [list $last $bottom_net]]} {
        set track [dict get $track_y [list $last $bottom_net]]
        set x [expr {$x0 + ($x1 + $x2) / 2.0}]
        rect metal5 [expr {$x - 0.5}] [expr {$y0 + $y2 - 0.5}] [expr {$x + 0.5}] $track
        via_stack $x $track 3 5
        reach $bottom_net $track [expr {$x - 0.3}] [expr {$x + 0.3}]
    } else {
        dict set plates $bottom_net $plate
    }
}

# Lower resistor ends climb to Metal5 and run to their capacitor's plate
foreach item [lindex $placed_rows $last] {
    lassign $item piece cell x0 y0
    if {[dict get $cells $cell kind] ne "rppd"} { continue }
    set net [lindex [device $piece nets] 1]
    if {![dict exists $plates $net]} { error "resistor $piece ends on $net, which no plate holds" }
    lassign [dict get $plates $net] px1 py1 px2 py2
    lassign [dict get $cells $cell bottom] x1 y1 x2 y2
    set x [expr {$x0 + ($x1 + $x2) / 2.0}]
    set y [expr {$y0 + $y1 - 0.6}]
    if {$px1 < $x} { error "resistor $piece lies right of the $net plate" }
    rect metal2 [expr {$x - 0.15}] [expr {$y0 + $y1 + 0.05}] [expr {$x + 0.15}] $y
    via_stack $x $y 2 5
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$px1 + 1.0}] [expr {max($y + 0.5, $py1 + 1.0)}]
}

# -----------------------------------------------------------------------------
# Rails, trunks and straps
# -----------------------------------------------------------------------------

# Each p and n track spans the same width as its partner, so the two sides
# see equal lengths and crossings.
set rail_lowest [dict create]
dict for {key y} $track_y {
    lassign $key channel name
    lassign [split $name :] net own
    if {![dict exists $rails $net] || ![dict exists $spans [list $net $y]]} { continue }
    set partner [lindex [dict keys [dict remove $rails $net]] 0]
    set partner_name [join [concat $partner [expr {$own eq "" ? {} : $own}]] :]
    set partner_y [dict get $track_y [list $channel $partner_name]]
    set half [expr {$rail_offset + $rail_width / 2.0}]
    foreach span [list [dict get $spans [list $net $y]] [dict get $spans [list $partner $partner_y]]] {
        lassign $span x1 x2
        set half [expr {max($half, -$x1, $x2)}]
    }
    dict set spans [list $net $y] [list [expr {-$half}] $half]
    dict set spans [list $partner $partner_y] [list [expr {-$half}] $half]

    set x [expr {[dict get $rails $net] * $rail_offset}]
    via_stack $x $y 3 6
    set low [expr {[dict exists $rail_lowest $net] ? min([dict get $rail_lowest $net], $y) : $y}]
    dict set rail_lowest $net $low
}
set rail_bottom [expr {[tcl::mathfunc::min {*}[dict values $rail_lowest]] - 1.0}]
dict for {net sign} $rails {
    set x [expr {$sign * $rail_offset}]
    rect metal6 [expr {$x - $rail_width / 2.0}] $rail_bottom [expr {$x + $rail_width / 2.0}] 0
}

proc net_tracks {net} {
    global spans
    set found {}
    dict for {key span} $spans {
        if {[lindex $key 0] eq $net} { lappend found [lindex $key 1] }
    }
    return $found
}

set offset 1.0
foreach {net row} $trunks {
    set index [lsearch -index 1 [lmap r $layout {list x [dict get $r name]}] $row]
    set left 1e9
    foreach item [lindex $placed_rows $index] {
        lassign $item piece cell x0 y0
        set left [expr {min($left, $x0 + [lindex [dict get $cells $cell bounds] 0])}]
    }
    set levels [net_tracks $net]
    if {[llength $levels] < 2} { error "trunk $net joins [llength $levels] track" }
    foreach x [list [expr {$left - $well_margin - $offset}] [expr {$well_margin + $offset - $left}]] {
        rect metal4 [expr {$x - $trunk_width / 2.0}] [expr {[tcl::mathfunc::min {*}$levels] - 0.3}] \
            [expr {$x + $trunk_width / 2.0}] [expr {[tcl::mathfunc::max {*}$levels] + 0.3}]
        foreach y $levels {
            centred via3 $x $y 0.4 0.4
            reach $net $y [expr {$x - 0.3}] [expr {$x + 0.3}]
        }
    }
    set offset [expr {$offset + 1.5}]
}

dict for {net positions} $straps {
    set levels [net_tracks $net]
    if {[llength $levels] != 1} { error "strap $net needs one track, not [llength $levels]" }
    set y [lindex $levels 0]
    foreach x $positions {
        via_stack $x $y 3 6
        reach $net $y [expr {$x - 0.5}] [expr {$x + 0.5}]
        rect metal6 [expr {$x - $strap_width / 2.0}] [expr {$y + 0.82}] \
            [expr {$x + $strap_width / 2.0}] $bar_bottom
        set bar_x1 [expr {min($bar_x1, $x - $strap_width / 2.0)}]
        set bar_x2 [expr {max($bar_x2, $x + $strap_width / 2.0)}]
    }
}
rect metal6 $bar_x1 $bar_bottom $bar_x2 $bar_top

# Tracks on Metal3, none shorter than 1 um (Metal3 area)
dict for {key span} $spans {
    lassign $key net y
    lassign $span x1 x2
    set middle [expr {($x1 + $x2) / 2.0}]
    set x1 [expr {min($x1, $middle - 0.5)}]
    set x2 [expr {max($x2, $middle + 0.5)}]
    set half [track_half $net]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

proc port_label {net layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
    port make
}

foreach net $ports {
    if {[dict exists $rails $net]} {
        set x [expr {[dict get $rails $net] * $rail_offset}]
        port_label $net metal6 [expr {$x - $rail_width / 2.0}] -1.0 [expr {$x + $rail_width / 2.0}] 0
    } elseif {[dict exists $straps $net]} {
        port_label $net metal6 $bar_x1 $bar_bottom $bar_x2 $bar_top
    } else {
        set levels [net_tracks $net]
        if {[llength $levels] == 0} { error "port $net has no track" }
        set y [tcl::mathfunc::max {*}$levels]
        lassign [dict get $spans [list $net $y]] x1 x2
        set half [track_half $net]
        port_label $net metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
puts "vco_core bounds [box values]"
# Magic only prints a failed save, so the file is checked
file delete vco_core.mag
save vco_core
if {![file exists vco_core.mag]} { error "Magic did not save vco_core" }
gds write vco_core_magic.gds
