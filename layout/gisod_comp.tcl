# Comparator gisod_comp, drawn from the kit's device generators and wired by hand

# SIZES
# Total width, length and fingers of each device, as in the schematic
set size(M1)  {4    0.5  2}
set size(M2)  {4    0.5  2}
set size(M3)  {32   0.5  8}
set size(M4)  {32   1    8}
set size(M5)  {0.84 0.5  1}
set size(M9)  {0.42 0.5  1}
set size(M13) {0.84 0.5  1}
set size(M14) {0.42 0.5  1}
set size(M15) {8    1    2}
set size(M19) {8    1    2}
set size(M20) {4    1    2}
set size(M21) {1    0.15 1}
set size(M22) {0.5  0.15 1}
set size(M23) {3    1    1}
set size(M24) {16   1    4}
set size(M29) {3    0.15 1}
set size(M30) {1.5  0.15 1}
set size(M33) {0.42 0.5  1}
set size(M34) {0.42 0.5  1}
set cap_w 6.3
set cap_l 6.3

# GRID
set gap 0.8             ;# diffusion to diffusion between devices
set pgap 1.0            ;# wider in the PMOS row for the threshold implants
set pitch 0.5           ;# channel track pitch
set track_w 0.28
set stub_w 0.26
set column_w 0.4
set edge 20.4           ;# half width of the rails

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
foreach stale [glob -nocomplain gisod_comp*.mag] {
    file delete $stale
}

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

# DEVICES
# Each device is drawn by the kit's generator into its own cell and placed with
# its centre at (x, y).  Gates are contacted on one side only, toward the
# channel that carries them, so the other side is free for the diffusion stubs.
set devices {}

proc place {name generator w l nf x y gate_side regions gates} {
    global devices
    set defaults [sky130::${generator}_defaults]
    set params [dict merge $defaults [dict create w $w l $l nf $nf guard 0 \
        topc [expr {$gate_side eq "n"}] botc [expr {$gate_side eq "s"}]]]
    set cell gisod_comp_[string tolower $name]
    load $cell -silent
    sky130::${generator}_draw $params

    # The generator centres the device's outline, not its diffusion, so the
    # diffusion and gate contacts are found and the cell placed by them
    box values -50um -50um 50um 50um
    select area ndiffc
    select area pdiffc
    set diff_box [select bbox]
    select clear
    select area polycont
    set poly_box [select bbox]
    select clear
    set diff_y [magic::i2u [expr {([lindex $diff_box 1] + [lindex $diff_box 3]) / 2.0}]]
    set pad_y [magic::i2u [expr {([lindex $poly_box 1] + [lindex $poly_box 3]) / 2.0}]]
    save $cell

    load gisod_comp -silent
    set origin_y [expr {$y - $diff_y}]
    box values [grid $x]um [grid $origin_y]um [grid $x]um [grid $origin_y]um
    getcell $cell child 0 0
    flatten -doinplace
    set gate_y [expr {$origin_y + $pad_y}]
    lappend devices [list $name $generator $w $l $nf $x $y $gate_y $regions $gates]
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

load gisod_comp -silent

# ROWS
# A row is listed left to right as {name generator finger_w l nf regions gates}.
# Branch A sits left of the centre line and branch B mirrors it on the right.
proc size_of {name {parts 1}} {
    global size
    lassign $size($name) w l nf
    return [list [expr {double($w) / $nf}] $l [expr {$nf / $parts}]]
}

# A device split into a and b halves at either end of a row
proc parts_of {name} {
    return [expr {[string match {*[ab]} $name] ? 2 : 1}]
}

# A device's optional eighth entry is its own spacing to the next one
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

proc nmos {name base regions gates} {
    lassign [size_of $base [parts_of $name]] w l nf
    return [list $name sky130_fd_pr__nfet_01v8 $w $l $nf $regions $gates]
}

proc pmos {name base regions gates {generator sky130_fd_pr__pfet_01v8}} {
    lassign [size_of $base [parts_of $name]] w l nf
    return [list $name $generator $w $l $nf $regions $gates]
}

# Strips: each input device split in two fingers, ABBA, with a dummy at each
# end; the loads interleave diode and cross devices as D A A' B' B D.  The
# pair's dummies stand on their own diffusion at minimum spacing, because one
# that shared a PA end would be a device on PA and not a shorted dummy.
lassign [size_of M1] pair_w pair_l pair_nf
lassign [size_of M9] nload_w nload_l
lassign [size_of M5] pload_w pload_l

set bank_n1 [list \
    [nmos M19a M19 {VSS PBIAS} {NB}] \
    [nmos M4a M4 {VSS CASC VSS CASC VSS} {NB NB NB NB}] \
    [nmos M3a M3 {CASC TAIL CASC TAIL CASC} {NC NC NC NC}] \
    [list LOADN sky130_fd_pr__nfet_01v8 $nload_w $nload_l 6 \
        {VSS VSS PA VSS PB VSS VSS} {VSS PA PB PA PB VSS}] \
    [nmos M3b M3 {CASC TAIL CASC TAIL CASC} {NC NC NC NC}] \
    [nmos M4b M4 {VSS CASC VSS CASC VSS} {NB NB NB NB}] \
    [nmos M19b M19 {PBIAS VSS} {NB}]]

set bank_n2 [list \
    [nmos M30 M30 {OUT VSS} {DA}] \
    [nmos M34 M34 {OUT VSS} {OUTB}] \
    [nmos M24 M24 {VSS SNA VSS SNA VSS} {NB NB NB NB}] \
    [nmos M22 M22 {SNA DA} {LA}] \
    [nmos M15 M15 {VSS LA VSS} {NB NB}] \
    [nmos M14 M14 {LA VSS} {PA}] \
    [list DUMA sky130_fd_pr__nfet_01v8 $pair_w $pair_l 1 {VSS VSS} {VSS} 0.3] \
    [list PAIR sky130_fd_pr__nfet_01v8 $pair_w $pair_l 4 \
        {PA TAIL PB TAIL PA} {INP INM INM INP} 0.3] \
    [list DUMB sky130_fd_pr__nfet_01v8 $pair_w $pair_l 1 {VSS VSS} {VSS}] \
    [nmos M17 M14 {VSS LB} {PB}] \
    [nmos M18 M15 {VSS LB VSS} {NB NB}] \
    [nmos M26 M22 {DB SNB} {LB}] \
    [nmos M28 M24 {VSS SNB VSS SNB VSS} {NB NB NB NB}] \
    [nmos M36 M34 {VSS OUTB} {OUT}] \
    [nmos M32 M30 {VSS OUTB} {DB}]]

set bank_p [list \
    [pmos M29 M29 {OUT VDD} {DA}] \
    [pmos M33 M33 {OUT VDD} {OUTB}] \
    [pmos M21 M21 {DA SPA} {LA}] \
    [pmos M23 M23 {SPA VDD} {PBIAS}] \
    [pmos M20a M20 {VDD PBIAS} {PBIAS}] \
    [pmos M13 M13 {VDD LA} {PA} sky130_fd_pr__pfet_01v8_lvt] \
    [list LOADP sky130_fd_pr__pfet_01v8_lvt $pload_w $pload_l 6 \
        {VDD VDD PA VDD PB VDD VDD} {VDD PA PB PA PB VDD}] \
    [pmos M16 M13 {LB VDD} {PB} sky130_fd_pr__pfet_01v8_lvt] \
    [pmos M20b M20 {PBIAS VDD} {PBIAS}] \
    [pmos M27 M23 {VDD SPB} {PBIAS}] \
    [pmos M25 M21 {SPB DB} {LB}] \
    [pmos M35 M33 {VDD OUTB} {OUT}] \
    [pmos M31 M29 {VDD OUTB} {DB}]]

# CHANNELS
# Horizontal metal2 tracks listed bottom to top, one per net or one shared by a
# branch A net and its branch B mirror (A|B), which stay on their own sides.  Stubs of metal1
# come straight from each terminal to its track; metal3 columns join a net's
# tracks across the rows.
set rail_vss 5.0
set chan(C0) {PBIAS CASC TAIL PB PA}
set chan(C1l) {PA PB VSS NC NB}
set chan(C1u) {VSS SNA|SNB DA|DB TAIL OUT OUTB LA|LB PB PA}
set chan(C2l) {INP INM PA PB LA|LB VSS DA|DB NB OUT OUTB}
set chan(C2u) {OUT OUTB DA|DB VDD PBIAS LA|LB PB PA}
set chan(C3) {PA PB LA|LB DA|DB SPA|SPB OUT OUTB PBIAS}

proc max_w {row} {
    set m 0
    foreach dev $row {
        set m [expr {max($m, [lindex $dev 2])}]
    }
    return $m
}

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

set chan_y(C0) [expr {$rail_vss + 1.0}]
set n1_bottom [expr {$chan_y(C0) + $pitch * ([llength $chan(C0)] - 1) + 0.6}]
set n1_top [expr {$n1_bottom + [max_w $bank_n1]}]
set chan_y(C1l) [expr {$n1_top + 0.9}]
set tap_y [expr {$chan_y(C1l) + $pitch * ([llength $chan(C1l)] - 1) + 0.65}]
set chan_y(C1u) [expr {$tap_y + 0.65}]
set n2_bottom [expr {$chan_y(C1u) + $pitch * ([llength $chan(C1u)] - 1) + 0.6}]
set n2_top [expr {$n2_bottom + [max_w $bank_n2]}]
set chan_y(C2l) [expr {$n2_top + 0.9}]
set chan_y(C2u) [expr {$chan_y(C2l) + $pitch * [llength $chan(C2l)]}]
set p_bottom [expr {$chan_y(C2u) + $pitch * ([llength $chan(C2u)] - 1) + 0.8}]
set p_top [expr {$p_bottom + [max_w $bank_p]}]
set chan_y(C3) [expr {$p_top + 0.6}]
set rail_vdd [expr {$chan_y(C3) + $pitch * ([llength $chan(C3)] - 1) + 1.0}]

# PLACEMENT
# NMOS rows are top-aligned with gates contacted north; the PMOS row is
# bottom-aligned with gates contacted south
foreach {bank top bottom side down up} [list \
        $bank_n1 $n1_top {} n C0 C1l \
        $bank_n2 $n2_top {} n C1u C2l \
        $bank_p {} $p_bottom s C3 C2u] {
    foreach dev [row_layout $bank [expr {$side eq "s" ? $pgap : $gap}]] {
        lassign $dev x name generator w l nf regions gates
        if {$side eq "n"} {
            set y [expr {$top - $w / 2.0}]
        } else {
            set y [expr {$bottom + $w / 2.0}]
        }
        place $name $generator $w $l $nf $x $y $side $regions $gates
        set terminal_channel($name) [list $down $up]
    }
}

# STUBS
# Every terminal gets a metal1 stub to its track, or to a rail for the supplies
set spans [dict create]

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

proc stub {x y_from channel net} {
    global stub_w rail_vss rail_vdd
    set half [expr {$stub_w / 2.0}]
    if {$net eq "VSS" && $channel eq "C0"} {
        rect m1 [expr {$x - $half}] [expr {$rail_vss}] [expr {$x + $half}] $y_from
        return
    }
    if {$net eq "VDD" && $channel eq "C3"} {
        rect m1 [expr {$x - $half}] $y_from [expr {$x + $half}] [expr {$rail_vdd}]
        return
    }
    set y [track_y $channel $net]
    set y_end $y
    if {$net eq "VSS" && $channel eq "C1u"} {
        global tap_y
        set y_end $tap_y
    }
    rect m1 [expr {$x - $half}] [expr {min($y_end, $y_from)}] [expr {$x + $half}] [expr {max($y_end, $y_from)}]
    via1 $x $y
    reach $channel $net $x
}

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

# COLUMNS
# Metal3 verticals at hand-picked x, each joining one net's tracks
set columns {
    OUT   -16.0 {C1u C2l C2u C3}
    PBIAS -12.5 {C0 C2u C3}
    DA    -11.0 {C1u C2l C2u C3}
    LA    -7.5  {C1u C2l C2u C3}
    NB    -5.5  {C1l C2l}
    PA    -2.8  {C0 C1l C1u C2l C2u C3}
    TAIL  0.0   {C0 C1u}
    PB    2.8   {C0 C1l C1u C2l C2u C3}
    LB    7.5   {C1u C2l C2u C3}
    DB    11.0  {C1u C2l C2u C3}
    OUTB  16.0  {C1u C2l C2u C3}
    VSS   -19.8 {C1l C1u C2l}
    VSS   19.8  {C1l C1u C2l}
    VDD   4.4   {C2u}
}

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

# Supply columns land on the metal1 rails through a via stack
proc rail_stack {x y} {
    via1 $x $y
    via2 $x $y
}

# MIM CAPACITORS
# C1 and C2 sit under the VSS rail, bottom plate to VSS by a metal3 strap and
# top plate up to the delay-stage column by metal4 and via3
set cap_y [expr {$rail_vss - 6.2}]
set cap_x 10.0
foreach {name net sign} {C1 DA -1 C2 DB 1} {
    set cell gisod_comp_[string tolower $name]
    load $cell -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $cap_w l $cap_l]]
    save $cell
    load gisod_comp -silent
    set x [expr {$sign * $cap_x}]
    box values [grid $x]um [grid $cap_y]um [grid $x]um [grid $cap_y]um
    getcell $cell child 0 0
    flatten -doinplace

    set col_x [expr {$sign * 11.0}]
    set via_y [expr {$cap_y + $cap_l / 2.0 + 1.6}]
    rect m4 [expr {$col_x - 0.3}] [expr {$cap_y + $cap_l / 2.0 - 1.0}] [expr {$col_x + 0.3}] [expr {$via_y + 0.2}]
    via3 $col_x $via_y
    set cap_column_bottom($net) $via_y

    set strap_x [expr {$x - 3.2}]
    rect m3 [expr {$strap_x - 0.3}] [expr {$cap_y + $cap_l / 2.0}] [expr {$strap_x + 0.3}] [expr {$rail_vss + 0.2}]
    rail_stack $strap_x $rail_vss
}

foreach {net x channels} $columns {
    if {$net eq "VSS"} {
        rail_stack $x $rail_vss
        column $net $x $channels $rail_vss
    } elseif {$net eq "VDD"} {
        rail_stack $x $rail_vdd
        column $net $x $channels {} $rail_vdd
    } elseif {[info exists cap_column_bottom($net)]} {
        column $net $x $channels $cap_column_bottom($net)
    } else {
        column $net $x $channels
    }
}

# TRACKS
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

# RAILS AND TAPS
proc tap {diff contact y m1_half} {
    global edge
    rect m1 -$edge [expr {$y - $m1_half}] $edge [expr {$y + $m1_half}]
    rect $diff -$edge [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
    rect $contact [expr {-$edge + 0.15}] [expr {$y - 0.085}] [expr {$edge - 0.15}] [expr {$y + 0.085}]
    rect li [expr {-$edge + 0.07}] [expr {$y - 0.17}] [expr {$edge - 0.07}] [expr {$y + 0.17}]
    rect mcon [expr {-$edge + 0.2}] [expr {$y - 0.085}] [expr {$edge - 0.2}] [expr {$y + 0.085}]
}

tap psd psc $rail_vss 0.4
rect nwell [expr {-$edge - 0.4}] [expr {$p_bottom - 0.9}] [expr {$edge + 0.4}] [expr {$rail_vdd + 0.7}]
tap nsd nsc $rail_vdd 0.4

# The second row of NMOS is too far from the rail for latch-up, so a substrate
# tap runs between the channels and takes VSS from that row's own stubs
tap psd psc $tap_y 0.17

# PORTS
set port_index 1
foreach {net layer x y} [list \
        INP m2 0.0 [track_y C2l INP] \
        INM m2 0.0 [track_y C2l INM] \
        OUT m2 -15.5 [track_y C3 OUT] \
        OUTB m2 15.5 [track_y C3 OUTB] \
        NB m2 -6.5 [track_y C1l NB] \
        NC m2 -5.0 [track_y C1l NC] \
        VDD m1 0.0 $rail_vdd \
        VSS m1 0.0 $rail_vss] {
    box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
    label $net c $layer
    port make $port_index
    incr port_index
}

# OUTPUT
select top cell
save gisod_comp
gds write gisod_comp
puts "gisod_comp: [box size] rails at $rail_vss and $rail_vdd"
quit -noprompt
