# Bias cell gisod_bias, drawn from the kit's device generators and wired by hand

# SIZES
# Finger width, length and fingers of each device, as in the schematic
set size(M1) {8 1   1}     ;# IREF diode
set size(M2) {8 1   1}
set size(M3) {2 1   1}     ;# PD diode
set size(M4) {2 1   1}
set size(M5) {2 1   1}
set size(M6) {1 1   1}     ;# NC self-cascode top
set size(M7) {8 1   1}
set size(M8) {8 0.5 1}
set size(M9) {8 1   1}

# GRID
set gap 0.8             ;# diffusion to diffusion between devices
set dummy_gap 0.3       ;# a dummy on its own diffusion beside its neighbour
set pitch 0.5           ;# channel track pitch
set track_w 0.28
set stub_w 0.26
set column_w 0.4

set top gisod_bias
source [file join [file dirname [info script]] devices.tcl]
start_cell

# ROWS
# Each mirror pair is one strip with a shared source, and each strip has a
# dummy on its own diffusion at the outer end
proc nmos {name regions gates {next {}}} {
    global size
    lassign $size($name) w l nf
    return [list $name sky130_fd_pr__nfet_01v8 $w $l $nf $regions $gates $next]
}

proc strip {name base generator regions gates {next {}}} {
    global size
    lassign $size($base) w l
    return [list $name $generator $w $l [llength $gates] $regions $gates $next]
}

set bank_n [list \
    [strip DUMA M1 sky130_fd_pr__nfet_01v8 {VSS VSS} {VSS} $dummy_gap] \
    [strip MIRN M1 sky130_fd_pr__nfet_01v8 {IREF VSS PD} {IREF IREF}] \
    [strip SOOCH M7 sky130_fd_pr__nfet_01v8 {SC VSS SB} {NC NB} $dummy_gap] \
    [strip DUMB M1 sky130_fd_pr__nfet_01v8 {VSS VSS} {VSS}] \
    [nmos M8 {NB SB} {NC}] \
    [nmos M6 {NC SC} {NC}]]

set bank_p [list \
    [strip DUMC M3 sky130_fd_pr__pfet_01v8_lvt {VDD VDD} {VDD} $dummy_gap] \
    [strip MIRP M3 sky130_fd_pr__pfet_01v8_lvt {NC VDD PD} {PD PD} $dummy_gap] \
    [strip M5 M5 sky130_fd_pr__pfet_01v8_lvt {VDD NB} {PD} $dummy_gap] \
    [strip DUMD M3 sky130_fd_pr__pfet_01v8_lvt {VDD VDD} {VDD}]]

# CHANNELS
# NMOS gates take the lower tracks of C1 and PMOS gates the upper ones, so
# their stubs never meet
set rail_vss 0.0
set chan(C0) {SC SB IREF PD NB NC}
set chan(C1) {VSS IREF NB NC PD VDD}
set chan(C2) {NC PD NB}

set chan_y(C0) [expr {$rail_vss + 1.0}]
set n_bottom [expr {[channel_top C0] + 0.6}]
set n_top [expr {$n_bottom + [max_w $bank_n]}]
set chan_y(C1) [expr {$n_top + 0.9}]
set p_bottom [expr {[channel_top C1] + 0.8}]
set p_top [expr {$p_bottom + [max_w $bank_p]}]
set chan_y(C2) [expr {$p_top + 0.6}]
set rail_vdd [expr {[channel_top C2] + 1.0}]
set rail(C0,VSS) $rail_vss
set rail(C2,VDD) $rail_vdd
set edge [expr {[row_half_width $bank_n $gap] + 0.8}]

# PLACEMENT
place_row $bank_n $gap n $n_top C0 C1
place_row $bank_p $gap s $p_bottom C2 C1
wire_devices

# COLUMNS
set vss_x [expr {-$edge + 0.4}]
set vdd_x [expr {$edge - 0.4}]
column IREF -5.8 {C0 C1}
column PD -1.2 {C0 C1 C2}
column NB 2.8 {C0 C1 C2}
column NC 5.3 {C0 C1 C2}
rail_stack $vss_x $rail_vss
column VSS $vss_x {C1} $rail_vss
rail_stack $vdd_x $rail_vdd
column VDD $vdd_x {C1} {} $rail_vdd

draw_tracks

# RAILS AND TAPS
tap psd psc $rail_vss 0.4
rect nwell [expr {-$edge - 0.4}] [expr {$p_bottom - 0.9}] [expr {$edge + 0.4}] [expr {$rail_vdd + 0.7}]
tap nsd nsc $rail_vdd 0.4

# PORTS
ports [list \
    IREF m2 -5.2 [track_y C1 IREF] \
    NB m2 2.5 [track_y C2 NB] \
    NC m2 0.0 [track_y C2 NC] \
    VDD m1 0.0 $rail_vdd \
    VSS m1 0.0 $rail_vss]

finish_cell
quit -noprompt
