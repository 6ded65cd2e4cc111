# csa_buf: the buffer from the ring levels to CMOS, drawn with the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/csa_buf.tcl
# Writes $env(LAYOUT_OUT)/csa_buf.gds (default build/layout).
# Bottom up: the four VDDF MOS capacitors (XCBY's MIM over them); the NMOS row; the PMOS row, in n-well
# islands on VDDF (heads, input PMOS, XBP) and on VDD (the rest); the front ends' MIMs on top.
# The three front ends are one column drawn three times at one pitch: the same geometry, only the
# node names differ, so P1, P2 and P3 carry equal loads. Each column: feet, input pair and heads in
# the rows, the next inverter (E) at its right, the folded resistor beside it, the MIM above.
# Long nets (E1, E2, FP, FN, GBY) on metal 4 over the rows; buses on metal 2; verticals on metal 3.

# floor plan
set column_pitch 16.8
set x_column1 0.9
set y_strip_vss_bottom 0.8      ;# substrate tap under the capacitors
set y_strip_vss 63.2            ;# substrate tap and VSS rail under the NMOS row
set y_nmos 64.2                 ;# NMOS diffusion bottom
set y_vdd 73.2                  ;# VDD n-tap and bus, bottom of the PMOS row
set y_pmos 74.4                 ;# PMOS diffusion bottom
set y_vddf 83.3                 ;# VDDF n-tap and bus, top of the PMOS row
set y_mim 87.4                  ;# front-end MIM centres
set y_ibias 70.475              ;# gate pads of the W6 L0.5 devices
set y_ibias_bus 70.56           ;# IBIAS bus, clear of the rows under the pads
set y_pb [expr {$y_pmos - 0.32}] ;# PB bus: the heads' gate pads
set y_e1 72.4                   ;# metal-4 tracks
set y_e2 69.0                   ;# clear of E1, so the LO and CLK paths couple little
set y_fn 70.8
set y_fp 70.0                   ;# FP and FN: metal 4 of one length, crossed over
set y_jog 71.8                  ;# metal-2 jogs between neighbouring stacks

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---- helpers -------------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc via123 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }
# a generator's cell; the drawing goes on in csa_buf
proc device {gen params args} {
    set cell [magic::gencell_makecell sky130::$gen {*}$params {*}$args]
    load csa_buf
    return $cell
}
# tap strip along y from x1 to x2 (kind p: substrate, n: n-well), with metal 1 over it
proc strip {kind x1 x2 y} {
    box values ${x1}um [expr {$y - 0.085}]um ${x2}um [expr {$y + 0.085}]um
    paint li
    box values [expr {$x1 + 0.3}]um [expr {$y - 0.085}]um [expr {$x2 - 0.3}]um [expr {$y + 0.085}]um
    paint [expr {$kind eq "p" ? "psc" : "nsc"}]
    box values ${x1}um [expr {$y - 0.085}]um ${x2}um [expr {$y + 0.085}]um
    paint [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.4}] [expr {$y - 0.17}] [expr {$x2 - 0.4}] [expr {$y + 0.17}]
}
# the same across y from y1 to y2 at x
proc vstrip {kind x y1 y2} {
    box values [expr {$x - 0.085}]um ${y1}um [expr {$x + 0.085}]um ${y2}um
    paint li
    box values [expr {$x - 0.085}]um [expr {$y1 + 0.3}]um [expr {$x + 0.085}]um [expr {$y2 - 0.3}]um
    paint [expr {$kind eq "p" ? "psc" : "nsc"}]
    box values [expr {$x - 0.085}]um ${y1}um [expr {$x + 0.085}]um ${y2}um
    paint [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]
    rect m1 [expr {$x - 0.17}] [expr {$y1 + 0.4}] [expr {$x + 0.17}] [expr {$y2 - 0.4}]
}

# Transistors (one finger unless nf says), placed by the bottom of their diffusion (yb) and their
# centre x, gate contact on top or bottom (side t or b). One finger's rows sit at x -+ (l + 0.29)/2.
# The generators' cells, one for each size, are made once.
array set cells {}
proc mos {type w l x yb side {nf 1}} {
    global cells
    set key "$type $w $l $side $nf"
    if {![info exists cells($key)]} {
        set gen [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
        set contacts [expr {$side eq "t" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set cells($key) [device $gen [list w $w l $l nf $nf] guard 0 {*}$contacts]
    }
    set shift [expr {$type eq "n" ? 0.155 : 0.18}]
    set y0 [expr {$yb + $w / 2.0 + ($side eq "t" ? $shift : -$shift)}]
    place $cells($key) $x $y0
}
proc row_l {l x} { return [expr {$x - ($l + 0.29) / 2.0}] }
proc row_r {l x} { return [expr {$x + ($l + 0.29) / 2.0}] }
# gate pad centre: above the rows for side t, below for side b
proc pad {type w yb side} {
    if {$side eq "b"} { return [expr {$yb - 0.32}] }
    return [expr {$yb + $w + ($type eq "n" ? 0.275 : 0.32)}]
}
# a row's metal 1 carried down (or up) to a rail at y
proc to_rail {x yb y} { wire m1 $x $yb $x $y 0.23 }

load csa_buf
box values 0 0 0 0

# ---- MOS capacitors XCF1-XCF4: W60 L20, gate VDDF on top, diffusion and body VSS -------------------
set x_caps {11.5 33.1 54.7 76.3}
set y_cap_bottom [expr {$y_strip_vss_bottom + 1.0}]
set y_cap_pad [pad n 60 $y_cap_bottom t]
foreach x $x_caps {
    mos n 60 20 $x $y_cap_bottom t
    foreach xr [list [row_l 20 $x] [row_r 20 $x]] { to_rail $xr $y_cap_bottom $y_strip_vss_bottom }
    foreach dx {-8 0 8} { via1 [expr {$x + $dx}] $y_cap_pad }
}
set x_right_edge 88.6
wire m2 [expr {[lindex $x_caps 0] - 9.5}] $y_cap_pad 86.2 $y_cap_pad 0.3
strip p 0.45 $x_right_edge $y_strip_vss_bottom
for {set x 1.45} {$x < $x_right_edge - 0.9} {set x [expr {$x + 2.0}]} { via1 $x $y_strip_vss_bottom }
wire m2 0.45 $y_strip_vss_bottom $x_right_edge $y_strip_vss_bottom 0.5
strip p 0.45 $x_right_edge $y_strip_vss
# substrate taps beside every capacitor (no diffusion farther than 15 um from a tap), which also join
# the two VSS rails on metal 1
foreach x [list 0.535 22.3 43.9 65.5 87.25] { vstrip p $x $y_strip_vss_bottom $y_strip_vss }

# ---- front-end columns ---------------------------------------------------------------------------
# x offsets inside a column
set dx_foot 1.9           ;# XFk1+XFk2 as one two-finger device: rows F | VSS | F
set dx_input 3.6          ;# XNk below, XPk above, gates joined on metal 1 (Ak)
set dx_head1 1.2          ;# XHk1 rows H | VDDF
set dx_head2 2.4          ;# XHk2 rows VDDF | H
set dx_next 7.5           ;# XNEk / XPEk rows VSS-VDD | E
set dx_bk 4.6             ;# Bk vertical, metal 3
set dx_res 10.3           ;# first resistor segment
set dx_mim 12.0
set res_pitch 0.83
set res_segments 7
set res_length 14.29      ;# on the generator's 0.01 grid: 7 x 14.29 = 100.03 (XRk L 100)
set cell_res [device sky130_fd_pr__res_high_po_0p35 {} l $res_length nx $res_segments guard 0]
set cell_mim7 [device sky130_fd_pr__cap_mim_m3_1 {} w 7 l 7]
# a segment's contact head runs 2.1 um past its body; the feet start 0.355 above the NMOS rows' bottom
set y_res [expr {$y_nmos + 0.355 + $res_length / 2.0 + 2.05}]
set y_res_bottom_head [expr {$y_res - $res_length / 2.0 - 1.0}]
set y_res_top_head [expr {$y_res + $res_length / 2.0 + 1.0}]
# next inverter: E1 and E3 as in the schematic, E2 its own ratio
set next_n {1.5 1.64 1.5}
set next_p {3.2 3.06 3.2}
for {set k 1} {$k <= 3} {incr k} {
    set cx [expr {$x_column1 + ($k - 1) * $column_pitch}]
    set x_column($k) $cx
    set wn [lindex $next_n [expr {$k - 1}]]
    set wp [lindex $next_p [expr {$k - 1}]]
    # NMOS: feet (two fingers, gate IBIAS), input XNk, next XNEk
    set xf [expr {$cx + $dx_foot}]
    mos n 6 0.5 $xf $y_nmos t 2
    set xi [expr {$cx + $dx_input}]
    mos n 1 0.15 $xi $y_nmos t
    set xe [expr {$cx + $dx_next}]
    mos n $wn 0.15 $xe $y_nmos t
    # feet: centre row VSS, outer rows F joined on metal 2, right one to XNk's F row on metal 1
    to_rail $xf $y_nmos $y_strip_vss
    via1 [expr {$xf - 0.79}] 67.0
    via1 [expr {$xf + 0.79}] 67.0
    wire m2 [expr {$xf - 0.79}] 67.0 [expr {$xf + 0.79}] 67.0 0.3
    wire m1 [expr {$xf + 0.79}] [expr {$y_nmos + 0.3}] [row_l 0.15 $xi] [expr {$y_nmos + 0.3}] 0.23
    # foot gate pads joined, onto the IBIAS bus
    rect m1 [expr {$xf - 0.625}] [expr {$y_ibias - 0.115}] [expr {$xf + 0.625}] [expr {$y_ibias + 0.115}]
    via1 $xf $y_ibias_bus
    # next inverter source to the rail
    to_rail [row_l 0.15 $xe] $y_nmos $y_strip_vss
    # PMOS on VDDF: heads (gate PB at the bottom), input XPk
    set xh1 [expr {$cx + $dx_head1}]
    set xh2 [expr {$cx + $dx_head2}]
    mos p 8 0.25 $xh1 $y_pmos b
    mos p 8 0.25 $xh2 $y_pmos b
    mos p 2 0.15 $xi $y_pmos b
    to_rail [row_r 0.25 $xh1] [expr {$y_pmos + 8}] $y_vddf
    to_rail [row_l 0.25 $xh2] [expr {$y_pmos + 8}] $y_vddf
    via1 $xh1 $y_pb
    via1 $xh2 $y_pb
    # H: the heads' outer rows on metal 2, the right one to XPk's source on metal 1
    via1 [row_l 0.25 $xh1] 79.0
    via1 [row_r 0.25 $xh2] 79.0
    wire m2 [row_l 0.25 $xh1] 79.0 [row_r 0.25 $xh2] 79.0 0.3
    wire m1 [row_r 0.25 $xh2] [expr {$y_pmos + 0.3}] [row_l 0.15 $xi] [expr {$y_pmos + 0.3}] 0.23
    # VDDF island: n-well and tap on top
    rect nwell [expr {$cx - 0.1}] 73.5 [expr {$cx + 4.5}] 83.7
    strip n [expr {$cx + 0.2}] [expr {$cx + 4.2}] $y_vddf
    via1 [expr {$cx + 0.8}] $y_vddf
    via1 [expr {$cx + 3.4}] $y_vddf
    # PMOS on VDD: next inverter XPEk, gate on top, source down to the VDD tap
    mos p $wp 0.15 $xe $y_pmos t
    to_rail [row_l 0.15 $xe] $y_pmos $y_vdd
    rect nwell [expr {$cx + 6.0}] 72.8 [expr {$cx + 9.0}] 78.4
    strip n [expr {$cx + 6.3}] [expr {$cx + 8.7}] $y_vdd
    via1 [expr {$cx + 6.7}] $y_vdd
    via1 [expr {$cx + 8.3}] $y_vdd
    # Ak: input gates joined on metal 1, up on metal 3 to the MIM's top plate (metal 4)
    set y_ak_n [pad n 1 $y_nmos t]
    wire m1 $xi $y_ak_n $xi $y_pb 0.23
    via12 $xi 72.3
    set x_mim [expr {$cx + $dx_mim}]
    wire m3 $xi 72.3 $xi $y_mim 0.3
    via3 $xi $y_mim
    wire m4 $xi $y_mim [expr {$x_mim - 3.8}] $y_mim 0.5
    # Bk: XNk and XPk drains, XNEk and XPEk gates, resistor foot, on metal 3 at dx_bk
    set xb [expr {$cx + $dx_bk}]
    set y_pe_pad [pad p $wp $y_pmos t]
    via1 [row_r 0.15 $xi] 64.7
    wire m2 [row_r 0.15 $xi] 64.7 $xb 64.7 0.3
    via2 $xb 64.7
    via1 [row_r 0.15 $xi] 76.0
    wire m2 [row_r 0.15 $xi] 76.0 $xb 76.0 0.3
    via2 $xb 76.0
    wire m3 $xb 64.7 $xb [expr {$y_pe_pad + 0.15}] 0.3
    set y_ne_pad [pad n $wn $y_nmos t]
    set x_gate [expr {$xe - 0.75}]
    rect m1 [expr {$x_gate - 0.16}] [expr {$y_ne_pad - 0.115}] [expr {$xe + 0.145}] [expr {$y_ne_pad + 0.115}]
    via1 $x_gate $y_ne_pad
    rect m1 [expr {$x_gate - 0.16}] [expr {$y_pe_pad - 0.115}] [expr {$xe + 0.145}] [expr {$y_pe_pad + 0.115}]
    via12 $x_gate $y_pe_pad
    wire m3 $xb $y_pe_pad $x_gate $y_pe_pad 0.3
    set x_r0 [expr {$cx + $dx_res}]
    via1 $x_r0 66.0
    wire m2 $xb 66.0 $x_r0 66.0 0.3
    wire m2 $x_gate $y_ne_pad $x_gate 66.0 0.3
    via2 $xb 66.0
    # E: XNEk and XPEk drains on metal 3
    set x_e [row_r 0.15 $xe]
    via12 $x_e 64.9
    via12 $x_e 76.5
    wire m3 $x_e 64.9 $x_e 76.5 0.3
    # resistor XRk: seven segments in series, B at segment 0's foot, A at segment 6's head
    place $cell_res [expr {$x_r0 + 3 * $res_pitch}] $y_res
    for {set i 0} {$i < $res_segments - 1} {incr i} {
        set y_link [expr {$i % 2 == 0 ? $y_res_top_head : $y_res_bottom_head}]
        set x1 [expr {$x_r0 + $i * $res_pitch}]
        rect m1 [expr {$x1 - 0.125}] [expr {$y_link - 0.15}] [expr {$x1 + $res_pitch + 0.125}] [expr {$y_link + 0.15}]
    }
    set x_r6 [expr {$x_r0 + 6 * $res_pitch}]
    via1 $x_r6 82.5
    wire m2 $xi 82.5 $x_r6 82.5 0.3
    via2 $xi 82.5
    # MIM XCk: top plate Ak, bottom plate (metal 3) the ring node Pk
    place $cell_mim7 $x_mim $y_mim
}
# E1 and E2 on metal 4 to the LO and CLK stacks
set x_e1 [row_r 0.15 [expr {$x_column(1) + $dx_next}]]
set x_e2 [row_r 0.15 [expr {$x_column(2) + $dx_next}]]
via3 $x_e1 $y_e1
via3 $x_e2 $y_e2

# buses across the columns
set x_bus_left [expr {$x_column(1) + 0.5}]
wire m2 $x_bus_left $y_vddf $x_right_edge $y_vddf 0.5

# ---- bias: XBD, XBM (matched, side by side), XBP on its own VDDF island ---------------------------
set x_bd 52.0
set x_bm 53.6
set x_bp 52.8
mos n 6 0.5 $x_bd $y_nmos t
mos n 6 0.5 $x_bm $y_nmos t
to_rail [row_r 0.5 $x_bd] $y_nmos $y_strip_vss
to_rail [row_l 0.5 $x_bm] $y_nmos $y_strip_vss
via1 $x_bd $y_ibias_bus
via1 $x_bm $y_ibias_bus
wire m2 [expr {$x_column(1) + $dx_foot - 0.2}] $y_ibias_bus [expr {$x_bm + 0.2}] $y_ibias_bus 0.34
# XBD diode
via1 [row_l 0.5 $x_bd] 69.9
wire m2 [row_l 0.5 $x_bd] 69.9 [row_l 0.5 $x_bd] $y_ibias_bus 0.3
# XBM drain PB up on metal 3 to the PB bus
set x_pb [row_r 0.5 $x_bm]
via12 $x_pb 67.5
wire m3 $x_pb 67.5 $x_pb $y_pb 0.3
via2 $x_pb $y_pb
wire m2 [expr {$x_column(1) + $dx_head1 - 0.2}] $y_pb [expr {$x_pb + 0.2}] $y_pb 0.3
# XBP diode on PB, source VDDF
mos p 8 0.25 $x_bp $y_pmos b
via1 $x_bp $y_pb
to_rail [row_l 0.25 $x_bp] [expr {$y_pmos + 8}] $y_vddf
via1 [row_r 0.25 $x_bp] 75.0
wire m2 [row_r 0.25 $x_bp] 75.0 [row_r 0.25 $x_bp] $y_pb 0.3
rect nwell 51.7 73.5 54.0 83.7
strip n 52.0 53.7 $y_vddf
via1 52.85 $y_vddf
# VDD bus across the columns, onto the VDD island's tap
wire m2 $x_bus_left $y_vdd 56.2 $y_vdd 0.4

# ---- inverter stacks: NMOS below, PMOS above at the same x -----------------------------------------
# NMOS source left (to VSS), drain right; PMOS source left (to VDD), drain right; drains joined on
# metal 2 at the right row; gates on metal 3 at x - 0.65 (pads carried left on metal 1)
set x_island_left 55.3
set x_island_right 79.6
rect nwell $x_island_left 72.8 $x_island_right 80.4
strip n [expr {$x_island_left + 0.3}] [expr {$x_island_right - 0.3}] $y_vdd
via1 56.0 $y_vdd
proc gate_pad {type w yb x} {
    set y [pad $type $w $yb t]
    rect m1 [expr {$x - 0.81}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    return $y
}
proc stack {x wn wp {pass 0}} {
    global y_nmos y_pmos y_strip_vss y_vdd
    mos n $wn 0.15 $x $y_nmos t
    mos p $wp 0.15 $x $y_pmos t
    set xg [expr {$x - 0.65}]
    set yn [gate_pad n $wn $y_nmos $x]
    set yp [gate_pad p $wp $y_pmos $x]
    set xd [row_r 0.15 $x]
    if {!$pass} {
        to_rail [row_l 0.15 $x] $y_nmos $y_strip_vss
        to_rail [row_l 0.15 $x] $y_pmos $y_vdd
        via12 $xg $yn
        via12 $xg $yp
        wire m3 $xg $yn $xg $yp 0.3
        set yd_n [expr {$y_nmos + $wn / 2.0}]
        set yd_p [expr {$y_pmos + $wp / 2.0}]
        via1 $xd $yd_n
        via1 $xd $yd_p
        wire m2 $xd $yd_n $xd $yd_p 0.3
    }
    return [list $xg $yn $yp $xd]
}
set x_clk 57.0
set x_pass 59.0
set x_fp 61.0
set x_lon 63.0
set x_lop 65.0
set x_inv1 67.2
set x_inv2 69.2
lassign [stack $x_clk 2 5] g_clk - - d_clk
lassign [stack $x_fp 1 2.5] g_fp - - d_fp
lassign [stack $x_lop 2 5] g_lop - - d_lop
lassign [stack $x_lon 2 5] g_lon - - d_lon
lassign [stack $x_inv1 0.5 1] g_inv1 yn_inv1 - d_inv1
lassign [stack $x_inv2 0.5 1] g_inv2 - yp_inv2 d_inv2
# E2 into the CLK stack, E1 into the FP stack
via3 $g_clk $y_e2
wire m4 $x_e2 $y_e2 $g_clk $y_e2 0.3
via3 $g_fp $y_e1
rect m3 [expr {$g_fp - 0.21}] [expr {$y_jog - 0.17}] [expr {$g_fp + 0.21}] [expr {$y_e1 + 0.21}]
wire m4 $x_e1 $y_e1 $g_fp $y_e1 0.3
# FP into the LOP stack (FN's crossing twin is below), GBN into the second bypass inverter
via2 $d_fp $y_fp
via3 $d_fp $y_fp
rect m3 [expr {$d_fp - 0.21}] [expr {$y_fp - 0.3}] [expr {$d_fp + 0.21}] [expr {$y_fp + 0.3}]
wire m4 $d_fp $y_fp $g_lop $y_fp 0.3
via3 $g_lop $y_fp
wire m2 $d_inv1 $y_jog $g_inv2 $y_jog 0.3
via2 $g_inv2 $y_jog

# pass gate XTN (gate VDD) / XTP (gate VSS): left rows E1 (metal 2), right rows FN (metal 3)
lassign [stack $x_pass 1 2.5 1] g_pass yn_pass yp_pass
set x_pe1 [row_l 0.15 $x_pass]
set x_pfn [row_r 0.15 $x_pass]
via1 $x_pe1 64.45
via1 $x_pe1 75.0
wire m2 $x_pe1 64.45 $x_pe1 75.0 0.2
via12 $x_pfn 64.95
via12 $x_pfn 76.2
wire m3 $x_pfn 64.95 $x_pfn 76.2 0.3
wire m2 $x_pe1 $y_jog $g_fp $y_jog 0.3
via2 $g_fp $y_jog
via3 $x_pfn $y_fn
wire m4 $x_pfn $y_fn $g_lon $y_fn 0.3
via3 $g_lon $y_fn
# XTN gate to the VDD tap on metal 2, XTP gate to the VSS rail on metal 3
via1 $g_pass $yn_pass
wire m2 $g_pass $yn_pass $g_pass $y_vdd 0.3
via1 $g_pass $y_vdd
via12 $g_pass $yp_pass
wire m3 $g_pass $y_strip_vss $g_pass $yp_pass 0.3
via12 $g_pass $y_strip_vss

# ---- XMBY: eight W5 units (W40 in all), sources on VDD, drains on VDDF, gates GBZ -----------------
set x_by 71.2
set by_pitch 1.05
set y_by_pad [pad p 5 $y_pmos t]
for {set j 0} {$j < 8} {incr j} {
    set x [expr {$x_by + $j * $by_pitch}]
    mos p 5 0.15 $x $y_pmos t
    set x_s [expr {$j % 2 == 0 ? [row_l 0.15 $x] : [row_r 0.15 $x]}]
    set x_d [expr {$j % 2 == 0 ? [row_r 0.15 $x] : [row_l 0.15 $x]}]
    to_rail $x_s $y_pmos $y_vdd
    via1 $x_d 77.0
    wire m2 $x_d 77.0 $x_d $y_vddf 0.3
}
set x_by_last [expr {$x_by + 7 * $by_pitch}]
rect m1 [expr {$x_by - 0.65}] [expr {$y_by_pad - 0.115}] [expr {$x_by_last + 0.145}] [expr {$y_by_pad + 0.115}]
via1 [expr {$x_by - 0.5}] $y_by_pad
# GBZ: second inverter's drain up to the gate bar
wire m2 $d_inv2 [expr {$y_pmos + 0.5}] $d_inv2 $y_by_pad 0.3
wire m2 $d_inv2 $y_by_pad [expr {$x_by - 0.5}] $y_by_pad 0.3

# ---- resistors XRBY (timer) and XRF (VDDF filter), VDD feed ------------------------------------------
set by_segments 6
set by_length 13.34       ;# 6 x 13.34 = 80.04 (XRBY L 80)
set x_rby 81.0
set cell_rby [device sky130_fd_pr__res_xhigh_po_0p35 {} l $by_length nx $by_segments guard 0]
set y_rby 73.5
place $cell_rby [expr {$x_rby + 2.5 * $res_pitch}] $y_rby
set y_rby_bottom [expr {$y_rby - $by_length / 2.0 - 1.0}]
set y_rby_top [expr {$y_rby + $by_length / 2.0 + 1.0}]
for {set i 0} {$i < $by_segments - 1} {incr i} {
    set y_link [expr {$i % 2 == 0 ? $y_rby_top : $y_rby_bottom}]
    set x1 [expr {$x_rby + $i * $res_pitch}]
    rect m1 [expr {$x1 - 0.125}] [expr {$y_link - 0.15}] [expr {$x1 + $res_pitch + 0.125}] [expr {$y_link + 0.15}]
}
set x_rby5 [expr {$x_rby + 5 * $res_pitch}]
set x_rf 87.6
# the generator for the 1.41 um bar, drawn at the schematic's W 2 (it extracts as res_high_po W 2)
set cell_rf [device sky130_fd_pr__res_high_po_1p41 {} w 2 l 5.5 guard 0]
place $cell_rf $x_rf 78.0
# VDD: the island's tap out to XRF's foot and XRBY's foot
via1 [expr {$x_island_right - 0.8}] $y_vdd
wire m2 [expr {$x_island_right - 0.8}] $y_vdd [expr {$x_rf + 0.5}] $y_vdd 0.4
via1 $x_rf 73.5
via1 $x_rby5 [expr {$y_rby_bottom - 0.3}]
wire m2 $x_rby5 [expr {$y_rby_bottom - 0.3}] $x_rby5 $y_vdd 0.3
# XRF head on VDDF
via1 $x_rf 82.5
wire m2 $x_rf 82.5 $x_rf $y_vddf 0.3
# VDDF down to the capacitors' gates
set x_vddf_drop 86.0
via2 $x_vddf_drop $y_vddf
via2 $x_vddf_drop $y_cap_pad
wire m3 $x_vddf_drop $y_cap_pad $x_vddf_drop $y_vddf 0.3

# ---- GBY: XRBY's foot, the first inverter's gate, XCBY's top plate (MIM over the capacitors) --------
set y_gby [expr {$y_rby_bottom - 0.3}]
via123 $x_rby $y_gby
rect m3 [expr {$x_rby - 0.21}] [expr {$y_gby - 0.21}] [expr {$x_rby + 0.21}] [expr {$y_gby + 0.4}]
wire m4 $g_inv1 $y_gby $x_rby $y_gby 0.3
via3 $g_inv1 $y_gby
rect m3 [expr {$g_inv1 - 0.21}] [expr {$yn_inv1 - 0.17}] [expr {$g_inv1 + 0.21}] [expr {$y_gby + 0.21}]
set cell_mim10 [device sky130_fd_pr__cap_mim_m3_1 {} w 10 l 10]
set x_cby 64.5
set y_cby 45.0
place $cell_mim10 $x_cby $y_cby
wire m4 $g_inv1 $y_gby $g_inv1 [expr {$y_cby + 2.0}] 0.5
# bottom plate to VSS: the capacitors' rows under it, out of the MIM's reach
foreach x [list [row_r 20 [lindex $x_caps 2]] [row_l 20 [lindex $x_caps 3]]] {
    wire m3 $x [expr {$y_cby - 5.0}] $x [expr {$y_cby - 6.8}] 0.4
    via12 $x [expr {$y_cby - 6.6}]
}

# ---- ports ---------------------------------------------------------------------------------------
label_port VDD metal2 [expr {$x_column(1) + 5.5}] $y_vdd 1
label_port VSS metal2 3.0 $y_strip_vss_bottom 2
# the ring nodes on a metal-3 tab over each MIM's bottom plate
for {set k 1} {$k <= 3} {incr k} {
    set x [expr {$x_column($k) + $dx_mim + 3.4}]
    rect m3 [expr {$x - 0.3}] [expr {$y_mim - 3.0}] [expr {$x + 0.3}] [expr {$y_mim + 3.0}]
    label_port P$k metal3 $x $y_mim [expr {2 + $k}]
}
label_port IBIAS metal2 [expr {$x_column(1) + 6.0}] $y_ibias_bus 6
label_port LOP metal2 $d_lop 69.0 7
label_port LON metal2 $d_lon 69.0 8
label_port CLK metal2 $d_clk 69.0 9

# ---- write ---------------------------------------------------------------------------------------
select top cell
file mkdir $out
gds write $out/csa_buf.gds
puts "csa_buf: [box values] (internal units, 0.005 um)"
quit -noprompt
