# pd_gilbert: the Gilbert-cell phase detector, drawn with the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pd_gilbert.tcl
# Writes $env(LAYOUT_OUT)/pd_gilbert.gds (default build/layout).
# Bottom, left to right: the LO-side bias resistors and gate lines, the transistor array in one tap ring
# (tail row, lower pairs, quads; core A left, core B right), the REF-side gate lines and bias resistors.
# Over them a street of IBIAS, TOP and the MIMs' gate feeds, then the LO coupling MIMs (left) and the REF
# coupling MIMs (right), each block two mirrored columns about a gap; the loads and XRCM sit in the REF gap.

# device sizes (finger width w, length l, fingers nf), as ip/pd_gilbert.spice
set tail {w 10 l 1 nf 2}         ;# one unit, W20 L1: XMT1-XMT6 one unit each, XMD two
set pair {w 5 l 0.2 nf 1}        ;# half of a lower-pair device, W10 L0.2
set quad {w 4 l 0.25 nf 1}       ;# half of a quad device, W8 L0.25
set r_bias 19                    ;# gate bias, res_high_po 0.35 um wide
set r_shift 5.8                  ;# XRSH, 0.69 um wide
set r_load 4.45                  ;# XRLP, XRLN and their dummies, 1.41 um wide
set r_cm 6.2                     ;# XRCM, 2.85 um wide
set mim_ref 14                   ;# XCCP/N, XCQP/N
set mim_series 4.5               ;# XCLP/N, XCKP/N
set mim_shunt 8.5                ;# XCDP/N, XCEP/N

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---- helpers (as layout/csa_ring.tcl) ---------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc device {gen params args} {
    return [magic::gencell_makecell sky130::$gen {*}$params {*}$args]
}
# place a generated cell with its origin at (x, y); flip "sideways" or "upsidedown" about its origin
proc place {cell x y {flip ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    foreach f $flip { $f }
}
proc param {dict key} { return [dict get $dict $key] }
proc finger_pitch {params} { return [expr {max([param $params l], 0.19) + 0.29}] }
proc row_x {params x j} { return [expr {$x + ($j - [param $params nf] / 2.0) * [finger_pitch $params]}] }
# top-contact-only nfets: rows from y - w/2 - 0.155 to y + w/2 - 0.155, gate pad centre 0.275 above
proc row_top {params y} { return [expr {$y + [param $params w] / 2.0 - 0.155}] }
proc row_bottom {params y} { return [expr {$y - [param $params w] / 2.0 - 0.155}] }
proc pad_y {params y} { return [expr {[row_top $params $y] + 0.275}] }
# gate pad of a one-finger device up to a gate line
proc gate_up {params x y y_line} {
    rect m1 [expr {$x - 0.145}] [expr {[pad_y $params $y] - 0.115}] [expr {$x + 0.145}] $y_line
    via1 $x $y_line
}
# a resistor's head centres: the contact region is 2 um long and ends 0.13 inside the poly
proc head_offset {l} { return [expr {$l / 2.0 + 1.0}] }

# ---- cells ---------------------------------------------------------------------------------------
set cell_tail    [device sky130_fd_pr__nfet_01v8 $tail guard 0 topc 1 botc 0]
set cell_pair    [device sky130_fd_pr__nfet_01v8 $pair guard 0 topc 1 botc 0]
set cell_quad    [device sky130_fd_pr__nfet_01v8 $quad guard 0 topc 1 botc 0]
set cell_rbias   [device sky130_fd_pr__res_high_po_0p35 {} l $r_bias guard 0]
set cell_rshift  [device sky130_fd_pr__res_high_po_0p69 {} l $r_shift guard 0]
set cell_rload   [device sky130_fd_pr__res_high_po_1p41 {} l $r_load guard 0]
set cell_rcm     [device sky130_fd_pr__res_high_po_2p85 {} l $r_cm guard 0]
set cell_ref     [device sky130_fd_pr__cap_mim_m3_1 {} w $mim_ref l $mim_ref]
set cell_series  [device sky130_fd_pr__cap_mim_m3_1 {} w $mim_series l $mim_series]
set cell_shunt   [device sky130_fd_pr__cap_mim_m3_1 {} w $mim_shunt l $mim_shunt]

load pd_gilbert
box values 0 0 0 0

# ---- floor plan ----------------------------------------------------------------------------------
# a MIM's bottom plate (metal 3) reaches 0.2 past its top plate area on three sides and 1.36 on the side
# of its via strip; its cell is centred on the metal 3
proc mim_half {side} { return [expr {$side / 2.0 + 0.93}] }
proc mim_half_height {side} { return [expr {$side / 2.0 + 0.2}] }
set resistor_pitch 1.2                     ;# 0.35 and 0.69 um bodies: implant blocks (RPM) overlap
set line_pitch 0.8                         ;# metal 3 gate lines in the channels, 0.42 wide
set line_width 0.42
set pair_gap 1.0                           ;# more room between a channel's second and third lines
set mim_gap 1.6                            ;# bottom plates 1.2 apart, MIM 1.34 from other metal 3 (capm.11)
set half_width 17.5                        ;# ring half width

# left channel: bias resistors XRKP XRKN XRLBN XRLBP, XRSH, then the gate lines GKP GKN GLN GLP
foreach n {RKP RKN RLBN RLBP RSH} i {0 1 2 3 4} { set x_res($n) [expr {11.8 + $i * $resistor_pitch}] }
foreach n {GKP GKN GLN GLP} i {0 1 2 3} {
    set x_line($n) [expr {$x_res(RSH) + 1.2 + $i * $line_pitch + ($i > 1 ? $pair_gap : 0)}]
}
set x_ring_left [expr {$x_line(GLP) + 0.9}]
set x_mid [expr {$x_ring_left + $half_width}]
set x_ring_right [expr {$x_mid + $half_width}]
set x_core(A) [expr {$x_mid - 8.5}]
set x_core(B) [expr {$x_mid + 8.5}]
# right channel: gate lines GP GQP GN GQN, then XRBP XRBN XRQP XRQN; lines side by side carry the same
# REF phase, the two in antiphase (GQP, GN) further apart
foreach n {GP GQP GN GQN} i {0 1 2 3} {
    set x_line($n) [expr {$x_ring_right + 0.8 + $i * $line_pitch + ($i > 1 ? $pair_gap : 0)}]
}
foreach n {RBP RBN RQP RQN} i {0 1 2 3} { set x_res($n) [expr {$x_line(GQN) + 1.2 + $i * $resistor_pitch}] }

# rows, bottom up: tap ring at y 0.8, tail row, lower pairs, quads, ring top; the street and the MIMs above
set y_ring_bottom 0.8
set y_tail [expr {$y_ring_bottom + 1.1 + [param $tail w] / 2.0 + 0.155}]
set y_pair [expr {[pad_y $tail $y_tail] + 0.165 + 1.0 + [param $pair w] / 2.0 + 0.155}]
set y_quad [expr {$y_pair + 8.0}]
set y_ring_top [expr {$y_quad + 4.6}]

# ---- tail row: dummy, eight units, dummy ---------------------------------------------------------
# units a (XMT1-3, TA), b (XMT4-6, TB), d (XMD, GB): centroids 4.67, 4.33 and 4.5 against 4.5
set tail_order {X a b d b a d b a X}
set tail_pitch 3.3
foreach n {VSS TA TB GB} f {-4.0 -2.0 0.0 2.0} { set y_tbus($n) [expr {$y_tail + $f}] }
set y_tail_pad [pad_y $tail $y_tail]
for {set i 0} {$i < 10} {incr i} {
    set x_tail($i) [expr {$x_mid + ($i - 4.5) * $tail_pitch}]
    place $cell_tail $x_tail($i) $y_tail
    set u [lindex $tail_order $i]
    foreach j {0 2} { via1 [row_x $tail $x_tail($i) $j] $y_tbus(VSS) }
    set n [dict get {X VSS a TA b TB d GB} $u]
    via1 [row_x $tail $x_tail($i) 1] $y_tbus($n)
    if {$u eq "X"} {
        # dummy: gates and every row on VSS
        rect m1 [expr {[row_x $tail $x_tail($i) 0] - 0.115}] [expr {[row_top $tail $y_tail] - 0.3}] \
            [expr {[row_x $tail $x_tail($i) 2] + 0.115}] [expr {$y_tail_pad + 0.115}]
    }
}
# VSS reaches the ring's two rail drops; GB runs out to XRSH in the left channel
wire m2 [expr {$x_ring_left + 0.35}] $y_tbus(VSS) [expr {$x_ring_right - 0.35}] $y_tbus(VSS) 0.5
foreach n {TA TB} { wire m2 $x_tail(0) $y_tbus($n) $x_tail(9) $y_tbus($n) 0.5 }
wire m2 [expr {$x_res(RSH) - 0.2}] $y_tbus(GB) $x_tail(9) $y_tbus(GB) 0.5
# gate bar over the eight units, tied to GB over both d units
rect m1 [expr {$x_tail(1) - 1.125}] [expr {$y_tail_pad - 0.115}] [expr {$x_tail(8) + 1.125}] [expr {$y_tail_pad + 0.115}]
foreach i {3 6} {
    set x [expr {$x_tail($i) + 0.645}]
    via1 $x [expr {$y_tail_pad + 0.055}]
    wire m2 $x [expr {$y_tail_pad + 0.055}] $x $y_tbus(GB) 0.32
}

# ---- lower pairs: core A XM1 XM2 XM2 XM1, core B XM3 XM4 XM4 XM3 (halves, W5 each) --------------------
# source row on the tail line, drain row on S1 (XM1, XM3) or S2 (XM2, XM4)
foreach n {T S1 S2} f {-2.0 -1.0 0.0} { set y_pbus($n) [expr {$y_pair + $f}] }
# the REF lines outside the LO lines, mirror images under a swap of P and N, so GP and GN run apart
foreach n {GP GLP GLN GN} f {3.3 3.9 4.5 5.1} { set y_gline($n) [expr {$y_pair + $f}] }
foreach core {A B} first {1 3} {
    set gates [expr {$core eq "A" ? {GP GN} : {GLP GLN}}]
    foreach k {0 1 2 3} which {0 1 1 0} {
        set x [expr {$x_core($core) + ($k - 1.5) * 2.0}]
        set x_pair($core,$k) $x
        place $cell_pair $x $y_pair
        via1 [row_x $pair $x 0] $y_pbus(T)
        via1 [row_x $pair $x 1] $y_pbus([lindex {S1 S2} $which])
        gate_up $pair $x $y_pair $y_gline([lindex $gates $which])
    }
    foreach n {T S1 S2} {
        wire m2 [expr {$x_pair($core,0) - 0.6}] $y_pbus($n) [expr {$x_pair($core,3) + 0.6}] $y_pbus($n) 0.4
    }
}
# REF gates of core A out to the right channel, LO gates of core B out to the left
wire m2 [expr {$x_pair(A,0) - 0.2}] $y_gline(GP) $x_line(GP) $y_gline(GP)
wire m2 [expr {$x_pair(A,1) - 0.2}] $y_gline(GN) $x_line(GN) $y_gline(GN)
wire m2 $x_line(GLP) $y_gline(GLP) [expr {$x_pair(B,3) + 0.2}] $y_gline(GLP)
wire m2 $x_line(GLN) $y_gline(GLN) [expr {$x_pair(B,2) + 0.2}] $y_gline(GLN)

# ---- quads: core A Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1, core B Q5 Q6 Q7 Q8 Q8 Q7 Q6 Q5 (halves, W4 each) ----------
# source row on the core's SL (Q1 Q2, Q5 Q6) or SR (Q3 Q4, Q7 Q8) line, drain row on OUTP or OUTN; the
# outputs between the two source lines, so each has one source line and the other output beside it
foreach n {SL OUTP OUTN SR} f {-1.6 -0.8 0.0 0.8} { set y_qbus($n) [expr {$y_quad + $f}] }
set y_qline(0) [expr {$y_quad + 2.8}]
set y_qline(1) [expr {$y_quad + 3.7}]
foreach core {A B} {
    set gates [expr {$core eq "A" ? {GKP GKN} : {GQP GQN}}]
    foreach k {0 1 2 3 4 5 6 7} d {0 1 2 3 3 2 1 0} {
        set x [expr {$x_core($core) + ($k - 3.5) * 2.0}]
        set x_quad($core,$k) $x
        place $cell_quad $x $y_quad
        via1 [row_x $quad $x 0] $y_qbus([lindex {SL SL SR SR} $d])
        via1 [row_x $quad $x 1] $y_qbus([lindex {OUTP OUTN OUTN OUTP} $d])
        gate_up $quad $x $y_quad $y_qline([expr {$d % 2}])
    }
    foreach n {SL SR} {
        wire m2 [expr {$x_quad($core,0) - 0.6}] $y_qbus($n) [expr {$x_quad($core,7) + 0.6}] $y_qbus($n) 0.4
    }
}
# OUTP and OUTN: two lines alike over both cores
foreach n {OUTP OUTN} {
    wire m2 [expr {$x_quad(A,0) - 0.6}] $y_qbus($n) [expr {$x_quad(B,7) + 0.6}] $y_qbus($n) 0.4
}
# quad gates: LO (core A) out to the left channel, REF (core B) out to the right
set y_gline(GKP) $y_qline(0)
set y_gline(GKN) $y_qline(1)
set y_gline(GQP) $y_qline(0)
set y_gline(GQN) $y_qline(1)
wire m2 $x_line(GKP) $y_gline(GKP) [expr {$x_quad(A,7) + 0.2}] $y_gline(GKP)
wire m2 $x_line(GKN) $y_gline(GKN) [expr {$x_quad(A,6) + 0.2}] $y_gline(GKN)
wire m2 [expr {$x_quad(B,0) - 0.2}] $y_gline(GQP) $x_line(GQP) $y_gline(GQP)
wire m2 [expr {$x_quad(B,1) - 0.2}] $y_gline(GQN) $x_line(GQN) $y_gline(GQN)

# ---- links between the rows (metal 3) ---------------------------------------------------------------
proc link {x y1 y2} { via2 $x $y1; via2 $x $y2; wire m3 $x $y1 $x $y2 0.34 }
link $x_core(A) $y_tbus(TA) $y_pbus(T)
link $x_core(B) $y_tbus(TB) $y_pbus(T)
foreach core {A B} {
    link [expr {$x_core($core) - 1.0}] $y_pbus(S1) $y_qbus(SL)
    link [expr {$x_core($core) + 1.0}] $y_pbus(S2) $y_qbus(SR)
}

# ---- tap ring: VSS, rail at the bottom, metal 1 along the top for the dummy loads ---------------------
box values ${x_ring_left}um ${y_ring_bottom}um ${x_ring_right}um ${y_ring_top}um
sky130::subconn_guard_draw
foreach y [list $y_ring_bottom $y_ring_top] {
    rect mcon [expr {$x_ring_left + 0.5}] [expr {$y - 0.085}] [expr {$x_ring_right - 0.5}] [expr {$y + 0.085}]
    rect m1 [expr {$x_ring_left + 0.4}] [expr {$y - 0.17}] [expr {$x_ring_right - 0.4}] [expr {$y + 0.17}]
}
for {set x [expr {$x_ring_left + 1.0}]} {$x < $x_ring_right - 0.9} {set x [expr {$x + 2.0}]} { via1 $x $y_ring_bottom }
wire m2 $x_ring_left $y_ring_bottom $x_ring_right $y_ring_bottom 0.5
foreach x [list [expr {$x_ring_left + 0.6}] [expr {$x_ring_right - 0.6}]] {
    wire m2 $x $y_ring_bottom $x $y_tbus(VSS) 0.5
}

# ---- street over the ring: IBIAS and TOP (metal 2), the gate feeds of both MIM blocks (metal 4) ---------
set y_ibias [expr {$y_ring_top + 1.2}]
set y_top [expr {$y_ring_top + 2.0}]
wire m2 [expr {$x_res(RKP) - 0.2}] $y_top [expr {$x_res(RQN) + 0.2}] $y_top 0.5
wire m2 [expr {$x_res(RLBN) - 0.2}] $y_ibias [expr {$x_res(RBN) + 0.2}] $y_ibias 0.5
foreach g {GP GQP GQN GN} i {0 1 2 3} { set y_feed($g) [expr {$y_ring_top + 1.2 + $i * 0.8}] }
foreach g {GLP GKP GKN GLN} i {0 1 2 3} { set y_feed($g) [expr {$y_ring_top + 1.2 + $i * 0.8}] }

# ---- REF MIMs over the street: XCCP and XCQP on the left (REFP), XCCN and XCQN on the right (REFN) ----
# the two columns mirror images, via strips outside, top plates facing a gap that holds the loads and
# the four gate feeds
set ref_gap 5.6
# the gap over core B, clear of its links, so OUTP and OUTN rise straight from their lines; the LO MIMs'
# feeds then fall left of the left channel's lines
set x_gap [expr {$x_mid + 7.8}]
set x_ref_mid_left [expr {$x_gap - $ref_gap / 2.0}]
set x_ref_left [expr {$x_ref_mid_left - 2 * [mim_half $mim_ref]}]
set x_ref(L) [expr {$x_ref_left + [mim_half $mim_ref]}]
set x_ref(R) [expr {$x_ref_mid_left + $ref_gap + [mim_half $mim_ref]}]
set y_ref_bottom [expr {$y_feed(GN) + 0.21 + 1.25}]
set y_ref(0) [expr {$y_ref_bottom + [mim_half_height $mim_ref]}]
set y_ref(1) [expr {$y_ref(0) + 2 * [mim_half_height $mim_ref] + $mim_gap}]
place $cell_ref $x_ref(L) $y_ref(0) sideways
place $cell_ref $x_ref(L) $y_ref(1) sideways
place $cell_ref $x_ref(R) $y_ref(0)
place $cell_ref $x_ref(R) $y_ref(1)
set strip_in [expr {$mim_ref / 2.0 + 0.43}]
set strip_out [expr {$mim_ref / 2.0 + 0.91}]
set strip_end [expr {$mim_ref / 2.0 + 0.14}]
rect m4 [expr {$x_ref(L) - $strip_out}] [expr {$y_ref(0) + $strip_end}] [expr {$x_ref(L) - $strip_in}] [expr {$y_ref(1) - $strip_end}]
rect m4 [expr {$x_ref(R) + $strip_in}] [expr {$y_ref(0) + $strip_end}] [expr {$x_ref(R) + $strip_out}] [expr {$y_ref(1) - $strip_end}]
# feeds up the gap, each turning into its plate: XCCP (GP) and XCQP (GQP) on the left side, XCCN (GN)
# and XCQN (GQN) on the right, the bottom row's on the outside
foreach g {GP GQP GQN GN} dx {0.6 1.4 -1.4 -0.6} row {0 1 1 0} side {-1 -1 1 1} {
    set x_feed($g) [expr {$x_ref_mid_left + ($dx < 0 ? $ref_gap : 0) + $dx}]
    set x_plate [expr {$side < 0 ? $x_ref_mid_left - 0.8 : $x_ref_mid_left + $ref_gap + 0.8}]
    wire m4 $x_feed($g) $y_feed($g) $x_feed($g) $y_ref($row) 0.5
    wire m4 $x_feed($g) $y_ref($row) $x_plate $y_ref($row) 0.5
}
# feed lines from the right channel
foreach g {GP GQP GQN GN} {
    via3 $x_line($g) $y_feed($g)
    wire m4 [expr {$x_feed($g) - 0.25}] $y_feed($g) $x_line($g) $y_feed($g) 0.5
}

# ---- loads in the gap: dummy, XRLP, XRLN, dummy; XRCM above ------------------------------------------
set load_pitch 1.7
set y_out [expr {$y_top + 1.0}]
set y_load [expr {$y_out + [head_offset $r_load]}]
set y_load_top [expr {$y_load + [head_offset $r_load]}]
foreach n {DL RLP RLN DR} i {0 1 2 3} {
    set x_load($n) [expr {$x_gap + ($i - 1.5) * $load_pitch}]
    place $cell_rload $x_load($n) $y_load
}
# dummies: both heads down to the ring
foreach n {DL DR} { wire m1 $x_load($n) $y_ring_top $x_load($n) $y_load_top 0.3 }
# OUTP and OUTN up to the loads, side by side
foreach n {OUTP OUTN} r {RLP RLN} {
    via12 $x_load($r) $y_out
    link $x_load($r) $y_qbus($n) $y_out
    via1 $x_load($r) $y_load_top
}
wire m2 $x_load(RLP) $y_load_top $x_load(RLN) $y_load_top 0.3
# XRCM: its implant blocks 0.84 um clear of the loads'
set y_cm [expr {$y_load + 4.505 + 0.84 + 5.4}]
place $cell_rcm $x_gap $y_cm
set y_cm_low [expr {$y_cm - [head_offset $r_cm]}]
via1 $x_gap $y_cm_low
wire m2 $x_gap $y_top $x_gap $y_cm_low 0.3
set y_vdd [expr {$y_cm + [head_offset $r_cm]}]
via1 $x_gap $y_vdd
set y_block_top [expr {$y_ref(1) + [mim_half_height $mim_ref]}]
wire m2 $x_gap $y_vdd $x_gap $y_block_top 0.5

# ---- bias resistors in the channels ----------------------------------------------------------------
# lower heads on the gate lines (staggered metal 2 stubs), upper heads up to TOP or IBIAS in metal 3
set y_rbias [expr {$y_ring_bottom + 0.3 + [head_offset $r_bias] + 1.1}]
set y_rbias_low [expr {$y_rbias - [head_offset $r_bias]}]
set y_rbias_high [expr {$y_rbias + [head_offset $r_bias]}]
foreach {r g net stub} {RKP GKP TOP -0.75  RKN GKN TOP -0.25  RLBN GLN IBIAS 0.25  RLBP GLP IBIAS 0.75
                        RBP GP IBIAS -0.75  RBN GN IBIAS -0.25  RQP GQP TOP 0.25  RQN GQN TOP 0.75} {
    place $cell_rbias $x_res($r) $y_rbias
    set y [expr {$y_rbias_low + $stub}]
    via1 $x_res($r) $y
    wire m2 $x_res($r) $y $x_line($g) $y
    via2 $x_line($g) $y
    set y_stub($g) $y
    via12 $x_res($r) $y_rbias_high
    link $x_res($r) $y_rbias_high [expr {$net eq "TOP" ? $y_top : $y_ibias}]
}
# XRSH: IBIAS down to GB
set y_rshift [expr {$y_tbus(GB) + [head_offset $r_shift]}]
place $cell_rshift $x_res(RSH) $y_rshift
via1 $x_res(RSH) $y_tbus(GB)
via12 $x_res(RSH) [expr {$y_rshift + [head_offset $r_shift]}]
link $x_res(RSH) [expr {$y_rshift + [head_offset $r_shift]}] $y_ibias

# ---- LO MIMs over the street, left of the REF MIMs -------------------------------------------------------
# P members on the left (via strips outside), N members their mirror images on the right; rows bottom up:
# series XCLP XCLN, shunts XCDP XCDN, shunts XCEP XCEN, series XCKP XCKN. Top plates face a gap that holds
# the four gate feeds; the four shunt bottom plates (VSS) are one metal 3 piece across the middle.
set lo_gap 3.6
set x_pin(LON) [expr {$x_ref_left - 1.5}]
set x_lo_gap_right [expr {$x_pin(LON) - 0.7 - 2 * [mim_half $mim_shunt]}]
set x_lo_gap_left [expr {$x_lo_gap_right - $lo_gap}]
set x_lo_plates [expr {$x_lo_gap_left - 2 * [mim_half $mim_shunt]}]
set x_pin(VSS) [expr {$x_lo_plates - 0.7}]
set x_pin(LOP) [expr {$x_pin(VSS) - 0.8}]
set y $y_ref_bottom
foreach row {0 1 2 3} side {series shunt shunt series} {
    set sz [set mim_$side]
    set y_lo($row) [expr {$y + [mim_half_height $sz]}]
    set x_lo($row,L) [expr {$x_lo_gap_left - [mim_half $sz]}]
    set x_lo($row,R) [expr {$x_lo_gap_right + [mim_half $sz]}]
    place [set cell_$side] $x_lo($row,L) $y_lo($row) sideways
    place [set cell_$side] $x_lo($row,R) $y_lo($row)
    set y [expr {$y_lo($row) + [mim_half_height $sz] + $mim_gap}]
}
set y_lo_top [expr {$y - $mim_gap}]
# feeds: GLP (XCLP, XCDP) and GKP (XCEP, XCKP) up the left side, GLN and GKN up the right
foreach g {GLP GKP GKN GLN} dx {0.6 1.4 -1.4 -0.6} rows {{0 1} {2 3} {2 3} {0 1}} side {-1 -1 1 1} {
    set x_feed($g) [expr {($dx < 0 ? $x_lo_gap_right : $x_lo_gap_left) + $dx}]
    set x_plate [expr {$side < 0 ? $x_lo_gap_left - 0.8 : $x_lo_gap_right + 0.8}]
    wire m4 $x_feed($g) $y_feed($g) $x_feed($g) $y_lo([lindex $rows 1]) 0.5
    foreach row $rows { wire m4 $x_feed($g) $y_lo($row) $x_plate $y_lo($row) 0.5 }
    via3 $x_line($g) $y_feed($g)
    wire m4 [expr {min($x_feed($g), $x_line($g)) - 0.25}] $y_feed($g) [expr {max($x_feed($g), $x_line($g)) + 0.25}] $y_feed($g) 0.5
}
# shunt bottom plates joined across the gap, out to VSS on the left
set y_lo_vss [expr {($y_lo(1) + $y_lo(2)) / 2.0}]
rect m3 $x_lo_plates [expr {$y_lo(1) + [mim_half_height $mim_shunt] - 0.1}] \
    [expr {$x_lo_gap_right + 2 * [mim_half $mim_shunt]}] [expr {$y_lo(2) - [mim_half_height $mim_shunt] + 0.1}]
wire m3 [expr {$x_pin(VSS) - 0.2}] $y_lo_vss [expr {$x_lo_plates + 0.3}] $y_lo_vss 0.5
via2 $x_pin(VSS) $y_lo_vss
wire m2 $x_pin(VSS) $y_ring_bottom $x_pin(VSS) $y_lo_vss 0.4
wire m2 [expr {$x_pin(VSS) - 0.2}] $y_ring_bottom $x_ring_left $y_ring_bottom 0.5
# series bottom plates: XCLP and XCKP to LOP on the left, XCLN and XCKN to LON on the right
foreach row {0 3} {
    set x_edge [expr {$x_lo_gap_left - 2 * [mim_half $mim_series]}]
    wire m3 [expr {$x_pin(LOP) - 0.2}] $y_lo($row) [expr {$x_edge + 0.3}] $y_lo($row) 0.5
    via2 $x_pin(LOP) $y_lo($row)
    set x_edge [expr {$x_lo_gap_right + 2 * [mim_half $mim_series]}]
    wire m3 [expr {$x_edge - 0.3}] $y_lo($row) [expr {$x_pin(LON) + 0.2}] $y_lo($row) 0.5
    via2 $x_pin(LON) $y_lo($row)
}
wire m2 $x_pin(LOP) $y_lo(0) $x_pin(LOP) $y_lo(3) 0.4
wire m2 $x_pin(LON) $y_lo(0) $x_pin(LON) $y_lo(3) 0.4

# ---- gate lines in the channels (metal 3): from the resistor stub to the gate line and the street -------
# the P and N lines of a port run the same length, so they carry the same wiring
foreach pair {{GKP GKN} {GLN GLP} {GP GN} {GQN GQP}} {
    set ys {}
    foreach g $pair {
        lappend ys $y_stub($g) $y_gline($g) $y_feed($g)
    }
    foreach g $pair {
        via2 $x_line($g) $y_gline($g)
        wire m3 $x_line($g) [tcl::mathfunc::min {*}$ys] $x_line($g) [tcl::mathfunc::max {*}$ys] $line_width
    }
}

# ---- ports ---------------------------------------------------------------------------------------
label_port VDD metal2 $x_gap [expr {$y_block_top - 0.3}] 1
label_port VSS metal2 [expr {$x_ring_left + 2.0}] $y_ring_bottom 2
label_port REFP metal4 [expr {$x_ref(L) - ($strip_in + $strip_out) / 2.0}] [expr {($y_ref(0) + $y_ref(1)) / 2.0}] 3
label_port REFN metal4 [expr {$x_ref(R) + ($strip_in + $strip_out) / 2.0}] [expr {($y_ref(0) + $y_ref(1)) / 2.0}] 4
label_port LOP metal2 $x_pin(LOP) [expr {($y_lo(0) + $y_lo(3)) / 2.0}] 5
label_port LON metal2 $x_pin(LON) [expr {($y_lo(0) + $y_lo(3)) / 2.0}] 6
label_port IBIAS metal2 [expr {$x_mid - 6.0}] $y_ibias 7
label_port OUTP metal3 $x_load(RLP) [expr {$y_ring_top - 1.0}] 8
label_port OUTN metal3 $x_load(RLN) [expr {$y_ring_top - 1.0}] 9

# ---- write ---------------------------------------------------------------------------------------
select top cell
file mkdir $out
gds write $out/pd_gilbert.gds
puts "pd_gilbert: [box values] (internal units, 0.005 um)"
quit -noprompt
