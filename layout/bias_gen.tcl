# bias_gen: the self-biased reference, its PMOS units and start-up, drawn with the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_gen.tcl
# Writes $env(LAYOUT_OUT)/bias_gen.gds (default build/layout).
# Rows, bottom up: the NMOS row in a substrate-tap ring over its channel; the cascode channel and the PMOS
# row of cascodes, MPD and the start-up's PMOS (one n-well each, body on source); the PMOS units; the
# resistors, standing in one row; the PG capacitor at the right of the lower rows. Each row hands its nets
# to a channel of metal-2 buses by metal-3 drops; the buses meet metal-3 lanes at the left edge.
# Matching: the six units (MP1, MP2 of the core; MPA, MPA2, MPB, MPC of the outputs) are each drawn as two
# halves, in the order A B 1 2 C A2 A2 C 2 1 B A, so every unit has the row's centre as its centroid; their
# source resistors stand side by side in the same order with a dummy at each end; the core's NMOS ratio
# (MN3 two units, MN2 one) is interdigitated A B A between dummies.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---- helpers (as layout/csa_ring.tcl) ------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
# a via 1 and 2 stack with metal-2 and metal-3 pads at the minimum area
proc via12 {x y} { via1 $x $y; via2 $x $y; square m2 $x $y 0.5 }
proc via23 {x y} { via2 $x $y; via3 $x $y; square m3 $x $y 0.5 }
proc finger_pitch {l} { return [expr {max($l, 0.19) + 0.29}] }
proc row_x {l nf x j} { return [expr {$x + ($j - $nf / 2.0) * [finger_pitch $l]}] }

# ---- devices -------------------------------------------------------------------------------------
# {name type w l nf source drain gate}: w a finger; even contact rows are the source, odd the drain.
# Channels' bus heights are set below; every net a device names must have a bus in its row's channel.
set nmos_row {
    {DN1  n 8    2    2 VSS VSS   VSS}
    {MN3A n 8    2    2 VSS D1    D1}
    {MN2A n 8    2    2 VSS PG    D1}
    {MN3B n 8    2    2 VSS D1    D1}
    {DN2  n 8    2    2 VSS VSS   VSS}
    {MN1  n 3.5  2    1 VSS D1    X}
    {MCL  n 0.5  2    1 PG  VDD   X}
    {MSD  n 4    0.5  1 VSS S     X}
    {MSP  n 2.25 0.5  1 VSS PG    S}
    {MSR  n 0.42 0.15 1 VSS S     SENSE}
}
set pmos_row {
    {MK1  p 10   0.15 4 K1  D1    PG}
    {MK2  p 10   0.15 4 K2  X     PG}
    {MKB  p 10   0.15 4 KB  IVI   PG}
    {MKC  p 10   0.15 4 KC  IBUF  PG}
    {MPD  p 12.5 0.5  2 SD  PG    PG}
    {MSU  p 0.42 2    1 VDD S     VSS}
    {MSK  p 4.5  0.5  1 VDD SENSE PG}
}
# unit halves: W100 L0.5 in five fingers (MPB, MPC W101: 1 % wider, as the schematic)
set unit_order {A B 1 2 C A2 A2 C 2 1 B A}
array set unit_w  {A 20 A2 20 B 20.2 C 20.2 1 20 2 20}
array set unit_s  {A SA A2 SA2 B SB C SC 1 S1 2 S2}
array set unit_d  {A IPD A2 IPD B KB C KC 1 K1 2 K2}
# resistors standing in one row, left to right: {name width length top bottom}
set resistors {
    {RB1  2.85 56.5 R1  X}
    {RB2  2.85 56.5 R1  R2}
    {RB3  2.85 56.5 VSS R2}
    {DRS1 5.73 69   VSS VSS}
    {RSA  5.73 69   VDD SA}
    {RSB  5.73 68.3 VDD SB}
    {RS1  5.73 69   VDD S1}
    {RS2  5.73 69   VDD S2}
    {RSC  5.73 68.3 VDD SC}
    {RSA2 5.73 69   VDD SA2}
    {DRS2 5.73 69   VSS VSS}
    {RSD  0.69 67   VDD SD}
}
array set res_generator {5.73 5p73 2.85 2p85 0.69 0p69 0.35 0p35}

# ---- floor plan (um) -----------------------------------------------------------------------------
set y_vss 1.0                                        ;# NMOS ring's lower edge, the VSS bus
set bus_pitch 0.8
# SENSE and S, the start-up sensor's node and the kick's gate, take no lane: the start-up devices sit at the
# rows' right ends with the sensor's resistor beside them (below), since their wiring through the lanes
# (36 to 46 fF on SENSE) held the sensor back and the kick ran past the operating point (bias_startup
# 85 ns at tt against 38 on the schematic; 36 ns with SENSE's wiring left out of the extraction)
set nmos_nets {PG VDD SENSE D1 X S}
set pmos_nets {K1 K2 KB KC D1 X IVI IBUF SD S PG VDD SENSE VSS}
for {set i 0} {$i < [llength $nmos_nets]} {incr i} { set y_nch([lindex $nmos_nets $i]) [expr {2.0 + $i * $bus_pitch}] }
set y_nmos_bottom [expr {2.0 + [llength $nmos_nets] * $bus_pitch + 0.6}]
set y_ring_top [expr {$y_nmos_bottom + 8 + 1.1}]
set y_pch0 [expr {$y_ring_top + 1.3}]
for {set i 0} {$i < [llength $pmos_nets]} {incr i} { set y_pch([lindex $pmos_nets $i]) [expr {$y_pch0 + $i * $bus_pitch}] }
set y_pmos_well [expr {$y_pch0 + [llength $pmos_nets] * $bus_pitch + 0.6}]
set y_unit_well [expr {$y_pmos_well + 12.5 + 1.84 + 1.6}]
set y_unit [expr {$y_unit_well + 0.92 + 20.2 / 2.0}]        ;# the widest halves, MPB's and MPC's
set y_res_channel [expr {$y_unit + 12.2}]
foreach n {SD X} i {0 1} { set y_rch($n) [expr {$y_res_channel + $i * $bus_pitch}] }
set y_res [expr {$y_res_channel + 3 * $bus_pitch + 1.2}]  ;# the resistors' poly starts here
set x_left 0.0                                         ;# the rows start here; the lanes lie left of it
# X, the reference's node, lies beside quiet nets (D1 at the spine's edge, D1 and S in the NMOS channel):
# the nets that follow VDD (PG, SD, the sources) coupled a supply step into it
set spine {VDD PG SD K1 K2 KB KC VSS D1 X}
for {set i 0} {$i < [llength $spine]} {incr i} { set x_lane([lindex $spine $i]) [expr {$x_left - 1.0 - $i * 0.9}] }

# ---- a drawn MOS with its terminals dropped on metal 3 ----------------------------------------------
# Rows wide enough carry two metal-2 straps (source above, drain below the centre); narrow ones take
# metal-1 stubs down and out. Each terminal then drops on metal 3 at x - 0.8 (source), x + 0.8 (drain)
# and x (gate) to its bus at y_bus(net). The gate pads are joined by metal-1 bars (both ends at L 0.15,
# where the generator alternates them).
proc mos {dev x y bus_array vss_y} {
    upvar $bus_array bus
    lassign $dev name type w l nf source drain gate
    set gen [expr {$type eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set guard [expr {$type eq "p" ? 1 : 0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$gen w $w l $l nf $nf guard $guard topc 1 botc 0]
    # short gates in several fingers keep contacts at both ends, alternating, and no shift; the others
    # shift down by half a contact
    set alternate [expr {$l < 0.25 && $nf > 1}]
    set shift [expr {$alternate ? 0 : ($type eq "p" ? 0.18 : 0.155)}]
    set y0 [expr {$y + $w / 2.0 + $shift}]               ;# the cell's origin: rows from y to y + w
    place $cell $x $y0
    set top [expr {$y + $w}]
    set pad [expr {$top + ($type eq "p" ? 0.205 : 0.16) + 0.115}]
    set first [row_x $l $nf $x 0.5]
    set last [row_x $l $nf $x [expr {$nf - 0.5}]]
    # the bar sits 0.055 above the pads' centre, so its lower edge keeps the pads' own spacing to the rows
    set pad [expr {$pad + 0.055}]
    rect m1 [expr {$first - 0.25}] [expr {$pad - 0.17}] [expr {$last + 0.25}] [expr {$pad + 0.17}]
    if {$alternate} {
        set bottom [expr {2 * $y0 - $pad}]
        rect m1 [expr {$first - 0.25}] [expr {$bottom - 0.17}] [expr {$last + 0.25}] [expr {$bottom + 0.17}]
        set x_side [expr {[row_x $l $nf $x 0] - 0.53}]
        wire m1 $x_side [expr {$bottom - 0.17}] $x_side [expr {$pad + 0.17}] 0.23
        rect m1 [expr {$x_side - 0.115}] [expr {$bottom - 0.17}] $first [expr {$bottom + 0.17}]
        rect m1 [expr {$x_side - 0.115}] [expr {$pad - 0.17}] $first [expr {$pad + 0.17}]
    }
    if {$guard} {
        # body on the source: the guard ring's li joined to the end rows that are sources
        set ring [expr {[row_x $l $nf $x 0] - 0.57}]
        set y1 [expr {$y + 0.02}]
        set y2 [expr {$y + min($w, 0.6) - 0.02}]
        rect li $ring $y1 [row_x $l $nf $x 0] $y2
        if {$nf % 2 == 0} {
            rect li [row_x $l $nf $x $nf] $y1 [expr {[row_x $l $nf $x $nf] + 0.57}] $y2
        }
    }
    set xs [expr {$x - 0.8}]
    set xd [expr {$x + 0.8}]
    if {$w >= 2.0} {
        set ys [expr {$y + 0.75 * $w}]
        set yd [expr {$y + 0.25 * $w}]
        for {set j 0} {$j <= $nf} {incr j} { via1 [row_x $l $nf $x $j] [expr {$j % 2 ? $yd : $ys}] }
        set x1 [expr {min([row_x $l $nf $x 0], $xs) - 0.25}]
        set x2 [expr {max([row_x $l $nf $x $nf], $xd) + 0.25}]
        wire m2 $x1 $ys $x2 $ys 0.32
        wire m2 $x1 $yd $x2 $yd 0.32
    } else {
        # stubs: the source row down and left, the drain row down and right
        set ys [expr {$y - 0.7}]
        set yd $ys
        foreach j {0 1} xt [list $xs $xd] {
            set xr [row_x $l $nf $x $j]
            wire m1 $xr [expr {$y + 0.1}] $xr [expr {$ys - 0.16}] 0.23
            wire m1 $xr $ys $xt $ys 0.32                          ;# as tall as the via's pad: no notch
            via1 $xt $ys
        }
    }
    # drops: source, drain and gate to their buses (VSS to the ring's edge in the NMOS row)
    foreach net [list $source $drain $gate] xt [list $xs $xd $x] yt [list $ys $yd $pad] {
        set yb [expr {$net eq "VSS" && $vss_y ne "" ? $vss_y : $bus($net)}]
        if {$xt == $x} { via1 $xt $yt }
        via2 $xt $yt
        wire m3 $xt $yt $xt $yb 0.3
        via2 $xt $yb
    }
}

load bias_gen
box values 0 0 0 0

# ---- NMOS row ------------------------------------------------------------------------------------
set x 2.0
set x_nmos_first $x
foreach dev $nmos_row {
    lassign $dev name type w l nf
    set half [expr {($nf * [finger_pitch $l] + 0.29) / 2.0}]
    set x [expr {$x + $half}]
    mos $dev $x $y_nmos_bottom y_nch $y_vss
    set x_dev($name) $x
    set x [expr {$x + $half + 2.0}]
}
set x_nmos_right [expr {$x + 0.6}]
set x_ring_left [expr {$x_left + 0.3}]
box values ${x_ring_left}um ${y_vss}um ${x_nmos_right}um ${y_ring_top}um
sky130::subconn_guard_draw
rect mcon [expr {$x_ring_left + 0.5}] [expr {$y_vss - 0.085}] [expr {$x_nmos_right - 0.5}] [expr {$y_vss + 0.085}]
rect m1 [expr {$x_ring_left + 0.4}] [expr {$y_vss - 0.17}] [expr {$x_nmos_right - 0.4}] [expr {$y_vss + 0.17}]
for {set xv [expr {$x_ring_left + 1.0}]} {$xv < $x_nmos_right - 0.9} {set xv [expr {$xv + 2.0}]} { via1 $xv $y_vss }

# ---- PMOS row: cascodes, MPD, start-up --------------------------------------------------------------
set x 2.0
foreach dev $pmos_row {
    lassign $dev name type w l nf
    set half [expr {($nf * [finger_pitch $l] + 0.29) / 2.0 + 1.0}]
    set x [expr {$x + $half}]
    mos $dev $x [expr {$y_pmos_well + 0.92}] y_pch ""
    set x_dev($name) $x
    set x [expr {$x + $half + 1.4}]
}
set x_pmos_right $x

# ---- the start-up sensor's resistor, beside its transistors ---------------------------------------------
# RSL (173 um of 0.35 um poly as six 28.83 um segments in series) stands right of the two device rows, so
# SENSE joins MSR, MSK and RSL within a few um on its own buses and a short lane
set rsl_l 28.83
set x_sense [expr {max($x_nmos_right, $x_pmos_right) + 0.5}]
set x_s [expr {$x_sense + 0.9}]
set cell_rsl [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $rsl_l guard 0]
set y_rsl_bottom $y_nch(SENSE)                         ;# the heads' metal centres
set y_rsl [expr {$y_rsl_bottom + $rsl_l / 2.0 + 1.0}]
set y_rsl_top [expr {$y_rsl + $rsl_l / 2.0 + 1.0}]
for {set i 0} {$i < 6} {incr i} {
    set x_rsl($i) [expr {$x_s + 1.5 + $i * 1.95}]
    place $cell_rsl $x_rsl($i) $y_rsl
}
foreach {a b} {0 1 2 3 4 5} { wire m1 $x_rsl($a) $y_rsl_top $x_rsl($b) $y_rsl_top 0.3 }
foreach {a b} {1 2 3 4} { wire m1 $x_rsl($a) $y_rsl_bottom $x_rsl($b) $y_rsl_bottom 0.3 }
via1 $x_rsl(0) $y_rsl_bottom
wire m1 $x_rsl(5) $y_rsl_bottom $x_rsl(5) $y_vss 0.3
via1 $x_rsl(5) $y_vss
set x_rsl_right [expr {$x_rsl(5) + 0.175}]
wire m2 [expr {$x_dev(MSR) - 0.5}] $y_nch(SENSE) [expr {$x_rsl(0) + 0.3}] $y_nch(SENSE) 0.4
wire m2 [expr {$x_dev(MSK) - 1.3}] $y_pch(SENSE) [expr {$x_sense + 0.3}] $y_pch(SENSE) 0.4
via2 $x_sense $y_nch(SENSE)
via2 $x_sense $y_pch(SENSE)
wire m3 $x_sense $y_nch(SENSE) $x_sense $y_pch(SENSE) 0.4
wire m2 [expr {$x_dev(MSD) - 0.5}] $y_nch(S) [expr {$x_s + 0.3}] $y_nch(S) 0.4
wire m2 [expr {$x_dev(MSU) - 1.3}] $y_pch(S) [expr {$x_s + 0.3}] $y_pch(S) 0.4
via2 $x_s $y_nch(S)
via2 $x_s $y_pch(S)
wire m3 $x_s $y_nch(S) $x_s $y_pch(S) 0.4

# ---- PMOS units ------------------------------------------------------------------------------------
set unit_pitch 7.0
set unit_l 0.5
set unit_nf 5
set s_nets {S1 S2 SA SA2 SB SC}
set d_nets {K1 K2 KB KC IPD}
for {set i 0} {$i < 6} {incr i} { set y_ubus([lindex $s_nets $i]) [expr {$y_unit + 1.0 + $i * 1.5}] }
for {set i 0} {$i < 5} {incr i} { set y_ubus([lindex $d_nets $i]) [expr {$y_unit - 1.0 - $i * 1.5}] }
set y_pg_unit [expr {$y_unit + 10.465}]                     ;# over every half's gate bar
for {set i 0} {$i < 12} {incr i} {
    set u [lindex $unit_order $i]
    set w $unit_w($u)
    set x [expr {3.5 + $i * $unit_pitch}]
    set x_tile($i) $x
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $w l $unit_l nf $unit_nf guard 1 topc 1 botc 0]
    place $cell $x $y_unit
    for {set j 0} {$j <= $unit_nf} {incr j} {
        via1 [row_x $unit_l $unit_nf $x $j] [expr {$j % 2 ? $y_ubus($unit_d($u)) : $y_ubus($unit_s($u))}]
    }
    set pad [expr {$y_unit + $w / 2.0 - 0.18 + 0.32}]
    rect m1 [expr {[row_x $unit_l $unit_nf $x 0.5] - 0.25}] [expr {$pad - 0.17}] \
        [expr {[row_x $unit_l $unit_nf $x 4.5] + 0.25}] [expr {$pad + 0.17}]
    via1 [row_x $unit_l $unit_nf $x 2.5] $pad
    # body on the source (row 0)
    rect li [expr {[row_x $unit_l $unit_nf $x 0] - 0.57}] [expr {$y_unit - 0.3}] [row_x $unit_l $unit_nf $x 0] [expr {$y_unit + 0.3}]
}
set x_unit_right [expr {$x_tile(11) + 2.5}]
foreach n [concat $s_nets $d_nets] { wire m2 0.9 $y_ubus($n) $x_unit_right $y_ubus($n) 0.5 }
wire m2 0.9 $y_pg_unit $x_unit_right $y_pg_unit 0.97

# ---- resistors ---------------------------------------------------------------------------------------
# poly from y_res; heads' metal centred 1.0 past the body; columns 1.6 apart in poly
set xr 0.635
set previous 0
foreach res $resistors {
    lassign $res name w length top bottom
    set gap [expr {$name in {DRS1 RSD} ? 4.0 : 1.6}]     ;# room for the source resistors' n-well ring
    set xr [expr {$xr + $previous / 2.0 + $gap + $w / 2.0}]
    set previous $w
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$res_generator($w) l $length guard 0]
    place $cell $xr [expr {$y_res + 2.08 + $length / 2.0}]
    set x_res($name) $xr
    set y_top($name) [expr {$y_res + 2.08 + $length + 1.0}]
    set y_bottom($name) [expr {$y_res + 1.08}]
}
# The source resistors stand in an n-well on VDD, its tap ring's upper edge the VDD rail: their poly's
# capacitance to the substrate (some 30 fF a resistor) then goes to VDD, not VSS, and each unit's source
# follows a supply step with its gate (PG, held to VDD by its MIM). Over the substrate that capacitance
# lagged the sources and kicked IVI by 3.9 % on a 50 mV, 1 ns step at ss, -40 C (bias_gen.toml's row,
# against 1.4 % on the schematic; 2.1 % with the sources' capacitance left out of the extraction).
set y_vdd_rail [expr {$y_res + 2.08 + 69 + 2.08 + 0.9}]
set x_well_left [expr {$x_res(DRS1) - 5.73 / 2.0 - 1.2}]
set x_well_right [expr {$x_res(DRS2) + 5.73 / 2.0 + 1.2}]
set y_well_bottom [expr {$y_res - 0.9}]
box values ${x_well_left}um ${y_well_bottom}um ${x_well_right}um ${y_vdd_rail}um
sky130::nwell_draw
rect mcon [expr {$x_well_left + 0.5}] [expr {$y_vdd_rail - 0.085}] [expr {$x_well_right - 0.5}] [expr {$y_vdd_rail + 0.085}]
rect m1 [expr {$x_well_left + 0.4}] [expr {$y_vdd_rail - 0.17}] [expr {$x_well_right - 0.4}] [expr {$y_vdd_rail + 0.17}]
set y_vss_rail [expr {$y_res + 2.08 + 57.67 + 3.0}]
# source resistors: top on the VDD rail, bottom dropped on metal 3 to its unit's bus
foreach res $resistors {
    lassign $res name w length top bottom
    set x $x_res($name)
    set mw [expr {min($w, 1.0)}]
    if {$top eq "VDD"} {
        if {$y_top($name) != $y_vdd_rail} { wire m1 $x $y_top($name) $x $y_vdd_rail $mw }
        via1 $x $y_vdd_rail
    }
    if {$top eq "VSS"} {
        wire m1 $x $y_top($name) $x $y_vss_rail $mw
        via1 $x $y_vss_rail
    }
    if {$bottom eq "VSS"} {
        wire m1 $x $y_bottom($name) $x $y_vss_rail $mw          ;# a dummy: both heads on VSS
    } elseif {[info exists y_ubus($bottom)]} {
        via12 $x $y_bottom($name)
        wire m3 $x $y_bottom($name) $x $y_ubus($bottom) 0.4
        via2 $x $y_ubus($bottom)
    } elseif {[info exists y_rch($bottom)]} {
        wire m1 $x $y_bottom($name) $x $y_rch($bottom) [expr {min($w, 0.3)}]
        via1 $x $y_rch($bottom)
    }
}
# the series chain: RB1-RB2 at the top, RB2-RB3 at the bottom
wire m1 $x_res(RB1) $y_top(RB1) $x_res(RB2) $y_top(RB2) 0.6
wire m1 $x_res(RB2) $y_bottom(RB2) $x_res(RB3) $y_bottom(RB3) 0.6
set x_res_right [expr {$x_res(RSD) + 1.0}]
wire m2 [expr {$x_lane(VDD) - 0.3}] $y_vdd_rail $x_res_right $y_vdd_rail 0.8
wire m2 [expr {$x_lane(VSS) - 0.3}] $y_vss_rail $x_res_right $y_vss_rail 0.8
wire m2 [expr {$x_lane(X) - 0.3}] $y_rch(X) [expr {$x_res(RB1) + 0.3}] $y_rch(X) 0.4
wire m2 [expr {$x_lane(SD) - 0.3}] $y_rch(SD) [expr {$x_res(RSD) + 0.3}] $y_rch(SD) 0.4

# ---- the sources' capacitors to VDD ------------------------------------------------------------------
# Each unit's source (its two halves' n-wells, body on source) carries some 30 fF of well capacitance to
# the substrate, which held the sources back on a supply edge while PG, their gate, followed VDD: IVI
# kicked 2.25 % on a 50 mV, 1 ns step at ss, -40 C with the resistors in their well. A 60 fF MIM from each
# source to VDD, under its resistor's drop over the units' lower half, takes the sources along.
set cap_w 4.2                        ;# 1.34 um from each capacitor to its neighbour's bottom plate (capm.11)
set cap_l 7.2
set cell_cs [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l bconnect 0]
set y_cs [expr {$y_unit - 5.5}]
set y_cs_feed [expr {$y_cs + $cap_l / 2.0 + 1.0}]
set x_cs_last 0
foreach res $resistors {
    lassign $res name w length top bottom
    if {![info exists y_ubus($bottom)]} { continue }
    place $cell_cs $x_res($name) $y_cs
    wire m3 $x_res($name) $y_ubus($bottom) $x_res($name) $y_cs 0.4
    # top plate fed from above, clear of the bottom plate's metal-4 contact along the cell's right edge
    wire m4 [expr {$x_res($name) - 0.8}] $y_cs [expr {$x_res($name) - 0.8}] $y_cs_feed 0.6
    set x_cs_last [expr {max($x_cs_last, $x_res($name))}]
}
wire m4 $x_lane(VDD) $y_cs_feed [expr {$x_cs_last - 0.5}] $y_cs_feed 0.6
via3 $x_lane(VDD) $y_cs_feed

# ---- the PG capacitor: four 17.5 um MIMs at the right of the lower rows, bottom plates on VDD ----------
set mim 17.5
set mim_x_half [expr {$mim / 2.0 + 0.93}]
set mim_y_half [expr {$mim / 2.0 + 0.2}]
set x_mim0 [expr {$x_rsl_right + 3.5 + $mim_x_half}]
set y_mim0 [expr {$y_vss + $mim_y_half}]
set cell_mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim l $mim]
foreach i {0 1} {
    foreach k {0 1} {
        set x_mim($i$k) [expr {$x_mim0 + $i * (2 * $mim_x_half + 1.2)}]
        set y_mim($i$k) [expr {$y_mim0 + $k * (2 * $mim_y_half + 1.2)}]
        place $cell_mim $x_mim($i$k) $y_mim($i$k)
    }
}
# bottom plates joined on metal 3 across the gaps, top plates on metal 4
set x_m0 [expr {$x_mim(00) - $mim_x_half}]
set x_m1 [expr {$x_mim(10) + $mim_x_half}]
rect m3 [expr {$x_mim(00) - 2.0}] [expr {$y_mim(00) - 1.0}] [expr {$x_mim(10) + 2.0}] [expr {$y_mim(00) + 1.0}]
rect m3 [expr {$x_mim(00) - 2.0}] [expr {$y_mim(01) - 1.0}] [expr {$x_mim(10) + 2.0}] [expr {$y_mim(01) + 1.0}]
foreach i {0 1} {
    rect m3 [expr {$x_mim(${i}0) - 1.0}] $y_mim(${i}0) [expr {$x_mim(${i}0) + 1.0}] $y_mim(${i}1)
    rect m4 [expr {$x_mim(${i}0) - 1.5}] $y_mim(${i}0) [expr {$x_mim(${i}0) + 1.5}] $y_mim(${i}1)
}
# (each MIM carries its bottom plate's metal-4 contact along its right edge: no metal 4 crosses one)
# VDD to the bottom plates and PG to the top plates from the buses of the NMOS channel
set x_mim_feed [expr {$x_m0 - 1.0}]
wire m2 $x_lane(VDD) $y_nch(VDD) $x_mim_feed $y_nch(VDD) 0.4
via2 $x_mim_feed $y_nch(VDD)
wire m3 $x_mim_feed $y_nch(VDD) $x_m0 $y_nch(VDD) 0.6
set x_pg_feed [expr {$x_m0 - 1.8}]
set y_pg_feed [expr {$y_mim(01) + $mim_y_half + 1.0}]
wire m2 $x_lane(PG) $y_pch(PG) $x_pg_feed $y_pch(PG) 0.4
via23 $x_pg_feed $y_pch(PG)
wire m4 $x_pg_feed $y_pch(PG) $x_pg_feed $y_pg_feed 0.6
wire m4 $x_pg_feed $y_pg_feed $x_mim(10) $y_pg_feed 0.6
foreach i {0 1} { wire m4 $x_mim(${i}0) $y_pg_feed $x_mim(${i}0) $y_mim(${i}1) 0.6 }

# ---- channels and the lanes at the left --------------------------------------------------------------
foreach n $nmos_nets {
    if {$n ni {SENSE S}} { wire m2 [expr {$x_lane($n) - 0.3}] $y_nch($n) $x_nmos_right $y_nch($n) 0.4 }
}
foreach n $pmos_nets {
    if {$n in {SENSE S}} { continue }
    if {$n in {IVI IBUF}} { set x1 $x_left } else { set x1 [expr {$x_lane($n) - 0.3}] }
    wire m2 $x1 $y_pch($n) $x_pmos_right $y_pch($n) 0.4
}
foreach n {K1 K2 KB KC} { wire m2 [expr {$x_lane($n) - 0.3}] $y_ubus($n) 0.9 $y_ubus($n) 0.5 }
wire m2 [expr {$x_lane(PG) - 0.3}] $y_pg_unit 0.9 $y_pg_unit 0.5
wire m2 [expr {$x_lane(VSS) - 0.3}] $y_vss [expr {$x_rsl(5) + 0.3}] $y_vss 0.5
# each lane's stops: the y of every bus or rail of its net
foreach n $spine {
    set stops {}
    if {[info exists y_nch($n)]} { lappend stops $y_nch($n) }
    if {[info exists y_pch($n)]} { lappend stops $y_pch($n) }
    if {[info exists y_ubus($n)]} { lappend stops $y_ubus($n) }
    if {[info exists y_rch($n)]} { lappend stops $y_rch($n) }
    if {$n eq "VDD"} { lappend stops $y_vdd_rail }
    if {$n eq "VSS"} { lappend stops $y_vss $y_vss_rail }
    if {$n eq "PG"} { lappend stops $y_pg_unit }
    set stops [lsort -real $stops]
    foreach y $stops { via2 $x_lane($n) $y }
    wire m3 $x_lane($n) [lindex $stops 0] $x_lane($n) [lindex $stops end] 0.4
}

# ---- ports ---------------------------------------------------------------------------------------
label_port VDD metal2 [expr {$x_lane(VDD) + 2.0}] $y_vdd_rail 1
label_port VSS metal2 [expr {$x_lane(VSS) + 0.5}] $y_vss 2
label_port IPD metal2 [expr {$x_unit_right - 0.5}] $y_ubus(IPD) 3
label_port IVI metal2 [expr {$x_left + 0.3}] $y_pch(IVI) 4
label_port IBUF metal2 [expr {$x_left + 0.3}] $y_pch(IBUF) 5

# ---- write ---------------------------------------------------------------------------------------
select top cell
file mkdir $out
gds write $out/bias_gen.gds
puts "bias_gen: [box values] (internal units, 0.005 um)"
quit -noprompt
