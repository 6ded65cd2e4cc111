# loop_filter: the differential lead-lag, drawn with the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/loop_filter.tcl
# Writes $env(LAYOUT_OUT)/loop_filter.gds (default build/layout).
# Two resistor rows in a substrate-tap ring, each leg a column: R1 below, R2 stacked above it, the P leg's
# column beside the N leg's, a dummy column at each end, so R1P/R1N and R2P/R2N are matched pairs with the
# same neighbours. Above them the floating C as its two halves side by side, turned opposite ways as the
# schematic has them: XCA's top plate on ZP, XCB's on ZN, so each leg carries one top and one bottom plate.

# device sizes as ip/loop_filter.spice (res_high_po 1.41 um wide)
set r1_length 13.77                 ;# XR1P, XR1N, 3.5 kohm
set r2_length 3.6                   ;# XR2P, XR2N, 1.15 kohm
set mim 25.46                       ;# XCA, XCB, square side, 1.3 pF each

# floor plan: column pitch and the gaps between the resistor rows and below the MIMs
set pitch 3.0
set row_gap 1.0                     ;# poly head to poly head between R1 and R2
set head 2.08                       ;# a 1.41 um head reaches 2.08 past the body; its metal is centred 1.0 past it
set mim_half_m3 13.66               ;# the MIM cell's bottom plate (metal 3) reaches w/2 + 0.93 across,
set mim_half_y 12.93                ;# w/2 + 0.2 up and down; its top plate (metal 4) w/2 - 0.195
set top_half_y 12.535
set mim_gap 2.08                    ;# bottom plate to bottom plate

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---- helpers (as layout/csa_ring.tcl) ------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
# a via 2 and 3 stack, its metal-3 pad at the minimum area
proc via23 {x y} { via2 $x $y; via3 $x $y; square m3 $x $y 0.5 }

# ---- cells ---------------------------------------------------------------------------------------
set cell_r1  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $r1_length guard 0]
set cell_r2  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $r2_length guard 0]
set cell_mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim l $mim]

load loop_filter
box values 0 0 0 0

# ---- resistor columns ------------------------------------------------------------------------------
# columns: dummy, P leg, N leg, dummy; R1 poly from y 0, R2 above it
set columns {D P N D}
set y_r1 [expr {$head + $r1_length / 2.0}]
set y_r2 [expr {$y_r1 + $r1_length / 2.0 + $head + $row_gap + $head + $r2_length / 2.0}]
set y_r1_bottom [expr {$y_r1 - $r1_length / 2.0 - 1.0}]    ;# head metal centres
set y_r1_top    [expr {$y_r1 + $r1_length / 2.0 + 1.0}]
set y_r2_bottom [expr {$y_r2 - $r2_length / 2.0 - 1.0}]
set y_r2_top    [expr {$y_r2 + $r2_length / 2.0 + 1.0}]
for {set i 0} {$i < 4} {incr i} {
    set x_col($i) [expr {$i * $pitch}]
    place $cell_r1 $x_col($i) $y_r1
    place $cell_r2 $x_col($i) $y_r2
}
set x_p $x_col(1)
set x_n $x_col(2)
set x_mid [expr {($x_p + $x_n) / 2.0}]

# the legs' inner node: R1's top head to R2's bottom head on metal 1 (OUTP, OUTN), out to the sides
# on metal 2 at one height, so the two outputs run alike
set y_out [expr {($y_r1_top + $y_r2_bottom) / 2.0}]
set x_left [expr {$x_col(0) - 2.6}]
set x_right [expr {$x_col(3) + 2.6}]
foreach x [list $x_p $x_n] {
    wire m1 $x $y_r1_top $x $y_r2_bottom 0.6
    via1 $x $y_out
}
wire m2 $x_left $y_out $x_p $y_out 0.4
wire m2 $x_n $y_out $x_right $y_out 0.4

# inputs: R1's bottom heads down to the ring's lower edge on metal 2
set y_ring_bottom -1.6
set y_ring_top [expr {$y_r2_top + 2.1}]   ;# 0.48 from the poly heads (poly.9)
set y_in [expr {$y_ring_bottom - 0.8}]
foreach x [list $x_p $x_n] {
    via1 $x $y_r1_bottom
    wire m2 $x $y_r1_bottom $x $y_in 0.4
}

# dummies: every head of the column on one metal-1 strip, down to the tap ring (VSS)
foreach i {0 3} {
    wire m1 $x_col($i) $y_ring_bottom $x_col($i) $y_r2_top 0.6
}

# substrate tap ring round the columns: VSS, the resistors' body
set x_ring_left [expr {$x_col(0) - 1.6}]
set x_ring_right [expr {$x_col(3) + 1.6}]
box values ${x_ring_left}um ${y_ring_bottom}um ${x_ring_right}um ${y_ring_top}um
sky130::subconn_guard_draw
rect mcon [expr {$x_ring_left + 0.5}] [expr {$y_ring_bottom - 0.085}] [expr {$x_ring_right - 0.5}] [expr {$y_ring_bottom + 0.085}]
rect m1 [expr {$x_ring_left + 0.4}] [expr {$y_ring_bottom - 0.17}] [expr {$x_ring_right - 0.4}] [expr {$y_ring_bottom + 0.17}]

# ---- the floating C ----------------------------------------------------------------------------------
# ZP and ZN: R2's top heads up on metal 1 to a metal-2 bus each; each bus reaches one half's top plate
# (metal 4, through via 2 and 3) and the other half's bottom plate (metal 3)
set y_zp [expr {$y_ring_top + 0.9}]
set y_zn [expr {$y_zp + 0.8}]
set y_mim [expr {$y_zn + 1.6 + $mim_half_y}]
set x_a [expr {$x_mid - ($mim_half_m3 + $mim_gap / 2.0)}]
set x_b [expr {$x_mid + ($mim_half_m3 + $mim_gap / 2.0)}]
place $cell_mim $x_a $y_mim
place $cell_mim $x_b $y_mim
set y_bottom_plate [expr {$y_mim - $mim_half_y + 0.4}]          ;# just inside each plate's lower edge
set y_top_plate [expr {$y_mim - $top_half_y + 0.4}]
wire m1 $x_p $y_r2_top $x_p $y_zp 0.4
via1 $x_p $y_zp
wire m1 $x_n $y_r2_top $x_n $y_zn 0.4
via1 $x_n $y_zn
# ZP: XCA's top plate at the left, XCB's bottom plate at the right
set x_zp_top [expr {$x_p - 2.0}]
set x_zp_bottom [expr {$x_n + 2.0}]
wire m2 $x_zp_top $y_zp $x_zp_bottom $y_zp 0.4
via23 $x_zp_top $y_zp
wire m4 $x_zp_top $y_zp $x_zp_top $y_top_plate 0.6
via2 $x_zp_bottom $y_zp
wire m3 $x_zp_bottom $y_zp $x_zp_bottom $y_bottom_plate 0.6
# ZN: XCA's bottom plate at the left, XCB's top plate at the right, each 1 um inside ZP's
set x_zn_bottom [expr {$x_p - 1.0}]
set x_zn_top [expr {$x_n + 1.0}]
wire m2 $x_zn_bottom $y_zn $x_zn_top $y_zn 0.4
via2 $x_zn_bottom $y_zn
wire m3 $x_zn_bottom $y_zn $x_zn_bottom $y_bottom_plate 0.6
via23 $x_zn_top $y_zn
wire m4 $x_zn_top $y_zn $x_zn_top $y_top_plate 0.6

# ---- ports ---------------------------------------------------------------------------------------
label_port INP metal2 $x_p $y_in 1
label_port INN metal2 $x_n $y_in 2
label_port OUTP metal2 $x_left $y_out 3
label_port OUTN metal2 $x_right $y_out 4
label_port VSS metal1 $x_mid $y_ring_bottom 5

# ---- write ---------------------------------------------------------------------------------------
select top cell
file mkdir $out
gds write $out/loop_filter.gds
puts "loop_filter: [box values] (internal units, 0.005 um)"
quit -noprompt
