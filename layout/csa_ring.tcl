# csa_ring: the three-stage CSA ring and its cascode master, drawn with the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/csa_ring.tcl
# Writes $env(LAYOUT_OUT)/csa_ring.gds (default build/layout).
# Rows, bottom up: NMOS (three stage columns, then the G2 sink pair), PMOS cascodes (one n-well each,
# body on source), the common-centroid PMOS source array; MIMs and the G2 resistor at the right.

# device sizes (finger width w, length l, fingers nf), as ip/csa_ring.spice
set src   {w 10   l 0.25 nf 4}   ;# half of a W80 nf8 source device; each device is two halves
set dummy {w 10   l 0.25 nf 2}
set cas   {w 10   l 0.5  nf 8}   ;# cascodes XMM2, XSk2
set inp   {w 6.25 l 0.15 nf 8}   ;# XINk, W50
set load  {w 6    l 0.15 nf 2}   ;# XLDk, W12
set sink  {w 4    l 1    nf 4}   ;# XGN1, XGN2, W16
set copy  {w 8    l 0.25 nf 1}   ;# XGB
set repl  {w 8    l 0.5  nf 1}   ;# XGP
set rg_l  17                     ;# XRG, res_high_po 0.69 um wide
set mim   10                     ;# XCI, XCG, square side

# floor plan: stage column pitch and the right-hand column; the rows follow the widths below
set pitch_col 9.4
set x_col0 5.0
set x_mim 50.0
set x_rg 43.5

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---- helpers -------------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# wire of width w between two points on one axis
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - ($x1 == $x2 ? $h : 0)}] [expr {min($y1,$y2) - ($y1 == $y2 ? $h : 0)}] \
        [expr {max($x1,$x2) + ($x1 == $x2 ? $h : 0)}] [expr {max($y1,$y2) + ($y1 == $y2 ? $h : 0)}]
}
# vias with the metal enclosure of the kit rules on every side
proc via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.34; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.42; square m4 $x $y 0.34; square via3 $x $y 0.32 }
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc device {gen params args} {
    return [magic::gencell_makecell sky130::$gen {*}$params {*}$args]
}
# place a generated cell with its origin at (x, y)
proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}
proc p {dict key} { return [dict get $dict $key] }
# the generator's finger pitch, contact row to contact row
proc finger_pitch {params} { return [expr {max([p $params l], 0.19) + 0.29}] }
# x of contact row j (0 at the left end) of a device centred at x
proc row_x {params x j} { return [expr {$x + ($j - [p $params nf] / 2.0) * [finger_pitch $params]}] }
# contact rows span y +- w/2 with poly contacts both ends; a top-contact-only device moves down by
# half a contact (pfet 0.18, nfet 0.155); the gate pad sits 0.205 (pfet) or 0.16 (nfet) above the rows
proc row_top {params y type shifted} {
    set shift [expr {$shifted ? ($type eq "p" ? 0.18 : 0.155) : 0}]
    return [expr {$y + [p $params w] / 2.0 - $shift}]
}
proc pad_y {params y type shifted} {
    return [expr {[row_top $params $y $type $shifted] + ($type eq "p" ? 0.205 : 0.16) + 0.115}]
}
proc label_port {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# ---- cells ---------------------------------------------------------------------------------------
set c_src   [device sky130_fd_pr__pfet_01v8 $src   guard 0]
set c_dummy [device sky130_fd_pr__pfet_01v8 $dummy guard 0]
set c_cas   [device sky130_fd_pr__pfet_01v8 $cas   guard 1 topc 1 botc 0]
set c_inp   [device sky130_fd_pr__nfet_01v8 $inp   guard 0]
set c_load  [device sky130_fd_pr__nfet_01v8 $load  guard 0]
set c_sink  [device sky130_fd_pr__nfet_01v8 $sink  guard 0 topc 1 botc 0]
set c_copy  [device sky130_fd_pr__pfet_01v8 $copy  guard 0 topc 1 botc 0]
set c_repl  [device sky130_fd_pr__pfet_01v8 $repl  guard 0 topc 1 botc 0]
set c_rg    [device sky130_fd_pr__res_high_po_0p69 {} l $rg_l guard 0]
set c_mim   [device sky130_fd_pr__cap_mim_m3_1 {} w $mim l $mim]

load csa_ring
box values 0 0 0 0

# rows, bottom up: NMOS row in a tap ring from y 0.8, seven tracks, cascode tiles (n-well 0.92 past
# their rows), the array's n-well 1.5 um above theirs (NW.2a is 1.27)
set y_n [expr {0.8 + max([p $inp w], [p $load w]) / 2.0 + 1.075}]
set y_ring_n [expr {2 * $y_n - 0.8}]
set track_pitch 0.55
foreach n {S0 1 S1 2 S2 3 S3} i {0 1 2 3 4 5 6} { set yt($n) [expr {$y_ring_n - 0.05 + $i * $track_pitch}] }
set y_c [expr {$yt(S3) + 0.63 + [p $cas w] / 2.0 + 0.92}]
set h_arr [expr {[p $src w] / 2.0 + 1.3}]
set y_p [expr {$y_c + [p $cas w] / 2.0 + 0.92 + 1.515 + $h_arr + 0.265}]

set ncol 4                        ;# stage columns 1-3, master column 4
for {set k 1} {$k <= $ncol} {incr k} { set xc($k) [expr {$x_col0 + ($k - 1) * $pitch_col}] }
set x_mid [expr {($xc(1) + $xc(4)) / 2.0}]

# ---- PMOS source array ---------------------------------------------------------------------------
# halves in the order A B C D D C B A: A master, B-D stages 1-3; a dummy at each end
set order {M 1 2 3 3 2 1 M}
set half_pitch 2.9
set w_half [expr {[p $src nf] * [finger_pitch $src] + 0.29}]
set w_dummy [expr {[p $dummy nf] * [finger_pitch $dummy] + 0.29}]
for {set i 0} {$i < 8} {incr i} {
    set xh($i) [expr {$x_mid + ($i - 3.5) * $half_pitch}]
    place $c_src $xh($i) $y_p
}
set x_dl [expr {$xh(0) - ($w_half + $w_dummy) / 2.0 - 0.45}]
set x_dr [expr {$xh(7) + ($w_half + $w_dummy) / 2.0 + 0.45}]
place $c_dummy $x_dl $y_p
place $c_dummy $x_dr $y_p
set x_copy [expr {$x_dr + $w_dummy / 2.0 + 0.45 + 0.415}]
set x_repl [expr {$x_copy + 0.415 + 0.45 + 0.54}]
# copy and replica share the array's gate-pad line
set y_small [expr {$y_p + [p $src w] / 2.0 - [p $copy w] / 2.0 + 0.18}]
place $c_copy $x_copy $y_small
place $c_repl $x_repl $y_small

# array buses (metal 2 over the rows)
foreach n {VDD M 1 2 3 VDD2} f {0.4 0.28 0.16 0.04 -0.08 -0.34} { set yb($n) [expr {$y_p + $f * [p $src w]}] }
set y_low [expr {$y_p - 0.2 * [p $src w]}]     ;# copy and replica drains
set x_arr0 [expr {$x_dl - $w_dummy / 2.0 - 0.7}]
set x_arr1 [expr {$x_repl + 1.24}]
wire m2 $x_arr0 $yb(VDD) [expr {$x_mim + $mim / 2.0 + 0.87}] $yb(VDD) 0.5
wire m2 $x_arr0 $yb(VDD2) $x_arr1 $yb(VDD2) 0.5
set x_x(M) [expr {$xc(4) + 2.0}]
for {set k 1} {$k <= 3} {incr k} { set x_x($k) [expr {$xc($k) + 2.0}] }
foreach n {M 1 2 3} {
    wire m2 [expr {min($x_x($n), $xh(0) - 1.1) - 0.3}] $yb($n) [expr {max($x_x($n), $xh(7) + 1.1) + 0.3}] $yb($n) 0.5
}
# halves: ends and centre row on VDD, the two others on the device's drain
for {set i 0} {$i < 8} {incr i} {
    set n [lindex $order $i]
    foreach j {0 2 4} { via1 [row_x $src $xh($i) $j] $yb(VDD); via1 [row_x $src $xh($i) $j] $yb(VDD2) }
    foreach j {1 3} { via1 [row_x $src $xh($i) $j] $yb($n) }
}
# dummies: every row and both gates on VDD
set y_gt [pad_y $src $y_p p 0]
set y_gb [expr {2 * $y_p - $y_gt}]
foreach xd [list $x_dl $x_dr] {
    foreach j {0 1 2} { via1 [row_x $dummy $xd $j] $yb(VDD); via1 [row_x $dummy $xd $j] $yb(VDD2) }
    rect m1 [expr {$xd + 0.3}] [expr {$y_gt - 0.5}] [expr {$xd + 0.655}] [expr {$y_gt + 0.115}]
    rect m1 [expr {$xd - 0.655}] [expr {$y_gb - 0.115}] [expr {$xd - 0.3}] [expr {$y_gb + 0.5}]
}
# ICTL gate bars, top and bottom (the generator alternates the gate contacts at L 0.25)
set x_ictl [expr {$xh(7) + 0.15}]
rect m1 [expr {$xh(0) - 0.415}] [expr {$y_gt - 0.115}] [expr {$xh(7) + 0.955}] [expr {$y_gt + 0.225}]
rect m1 [expr {$xh(0) - 0.955}] [expr {$y_gb - 0.225}] [expr {$xh(7) + 0.415}] [expr {$y_gb + 0.115}]
via12 $x_ictl [expr {$y_gt + 0.055}]
via12 $x_ictl [expr {$y_gb - 0.055}]
# copy XGB: gate to ICTL over the dummy, source VDD, drain G2B
via1 $x_copy [expr {$y_gt + 0.055}]
wire m2 $x_ictl [expr {$y_gt + 0.055}] $x_copy [expr {$y_gt + 0.055}] 0.32
via1 [row_x $copy $x_copy 0] $yb(VDD)
via12 [row_x $copy $x_copy 1] $y_low
# replica XGP: diode on ZG, source VDD
rect m1 $x_repl [expr {$y_gt - 0.5}] [expr {[row_x $repl $x_repl 1] + 0.115}] [expr {$y_gt + 0.115}]
via1 [row_x $repl $x_repl 0] $yb(VDD)
via1 [row_x $repl $x_repl 1] $y_low
wire m2 [row_x $repl $x_repl 1] $y_low $x_rg $y_low 0.32
# n-well and VDD tap ring round the array
box values ${x_arr0}um [expr {$y_p - $h_arr}]um ${x_arr1}um [expr {$y_p + $h_arr}]um
sky130::nwell_draw
set y_vdd [expr {$y_p + $h_arr}]
rect mcon [expr {$x_arr0 + 0.5}] [expr {$y_vdd - 0.085}] [expr {$x_arr1 - 0.5}] [expr {$y_vdd + 0.085}]
rect m1 [expr {$x_arr0 + 0.4}] [expr {$y_vdd - 0.17}] [expr {$x_arr1 - 0.4}] [expr {$y_vdd + 0.17}]
for {set x [expr {$x_arr0 + 1.0}]} {$x < $x_arr1 - 0.9} {set x [expr {$x + 2.0}]} { via1 $x $y_vdd }
wire m2 $x_arr0 $y_vdd $x_arr1 $y_vdd 0.5
wire m2 [expr {$x_arr0 + 0.25}] $yb(VDD) [expr {$x_arr0 + 0.25}] $y_vdd 0.5
wire m2 [expr {$x_arr1 - 0.25}] $yb(VDD) [expr {$x_arr1 - 0.25}] $y_vdd 0.5

# ---- PMOS cascodes: one n-well each, body on source ------------------------------------------------
set y_cs [expr {$y_c + 0.3 * [p $cas w]}]      ;# source bus
set y_cd [expr {$y_c - 0.35 * [p $cas w]}]     ;# drain bus
set y_g2 [expr {[pad_y $cas $y_c p 1] + 0.055}]
set x_g2 [expr {$xc(4) + 5.8}]
for {set k 1} {$k <= $ncol} {incr k} {
    set x $xc($k)
    place $c_cas $x $y_c
    set j_last [p $cas nf]
    foreach j {0 2 4 6 8} { via1 [row_x $cas $x $j] $y_cs }
    foreach j {1 3 5 7} { via1 [row_x $cas $x $j] $y_cd }
    wire m2 [expr {[row_x $cas $x 0] - 0.2}] $y_cs [expr {[row_x $cas $x $j_last] + 0.2}] $y_cs 0.5
    wire m2 [expr {[row_x $cas $x 1] - 0.2}] $y_cd [expr {[row_x $cas $x 7] + 0.2}] $y_cd 0.5
    # body: the guard ring's li joined to both end rows
    rect li [expr {[row_x $cas $x 0] - 0.57}] [expr {$y_c - 0.3}] [row_x $cas $x 0] [expr {$y_c + 0.3}]
    rect li [row_x $cas $x $j_last] [expr {$y_c - 0.3}] [expr {[row_x $cas $x $j_last] + 0.57}] [expr {$y_c + 0.3}]
}
# G2 bar over all four tiles
rect m1 [expr {[row_x $cas $xc(1) 0]}] [expr {$y_g2 - 0.17}] [expr {$x_g2 + 0.2}] [expr {$y_g2 + 0.17}]
via12 $x_g2 $y_g2
# source connections: array drain buses down to each tile's source bus
foreach n {1 2 3 M} k {1 2 3 4} {
    via2 $x_x($n) $yb($n)
    via2 $x_x($n) $y_cs
    wire m3 $x_x($n) $yb($n) $x_x($n) $y_cs 0.34
}
# ICTL: master cascode drain up to both gate bars
wire m2 [expr {$x_ictl - 0.3}] $y_cd [row_x $cas $xc(4) 1] $y_cd 0.5
via2 $x_ictl $y_cd
wire m3 $x_ictl $y_cd $x_ictl [expr {$y_gt + 0.055}] 0.34

# ---- NMOS row ------------------------------------------------------------------------------------
set w_n [expr {min([p $inp w], [p $load w])}]
set y_vss_bus [expr {$y_n - $w_n / 2.0 + 0.45}]
set y_pbus [expr {$y_n + $w_n / 2.0 - 0.45}]
set y_it [expr {[pad_y $inp $y_n n 0] + 0.055}]
set y_ib [expr {2 * $y_n - $y_it}]
# ring tracks between the NMOS and cascode rows, each between VSS shields, all of one length
set x_track0 [expr {$xc(1) - 3.7}]
set x_track1 [expr {$xc(3) + 1.3}]
for {set k 1} {$k <= 3} {incr k} {
    set x $xc($k)
    set x_in [expr {$x - 1.0}]
    set x_ld [expr {$x + 2.2}]
    set prev [expr {$k == 1 ? 3 : $k - 1}]
    place $c_inp $x_in $y_n
    place $c_load $x_ld $y_n
    # input: ends on VSS, the four inner rows on Pk
    foreach j {0 2 4 6 8} { via1 [row_x $inp $x_in $j] $y_vss_bus }
    foreach j {1 3 5 7} { via1 [row_x $inp $x_in $j] $y_pbus }
    # input gate bars joined at the left, up to the previous stage's track
    set x_side [expr {[row_x $inp $x_in 0] - 0.53}]
    rect m1 [expr {$x_side - 0.115}] [expr {$y_it - 0.17}] [expr {$x_in + 1.825}] [expr {$y_it + 0.17}]
    rect m1 [expr {$x_side - 0.115}] [expr {$y_ib - 0.17}] [expr {$x_in + 1.345}] [expr {$y_ib + 0.17}]
    wire m1 $x_side [expr {$y_ib - 0.17}] $x_side $yt($prev) 0.23
    via1 $x_side $yt($prev)
    # load: diode, ends on VSS
    foreach j {0 2} { via1 [row_x $load $x_ld $j] $y_vss_bus }
    via1 [row_x $load $x_ld 1] $y_pbus
    set y_lt [pad_y $load $y_n n 0]
    set y_lb [expr {2 * $y_n - $y_lt}]
    rect m1 [expr {$x_ld - 0.115}] [expr {$y_lt - 0.115}] [expr {$x_ld + 0.385}] [expr {$y_lt + 0.115}]
    rect m1 [expr {$x_ld - 0.115}] [expr {$y_lt - 0.4}] [expr {$x_ld + 0.115}] [expr {$y_lt + 0.115}]
    rect m1 [expr {$x_ld - 0.385}] [expr {$y_lb - 0.115}] [expr {$x_ld + 0.115}] [expr {$y_lb + 0.115}]
    rect m1 [expr {$x_ld - 0.115}] [expr {$y_lb - 0.115}] [expr {$x_ld + 0.115}] [expr {$y_lb + 0.4}]
    wire m2 [expr {[row_x $inp $x_in 1] - 0.2}] $y_pbus [expr {$x_ld + 0.2}] $y_pbus 0.5
    # cascode drain down to the stage's bus, tapping its own track on the way
    set x_down [expr {$x + 1.0}]
    via2 $x_down $y_cd
    via2 $x_down $yt($k)
    via2 $x_down $y_pbus
    wire m3 $x_down $y_cd $x_down $y_pbus 0.34
    wire m2 $x_track0 $yt($k) $x_track1 $yt($k) 0.3
}
foreach n {S0 S1 S2 S3} { wire m2 0.45 $yt($n) [expr {$x_track1 + 0.4}] $yt($n) 0.3 }

# G2 sink pair: XGN1 diode on G2B, XGN2 drain on G2
set x_gn1 [expr {$xc(4) - 1.2}]
set x_gn2 [expr {$x_gn1 + 6.2}]
# rows start 0.3 under the VSS bus
set y_sink0 [expr {$y_vss_bus - 0.3}]
set y_gn [expr {$y_sink0 + [p $sink w] / 2.0 + 0.155}]
place $c_sink $x_gn1 $y_gn
place $c_sink $x_gn2 $y_gn
set y_g2b_bus [expr {$y_sink0 + [p $sink w] / 2.0}]
set y_g2_bus [expr {$y_sink0 + [p $sink w] - 0.4}]
set y_gng [expr {[pad_y $sink $y_gn n 1] + 0.055}]
foreach x [list $x_gn1 $x_gn2] {
    foreach j {0 2 4} { via1 [row_x $sink $x $j] $y_vss_bus }
}
foreach j {1 3} { via1 [row_x $sink $x_gn1 $j] $y_g2b_bus; via1 [row_x $sink $x_gn2 $j] $y_g2_bus }
wire m2 [expr {[row_x $sink $x_gn1 1] - 0.2}] $y_g2b_bus [expr {[row_x $sink $x_gn1 3] + 0.4}] $y_g2b_bus 0.5
wire m2 [expr {[row_x $sink $x_gn2 1] - 0.2}] $y_g2_bus [expr {[row_x $sink $x_gn2 3] + 0.2}] $y_g2_bus 0.5
rect m1 [expr {$x_gn1 - 2.415}] [expr {$y_gng - 0.17}] [expr {$x_gn2 + 2.415}] [expr {$y_gng + 0.17}]
set x_g2b [row_x $copy $x_copy 1]
via12 $x_g2b $y_gng
via2 $x_g2b $y_g2b_bus
wire m3 $x_g2b $y_g2b_bus $x_g2b $y_low 0.34
via2 $x_g2 $y_g2_bus
wire m3 $x_g2 $y_g2_bus $x_g2 $y_g2 0.34

# VSS tap ring round the NMOS row, VSS bus and rail, shields joined at the left
set x_n0 0.45
set x_n1 [expr {$x_gn2 + 3.4}]
box values ${x_n0}um 0.8um ${x_n1}um ${y_ring_n}um
sky130::subconn_guard_draw
rect mcon [expr {$x_n0 + 0.5}] 0.715 [expr {$x_n1 - 0.5}] 0.885
rect m1 [expr {$x_n0 + 0.4}] 0.63 [expr {$x_n1 - 0.4}] 0.97
for {set x [expr {$x_n0 + 1.0}]} {$x < $x_n1 - 0.9} {set x [expr {$x + 2.0}]} { via1 $x 0.8 }
wire m2 $x_n0 0.8 $x_n1 0.8 0.5
wire m2 $x_n0 $y_vss_bus [expr {$x_n1 - 0.5}] $y_vss_bus 0.5
wire m2 [expr {$x_n0 + 0.2}] 0.8 [expr {$x_n0 + 0.2}] $yt(S3) 0.4

# ---- G2 resistor and MIMs ------------------------------------------------------------------------
# the resistor's heads sit 1 um past its body
set y_rg [expr {$y_low - $rg_l / 2.0 - 1.0}]
place $c_rg $x_rg $y_rg
set y_rg_bot [expr {$y_rg - $rg_l / 2.0 - 1.0}]
via1 $x_rg $y_low
via1 $x_rg $y_rg_bot
wire m2 $x_g2 $y_rg_bot $x_rg $y_rg_bot 0.32
via2 $x_g2 $y_rg_bot
set y_mi [expr {$y_p - 0.5}]
set y_mg [expr {$y_c + 1.5}]
place $c_mim $x_mim $y_mi
place $c_mim $x_mim $y_mg
# bottom plates on VDD: the plates' tab edge, joined, fed from the VDD bus
set x_tab [expr {$x_mim + $mim / 2.0 + 0.67}]
rect m3 [expr {$x_tab - 0.24}] [expr {$y_mg + $mim / 2.0}] [expr {$x_tab + 0.24}] [expr {$y_mi - $mim / 2.0}]
via2 $x_tab $yb(VDD)
# top plates: ICTL and G2 on metal 4
set x_top [expr {$x_mim - $mim / 2.0 + 0.1}]
via3 $x_ictl [expr {$y_mi - 2.0}]
wire m4 $x_ictl [expr {$y_mi - 2.0}] $x_top [expr {$y_mi - 2.0}] 0.5
via3 $x_g2 $y_mg
wire m4 $x_g2 $y_mg $x_top $y_mg 0.5

# ---- ports ---------------------------------------------------------------------------------------
label_port VDD metal2 [expr {$x_arr0 + 2.0}] $y_vdd 1
label_port VSS metal2 [expr {$x_n0 + 2.0}] 0.8 2
label_port ICTL metal3 $x_ictl [expr {$y_c + 6.0}] 3
foreach k {1 2 3} { label_port P$k metal2 [expr {$x_track0 + 0.5}] $yt($k) [expr {3 + $k}] }

# ---- write ---------------------------------------------------------------------------------------
select top cell
file mkdir $out
gds write $out/csa_ring.gds
puts "csa_ring: [box values] (internal units, 0.005 um)"
quit -noprompt
