# Placement and wiring procedures shared by the hand-wired cells

# PAINT HELPERS
proc grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Supply columns land on the metal1 rails through a via stack
proc rail_stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Old device cells are deleted first, because a rerun would otherwise draw
# into them a second time
proc start_cell {} {
    global top env
    set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
    file mkdir $out_dir
    cd $out_dir
    foreach stale [glob -nocomplain ${top}.mag ${top}_*.mag] {
        file delete $stale
    }
    load $top -silent
}

# DEVICES
# Each device is drawn by the kit's generator into its own cell and placed with
# its centre at (x, y).  Gates are contacted on one side only, toward the
# channel that carries them, so the other side is free for the diffusion stubs.
set devices {}

proc place {name generator w l nf x y gate_side regions gates} {
    global devices top
    set defaults [sky130::${generator}_defaults]
    set params [dict merge $defaults [dict create w $w l $l nf $nf guard 0 \
        topc [expr {$gate_side eq "n"}] botc [expr {$gate_side eq "s"}]]]
    set cell ${top}_[string tolower $name]
    load $cell -silent
    sky130::${generator}_draw $params

    # The generator centres the device's outline, not its diffusion, so the
    # diffusion and gate contacts are found and the cell placed by them
    box values -50um -50um 50um 50um
    select area ndiffc
    select area pdiffc
    if {[string match *g5v0d10v5 $generator]} {
        select area mvndiffc
        select area mvpdiffc
    }
    set diff_box [select bbox]
    select clear
    select area polycont
    set poly_box [select bbox]
    select clear
    set diff_y [magic::i2u [expr {([lindex $diff_box 1] + [lindex $diff_box 3]) / 2.0}]]
    set pad_y [magic::i2u [expr {([lindex $poly_box 1] + [lindex $poly_box 3]) / 2.0}]]
    save $cell

    load $top -silent
    set origin_y [expr {$y - $diff_y}]
    box values [grid $x]um [grid $origin_y]um [grid $x]um [grid $origin_y]um
    getcell $cell child 0 0
    flatten -doinplace
    set gate_y [expr {$origin_y + $pad_y}]
    lappend devices [list $name $generator $w $l $nf $x $y $gate_y $regions $gates]
}

# A MIM capacitor from the kit's generator, centred at (x, y) and flattened
proc place_cap {name w l x y} {
    global top
    set cell ${top}_[string tolower $name]
    load $cell -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l]]
    save $cell
    load $top -silent
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
    flatten -doinplace
}

proc finger_pitch {l} {
    return [expr {$l + 0.29}]
}

proc half_width {l nf} {
    return [expr {$nf * [finger_pitch $l] / 2.0 + 0.145}]
}

# Terminal positions: diffusion i (0..nf) and gate j (0..nf-1)
proc region_x {x l nf i} {
    return [expr {$x + ($i - $nf / 2.0) * [finger_pitch $l]}]
}

proc gate_x {x l nf j} {
    return [expr {$x + ($j + 0.5 - $nf / 2.0) * [finger_pitch $l]}]
}

# ROWS
# A row is listed left to right as {name generator finger_w l nf regions gates}.
# A device's optional eighth entry is its own spacing to the next one.
proc row_layout {row spacing} {
    set x 0
    set placed {}
    foreach dev $row {
        lassign $dev name generator w l nf regions gates next
        if {$next eq ""} {set next $spacing}
        set hw [half_width $l $nf]
        lappend placed [concat [list [expr {$x + $hw}]] [lrange $dev 0 6]]
        set x [expr {$x + 2 * $hw + $next}]
    }
    set shift [expr {($x - $next) / 2.0}]
    set centred {}
    foreach dev $placed {
        lappend centred [lreplace $dev 0 0 [expr {[lindex $dev 0] - $shift}]]
    }
    return $centred
}

# Half the width of a row, from the outer diffusion edges
proc row_half_width {row spacing} {
    set placed [row_layout $row $spacing]
    set dev [lindex $placed end]
    lassign $dev x name generator w l nf
    return [expr {$x + [half_width $l $nf]}]
}

proc max_w {row} {
    set m 0
    foreach dev $row {
        set m [expr {max($m, [lindex $dev 2])}]
    }
    return $m
}

# Rows are placed top-aligned with gates north (NMOS) or bottom-aligned with
# gates south (PMOS); each device remembers the channels below and above it
proc place_row {row spacing side edge down up {shift 0}} {
    global terminal_channel
    foreach dev [row_layout $row $spacing] {
        lassign $dev x name generator w l nf regions gates
        set x [expr {$x + $shift}]
        if {$side eq "n"} {
            set y [expr {$edge - $w / 2.0}]
        } else {
            set y [expr {$edge + $w / 2.0}]
        }
        place $name $generator $w $l $nf $x $y $side $regions $gates
        set terminal_channel($name) [list $down $up]
    }
}

# CHANNELS
# Horizontal metal2 tracks, listed bottom to top in chan(CHANNEL), one per net
# or one shared by a branch A net and its branch B mirror (A|B).  Stubs of
# metal1 come straight from each terminal to its track; metal3 columns join a
# net's tracks across the rows.
set spans [dict create]

proc track_y {channel net} {
    global chan chan_y pitch
    set i 0
    foreach slot $chan($channel) {
        if {$net in [split $slot |]} break
        incr i
    }
    if {$i == [llength $chan($channel)]} {error "net $net has no track in $channel"}
    return [expr {$chan_y($channel) + $i * $pitch}]
}

proc channel_top {channel} {
    global chan chan_y pitch
    return [expr {$chan_y($channel) + $pitch * ([llength $chan($channel)] - 1)}]
}

proc reach {channel net x} {
    global spans
    set key "$channel $net"
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] lo hi
        dict set spans $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# A terminal whose net has a rail for its channel (rail(CHANNEL,NET)) runs its
# stub to that rail and takes no track; stretch(CHANNEL,NET) carries a stub on
# past its track to a tap
proc stub {x y_from channel net} {
    global stub_w rail stretch
    set half [expr {$stub_w / 2.0}]
    if {[info exists rail($channel,$net)]} {
        set y_rail $rail($channel,$net)
        rect m1 [expr {$x - $half}] [expr {min($y_rail, $y_from)}] [expr {$x + $half}] [expr {max($y_rail, $y_from)}]
        return
    }
    set y [track_y $channel $net]
    set y_end $y
    if {[info exists stretch($channel,$net)]} {
        set y_end $stretch($channel,$net)
    }
    rect m1 [expr {$x - $half}] [expr {min($y_end, $y_from)}] [expr {$x + $half}] [expr {max($y_end, $y_from)}]
    via1 $x $y
    reach $channel $net $x
}

proc wire_devices {} {
    global devices terminal_channel
    foreach dev $devices {
        lassign $dev name generator w l nf x y gate_y regions gates
        lassign $terminal_channel($name) diff_channel gate_channel
        for {set i 0} {$i <= $nf} {incr i} {
            stub [region_x $x $l $nf $i] $y $diff_channel [lindex $regions $i]
        }
        for {set j 0} {$j < $nf} {incr j} {
            stub [gate_x $x $l $nf $j] $gate_y $gate_channel [lindex $gates $j]
        }
    }
}

# COLUMNS
# A metal3 vertical at x joining one net's tracks, optionally carried on to
# y_low or y_high (a rail or a capacitor's via)
proc column {net x channels {y_low {}} {y_high {}}} {
    global column_w
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        via2 $x $y
        reach $channel $net $x
        lappend ys $y
    }
    if {$y_low ne {}} {lappend ys $y_low}
    if {$y_high ne {}} {lappend ys $y_high}
    set ys [lsort -real $ys]
    set half [expr {$column_w / 2.0}]
    rect m3 [expr {$x - $half}] [lindex $ys 0] [expr {$x + $half}] [lindex $ys end]
}

# TRACKS
proc draw_tracks {} {
    global spans track_w
    set drawn {}
    dict for {key span} $spans {
        lassign $key channel net
        lassign $span lo hi
        set y [track_y $channel $net]
        set lo [expr {$lo - 0.2}]
        set hi [expr {$hi + 0.2}]
        foreach {other_y other_lo other_hi other_net} $drawn {
            if {$other_y == $y && $lo < $other_hi + 0.3 && $other_lo < $hi + 0.3} {
                error "tracks $net and $other_net meet in $channel"
            }
        }
        lappend drawn $y $lo $hi $net
        set half [expr {$track_w / 2.0}]
        rect m2 $lo [expr {$y - $half}] $hi [expr {$y + $half}]
    }
}

# RAILS AND TAPS
proc tap {diff contact y m1_half} {
    global edge
    rect m1 -$edge [expr {$y - $m1_half}] $edge [expr {$y + $m1_half}]
    rect $diff -$edge [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
    rect $contact [expr {-$edge + 0.15}] [expr {$y - 0.085}] [expr {$edge - 0.15}] [expr {$y + 0.085}]
    rect li [expr {-$edge + 0.07}] [expr {$y - 0.17}] [expr {$edge - 0.07}] [expr {$y + 0.17}]
    rect mcon [expr {-$edge + 0.2}] [expr {$y - 0.085}] [expr {$edge - 0.2}] [expr {$y + 0.085}]
}

# PORTS
# Each entry is {net layer x y}, labelled on metal in the top cell
proc ports {entries} {
    set index 1
    foreach {net layer x y} $entries {
        box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
        label $net c $layer
        port make $index
        incr index
    }
}

# NET NAMES
# Inner nets that the benches probe are labelled on one of their tracks, with no
# port, so the extracted netlist carries their schematic names
proc name_nets {entries} {
    global spans
    foreach {net channel} $entries {
        lassign [dict get $spans "$channel $net"] lo hi
        set x [expr {($lo + $hi) / 2.0}]
        set y [track_y $channel $net]
        box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
        label $net c m2
    }
}

proc finish_cell {} {
    global top
    select top cell
    save $top
    gds write $top
    puts "$top: [box size]"
}
