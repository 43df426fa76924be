# =============================================================================
# tank.tcl  Magic layout of the RAGLO VCO tank
# =============================================================================

source [file join [file dirname [info script]] shapes.tcl]
set cell_prefix tank

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Sizes follow xschem/tank.sch. MOS rows give the total width, length and
# fingers, then drain, gate, source and body. Resistors give width and
# length, then their two ends. Capacitors give width and length, then top
# and bottom plate.

set devices {
  CSP   cmim  41.0   41.0   1   {p          mid_p}
  CSN   cmim  41.0   41.0   1   {n          mid_n}
  MVP   pmos  72     0.45   15  {vtune      mid_p      vtune      vtune}
  MVN   pmos  72     0.45   15  {vtune      mid_n      vtune      vtune}
  RMP   rppd  0.5    7.59   1   {mid_p      vlevel}
  RMN   rppd  0.5    7.59   1   {mid_n      vlevel}
  CFP   cmim  18.37  18.37  1   {p          fmid_p}
  CFN   cmim  18.37  18.37  1   {n          fmid_n}
  MFP   pmos  14.6   0.45   3   {vfine      fmid_p     vfine      vfine}
  MFN   pmos  14.6   0.45   3   {vfine      fmid_n     vfine      vfine}
  RFP   rppd  0.5    30.36  1   {fmid_p     vlevel}
  RFN   rppd  0.5    30.36  1   {fmid_n     vlevel}
  C0P   cmim  4.58   4.58   1   {p          sw0_p}
  C0N   cmim  4.58   4.58   1   {n          sw0_n}
  M0S   nmos  9.2    0.13   2   {sw0_p      band0      sw0_n      vss}
  M0P   nmos  0.5    0.13   1   {sw0_p      band0      vss        vss}
  M0N   nmos  0.5    0.13   1   {sw0_n      band0      vss        vss}
  R0P   rppd  0.5    77.6   1   {sw0_p      half}
  R0N   rppd  0.5    77.6   1   {sw0_n      half}
  C1P   cmim  6.30   6.30   1   {p          sw1_p}
  C1N   cmim  6.30   6.30   1   {n          sw1_n}
  M1S   nmos  18.4   0.13   4   {sw1_p      band1      sw1_n      vss}
  M1P   nmos  0.5    0.13   1   {sw1_p      band1      vss        vss}
  M1N   nmos  0.5    0.13   1   {sw1_n      band1      vss        vss}
  R1P   rppd  0.5    77.6   1   {sw1_p      half}
  R1N   rppd  0.5    77.6   1   {sw1_n      half}
  C2P   cmim  8.78   8.78   1   {p          sw2_p}
  C2N   cmim  8.78   8.78   1   {n          sw2_n}
  M2S   nmos  36.8   0.13   8   {sw2_p      band2      sw2_n      vss}
  M2P   nmos  0.5    0.13   1   {sw2_p      band2      vss        vss}
  M2N   nmos  0.5    0.13   1   {sw2_n      band2      vss        vss}
  R2P   rppd  0.5    77.6   1   {sw2_p      half}
  R2N   rppd  0.5    77.6   1   {sw2_n      half}
  C3P   cmim  12.33  12.33  1   {p          sw3_p}
  C3N   cmim  12.33  12.33  1   {n          sw3_n}
  M3S   nmos  73.6   0.13   16  {sw3_p      band3      sw3_n      vss}
  M3P   nmos  0.5    0.13   1   {sw3_p      band3      vss        vss}
  M3N   nmos  0.5    0.13   1   {sw3_n      band3      vss        vss}
  R3P   rppd  0.5    77.6   1   {sw3_p      half}
  R3N   rppd  0.5    77.6   1   {sw3_n      half}
  MR    pmos  900    0.5    60  {mirror_out ib_filt    vdd        vdd}
  RR    rppd  42.4   7.2    1   {vlevel     vss}
  CR    cmim  30     30     1   {vlevel     vss}
  CK    cmim  17.0   17.0   1   {en         ib_filt}
  RF1   rppd  0.5    384.6  1   {ib         level_mid}
  RF2   rppd  0.5    384.6  1   {level_mid  ib_filt}
  CF1   cmim  58     58     1   {ib_filt    vdd}
  CF2   cmim  58     58     1   {ib_filt    vdd}
  CF3   cmim  58     58     1   {ib_filt    vdd}
  CF4   cmim  58     58     1   {ib_filt    vdd}
  RHU   rppd  0.5    19.19  1   {vdd        half}
  RHD   rppd  0.5    19.19  1   {half       vss}
  CH    cmim  18.2   18.2   1   {half       vss}
  MNE   nmos  60     0.13   12  {mirror_out en         vlevel     vss}
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

# Rows from the bottom edge (y = 0, where the core abuts) to the top, each
# with its kind, the side its gates face, its body net and its pieces. A
# mirror row lists its left half from the axis outwards, and the right half
# is its mirror image with every P device and _p net exchanged for its N
# partner. A plain row lists its pieces from left to right. A piece is a
# device (every finger of a MOS, every segment of a resistor), DEVICE:half
# for half the fingers, DEVICE:flip for a resistor whose first end is at
# the bottom, or tap for a body tie. A resistor's first end is at the top of
# the segment nearest the axis in a mirror row, and of the leftmost segment
# in a plain row.

# The RF area comes first: the band units in binary order, each as its
# switch row under its two MIMs, then the fine pair and the main pair.
# Above it lie the mirror's enable switch, the long resistors, the mirror
# and the filter's MIMs.

set rows {
  unit0_devices  mirror  down  vss    {M0S:half M0P tap R0P:across}
  unit0_plates   mirror  -     -      {C0P}
  unit1_devices  mirror  down  vss    {M1S:half M1P tap R1P:across}
  unit1_plates   mirror  -     -      {C1P}
  unit2_devices  mirror  down  vss    {M2S:half M2P tap R2P:across}
  unit2_plates   mirror  -     -      {C2P}
  unit3_devices  mirror  down  vss    {M3S:half M3P tap R3P:across}
  unit3_plates   mirror  -     -      {C3P}
  fine_devices   mirror  up    vfine  {tap MFP tap RFP:across}
  fine_plates    mirror  -     -      {CFP}
  main_devices   mirror  up    vtune  {tap MVP tap RMP:across}
  main_plates    mirror  -     -      {CSP}
  switches       plain   down  vss    {tap MNE tap}
  resistors      plain   -     vss    {RF1 RF2:flip RHU RHD:flip RR}
  mirror_logic   plain   up    vdd    {tap MR:half tap MR:half tap}
  level_plates   plain   -     -      {CH CR CK}
  filter_plates  plain   -     -      {CF1 CF2 CF3 CF4}
}

set ports {vdd vss p n vtune vfine band0 band1 band2 band3 ib en}

# The p and n rails on TopMetal1, 4 um wide and centred at x = -4 um (p) and
# x = +4 um (n) as in the core, run from the bottom edge over every MIM whose
# top plate is p or n. Those top plates touch the rails directly, so p and
# n need no other wiring.
set rails {p -1 n 1}

# -----------------------------------------------------------------------------
# Drawing rules (um)
# -----------------------------------------------------------------------------

set piece_gap     0.8
set mim_gap       4.0
set segment_gap   0.8
set long_segment  100.0
set track_width   0.3
set wide_width    0.5
set track_pitch   1.0
set row_clear     0.6
set plate_clear   1.2
set stub_width    0.3
set tab_width     1.0
set trunk_width   0.5
set trunk_pitch   1.2
set trunk_clear   2.0
set rail_width    4.0
set rail_offset   4.0
set well_margin   0.5
set first_track   1.0

set wide_nets {vdd vss}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------

# Each cell is drawn by the kit's generator around its own origin. Its shape
# is then read back from the saved file: bounds, terminals and plates.

set cells [dict create]

proc mos_cell {kind width length fingers side} {
    global cells
    set name [string map {. p} "tank_${kind}_${width}_${length}_${fingers}_$side"]
    if {[dict exists $cells $name]} { return $name }
    # Source and drain stay on Metal1 over the fingers. Each stub leaves
    # through Via1 beyond the finger, on the side away from the gates.
    set gates [expr {$side eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    generate $name sg13_lv_$kind [list w $width l $length nf $fingers m 1 guard 0 \
        {*}$gates full_metal 1 doports 0 viasrc 0 viadrn 0]
    set rects [cell_rects $name]
    set prefix [string index $kind 0]
    lassign [bounds [dict get $rects ${prefix}diff]] dx1 dy1 dx2 dy2

    set stripes {}
    foreach contact [dict get $rects ${prefix}diffc] {
        lassign $contact x1 y1 x2 y2
        lappend stripes [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    set stripes [lsort -real -index 0 $stripes]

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

# Every cell must be symmetric about its own origin in x, because the right
# half of a mirror row reuses the left half's cells unflipped.
proc check_symmetric {cell} {
    global cells
    lassign [dict get $cells $cell bounds] x1 y1 x2 y2
    if {abs($x1 + $x2) > 0.006} { error "cell $cell is not centred in x ($x1 to $x2)" }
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

proc is_mos {name} {
    return [expr {[device $name kind] in {nmos pmos}}]
}

proc partner_device {name} {
    if {[regexp {^(.*)P$} $name -> stem]} { return ${stem}N }
    return $name
}

proc partner_net {net} {
    if {$net eq "p"} { return n }
    if {$net eq "n"} { return p }
    if {[regexp {^(.*)_p$} $net -> stem]} { return ${stem}_n }
    if {[regexp {^(.*)_n$} $net -> stem]} { return ${stem}_p }
    return $net
}

proc is_sided {net} {
    return [expr {[partner_net $net] ne $net}]
}

# Pieces of a row: {device fingers flip across}, or {tap 0 0 0}
proc piece_parts {piece} {
    set parts [split $piece :]
    set name [lindex $parts 0]
    if {$name eq "tap"} { return {tap 0 0 0} }
    set option [lindex $parts 1]
    set fingers [device $name ng]
    if {$option eq "half"} {
        if {$fingers % 2} { error "$name has $fingers fingers and cannot be halved" }
        set fingers [expr {$fingers / 2}]
    } elseif {$option ni {"" flip across}} {
        error "piece $piece has an unknown option"
    }
    return [list $name $fingers [expr {$option eq "flip"}] [expr {$option eq "across"}]]
}

# Every MOS finger, resistor and capacitor is placed exactly once
set placed [dict create]
foreach {row kind side body pieces} $rows {
    foreach piece $pieces {
        lassign [piece_parts $piece] name fingers
        if {$name eq "tap"} { continue }
        set count [expr {[is_mos $name] ? $fingers : 1}]
        dict incr placed $name $count
        if {$kind eq "mirror" && [partner_device $name] ne $name} {
            dict incr placed [partner_device $name] $count
        } elseif {$kind eq "mirror"} {
            dict incr placed $name $count
        }
    }
}
dict for {name entry} $table {
    set wanted [expr {[is_mos $name] ? [dict get $entry ng] : 1}]
    set got [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$got != $wanted} { error "$name has $wanted fingers in the table and $got placed" }
}

# -----------------------------------------------------------------------------
# Pieces
# -----------------------------------------------------------------------------

proc row_type {pieces} {
    foreach piece $pieces {
        lassign [piece_parts $piece] name
        if {$name ne "tap" && [device $name kind] eq "pmos"} { return n }
    }
    return p
}

proc mos_piece_cell {name fingers side} {
    set width [snap [expr {double([device $name w]) / [device $name ng]}]]
    return [mos_cell [device $name kind] $width [device $name l] $fingers $side]
}

# Resistor segments: an odd count, so that the two ends lie at opposite
# edges of the row, none longer than the limit
proc segments {name limit} {
    set length [device $name l]
    set count [expr {int(ceil($length / $limit - 1e-6))}]
    if {$count % 2 == 0} { incr count }
    return [list $count [snap [expr {double($length) / $count}]]]
}

# Height of a piece's own cells, without taps
proc piece_height {piece side limit} {
    global cells
    lassign [piece_parts $piece] name fingers
    if {$name eq "tap"} { return 0 }
    switch [device $name kind] {
        nmos - pmos { set cell [mos_piece_cell $name $fingers $side] }
        cmim { set cell [cmim_cell [device $name w] [device $name l]] }
        rppd {
            lassign [segments $name $limit] count length
            if {[lindex [piece_parts $piece] 3]} {
                set cell [rppd_cell [device $name w] [device $name l]]
                lassign [dict get $cells $cell bounds] x1 y1 x2 y2
                return [expr {$x2 - $x1}]
            }
            set cell [rppd_cell [device $name w] $length]
        }
    }
    lassign [dict get $cells $cell bounds] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# A piece drawn with its left edge at x0 and its top at y = top: the cells
# {cell x y}, extra shapes {layer x1 y1 x2 y2} and terminals
# {direction net x1 x2 edge layer}. A terminal's stub leaves its edge up or
# down towards the net's track. inward is the direction of the axis (1 to
# the right, -1 to the left, 0 in a plain row).
proc draw_piece {piece x0 top side body type height limit inward} {
    global cells stub_width segment_gap tab_width
    lassign [piece_parts $piece] name fingers flip across
    set away [expr {$side eq "up" ? "down" : "up"}]
    set half [expr {$stub_width / 2.0}]
    set places {}
    set shapes {}
    set terminals {}

    if {$name eq "tap"} {
        set cell [tie_cell $type $height]
        set x [expr {$x0 + 0.22}]
        set y [expr {$top - $height / 2.0}]
        lappend places [list $cell $x $y]
        set edge [expr {$away eq "up" ? $top : $top - $height}]
        lappend terminals [list $away $body [expr {$x - 0.1}] [expr {$x + 0.1}] $edge metal2]
        return [list $places $shapes $terminals 0.44]
    }

    switch [device $name kind] {
        nmos - pmos {
            set cell [mos_piece_cell $name $fingers $side]
            check_symmetric $cell
            set info [dict get $cells $cell]
            lassign [dict get $info bounds] x1 y1 x2 y2
            set x [expr {$x0 - $x1}]
            set y [expr {$top - $y2}]
            lappend places [list $cell $x $y]
            lassign [device $name nets] drain gate source
            # At short L the generator leaves the gate pads of neighbouring
            # fingers closer than the Metal1 space, so Metal1 fills across them.
            foreach layer {metal2 metal1} key {gate gate_metal1} {
                if {$layer eq "metal1" && [device $name l] >= 0.3} { continue }
                lassign [dict get $info $key] gx1 gy1 gx2 gy2
                lappend shapes [list $layer [expr {$x + $gx1}] [expr {$y + $gy1}] \
                    [expr {$x + $gx2}] [expr {$y + $gy2}]]
            }
            lassign [dict get $info gate] gx1 gy1 gx2 gy2
            set middle [expr {$x + ($gx1 + $gx2) / 2.0}]
            set edge [expr {$y + ($side eq "up" ? $gy2 : $gy1)}]
            lappend terminals [list $side $gate [expr {$middle - $half}] [expr {$middle + $half}] \
                $edge metal2]
            set index 0
            foreach stripe [dict get $info stripes] {
                lassign $stripe sx bottom stripe_top
                set sx [expr {$x + $sx}]
                set net [expr {$index % 2 == 0 ? $source : $drain}]
                set edge [expr {$y + ($away eq "down" ? $bottom : $stripe_top)}]
                lappend terminals [list $away $net [expr {$sx - 0.1}] [expr {$sx + 0.1}] $edge metal1]
                incr index
            }
            return [list $places $shapes $terminals [expr {$x2 - $x1}]]
        }
        cmim {
            set cell [cmim_cell [device $name w] [device $name l]]
            check_symmetric $cell
            set info [dict get $cells $cell]
            lassign [dict get $info bounds] x1 y1 x2 y2
            set x [expr {$x0 - $x1}]
            set y [expr {$top - $y2}]
            lappend places [list $cell $x $y]
            lassign [device $name nets] top_net bottom_net
            set tab [expr {$tab_width / 2.0}]
            lassign [dict get $info bottom] bx1 by1 bx2 by2
            lappend terminals [list down $bottom_net [expr {$x - $tab}] [expr {$x + $tab}] \
                [expr {$y + $by1 + 0.5}] metal5]
            if {$top_net ni {p n}} {
                lassign [dict get $info top] tx1 ty1 tx2 ty2
                lappend terminals [list up $top_net [expr {$x - 0.82}] [expr {$x + 0.82}] \
                    [expr {$y + $ty2 - 1.0}] metal6]
            }
            return [list $places $shapes $terminals [expr {$x2 - $x1}]]
        }
        rppd {
            if {$across} {
                return [draw_across $name $x0 $top $inward]
            }
            lassign [segments $name $limit] count length
            set cell [rppd_cell [device $name w] $length]
            check_symmetric $cell
            set info [dict get $cells $cell]
            lassign [dict get $info bounds] x1 y1 x2 y2
            set pitch [expr {$x2 - $x1 + $segment_gap}]
            set y [expr {$top - $y2}]
            set xs {}
            for {set i 0} {$i < $count} {incr i} {
                lappend xs [expr {$x0 - $x1 + $i * $pitch}]
            }
            foreach x $xs { lappend places [list $cell $x $y] }

            # The first end sits on the segment nearest the axis
            if {$inward > 0} { set xs [lreverse $xs] }
            lassign [device $name nets] first second
            set ends [expr {$flip ? {bottom top} : {top bottom}}]
            for {set i 0} {$i < $count - 1} {incr i} {
                set end [lindex $ends [expr {$i % 2 == 0 ? 1 : 0}]]
                lassign [dict get $info $end] hx1 hy1 hx2 hy2
                set a [lindex $xs $i]
                set b [lindex $xs [expr {$i + 1}]]
                lappend shapes [list metal2 [expr {min($a, $b) + $hx1}] [expr {$y + $hy1}] \
                    [expr {max($a, $b) + $hx2}] [expr {$y + $hy2}]]
            }
            foreach net [list $first $second] x [list [lindex $xs 0] [lindex $xs end]] \
                    end [list [lindex $ends 0] [lindex $ends 1]] {
                lassign [dict get $info $end] hx1 hy1 hx2 hy2
                set middle [expr {$x + ($hx1 + $hx2) / 2.0}]
                set direction [expr {$end eq "top" ? "up" : "down"}]
                set edge [expr {$y + ($end eq "top" ? $hy2 : $hy1)}]
                lappend terminals [list $direction $net [expr {$middle - $half}] \
                    [expr {$middle + $half}] $edge metal2]
            }
            set width [expr {$count * $pitch - $segment_gap}]
            return [list $places $shapes $terminals $width]
        }
    }
}

# A resistor in one piece lying along the row, turned a quarter, so that
# no joint between segments couples to the switch and varactor nodes. Its
# first end is nearest the axis and leaves upwards.
proc draw_across {name x0 top inward} {
    global cells stub_width
    set cell [rppd_cell [device $name w] [device $name l]]
    set info [dict get $cells $cell]
    lassign [dict get $info bounds] x1 y1 x2 y2
    set length [expr {$y2 - $y1}]
    set height [expr {$x2 - $x1}]
    set centre_x [expr {$x0 + $length / 2.0}]
    set centre_y [expr {$top - $height / 2.0}]
    set places [list [list $cell $centre_x $centre_y 90]]

    # Turned clockwise, the top head lies at the right end
    lassign [dict get $info top] hx1 hy1 hx2 hy2
    set right [expr {$centre_x + ($hy1 + $hy2) / 2.0}]
    set left [expr {2 * $centre_x - $right}]
    set head_top [expr {$centre_y + ($x2 + $x1) / 2.0 - $hx1}]
    set head_bottom [expr {$centre_y + ($x2 + $x1) / 2.0 - $hx2}]
    lassign [device $name nets] first second
    set inner [expr {$inward > 0 ? $right : $left}]
    set outer [expr {$inward > 0 ? $left : $right}]
    set half [expr {$stub_width / 2.0}]
    set terminals [list \
        [list up $first [expr {$inner - $half}] [expr {$inner + $half}] $head_top metal2] \
        [list down $second [expr {$outer - $half}] [expr {$outer + $half}] $head_bottom metal2]]
    return [list $places {} $terminals $length]
}

# Mirror image of a drawn piece about the axis, with the partner's nets
proc mirror_piece {drawn} {
    lassign $drawn places shapes terminals width
    set places [lmap p $places {
        lassign $p cell x y orient
        list $cell [expr {-$x}] $y {*}$orient
    }]
    set shapes [lmap s $shapes {
        lassign $s layer x1 y1 x2 y2
        list $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }]
    set terminals [lmap t $terminals {
        lassign $t direction net x1 x2 edge layer
        list $direction [partner_net $net] [expr {-$x2}] [expr {-$x1}] $edge $layer
    }]
    return [list $places $shapes $terminals $width]
}

# The mirrored piece must carry its partner device's own nets
proc check_partner {piece drawn} {
    lassign [piece_parts $piece] name
    if {$name eq "tap"} { return }
    set partner [partner_device $name]
    set nets [lsort -unique [lmap t [lindex $drawn 2] {lindex $t 1}]]
    set wanted [device $partner nets]
    if {[is_mos $partner]} { set wanted [lrange $wanted 0 2] }
    set wanted [lsort -unique [lsearch -all -inline -not -regexp $wanted {^(p|n)$}]]
    if {$nets ne $wanted} { error "mirrored $name gives nets {$nets}, but $partner has {$wanted}" }
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

# Each row is drawn with its top at y = 0 first, then moved into place.
proc lay_row {kind side body pieces} {
    global piece_gap mim_gap long_segment
    set type [row_type $pieces]
    set limit $long_segment
    set height 0
    foreach piece $pieces {
        lassign [piece_parts $piece] name
        if {$name ne "tap" && [device $name kind] ne "rppd"} {
            set height [expr {max($height, [piece_height $piece $side $limit])}]
        }
    }
    if {$height > 0} { set limit [expr {max($height - 0.9, 3.0)}] }
    foreach piece $pieces {
        set height [expr {max($height, [piece_height $piece $side $limit])}]
    }
    set height [snap $height]

    set drawn {}
    if {$kind eq "mirror"} {
        set plates [expr {[llength $pieces] == 1 && [device [lindex [piece_parts [lindex $pieces 0]] 0] kind] eq "cmim"}]
        set inner [expr {-($plates ? $mim_gap : $piece_gap) / 2.0}]
        foreach piece $pieces {
            set width [lindex [draw_piece $piece 0 0 $side $body $type $height $limit 1] 3]
            set left [draw_piece $piece [expr {$inner - $width}] 0 $side $body $type $height $limit 1]
            set right [mirror_piece $left]
            check_partner $piece $right
            lappend drawn [list $piece $left] [list [partner_device [lindex [piece_parts $piece] 0]] $right]
            set inner [expr {$inner - $width - $piece_gap}]
        }
    } else {
        set widths {}
        foreach piece $pieces {
            lappend widths [lindex [draw_piece $piece 0 0 $side $body $type $height $limit 0] 3]
        }
        set total [expr {[tcl::mathop::+ {*}$widths] + $piece_gap * ([llength $pieces] - 1)}]
        set x [expr {-$total / 2.0}]
        foreach piece $pieces width $widths {
            lappend drawn [list $piece [draw_piece $piece $x 0 $side $body $type $height $limit 0]]
            set x [expr {$x + $width + $piece_gap}]
        }
    }
    return [list $drawn $height $type]
}

set layout {}
foreach {row kind side body pieces} $rows {
    lassign [lay_row $kind $side $body $pieces] drawn height type
    set plates 1
    foreach piece $pieces {
        lassign [piece_parts $piece] name
        if {$name eq "tap" || [device $name kind] ne "cmim"} { set plates 0 }
    }
    lappend layout [dict create name $row kind $kind body $body drawn $drawn height $height \
        type $type plates $plates]
}

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------

# Channel i lies below row i, and the last one above the top row. A net's
# level in a channel is shared with its partner on the other side of the
# axis, so that p and n stubs come out alike.

# A switch's stripes alternate between its two sides, so a pair with stubs
# on both sides of the axis keeps a level each. Such pairs swap their order
# from one channel to the next.
set crossing [dict create]

proc level_key {channel net} {
    global crossing
    set partner [partner_net $net]
    if {[dict exists $crossing $channel] && $net in [dict get $crossing $channel]} { return $net }
    return [expr {$partner ne $net && $partner < $net ? $partner : $net}]
}

set count [llength $layout]
set channels {}
for {set i 0} {$i <= $count} {incr i} {
    set from_above {}
    set from_below {}
    if {$i < $count} {
        foreach entry [dict get [lindex $layout $i] drawn] {
            foreach t [lindex $entry 1 2] {
                if {[lindex $t 0] eq "down"} { lappend from_above $t }
            }
        }
    }
    if {$i > 0} {
        foreach entry [dict get [lindex $layout [expr {$i - 1}]] drawn] {
            foreach t [lindex $entry 1 2] {
                if {[lindex $t 0] eq "up"} { lappend from_below $t }
            }
        }
    }
    set crossed {}
    foreach t [concat $from_above $from_below] {
        lassign $t - net x1 x2
        if {![is_sided $net]} { continue }
        set own [expr {[string match *_n $net] || $net eq "n" ? 1 : -1}]
        if {$own * $x1 < 0.2 || $own * $x2 < 0.2} { lappend crossed $net [partner_net $net] }
    }
    dict set crossing $i [lsort -unique $crossed]
    set upper [lsort -unique [lmap t $from_above {level_key $i [lindex $t 1]}]]
    set lower [lsort -unique [lmap t $from_below {level_key $i [lindex $t 1]}]]

    # A stub coming down must end above every stub of another level coming
    # up in the same column.
    set after [dict create]
    foreach a $from_above {
        lassign $a - net_a x1 x2 - layer_a
        if {$layer_a ni {metal1 metal2}} { continue }
        foreach b $from_below {
            lassign $b - net_b bx1 bx2 - layer_b
            if {$layer_b ni {metal1 metal2}} { continue }
            set ka [level_key $i $net_a]
            set kb [level_key $i $net_b]
            if {$ka eq $kb} { continue }
            if {$x1 < $bx2 + 0.25 && $bx1 < $x2 + 0.25} { dict lappend after $ka $kb }
        }
    }

    # Bottom to top: levels from below only, shared levels, levels from
    # above only. Under MIMs, whose tabs come down on Metal5, the shared
    # levels come first, so that the stubs of the switch and varactor nodes
    # stay short.
    set both {}
    foreach key $upper { if {$key in $lower} { lappend both $key } }
    set below_only [lmap key $lower {expr {$key in $both ? [continue] : $key}}]
    set plates_above [expr {$i < $count && [dict get [lindex $layout $i] plates]}]
    set order [expr {$plates_above ? {} : $below_only}]
    set left $both
    while {[llength $left] > 0} {
        set ready {}
        foreach key $left {
            set waiting 0
            if {[dict exists $after $key]} {
                foreach other [dict get $after $key] { if {$other in $left} { set waiting 1 } }
            }
            if {!$waiting} { lappend ready $key }
        }
        if {[llength $ready] == 0} { error "channel $i cannot order the levels {$left}" }
        lappend order [lindex $ready 0]
        set left [lsearch -all -inline -not -exact $left [lindex $ready 0]]
    }
    if {$plates_above} { lappend order {*}$below_only }
    set split [llength $order]
    foreach key $upper { if {$key ni $both} { lappend order $key } }
    foreach net [dict get $crossing $i] {
        if {![string match *_p $net]} { continue }
        set a [lsearch $order $net]
        set b [lsearch $order [partner_net $net]]
        if {$a < 0 || $b < 0 || ($a < $b) == ($i % 2 == 0)} { continue }
        lset order $a [partner_net $net]
        lset order $b $net
    }

    # Shared and upper levels whose stubs cross a lower level's column
    foreach a $from_above {
        lassign $a - net_a x1 x2 - layer_a
        if {$layer_a ni {metal1 metal2}} { continue }
        foreach b $from_below {
            lassign $b - net_b bx1 bx2 - layer_b
            set ka [level_key $i $net_a]
            set kb [level_key $i $net_b]
            if {$layer_b ni {metal1 metal2} || $ka eq $kb} { continue }
            if {$x1 < $bx2 + 0.25 && $bx1 < $x2 + 0.25 && [lsearch $order $ka] < [lsearch $order $kb]} {
                error "stubs of $net_a and $net_b collide at x = $x1 in channel $i"
            }
        }
    }
    lappend channels [dict create order $order split $split]
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# Walk up from the bottom edge: a channel, the row above it, and so on. MIM
# plates keep more room, because their tabs end in via stacks as wide as
# TopMetal1 allows. Where MIMs lie on both sides of a channel, a free level
# keeps the stacks from below apart from the tabs from above.
set level_y [dict create]
set row_bottoms {}
set y [expr {$first_track - $track_pitch}]
for {set i 0} {$i <= $count} {incr i} {
    set below_plates [expr {$i > 0 && [dict get [lindex $layout [expr {$i - 1}]] plates]}]
    set above_plates [expr {$i < $count && [dict get [lindex $layout $i] plates]}]
    if {$below_plates} { set y [expr {$y + $plate_clear - $row_clear}] }
    set index 0
    set channel [lindex $channels $i]
    foreach key [dict get $channel order] {
        if {$index == [dict get $channel split] && $index > 0 && $below_plates && $above_plates} {
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y + $track_pitch}]
        dict set level_y [list $i $key] $y
        incr index
    }
    if {$i == $count} { break }
    set clear [expr {$above_plates ? $plate_clear : $row_clear}]
    set y [expr {$y + $track_pitch / 2.0 + $clear}]
    set height [dict get [lindex $layout $i] height]
    lappend row_bottoms [snap $y]
    set y [expr {$y + $height + $row_clear}]
}
set cell_top [expr {$y + $track_pitch}]

proc track_of {channel net} {
    global level_y
    return [dict get $level_y [list $channel [level_key $channel $net]]]
}

proc track_half {net} {
    global wide_nets wide_width track_width
    return [expr {($net in $wide_nets ? $wide_width : $track_width) / 2.0}]
}

# -----------------------------------------------------------------------------
# Devices and stubs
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

set spans [dict create]
set landings [dict create]
set stubs {}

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

load tank -silent

set rail_top 0
set index 0
foreach row $layout bottom $row_bottoms {
    set top [expr {$bottom + [dict get $row height]}]
    set pmos_area {}
    foreach entry [dict get $row drawn] {
        lassign $entry piece drawn
        lassign $drawn places shapes terminals
        foreach place $places {
            lassign $place child x y orient
            set y [expr {$y + $top}]
            lassign [dict get $cells $child bounds] x1 y1 x2 y2
            if {$orient eq "90"} {
                set along [expr {($y2 - $y1) / 2.0}]
                set across [expr {($x2 - $x1) / 2.0}]
                box values [snap [expr {$x - $along}]] [snap [expr {$y - $across}]] \
                    [snap [expr {$x - $along}]] [snap [expr {$y - $across}]]
                getcell $child 90
                set outline [list [expr {$x - $along}] [expr {$y - $across}] \
                    [expr {$x + $along}] [expr {$y + $across}]]
            } else {
                box values [snap $x] [snap $y] [snap $x] [snap $y]
                getcell $child child 0 0
                set outline [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
            }
            set name [lindex [piece_parts $piece] 0]
            if {$name eq "tap" ? [dict get $row type] eq "n" : [device $name kind] eq "pmos"} {
                lappend pmos_area $outline
            }
            if {$name ne "tap" && [device $name kind] eq "cmim" \
                    && [lindex [device $name nets] 0] in {p n}} {
                set rail_top [expr {max($rail_top, [lindex $outline 3] - 0.8)}]
            }
        }
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            rect $layer $x1 [expr {$y1 + $top}] $x2 [expr {$y2 + $top}]
        }
        foreach terminal $terminals {
            lassign $terminal direction net x1 x2 edge layer
            set edge [expr {$edge + $top}]
            set channel [expr {$direction eq "up" ? $index + 1 : $index}]
            set track [track_of $channel $net]
            set sign [expr {$direction eq "up" ? 1 : -1}]
            set middle [expr {($x1 + $x2) / 2.0}]
            switch $layer {
                metal1 {
                    rect metal1 [expr {$middle - 0.13}] [expr {$edge - 0.05 * $sign}] \
                        [expr {$middle + 0.13}] [expr {$edge + 0.4 * $sign}]
                    rect via1 $x1 [expr {$edge + 0.05 * $sign}] $x2 [expr {$edge + 0.35 * $sign}]
                    set edge [expr {$edge + 0.35 * $sign}]
                    set half [track_half $net]
                    rect metal2 $x1 [expr {$edge - 0.05 * $sign}] $x2 [expr {$track + $half * $sign}]
                    dict lappend landings [list $net $track] [list $x1 $x2]
                }
                metal2 {
                    set half [track_half $net]
                    rect metal2 $x1 [expr {$edge - 0.05 * $sign}] $x2 [expr {$track + $half * $sign}]
                    dict lappend landings [list $net $track] [list $x1 $x2]
                }
                metal5 {
                    rect metal5 $x1 $edge $x2 $track
                    via_stack $middle $track 3 5
                }
                metal6 {
                    rect metal6 $x1 $edge $x2 $track
                    via_stack $middle $track 3 6
                }
            }
            reach $net $track [expr {$middle - 0.25}] [expr {$middle + 0.25}]
        }
    }

    # One well over the row's pMOS and their ties
    if {[llength $pmos_area] > 0} {
        lassign [bounds $pmos_area] x1 y1 x2 y2
        foreach entry [dict get $row drawn] {
            lassign $entry piece drawn
            set name [lindex [piece_parts $piece] 0]
            if {$name eq "tap" || [device $name kind] eq "pmos"} { continue }
            foreach place [lindex $drawn 0] {
                lassign $place child x y orient
                set reach [expr {$orient eq "90" ? [dict get $cells $child bounds] : {0 0 0 0}}]
                set reach [expr {([lindex $reach 3] - [lindex $reach 1]) / 2.0}]
                if {$x + $reach > $x1 - $well_margin && $x - $reach < $x2 + $well_margin} {
                    error "$name lies inside the n-well of row [dict get $row name]"
                }
            }
        }
        rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
            [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    }
    incr index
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
# Trunks
# -----------------------------------------------------------------------------

# A net on tracks in more than one channel, or a port, gets Metal4 trunks
# beyond the widest row. Nets of the mirror rows get one on each side,
# the others one on alternate sides.

set tracks_of [dict create]
dict for {key span} $spans {
    lassign $key net y
    dict lappend tracks_of $net $y
}
set widest 0
foreach row $layout {
    foreach entry [dict get $row drawn] {
        foreach place [lindex $entry 1 0] {
            lassign $place child x y orient
            lassign [dict get $cells $child bounds] x1 y1 x2 y2
            if {$orient eq "90"} { lassign [list [expr {-($y2 - $y1) / 2.0}] [expr {($y2 - $y1) / 2.0}]] x1 x2 }
            set widest [expr {max($widest, abs($x + $x1), abs($x + $x2))}]
        }
    }
}
set widest [expr {max($widest, $rail_offset + $rail_width / 2.0)}]

set mirror_nets {}
foreach row $layout {
    if {[dict get $row kind] ne "mirror"} { continue }
    foreach entry [dict get $row drawn] {
        foreach t [lindex $entry 1 2] { lappend mirror_nets [lindex $t 1] }
    }
}

set trunks [dict create]
set slots {0 0}
set side 0
foreach net [lsort [dict keys $tracks_of]] {
    if {$net in {p n}} { continue }
    set levels [lsort -unique [dict get $tracks_of $net]]
    if {[llength $levels] < 2 && $net ni $ports} { continue }
    # A net of one side never gets a trunk. Should one reach two channels,
    # its tracks stay apart and LVS reports the open.
    if {[is_sided $net]} {
        puts "warning: $net lies in [llength $levels] channels and stays open between them"
        continue
    }
    if {$net in $mirror_nets} {
        set sides {-1 1}
    } else {
        set sides [lindex {{-1} {1}} $side]
        set side [expr {1 - $side}]
    }
    foreach sign $sides {
        set slot [expr {$sign < 0 ? 0 : 1}]
        set x [expr {$sign * ($widest + $trunk_clear + [lindex $slots $slot] * $trunk_pitch)}]
        lset slots $slot [expr {[lindex $slots $slot] + 1}]
        dict lappend trunks $net $x
        rect metal4 [expr {$x - $trunk_width / 2.0}] [expr {[tcl::mathfunc::min {*}$levels] - 0.3}] \
            [expr {$x + $trunk_width / 2.0}] [expr {[tcl::mathfunc::max {*}$levels] + 0.3}]
        foreach y $levels {
            centred via3 $x $y 0.4 0.4
            reach $net $y [expr {$x - 0.3}] [expr {$x + 0.3}]
        }
    }
}

# -----------------------------------------------------------------------------
# Tracks and rails
# -----------------------------------------------------------------------------

# Tracks on Metal3, none shorter than 1 um (Metal3 area). A track on one
# side of the axis must stay clear of its partner's.
dict for {key span} $spans {
    lassign $key net y
    lassign $span x1 x2
    set middle [expr {($x1 + $x2) / 2.0}]
    set x1 [expr {min($x1, $middle - 0.5)}]
    set x2 [expr {max($x2, $middle + 0.5)}]
    set half [track_half $net]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

dict for {net sign} $rails {
    set x [expr {$sign * $rail_offset}]
    rect metal6 [expr {$x - $rail_width / 2.0}] 0 [expr {$x + $rail_width / 2.0}] $rail_top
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
        port_label $net metal6 [expr {$x - $rail_width / 2.0}] 0 [expr {$x + $rail_width / 2.0}] 1.0
    } elseif {[dict exists $trunks $net]} {
        set x [lindex [dict get $trunks $net] 0]
        set y [tcl::mathfunc::max {*}[dict get $tracks_of $net]]
        port_label $net metal4 [expr {$x - $trunk_width / 2.0}] [expr {$y - 0.3}] \
            [expr {$x + $trunk_width / 2.0}] [expr {$y + 0.3}]
    } else {
        error "port $net has no trunk"
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
puts "tank bounds [box values]"
# Magic only prints a failed save, so the file is checked
file delete tank.mag
save tank
if {![file exists tank.mag]} { error "Magic did not save tank" }
gds write tank_magic.gds
