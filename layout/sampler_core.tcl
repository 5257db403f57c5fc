# Sampler core layout

# Device sizes as in cells/sampler_core.spice: w and l in um, fingers
set sizes {
    n0_7    {nmos 3.6  0.13 6}
    n0_6    {nmos 1.8  0.13 3}
    n0_5    {nmos 0.9  0.13 1}
    n0_4    {nmos 0.48 0.13 1}
    n0_3    {nmos 0.24 0.13 1}
    n0_2    {nmos 0.18 0.13 1}
    n0_1    {nmos 0.18 0.13 1}
    n0_0    {nmos 0.18 0.13 1}
    n0_d    {nmos 0.18 0.13 1}
    n1      {nmos 1    0.13 1}
    n2      {nmos 0.3  0.13 1}
    n1b     {nmos 0.3  0.13 1}
    p2      {pmos 0.33 0.85 1}
    p2b     {pmos 0.5  0.13 1}
    n3b     {nmos 6    0.13 3}
    n3      {nmos 0.2  0.35 1}
    n3c     {nmos 0.5  0.13 1}
    keeper  {pmos 0.15 2    1}
    n4      {nmos 1.8  0.5  1}
    n5      {nmos 0.15 0.5  1}
    pstart  {pmos 0.15 1    1}
    drop_n  {nmos 4    0.13 2}
    drop_p  {pmos 1    0.13 1}
    drop_b_p {pmos 2   0.13 1}
    drop_b_n {nmos 1   0.13 1}
    n3e     {nmos 1    0.13 1}
    n3t     {nmos 1.5  0.13 1}
    n5e     {nmos 1    0.13 1}
    cb      {cmim 30 30}
    c2      {cmim 3    3}
    cbottom {cmim 11.5 11.5}
    middle_cap {cmim 3 3}
    steady  {cmim 8    8}
    drop_cap {cmim 4   4}
    early_stack_cap {cmim 2 2}
}

# Terminals: drain, gate and source, or top and bottom plate
set terminals {
    n0_7    {in gate dac7}
    n0_6    {in gate dac6}
    n0_5    {in gate dac5}
    n0_4    {in gate dac4}
    n0_3    {in gate dac3}
    n0_2    {in gate dac2}
    n0_1    {in gate dac1}
    n0_0    {in gate dac0}
    n0_d    {in gate dacd}
    n1      {in gate boot_bottom}
    n2      {kick gate boot_bottom}
    n1b     {kick track boot_bottom}
    p2      {gate kick boot_top}
    p2b     {kick hold_b vdd}
    n3b     {gate vdd middle}
    n3      {middle hold vss}
    n3c     {middle kick_drive vss}
    keeper  {middle hold vdd}
    n4      {vdd boost boot_top}
    n5      {boot_bottom hold vss}
    pstart  {boot_top gate vdd}
    drop_n  {drop early_b vss}
    drop_p  {drop early_b vdd}
    drop_b_p {drop_b drop vdd}
    drop_b_n {drop_b drop vss}
    n3e     {middle drop_b early_stack}
    n3t     {early_stack track vss}
    n5e     {boot_bottom drop_b vss}
    cb      {boot_top boot_bottom}
    c2      {kick_drive kick}
    cbottom {boot_bottom vss}
    middle_cap {middle vss}
    steady  {dac7 vss}
    drop_cap {gate drop}
    early_stack_cap {early_stack vss}
}

# Rows of side P, from the axis outwards. A transistor names the side of
# its gate strap, and its drain and source straps leave the other way.
# A tie names its net and strap side. The tie stack also carries the
# steady capacitor's bottom plate down to Metal1, and a bridge carries
# its net from channel G to channel H. drop_b needs one, as the gates of
# N5e and N3e face opposite channels.
set row_main {
    {stack vss down}
    {n0_7 up} {n0_6 up} {n0_5 up} {n0_4 up} {n0_3 up}
    {n0_2 up} {n0_1 up} {n0_0 up} {n0_d up}
    {ptap vss down}
}
set row_driver {
    {ptap vss up}
    {n1 down} {n5 down} {n2 down} {n1b down} {n3 up} {n3c up}
    {well vdd {{keeper up} {ntap vdd down} {p2b down} {drop_p down} {drop_b_p up}}}
    {drop_n down} {drop_b_n up} {n5e down} {bridge drop_b both} {n3e up} {n3t up}
    {n3b up}
    {well boot_top {{p2 up} {ntap boot_top both} {pstart down}}}
    {n4 down}
    {ptap vss up}
}

# The main switch segments keep one orientation on both sides. They carry
# gate contacts at both ends, so their unflipped copy equals the mirror.
set unflipped {n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0 n0_d}

# Track order in each channel, from the axis outwards. Kick runs beside
# kick_drive, whose coupling only adds to C2.
set track_order {
    d {dacd dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 vss in}
    g {gate boot_top middle early_stack vdd vss hold track hold_b boost early_b drop_b}
    h {vss hold vdd in track drop_b drop boot_bottom boot_top kick kick_drive}
}
set wide_nets {in dac7 dac6 dac5 vdd vss}

# Trunks: the input on the left of each side, shared nets on the right
set left_trunks {in}
set right_trunks {vss vdd kick_drive hold hold_b track boost early_b}

# Port order of the schematic
set port_order {
    in_p in_n
    dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd
    dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd
    track hold hold_b kick_drive boost early_b vdd vss
}

# Spacing and widths in um
set grid 0.005
set item_gap 0.3
set well_gap 0.45
set well_space 1.8
set track_width 0.3
set wide_width 0.5
set track_space 0.3
set channel_margin 0.35
set strap_width 0.2
set trunk_width 0.5
set trunk_pitch 1.1
set axis_gap 1.0
set rows_left 3.0
set cap_lift 0.6
set cap_gap 0.6
set cap_inset 0.8
set top_metal_space 1.64


# Geometry

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Paint a rectangle given in side P coordinates, mirrored on side N
proc rect {layer x1 y1 x2 y2} {
    global mirror
    set y1 [expr {$mirror * $y1}]
    set y2 [expr {$mirror * $y2}]
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a cell with its origin at a point of side P
proc place {cell name x y keep} {
    global mirror side
    set x [snap $x]
    set y [snap [expr {$mirror * $y}]]
    if {$mirror < 0 && !$keep} {
        getcell $cell v child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify ${name}_$side
}

# Read a cell's port label positions and its bounding box
proc cell_labels {cell} {
    load $cell
    set labels [dict create]
    set index [port first]
    while {$index != -1} {
        set name [port $index name]
        findlabel $name
        dict set labels $name [lrange [box values] 0 1]
        set index [port $index next]
    }
    select top cell
    dict set labels bbox [box values]
    load sampler_core
    return $labels
}


# Device cells

# Make the kit's transistor and record its strips and gate contacts
proc make_mos {name direction} {
    global sizes unflipped devices
    lassign [dict get $sizes $name] kind width length fingers
    set both [expr {[lsearch $unflipped $name] >= 0}]
    set top [expr {$both || $direction == "up"}]
    set bottom [expr {$both || $direction == "down"}]
    set finger_width [format %.3f [expr {double($width) / $fingers}]]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind \
        w $finger_width l $length nf $fingers topc $top botc $bottom \
        viasrc 0 viadrn 0 viagate 0]
    set labels [cell_labels $cell]

    # Sort strips and gates from left to right
    set strips {}
    set gates {}
    dict for {label where} $labels {
        if {[regexp {^[DS][0-9]*$} $label]} {lappend strips $where}
        if {[regexp {^G[0-9]*$} $label]} {lappend gates $where}
    }
    set strips [lsort -real -index 0 $strips]
    set gates [lsort -real -index 0 $gates]

    # Add the unlabelled last strip of a multi-finger device
    if {[llength $strips] == $fingers} {
        lassign [lindex $strips end] last_x last_y
        set before_x [lindex $strips end-1 0]
        lappend strips [list [expr {2 * $last_x - $before_x}] $last_y]
    }
    if {[llength $strips] != $fingers + 1 || [llength $gates] != $fingers} {
        error "$name: [llength $strips] strips and [llength $gates] gates for $fingers fingers"
    }

    dict set devices $name [dict create cell $cell finger_width $finger_width \
        direction $direction both $both top $top bottom $bottom \
        strips $strips gates $gates bbox [dict get $labels bbox]]
}

proc make_cap {name} {
    global sizes devices
    lassign [dict get $sizes $name] kind width length
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length]
    dict set devices $name [dict create cell $cell bbox [dict get [cell_labels $cell] bbox]]
}


# Items of a row, relative to their origin: a list of pins
# {net x y direction} with a via at x y, the Metal1 pads and the extent

proc mos_item {name} {
    global devices terminals
    dict with devices $name {}
    lassign [dict get $terminals $name] drain gate_net source
    set up [expr {$direction == "up" ? 1 : -1}]
    set away [expr {-$up}]
    set contact [expr {max(0.08, $finger_width / 2.0 - 0.07)}]
    set gate_contact_away [expr {$away > 0 ? $top : $bottom}]
    set pins {}
    set pads {}
    lassign $bbox xmin ymin xmax ymax

    # Drain and source vias: past the diffusion where no gate contact
    # is in the way, else inside a long strip, else beside an end strip
    set count [llength $strips]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $strips $k] x y
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        if {!$gate_contact_away} {
            set via_y [expr {$y + $away * ($contact + 0.08)}]
            lappend pads [list [expr {$x - 0.13}] [expr {$y - $away * $contact}] \
                [expr {$x + 0.13}] [expr {$via_y + $away * 0.145}]]
            lappend pins [list $net $x $via_y $away]
        } elseif {$contact >= 0.175} {
            lappend pads [list [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]]
            lappend pins [list $net $x $y $away]
        } elseif {$k == 0 || $k == $count - 1} {
            set out [expr {$k == 0 ? -1 : 1}]
            set via_x [expr {$x + $out * 0.35}]
            lappend pads [list $x [expr {$y - 0.105}] [expr {$via_x + $out * 0.145}] [expr {$y + 0.105}]]
            lappend pins [list $net $via_x $y $away]
        } else {
            error "$name: inner strip $k is too short for a via"
        }
    }

    # Gate bars over each contact row, the via on the gate strap side
    set first [lindex $gates 0 0]
    set last [lindex $gates end 0]
    set label_y [lindex $gates 0 1]
    foreach bar_side {1 -1} present [list $top $bottom] {
        if {!$present} continue
        set gate_y [expr {$both ? $bar_side * abs($label_y) : $label_y}]
        lappend pads [list [expr {$first - 0.13}] [expr {$gate_y - $bar_side * 0.08}] \
            [expr {$last + 0.13}] [expr {$gate_y + $bar_side * 0.3}]]
        if {$bar_side == $up} {
            set middle [lindex $gates [expr {[llength $gates] / 2}] 0]
            lappend pins [list $gate_net $middle [expr {$gate_y + $bar_side * 0.155}] $up]
        }
    }

    foreach pad $pads {
        lassign $pad x1 y1 x2 y2
        set xmin [expr {min($xmin, $x1, $x2)}]
        set xmax [expr {max($xmax, $x1, $x2)}]
        set ymin [expr {min($ymin, $y1, $y2)}]
        set ymax [expr {max($ymax, $y1, $y2)}]
    }
    return [list $pins $pads $xmin $xmax $ymin $ymax]
}

proc tap_item {net direction} {
    set pins {}
    if {$direction != "down"} {lappend pins [list $net 0 0 1]}
    if {$direction != "up"} {lappend pins [list $net 0 0 -1]}
    return [list $pins {} -0.25 0.25 -0.5 0.5]
}

proc item_shape {item} {
    lassign $item kind net direction
    if {$kind in {ptap ntap stack bridge}} {
        return [tap_item $net $direction]
    }
    return [mos_item $kind]
}

proc item_pins {item} {
    if {[lindex $item 0] != "well"} {
        return [lindex [item_shape $item] 0]
    }
    set pins {}
    foreach member [lindex $item 2] {
        lappend pins {*}[lindex [item_shape $member] 0]
    }
    return $pins
}

# Depth below and height above the centre line of a row
proc row_extent {items} {
    set low 0
    set high 0
    foreach item $items {
        set members [expr {[lindex $item 0] == "well" ? [lindex $item 2] : [list $item]}]
        foreach member $members {
            lassign [item_shape $member] pins pads xmin xmax ymin ymax
            set low [expr {min($low, $ymin)}]
            set high [expr {max($high, $ymax)}]
        }
    }
    return [list [expr {-$low}] $high]
}

# Draw a substrate or well tie centred on a point
proc draw_tap {kind x y} {
    set diffusion [expr {$kind == "ntap" ? "nsd" : "psd"}]
    set contact [expr {$kind == "ntap" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] [expr {$y + 0.45}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.43}] [expr {$x + 0.13}] [expr {$y + 0.43}]
    rect $contact [expr {$x - 0.08}] [expr {$y - 0.38}] [expr {$x + 0.08}] [expr {$y + 0.38}]
}

# Place a row from the left; returns its pins, right end and vertical extent
proc place_row {items y} {
    global item_gap well_gap well_space devices unflipped rows_left
    set cursor $rows_left
    set placed {}
    set last_well_net ""
    set last_well_right -1e9
    set low 1e9
    set high -1e9

    # Flatten well groups, marking their first and last members
    set flat {}
    foreach item $items {
        if {[lindex $item 0] == "well"} {
            set members [lindex $item 2]
            set count [llength $members]
            for {set k 0} {$k < $count} {incr k} {
                lappend flat [list [lindex $members $k] [lindex $item 1] \
                    [expr {$k == 0}] [expr {$k == $count - 1}]]
            }
        } else {
            lappend flat [list $item "" 0 0]
        }
    }

    foreach entry $flat {
        lassign $entry item well_net opens closes
        lassign [item_shape $item] pins pads xmin xmax ymin ymax
        set kind [lindex $item 0]

        # Keep wells of different nets apart
        if {$opens} {
            set cursor [expr {$cursor + $well_gap}]
            if {$last_well_net != "" && $last_well_net != $well_net} {
                set cursor [expr {max($cursor, $last_well_right + $well_space + $well_gap)}]
            }
        }
        set x [expr {$cursor - $xmin}]
        if {$opens} {
            set well_left [expr {$x + $xmin - 0.05}]
            set well_half 0.75
        }
        if {$well_net != "" && [dict exists $devices $kind]} {
            lassign [dict get $devices $kind bbox] - cell_low - cell_high
            set well_half [expr {max($well_half, -$cell_low, $cell_high)}]
        }

        # Draw the transistor or tie, its pads and its vias
        if {$kind in {ptap ntap}} {
            draw_tap $kind $x $y
        } elseif {$kind == "stack"} {
            draw_tap ptap $x $y
            foreach layer {m2 m3 m4} {square $layer $x $y 0.4}
            foreach via {via2 via3 via4} {square $via $x $y 0.2}
        } elseif {$kind == "bridge"} {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        } else {
            place [dict get $devices $kind cell] $kind $x $y [expr {$kind in $unflipped}]
        }
        foreach pad $pads {
            lassign $pad x1 y1 x2 y2
            rect m1 [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
        }
        foreach pin $pins {
            lassign $pin net pin_x pin_y direction
            set pin_x [expr {$x + $pin_x}]
            set pin_y [expr {$y + $pin_y}]
            square via1 $pin_x $pin_y 0.2
            lappend placed [list $net $pin_x $pin_y $direction]
        }
        set low [expr {min($low, $y + $ymin)}]
        set high [expr {max($high, $y + $ymax)}]
        set cursor [expr {$x + $xmax + $item_gap}]

        # Draw one well over the group and its tie, as tall as its
        # tallest transistor's own well
        if {$closes} {
            set well_right [expr {$x + $xmax + 0.05}]
            rect nwell $well_left [expr {$y - $well_half}] $well_right [expr {$y + $well_half}]
            set last_well_net $well_net
            set last_well_right $well_right
            set cursor [expr {$well_right + $well_gap + $item_gap}]
        }
    }
    return [list $placed [expr {$cursor - $item_gap}] $low $high]
}


# Channels: one Metal3 track for each net, Metal2 straps from the pins

# Order a channel's nets: those reached from below, then from both
# sides, then from above
proc order_tracks {channel below above} {
    global track_order
    set order [dict get $track_order $channel]
    foreach net [concat $below $above] {
        if {$net ni $order} {error "net $net has no track in channel $channel"}
    }
    set low {}
    set both {}
    set high {}
    foreach net $order {
        set from_below [expr {$net in $below}]
        set from_above [expr {$net in $above}]
        if {$from_below && $from_above} {
            lappend both $net
        } elseif {$from_below} {
            lappend low $net
        } elseif {$from_above} {
            lappend high $net
        }
    }
    return [concat $low $both $high]
}

# Stack a channel's tracks from its lower edge; returns the tracks
# {y width} by net and the upper edge
proc stack_tracks {nets bottom} {
    global wide_nets track_width wide_width track_space channel_margin
    set y [expr {$bottom + $channel_margin}]
    set tracks [dict create]
    foreach net $nets {
        set width [expr {$net in $wide_nets ? $wide_width : $track_width}]
        dict set tracks $net [list [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + $track_space}]
    }
    return [list $tracks [expr {$y - $track_space + $channel_margin}]]
}

# Draw the straps into a channel. Straps of one net that land close
# together share a via through a bridge, and straps of different nets
# from opposite sides must not meet.
proc draw_straps {channel pins tracks} {
    global strap_width reach
    set rising {}
    set falling {}
    set landed [dict create]
    foreach pin $pins {
        lassign $pin net x y direction
        set track_y [lindex [dict get $tracks $net] 0]
        set end [expr {$track_y + $direction * 0.145}]
        rect m2 [expr {$x - $strap_width / 2}] [expr {$y - $direction * 0.145}] \
            [expr {$x + $strap_width / 2}] $end
        dict lappend reach $channel/$net $x

        # Land on the track
        set near ""
        if {[dict exists $landed $net]} {
            foreach other [dict get $landed $net] {
                if {abs($other - $x) < 0.45} {set near $other}
            }
        }
        if {$near == ""} {
            square via2 $x $track_y 0.2
            dict lappend landed $net $x
        } else {
            rect m2 [expr {min($x, $near) - $strap_width / 2}] [expr {$track_y - 0.145}] \
                [expr {max($x, $near) + $strap_width / 2}] [expr {$track_y + 0.145}]
        }

        if {$direction > 0} {
            lappend rising [list $net $x $end]
        } else {
            lappend falling [list $net $x $end]
        }
    }

    # Check the straps from opposite sides
    foreach a $rising {
        lassign $a net_a x_a top_a
        foreach b $falling {
            lassign $b net_b x_b bottom_b
            if {$net_a != $net_b && abs($x_a - $x_b) < 0.45 && $top_a > $bottom_b - 0.21} {
                error "channel $channel: straps of $net_a and $net_b meet near x = $x_a"
            }
        }
    }
}

proc draw_tracks {channel tracks} {
    global reach
    dict for {net track} $tracks {
        lassign $track y width
        if {![dict exists $reach $channel/$net]} {error "track $net in channel $channel has no connection"}
        set xs [dict get $reach $channel/$net]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - $width / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + $width / 2}]
    }
}


# Capacitor plates down to their tracks

# Land a Metal5 strap on a Metal3 track through a Metal4 pad
proc land {x y} {
    square m4 $x $y 0.4
    square via3 $x $y 0.2
    square via4 $x $y 0.2
}

# Run TopMetal1 from a top plate past its lower (-1) or upper (1) edge
# to a TopVia1, then Metal5 to the track
proc top_plate_drop {x plate_edge track_y {direction -1}} {
    set via_y [expr {$plate_edge + $direction * 0.9}]
    rect m6 [expr {$x - 0.82}] [expr {$plate_edge - $direction * 2.0}] \
        [expr {$x + 0.82}] [expr {$via_y + $direction * 0.73}]
    square via5 $x $via_y 0.62
    rect m5 [expr {$x - 0.2}] [expr {min($via_y, $track_y - 0.2)}] \
        [expr {$x + 0.2}] [expr {max($via_y, $track_y + 0.2)}]
    land $x $track_y
}

proc bottom_plate_drop {x plate_edge track_y} {
    rect m5 [expr {$x - 0.2}] [expr {$track_y - 0.2}] [expr {$x + 0.2}] [expr {$plate_edge + 0.2}]
    land $x $track_y
}

# Centre of a net's pins, kept within the given range
proc pin_centre {pins net low high fallback} {
    set xs {}
    foreach pin $pins {
        if {[lindex $pin 0] == $net} {lappend xs [lindex $pin 1]}
    }
    set x $fallback
    if {$xs != ""} {
        set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    }
    return [expr {min(max($x, $low), $high)}]
}


# One side in side P coordinates

proc build_side {} {
    global row_main row_driver left_trunks reach devices terminals
    global axis_gap cap_lift cap_gap cap_inset top_metal_space rows_left side_extent side
    set reach [dict create]

    # Channel D from the axis, for the main row's drain and source straps
    set nets_d {vss}
    foreach item $row_main {
        foreach pin [item_pins $item] {
            if {[lindex $pin 3] < 0} {lappend nets_d [lindex $pin 0]}
        }
    }
    lassign [stack_tracks [order_tracks d {} [lsort -unique $nets_d]] [expr {$axis_gap / 2}]] tracks_d top_d

    # Place the main row
    set y_main [expr {$top_d + [lindex [row_extent $row_main] 0]}]
    lassign [place_row $row_main $y_main] pins_main right_main low_main high_main

    # Channel G between the rows
    set below_g {}
    foreach pin $pins_main {
        if {[lindex $pin 3] > 0} {lappend below_g [lindex $pin 0]}
    }
    set above_g {}
    set nets_h {in boot_top boot_bottom kick kick_drive drop}
    foreach item $row_driver {
        foreach pin [item_pins $item] {
            if {[lindex $pin 3] < 0} {lappend above_g [lindex $pin 0]} else {lappend nets_h [lindex $pin 0]}
        }
    }
    set order_g [order_tracks g [lsort -unique $below_g] [lsort -unique $above_g]]
    lassign [stack_tracks $order_g $high_main] tracks_g top_g

    # Place the driver row and channel H above it
    set y_driver [expr {$top_g + [lindex [row_extent $row_driver] 0]}]
    lassign [place_row $row_driver $y_driver] pins_driver right_driver low_driver high_driver
    lassign [stack_tracks [order_tracks h [lsort -unique $nets_h] {}] $high_driver] tracks_h top_h

    # Draw the straps
    set into_d {}
    set into_g {}
    set into_h {}
    foreach pin $pins_main {
        if {[lindex $pin 3] < 0} {lappend into_d $pin} else {lappend into_g $pin}
    }
    foreach pin $pins_driver {
        if {[lindex $pin 3] < 0} {lappend into_g $pin} else {lappend into_h $pin}
    }
    draw_straps d $into_d $tracks_d
    draw_straps g $into_g $tracks_g
    draw_straps h $into_h $tracks_h

    # Place C2, the Cb bottom-plate load, the drop and early stack
    # capacitors and Cb above channel H, each plate dropping to its track
    # above the centre of the pins it serves. A plate whose net has no
    # track in channel H drops on over the driver row to channel G.
    set cap_bottom [expr {$top_h + $cap_lift}]
    set cap_top $cap_bottom
    set x $rows_left
    set into [dict create g $into_g h $into_h]
    set tracks [dict create g $tracks_g h $tracks_h]
    foreach cap {c2 cbottom drop_cap early_stack_cap cb} {
        lassign [dict get $devices $cap bbox] left bottom right top
        set centre_x [expr {$x - $left}]
        set centre_y [expr {$cap_bottom - $bottom}]
        place [dict get $devices $cap cell] $cap $centre_x $centre_y 0
        lassign [dict get $terminals $cap] top_net bottom_net
        set top_channel [expr {[dict exists $tracks_h $top_net] ? "h" : "g"}]
        set bottom_channel [expr {[dict exists $tracks_h $bottom_net] ? "h" : "g"}]
        set plate_edge [expr {$centre_y + $bottom}]
        set bottom_x [pin_centre [dict get $into $bottom_channel] $bottom_net [expr {$centre_x + $left + 0.3}] \
            [expr {$centre_x + $right - 0.3}] [expr {$centre_x + 1.0}]]
        set top_low [expr {$centre_x + $left + 1.5}]
        set top_high [expr {$centre_x + $right - 1.5}]
        set top_x [pin_centre [dict get $into $top_channel] $top_net $top_low $top_high [expr {$centre_x - 1.5}]]
        if {abs($top_x - $bottom_x) < 1.2} {
            set top_x [expr {$bottom_x - 1.2 >= $top_low ? $bottom_x - 1.2 : $bottom_x + 1.2}]
        }
        top_plate_drop $top_x $plate_edge [lindex [dict get $tracks $top_channel $top_net] 0]
        bottom_plate_drop $bottom_x $plate_edge [lindex [dict get $tracks $bottom_channel $bottom_net] 0]
        dict lappend reach $top_channel/$top_net $top_x
        dict lappend reach $bottom_channel/$bottom_net $bottom_x
        set x [expr {$centre_x + $right + $cap_gap}]
        set cap_top [expr {max($cap_top, $centre_y + $top)}]
    }

    # Place the steady capacitor over the start of the main row, its
    # bottom plate on the tie stack and its top plate dropped to dac7
    lassign [dict get $devices steady bbox] left bottom right top
    set centre_x [expr {$rows_left - $left - 0.5}]
    set centre_y [expr {$high_main - $top}]
    if {$centre_y + $bottom < $axis_gap} {error "steady capacitor reaches the axis"}
    place [dict get $devices steady cell] steady $centre_x $centre_y 0
    set top_x [expr {$centre_x + $right + 1.3}]
    set dac7_y [lindex [dict get $tracks_d dac7] 0]
    rect m6 $centre_x [expr {$centre_y - 0.82}] [expr {$top_x + 0.73}] [expr {$centre_y + 0.82}]
    square via5 $top_x $centre_y 0.62
    rect m5 [expr {$top_x - 0.2}] [expr {min($centre_y - 0.31, $dac7_y - 0.2)}] \
        [expr {$top_x + 0.2}] [expr {max($centre_y + 0.31, $dac7_y + 0.2)}]
    land $top_x $dac7_y
    dict lappend reach d/dac7 $top_x

    # Place the middle capacitor right of it, its bottom plate landed on
    # the vss track below and its top plate raised to the middle track
    lassign [dict get $devices middle_cap bbox] left bottom right top
    set centre_x [expr {$top_x + 0.73 + $top_metal_space - $cap_inset - $left}]
    set centre_y [expr {$high_main - $top}]
    place [dict get $devices middle_cap cell] middle_cap $centre_x $centre_y 0
    set vss_y [lindex [dict get $tracks_d vss] 0]
    if {$vss_y < $centre_y + $bottom + 0.3} {error "middle capacitor misses the vss track"}
    land $centre_x $vss_y
    dict lappend reach d/vss $centre_x
    set top_x [pin_centre $into_g middle [expr {$centre_x + $left + 1.5}] \
        [expr {$centre_x + $right - 1.5}] $centre_x]
    top_plate_drop $top_x [expr {$centre_y + $top}] [lindex [dict get $tracks_g middle] 0] 1
    dict lappend reach g/middle $top_x

    # Join the input tracks of channels D and H on the left
    set x_trunk [expr {$rows_left - 1.2}]
    foreach net $left_trunks {
        set y_low [lindex [dict get $tracks_d $net] 0]
        set y_high [lindex [dict get $tracks_h $net] 0]
        rect m2 [expr {$x_trunk - 0.2}] [expr {$y_low - 0.25}] [expr {$x_trunk + 0.2}] [expr {$y_high + 0.25}]
        square via2 $x_trunk $y_low 0.2
        square via2 $x_trunk $y_high 0.2
        dict lappend reach d/$net $x_trunk
        dict lappend reach h/$net $x_trunk
        set x_trunk [expr {$x_trunk - 1.0}]
    }

    # Run the input and output tracks to the left edge for their ports
    dict for {net track} $tracks_d {
        if {$net != "vss"} {dict lappend reach d/$net 0}
    }

    dict set side_extent $side [dict create tracks_d $tracks_d tracks_g $tracks_g \
        tracks_h $tracks_h right [expr {max($right_main, $right_driver)}] reach $reach]
}


# Sampler core

proc build_core {} {
    global sizes row_main row_driver right_trunks port_order trunk_width trunk_pitch
    global devices side_extent mirror side reach

    # Make each transistor and capacitor cell once
    load sampler_core
    set devices [dict create]
    foreach item [concat $row_main $row_driver] {
        set members [expr {[lindex $item 0] == "well" ? [lindex $item 2] : [list $item]}]
        foreach member $members {
            if {[dict exists $sizes [lindex $member 0]]} {make_mos {*}$member}
        }
    }
    foreach cap {cb cbottom c2 middle_cap steady drop_cap early_stack_cap} {make_cap $cap}
    puts "sampler_core: made [dict size $devices] device cells"

    # Build side P, then side N mirrored about the axis at y = 0
    set side_extent [dict create]
    foreach side {p n} mirror {1 -1} {
        build_side
        puts "sampler_core: placed side $side"
    }

    # Run the shared trunks right of both sides
    set right [expr {max([dict get $side_extent p right], [dict get $side_extent n right]) + 1.0}]
    set trunk_x [dict create]
    set x $right
    foreach net $right_trunks {
        set ys {}
        foreach side {p n} mirror {1 -1} {
            foreach channel {d g h} {
                set tracks [dict get $side_extent $side tracks_$channel]
                if {![dict exists $tracks $net]} continue
                set y [lindex [dict get $tracks $net] 0]
                set side_reach [dict get $side_extent $side reach]
                dict lappend side_reach $channel/$net $x
                dict set side_extent $side reach $side_reach
                square via2 $x $y 0.2
                lappend ys [expr {$mirror * $y}]
            }
        }
        set mirror 1
        rect m2 [expr {$x - $trunk_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [expr {$x + $trunk_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        dict set trunk_x $net $x
        set x [expr {$x + $trunk_pitch}]
    }

    # Draw the tracks now that every connection is known
    foreach side {p n} mirror {1 -1} {
        set reach [dict get $side_extent $side reach]
        foreach channel {d g h} {
            draw_tracks $channel [dict get $side_extent $side tracks_$channel]
        }
    }

    # Label each side's driver nets on a track, so that a bench can probe
    # them by name even when the layout and the schematic differ
    foreach side {p n} mirror {1 -1} {
        set reach [dict get $side_extent $side reach]
        foreach net {gate boot_top boot_bottom kick middle drop drop_b early_stack} {
            set labelled 0
            foreach channel {g h} {
                set tracks [dict get $side_extent $side tracks_$channel]
                if {![dict exists $tracks $net]} continue
                lassign [dict get $tracks $net] y width
                set x [tcl::mathfunc::min {*}[dict get $reach $channel/$net]]
                set y [expr {$mirror * $y}]
                box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - $width / 2}]]um \
                    [snap [expr {$x + 0.1}]]um [snap [expr {$y + $width / 2}]]um
                label xside_${side}_$net c m3
                set labelled 1
                break
            }
            if {!$labelled} {error "net $net of side $side has no track in channel G or H"}
        }
    }

    # Label the input and outputs at the left ends of channel D, and the
    # shared nets on their trunks at the axis
    set mirror 1
    set index 1
    foreach port $port_order {
        if {[regexp {^(in|dac)_([pn])([0-9d]?)$} $port -> stem port_side bit]} {
            lassign [dict get $side_extent $port_side tracks_d [expr {$stem == "in" ? "in" : "dac$bit"}]] y width
            set y [expr {($port_side == "p" ? 1 : -1) * $y}]
            box values 0um [snap [expr {$y - $width / 2}]]um 0.4um [snap [expr {$y + $width / 2}]]um
            label $port c m3
        } else {
            set x [dict get $trunk_x $port]
            box values [snap [expr {$x - $trunk_width / 2}]]um -0.2um [snap [expr {$x + $trunk_width / 2}]]um 0.2um
            label $port c m2
        }
        port make $index
        incr index
    }

    # Write the GDS
    select top cell
    puts "sampler_core: [box width] x [box height] um"
    set folder [file join [pwd] build layout]
    file mkdir $folder
    gds write [file join $folder sampler_core.gds]
    puts "sampler_core: wrote [file join $folder sampler_core.gds]"
}

# Magic exits with success after a script error, so report it here
if {[catch build_core message]} {
    puts stderr "sampler_core: $message"
    exit 1
}
quit -noprompt
