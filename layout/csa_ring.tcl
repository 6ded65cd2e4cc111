# csa_ring: the three-stage CSA ring and its cascode master, drawn with the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/csa_ring.tcl
# Writes $env(LAYOUT_OUT)/csa_ring.gds (default build/layout).
# Rows, bottom up: NMOS (three stage columns, then the G2 sink pair), PMOS cascodes (one n-well each,
# body on source), the common-centroid PMOS source array; MIMs and the G2 resistor at the right.

# device sizes (finger width w, length l, fingers nf), as ip/csa_ring.spice
set source  {w 10   l 0.25 nf 4}    ;# half of a W80 nf8 source device; each device is two halves
set dummy   {w 10   l 0.25 nf 2}
set cascode {w 10   l 0.5  nf 8}    ;# cascodes XMM2, XSk2
set input   {w 6.25 l 0.15 nf 8}    ;# XINk, W50
set load    {w 6    l 0.15 nf 2}    ;# XLDk, W12
set sink    {w 4    l 1    nf 4}    ;# XGN1, XGN2, W16
set copy    {w 8    l 0.25 nf 1}    ;# XGB
set replica {w 8    l 0.5  nf 1}    ;# XGP
set resistor_length 17              ;# XRG, res_high_po 0.69 um wide
set mim 10                          ;# XCI, XCG, square side

# floor plan: stage column pitch and the right-hand column; the rows follow the widths below
set column_pitch 9.4
set x_column1 5.0
set x_mim 50.0
set x_resistor 43.5

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---- helpers -------------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc device {gen params args} {
    return [magic::gencell_makecell sky130::$gen {*}$params {*}$args]
}
proc param {dict key} { return [dict get $dict $key] }
# the generator's finger pitch, contact row to contact row
proc finger_pitch {params} { return [expr {max([param $params l], 0.19) + 0.29}] }
# x of contact row j (0 at the left end) of a device centred at x
proc row_x {params x j} { return [expr {$x + ($j - [param $params nf] / 2.0) * [finger_pitch $params]}] }
# contact rows span y +- w/2 with poly contacts both ends; a top-contact-only device moves down by
# half a contact (pfet 0.18, nfet 0.155); the gate pad sits 0.205 (pfet) or 0.16 (nfet) above the rows
proc row_top {params y type shifted} {
    set shift [expr {$shifted ? ($type eq "p" ? 0.18 : 0.155) : 0}]
    return [expr {$y + [param $params w] / 2.0 - $shift}]
}
proc pad_y {params y type shifted} {
    return [expr {[row_top $params $y $type $shifted] + ($type eq "p" ? 0.205 : 0.16) + 0.115}]
}

# ---- cells ---------------------------------------------------------------------------------------
set cell_source   [device sky130_fd_pr__pfet_01v8 $source guard 0]
set cell_dummy    [device sky130_fd_pr__pfet_01v8 $dummy guard 0]
set cell_cascode  [device sky130_fd_pr__pfet_01v8 $cascode guard 1 topc 1 botc 0]
set cell_input    [device sky130_fd_pr__nfet_01v8 $input guard 0]
set cell_load     [device sky130_fd_pr__nfet_01v8 $load guard 0]
set cell_sink     [device sky130_fd_pr__nfet_01v8 $sink guard 0 topc 1 botc 0]
set cell_copy     [device sky130_fd_pr__pfet_01v8 $copy guard 0 topc 1 botc 0]
set cell_replica  [device sky130_fd_pr__pfet_01v8 $replica guard 0 topc 1 botc 0]
set cell_resistor [device sky130_fd_pr__res_high_po_0p69 {} l $resistor_length guard 0]
set cell_mim      [device sky130_fd_pr__cap_mim_m3_1 {} w $mim l $mim]

load csa_ring
box values 0 0 0 0

# rows, bottom up: NMOS row in a tap ring from y 0.8, seven tracks, cascode tiles (n-well 0.92 past
# their rows), the array's n-well 1.5 um above theirs (NW.2a is 1.27)
set y_nmos [expr {0.8 + max([param $input w], [param $load w]) / 2.0 + 1.075}]
set y_nmos_ring [expr {2 * $y_nmos - 0.8}]
set track_pitch 0.55
foreach n {S0 1 S1 2 S2 3 S3} i {0 1 2 3 4 5 6} { set y_track($n) [expr {$y_nmos_ring - 0.05 + $i * $track_pitch}] }
set y_cascode [expr {$y_track(S3) + 0.63 + [param $cascode w] / 2.0 + 0.92}]
set array_half_height [expr {[param $source w] / 2.0 + 1.3}]
set y_array [expr {$y_cascode + [param $cascode w] / 2.0 + 0.92 + 1.515 + $array_half_height + 0.265}]

set columns 4                        ;# stage columns 1-3, master column 4
for {set k 1} {$k <= $columns} {incr k} { set x_column($k) [expr {$x_column1 + ($k - 1) * $column_pitch}] }
set x_mid [expr {($x_column(1) + $x_column(4)) / 2.0}]

# ---- PMOS source array ---------------------------------------------------------------------------
# halves in the order A B C D D C B A: A master, B-D stages 1-3; a dummy at each end
set order {M 1 2 3 3 2 1 M}
set half_pitch 2.9
set w_half [expr {[param $source nf] * [finger_pitch $source] + 0.29}]
set w_dummy [expr {[param $dummy nf] * [finger_pitch $dummy] + 0.29}]
for {set i 0} {$i < 8} {incr i} {
    set x_half($i) [expr {$x_mid + ($i - 3.5) * $half_pitch}]
    place $cell_source $x_half($i) $y_array
}
set x_dummy_left [expr {$x_half(0) - ($w_half + $w_dummy) / 2.0 - 0.45}]
set x_dummy_right [expr {$x_half(7) + ($w_half + $w_dummy) / 2.0 + 0.45}]
place $cell_dummy $x_dummy_left $y_array
place $cell_dummy $x_dummy_right $y_array
set x_copy [expr {$x_dummy_right + $w_dummy / 2.0 + 0.45 + 0.415}]
set x_replica [expr {$x_copy + 0.415 + 0.45 + 0.54}]
# copy and replica share the array's gate-pad line
set y_copy [expr {$y_array + [param $source w] / 2.0 - [param $copy w] / 2.0 + 0.18}]
place $cell_copy $x_copy $y_copy
place $cell_replica $x_replica $y_copy

# array buses (metal 2 over the rows)
foreach n {VDD M 1 2 3 VDD2} f {0.4 0.28 0.16 0.04 -0.08 -0.34} { set y_bus($n) [expr {$y_array + $f * [param $source w]}] }
set y_copy_drain [expr {$y_array - 0.2 * [param $source w]}]     ;# copy and replica drains
set x_array_left [expr {$x_dummy_left - $w_dummy / 2.0 - 0.7}]
set x_array_right [expr {$x_replica + 1.24}]
wire m2 $x_array_left $y_bus(VDD) [expr {$x_mim + $mim / 2.0 + 0.87}] $y_bus(VDD) 0.5
wire m2 $x_array_left $y_bus(VDD2) $x_array_right $y_bus(VDD2) 0.5
set x_drop(M) [expr {$x_column(4) + 2.0}]
for {set k 1} {$k <= 3} {incr k} { set x_drop($k) [expr {$x_column($k) + 2.0}] }
foreach n {M 1 2 3} {
    wire m2 [expr {min($x_drop($n), $x_half(0) - 1.1) - 0.3}] $y_bus($n) [expr {max($x_drop($n), $x_half(7) + 1.1) + 0.3}] $y_bus($n) 0.5
}
# halves: ends and centre row on VDD, the two others on the device's drain
for {set i 0} {$i < 8} {incr i} {
    set n [lindex $order $i]
    foreach j {0 2 4} { via1 [row_x $source $x_half($i) $j] $y_bus(VDD); via1 [row_x $source $x_half($i) $j] $y_bus(VDD2) }
    foreach j {1 3} { via1 [row_x $source $x_half($i) $j] $y_bus($n) }
}
# dummies: every row and both gates on VDD
set y_gate_top [pad_y $source $y_array p 0]
set y_gate_bottom [expr {2 * $y_array - $y_gate_top}]
foreach x_dummy [list $x_dummy_left $x_dummy_right] {
    foreach j {0 1 2} { via1 [row_x $dummy $x_dummy $j] $y_bus(VDD); via1 [row_x $dummy $x_dummy $j] $y_bus(VDD2) }
    rect m1 [expr {$x_dummy + 0.3}] [expr {$y_gate_top - 0.5}] [expr {$x_dummy + 0.655}] [expr {$y_gate_top + 0.115}]
    rect m1 [expr {$x_dummy - 0.655}] [expr {$y_gate_bottom - 0.115}] [expr {$x_dummy - 0.3}] [expr {$y_gate_bottom + 0.5}]
}
# ICTL gate bars, top and bottom (the generator alternates the gate contacts at L 0.25)
set x_ictl [expr {$x_half(7) + 0.15}]
rect m1 [expr {$x_half(0) - 0.415}] [expr {$y_gate_top - 0.115}] [expr {$x_half(7) + 0.955}] [expr {$y_gate_top + 0.225}]
rect m1 [expr {$x_half(0) - 0.955}] [expr {$y_gate_bottom - 0.225}] [expr {$x_half(7) + 0.415}] [expr {$y_gate_bottom + 0.115}]
via12 $x_ictl [expr {$y_gate_top + 0.055}]
via12 $x_ictl [expr {$y_gate_bottom - 0.055}]
# copy XGB: gate to ICTL over the dummy, source VDD, drain G2B
via1 $x_copy [expr {$y_gate_top + 0.055}]
wire m2 $x_ictl [expr {$y_gate_top + 0.055}] $x_copy [expr {$y_gate_top + 0.055}] 0.32
via1 [row_x $copy $x_copy 0] $y_bus(VDD)
via12 [row_x $copy $x_copy 1] $y_copy_drain
# replica XGP: diode on ZG, source VDD
rect m1 $x_replica [expr {$y_gate_top - 0.5}] [expr {[row_x $replica $x_replica 1] + 0.115}] [expr {$y_gate_top + 0.115}]
via1 [row_x $replica $x_replica 0] $y_bus(VDD)
via1 [row_x $replica $x_replica 1] $y_copy_drain
wire m2 [row_x $replica $x_replica 1] $y_copy_drain $x_resistor $y_copy_drain 0.32
# n-well and VDD tap ring round the array
box values ${x_array_left}um [expr {$y_array - $array_half_height}]um ${x_array_right}um [expr {$y_array + $array_half_height}]um
sky130::nwell_draw
set y_vdd [expr {$y_array + $array_half_height}]
rect mcon [expr {$x_array_left + 0.5}] [expr {$y_vdd - 0.085}] [expr {$x_array_right - 0.5}] [expr {$y_vdd + 0.085}]
rect m1 [expr {$x_array_left + 0.4}] [expr {$y_vdd - 0.17}] [expr {$x_array_right - 0.4}] [expr {$y_vdd + 0.17}]
for {set x [expr {$x_array_left + 1.0}]} {$x < $x_array_right - 0.9} {set x [expr {$x + 2.0}]} { via1 $x $y_vdd }
wire m2 $x_array_left $y_vdd $x_array_right $y_vdd 0.5
wire m2 [expr {$x_array_left + 0.25}] $y_bus(VDD) [expr {$x_array_left + 0.25}] $y_vdd 0.5
wire m2 [expr {$x_array_right - 0.25}] $y_bus(VDD) [expr {$x_array_right - 0.25}] $y_vdd 0.5

# ---- PMOS cascodes: one n-well each, body on source ------------------------------------------------
set y_cascode_source [expr {$y_cascode + 0.3 * [param $cascode w]}]      ;# source bus
set y_cascode_drain [expr {$y_cascode - 0.35 * [param $cascode w]}]     ;# drain bus
set y_g2_bar [expr {[pad_y $cascode $y_cascode p 1] + 0.055}]
set x_g2 [expr {$x_column(4) + 5.8}]
for {set k 1} {$k <= $columns} {incr k} {
    set x $x_column($k)
    place $cell_cascode $x $y_cascode
    set j_last [param $cascode nf]
    foreach j {0 2 4 6 8} { via1 [row_x $cascode $x $j] $y_cascode_source }
    foreach j {1 3 5 7} { via1 [row_x $cascode $x $j] $y_cascode_drain }
    wire m2 [expr {[row_x $cascode $x 0] - 0.2}] $y_cascode_source [expr {[row_x $cascode $x $j_last] + 0.2}] $y_cascode_source 0.5
    wire m2 [expr {[row_x $cascode $x 1] - 0.2}] $y_cascode_drain [expr {[row_x $cascode $x 7] + 0.2}] $y_cascode_drain 0.5
    # body: the guard ring's li joined to both end rows
    rect li [expr {[row_x $cascode $x 0] - 0.57}] [expr {$y_cascode - 0.3}] [row_x $cascode $x 0] [expr {$y_cascode + 0.3}]
    rect li [row_x $cascode $x $j_last] [expr {$y_cascode - 0.3}] [expr {[row_x $cascode $x $j_last] + 0.57}] [expr {$y_cascode + 0.3}]
}
# G2 bar over all four tiles
rect m1 [expr {[row_x $cascode $x_column(1) 0]}] [expr {$y_g2_bar - 0.17}] [expr {$x_g2 + 0.2}] [expr {$y_g2_bar + 0.17}]
via12 $x_g2 $y_g2_bar
# source connections: array drain buses down to each tile's source bus
foreach n {1 2 3 M} {
    via2 $x_drop($n) $y_bus($n)
    via2 $x_drop($n) $y_cascode_source
    wire m3 $x_drop($n) $y_bus($n) $x_drop($n) $y_cascode_source 0.34
}
# ICTL: master cascode drain up to both gate bars
wire m2 [expr {$x_ictl - 0.3}] $y_cascode_drain [row_x $cascode $x_column(4) 1] $y_cascode_drain 0.5
via2 $x_ictl $y_cascode_drain
wire m3 $x_ictl $y_cascode_drain $x_ictl [expr {$y_gate_top + 0.055}] 0.34

# ---- NMOS row ------------------------------------------------------------------------------------
set w_nmos [expr {min([param $input w], [param $load w])}]
set y_vss_bus [expr {$y_nmos - $w_nmos / 2.0 + 0.45}]
set y_stage_bus [expr {$y_nmos + $w_nmos / 2.0 - 0.45}]
set y_input_top [expr {[pad_y $input $y_nmos n 0] + 0.055}]
set y_input_bottom [expr {2 * $y_nmos - $y_input_top}]
# ring tracks between the NMOS and cascode rows, each between VSS shields, all of one length
set x_track_left [expr {$x_column(1) - 3.7}]
set x_track_right [expr {$x_column(3) + 1.3}]
for {set k 1} {$k <= 3} {incr k} {
    set x $x_column($k)
    set x_input [expr {$x - 1.0}]
    set x_load [expr {$x + 2.2}]
    set previous [expr {$k == 1 ? 3 : $k - 1}]
    place $cell_input $x_input $y_nmos
    place $cell_load $x_load $y_nmos
    # input: ends on VSS, the four inner rows on Pk
    foreach j {0 2 4 6 8} { via1 [row_x $input $x_input $j] $y_vss_bus }
    foreach j {1 3 5 7} { via1 [row_x $input $x_input $j] $y_stage_bus }
    # input gate bars joined at the left, up to the previous stage's track
    set x_side [expr {[row_x $input $x_input 0] - 0.53}]
    rect m1 [expr {$x_side - 0.115}] [expr {$y_input_top - 0.17}] [expr {$x_input + 1.825}] [expr {$y_input_top + 0.17}]
    rect m1 [expr {$x_side - 0.115}] [expr {$y_input_bottom - 0.17}] [expr {$x_input + 1.345}] [expr {$y_input_bottom + 0.17}]
    wire m1 $x_side [expr {$y_input_bottom - 0.17}] $x_side $y_track($previous) 0.23
    via1 $x_side $y_track($previous)
    # load: diode, ends on VSS
    foreach j {0 2} { via1 [row_x $load $x_load $j] $y_vss_bus }
    via1 [row_x $load $x_load 1] $y_stage_bus
    set y_load_top [pad_y $load $y_nmos n 0]
    set y_load_bottom [expr {2 * $y_nmos - $y_load_top}]
    rect m1 [expr {$x_load - 0.115}] [expr {$y_load_top - 0.115}] [expr {$x_load + 0.385}] [expr {$y_load_top + 0.115}]
    rect m1 [expr {$x_load - 0.115}] [expr {$y_load_top - 0.4}] [expr {$x_load + 0.115}] [expr {$y_load_top + 0.115}]
    rect m1 [expr {$x_load - 0.385}] [expr {$y_load_bottom - 0.115}] [expr {$x_load + 0.115}] [expr {$y_load_bottom + 0.115}]
    rect m1 [expr {$x_load - 0.115}] [expr {$y_load_bottom - 0.115}] [expr {$x_load + 0.115}] [expr {$y_load_bottom + 0.4}]
    wire m2 [expr {[row_x $input $x_input 1] - 0.2}] $y_stage_bus [expr {$x_load + 0.2}] $y_stage_bus 0.5
    # cascode drain down to the stage's bus, tapping its own track on the way
    set x_down [expr {$x + 1.0}]
    via2 $x_down $y_cascode_drain
    via2 $x_down $y_track($k)
    via2 $x_down $y_stage_bus
    wire m3 $x_down $y_cascode_drain $x_down $y_stage_bus 0.34
    wire m2 $x_track_left $y_track($k) $x_track_right $y_track($k) 0.3
}
foreach n {S0 S1 S2 S3} { wire m2 0.45 $y_track($n) [expr {$x_track_right + 0.4}] $y_track($n) 0.3 }

# G2 sink pair: XGN1 diode on G2B, XGN2 drain on G2
set x_sink1 [expr {$x_column(4) - 1.2}]
set x_sink2 [expr {$x_sink1 + 6.2}]
# rows start 0.3 under the VSS bus
set y_sink_rows [expr {$y_vss_bus - 0.3}]
set y_sink [expr {$y_sink_rows + [param $sink w] / 2.0 + 0.155}]
place $cell_sink $x_sink1 $y_sink
place $cell_sink $x_sink2 $y_sink
set y_g2b_bus [expr {$y_sink_rows + [param $sink w] / 2.0}]
set y_g2_bus [expr {$y_sink_rows + [param $sink w] - 0.4}]
set y_sink_gate [expr {[pad_y $sink $y_sink n 1] + 0.055}]
foreach x [list $x_sink1 $x_sink2] {
    foreach j {0 2 4} { via1 [row_x $sink $x $j] $y_vss_bus }
}
foreach j {1 3} { via1 [row_x $sink $x_sink1 $j] $y_g2b_bus; via1 [row_x $sink $x_sink2 $j] $y_g2_bus }
wire m2 [expr {[row_x $sink $x_sink1 1] - 0.2}] $y_g2b_bus [expr {[row_x $sink $x_sink1 3] + 0.4}] $y_g2b_bus 0.5
wire m2 [expr {[row_x $sink $x_sink2 1] - 0.2}] $y_g2_bus [expr {[row_x $sink $x_sink2 3] + 0.2}] $y_g2_bus 0.5
rect m1 [expr {$x_sink1 - 2.415}] [expr {$y_sink_gate - 0.17}] [expr {$x_sink2 + 2.415}] [expr {$y_sink_gate + 0.17}]
set x_g2b [row_x $copy $x_copy 1]
via12 $x_g2b $y_sink_gate
via2 $x_g2b $y_g2b_bus
wire m3 $x_g2b $y_g2b_bus $x_g2b $y_copy_drain 0.34
via2 $x_g2 $y_g2_bus
wire m3 $x_g2 $y_g2_bus $x_g2 $y_g2_bar 0.34

# VSS tap ring round the NMOS row, VSS bus and rail, shields joined at the left
set x_nmos_left 0.45
set x_nmos_right [expr {$x_sink2 + 3.4}]
box values ${x_nmos_left}um 0.8um ${x_nmos_right}um ${y_nmos_ring}um
sky130::subconn_guard_draw
rect mcon [expr {$x_nmos_left + 0.5}] 0.715 [expr {$x_nmos_right - 0.5}] 0.885
rect m1 [expr {$x_nmos_left + 0.4}] 0.63 [expr {$x_nmos_right - 0.4}] 0.97
for {set x [expr {$x_nmos_left + 1.0}]} {$x < $x_nmos_right - 0.9} {set x [expr {$x + 2.0}]} { via1 $x 0.8 }
wire m2 $x_nmos_left 0.8 $x_nmos_right 0.8 0.5
wire m2 $x_nmos_left $y_vss_bus [expr {$x_nmos_right - 0.5}] $y_vss_bus 0.5
wire m2 [expr {$x_nmos_left + 0.2}] 0.8 [expr {$x_nmos_left + 0.2}] $y_track(S3) 0.4

# ---- G2 resistor and MIMs ------------------------------------------------------------------------
# the resistor's heads sit 1 um past its body
set y_resistor [expr {$y_copy_drain - $resistor_length / 2.0 - 1.0}]
place $cell_resistor $x_resistor $y_resistor
set y_resistor_bottom [expr {$y_resistor - $resistor_length / 2.0 - 1.0}]
via1 $x_resistor $y_copy_drain
via1 $x_resistor $y_resistor_bottom
wire m2 $x_g2 $y_resistor_bottom $x_resistor $y_resistor_bottom 0.32
via2 $x_g2 $y_resistor_bottom
set y_mim_ictl [expr {$y_array - 0.5}]
set y_mim_g2 [expr {$y_cascode + 1.5}]
place $cell_mim $x_mim $y_mim_ictl
place $cell_mim $x_mim $y_mim_g2
# bottom plates on VDD: the plates' tab edge, joined, fed from the VDD bus
set x_tab [expr {$x_mim + $mim / 2.0 + 0.67}]
rect m3 [expr {$x_tab - 0.24}] [expr {$y_mim_g2 + $mim / 2.0}] [expr {$x_tab + 0.24}] [expr {$y_mim_ictl - $mim / 2.0}]
via2 $x_tab $y_bus(VDD)
# top plates: ICTL and G2 on metal 4
set x_top_plate [expr {$x_mim - $mim / 2.0 + 0.1}]
via3 $x_ictl [expr {$y_mim_ictl - 2.0}]
wire m4 $x_ictl [expr {$y_mim_ictl - 2.0}] $x_top_plate [expr {$y_mim_ictl - 2.0}] 0.5
via3 $x_g2 $y_mim_g2
wire m4 $x_g2 $y_mim_g2 $x_top_plate $y_mim_g2 0.5

# ---- ports ---------------------------------------------------------------------------------------
label_port VDD metal2 [expr {$x_array_left + 2.0}] $y_vdd 1
label_port VSS metal2 [expr {$x_nmos_left + 2.0}] 0.8 2
label_port ICTL metal3 $x_ictl [expr {$y_cascode + 6.0}] 3
foreach k {1 2 3} { label_port P$k metal2 [expr {$x_track_left + 0.5}] $y_track($k) [expr {3 + $k}] }

# ---- write ---------------------------------------------------------------------------------------
select top cell
file mkdir $out
gds write $out/csa_ring.gds
puts "csa_ring: [box values] (internal units, 0.005 um)"
quit -noprompt
