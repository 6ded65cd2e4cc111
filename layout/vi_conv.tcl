# vi_conv: the degenerated V-I converter with its band-switched output mirror, drawn with the kit's
# device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vi_conv.tcl
# Writes $env(LAYOUT_OUT)/vi_conv.gds (default build/layout).
# Bands, top down, each row's wires on metal 2 over it and metal 3 down or up into a channel of metal 2
# tracks between bands (in each channel the nets that only the band below reaches lowest, those that
# only the band above reaches highest); nets that reach more than one channel run on metal 3 trunks at
# the left edge:
#   A  the fold PMOS row (MPB 10 and MPS 33 units of W 8 L 1, interdigitated, dummies at the ends) and the
#      small VDD-bodied PMOS, in one n-well with its VDD tap ring
#   B  the cascodes in wells of their own (body on source), RB and RS folded by the kit's generator,
#      the MIMs of VBP, VBC and XN
#   C  the input pair as halves A B B A with XRD between the B halves, the NK cascode, start-up, inverter
#   D  the IBIAS row: XMB, XMBK, XMT1, XMT2, XMBP, XMBC as 25 units of W 8 L 2, dummies at the ends
#   E  the output mirror as one row of 2.14 um units at L 0.75 (diode 7, diode leg 4, base 19, BAND0 leg 6)
#      in three diffusions, base and BAND0 legs either side of the diode's, and the switch row below it
# C, D and E sit in one VSS tap ring, with tap lines in the channels between them.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ---- helpers -------------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
# wires and vias here name their net (for the reader; nothing reads it back)
proc wire {layer x1 y1 x2 y2 {w 0.3} {net ""}} {
    set h [expr {$w / 2.0}]
    set a [expr {min($x1,$x2) - ($x1 == $x2 ? $h : 0)}]
    set b [expr {min($y1,$y2) - ($y1 == $y2 ? $h : 0)}]
    set c [expr {max($x1,$x2) + ($x1 == $x2 ? $h : 0)}]
    set d [expr {max($y1,$y2) + ($y1 == $y2 ? $h : 0)}]
    rect $layer $a $b $c $d
}
proc via1 {x y {net ""}} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y {net ""}} { square m2 $x $y 0.38; square m3 $x $y 0.34; square via2 $x $y 0.28 }
proc via3 {x y {net ""}} { square m3 $x $y 0.42; square m4 $x $y 0.34; square via3 $x $y 0.32 }
proc via12 {x y net} { via1 $x $y $net; via2 $x $y $net }
# a resistor as the kit's generator folds it (legs in series through poly bends, both heads at the
# bottom): the leg length is set so that Magic extracts the schematic's length (Magic's length for the
# bends checked on this generator: 7.45, 37.61 and 80.03 um for the three below)
array set SNAKE {
    sky130_fd_pr__res_high_po_1p41 {0.945 -2.055}
    sky130_fd_pr__res_high_po_0p69 {1.755 -4.89}
    sky130_fd_pr__res_high_po_0p35 {2.905 -4.125}
}
proc snake {gen l nx x y} {
    global SNAKE
    set cell [magic::gencell_makecell sky130::$gen l $l nx $nx snake 1 guard 0]
    place $cell $x $y
    lassign $SNAKE($gen) hx hy
    set heads {}
    foreach xh [list [expr {$x - $hx}] [expr {$x + $hx}]] {
        set yh [expr {$y + $hy}]
        rect mcon [expr {$xh - 0.085}] [expr {$yh - 0.8}] [expr {$xh + 0.085}] [expr {$yh + 0.8}]
        rect m1 [expr {$xh - 0.145}] [expr {$yh - 0.9}] [expr {$xh + 0.145}] [expr {$yh + 0.9}]
        lappend heads $xh $yh
    }
    return $heads
}

# ---- transistors ---------------------------------------------------------------------------------
# mos NAME TYPE W L NF X Y MODE: W is the finger width; MODE top has gate contacts above the rows only
# (the generator then moves the device down half a contact), alt has them above and below (L 0.15,
# where the generator alternates them), guard draws the device in a well and tap ring of its own
array set D {}
proc mos {name type w l nf x y mode} {
    global D
    set gen [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set guard [expr {$mode eq "guard" ? 1 : 0}]
    set botc [expr {$mode eq "top" ? 0 : 1}]
    set cell [magic::gencell_makecell sky130::$gen w $w l $l nf $nf guard $guard topc 1 botc $botc]
    place $cell $x $y
    set shift [expr {$mode eq "top" ? ($type eq "p" ? 0.18 : 0.155) : 0}]
    set D($name,type) $type; set D($name,w) $w; set D($name,l) $l; set D($name,nf) $nf
    set D($name,x) $x; set D($name,yc) [expr {$y - $shift}]; set D($name,mode) $mode
    set D($name,pitch) [expr {max($l, 0.19) + 0.29}]
    set D($name,top) [expr {$y - $shift + $w / 2.0}]
    set D($name,bot) [expr {$y - $shift - $w / 2.0}]
    set off [expr {$type eq "p" ? 0.205 : 0.16}]
    set D($name,padtop) [expr {$D($name,top) + $off + 0.115}]
    set D($name,padbot) [expr {$D($name,bot) - $off - 0.115}]
    set D($name,padhalf) [expr {max($l - 0.04, 0.29) / 2.0}]
}
proc dv {name key} { global D; return $D($name,$key) }
# (a single finger at L 0.15 has its rows 0.22 from the gate, not half the 0.48 pitch)
proc colx {name j} {
    if {[dv $name nf] == 1 && [dv $name l] < 0.19} { return [expr {[dv $name x] + ($j - 0.5) * 0.44}] }
    return [expr {[dv $name x] + ($j - [dv $name nf] / 2.0) * [dv $name pitch]}]
}
proc gatex {name j} { return [expr {[dv $name x] + ($j + 0.5 - [dv $name nf] / 2.0) * [dv $name pitch]}] }
proc yc {name {dy 0}} { return [expr {[dv $name yc] + $dy}] }
# S/D: a via on each listed column at height y (the column's metal 1 runs on to it), joined on metal 2
proc bus {name net y cols} {
    set xs {}
    foreach j $cols {
        set x [colx $name $j]
        lappend xs $x
        if {$y > [dv $name top] - 0.16} { rect m1 [expr {$x - 0.115}] [expr {[dv $name top] - 0.1}] [expr {$x + 0.115}] $y }
        if {$y < [dv $name bot] + 0.16} { rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[dv $name bot] + 0.1}] }
        via1 $x $y $net
    }
    if {[llength $xs] > 1} {
        wire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y 0.32 $net
    }
}
# gate bar on metal 1 over the contacts of gates first..last (top side, or bottom)
proc bar {name first last {side top}} {
    set y [dv $name pad$side]
    set h [dv $name padhalf]
    rect m1 [expr {[gatex $name $first] - $h}] [expr {$y - 0.115}] [expr {[gatex $name $last] + $h}] [expr {$y + 0.115}]
}
# both bars of an alternating device, over its full width and joined past its last row
proc altbars {name} {
    set nf [dv $name nf]
    set x1 [expr {[colx $name 0] - 0.3}]
    set x2 [expr {[colx $name $nf] + 0.565}]
    foreach side {top bot} {
        set y [dv $name pad$side]
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    }
    rect m1 [expr {$x2 - 0.23}] [expr {[dv $name padbot] - 0.115}] $x2 [expr {[dv $name padtop] + 0.115}]
}
# the via from a gate bar to metal 2 and 3, a little past the bar's middle, away from the rows
proc gvia {name net x {side top} {dy 0.1}} {
    set y [expr {[dv $name pad$side] + ($side eq "top" ? $dy : -$dy)}]
    via12 $x $y $net
    return $y
}
# a dummy's gate tied to the outer row beside it
proc dtie {name j} {
    set side [expr {$j == 0 ? -1 : 1}]
    set xc [colx $name [expr {$j == 0 ? 0 : [dv $name nf]}]]
    set xg [gatex $name $j]
    set h [dv $name padhalf]
    set y [dv $name padtop]
    rect m1 [expr {$xc - 0.115}] [expr {[dv $name top] - 0.2}] [expr {$xc + 0.115}] [expr {$y + 0.115}]
    rect m1 [expr {min($xc - 0.115, $xg - $h)}] [expr {$y - 0.115}] [expr {max($xc + 0.115, $xg + $h)}] [expr {$y + 0.115}]
}

# ---- channels and trunks -------------------------------------------------------------------------
array set T {}
array set E {}
proc channel {name y0 nets} {
    global T
    set i 0
    foreach n $nets { set T($name,$n) [expr {$y0 + $i * 0.6}]; incr i }
    return [expr {$y0 + ($i - 1) * 0.6}]
}
proc track {chan net} { global T; return $T($chan,$net) }
proc reach {chan net x} {
    global E
    if {![info exists E($chan,$net)]} { set E($chan,$net) [list $x $x]; return }
    lassign $E($chan,$net) a b
    set E($chan,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
# from metal 2 at (x, y) on metal 3 into a channel's track, drawn once every channel has its place
set drops {}
proc drop {net x y chan} { global drops; lappend drops [list $net $x $y $chan] }
proc drop_now {net x y chan} {
    set yt [track $chan $net]
    via2 $x $y $net
    wire m3 $x $y $x $yt 0.34 $net
    via2 $x $yt $net
    reach $chan $net $x
}

load vi_conv
box values 0 0 0 0

# ==== floor plan ====================================================================================
set trunks {VDD VSS ICTL ND XN VBP VBC NK Q B1N BAND1 VPK}
set x_trunk0 1.0
set i 0
foreach n $trunks { set XT($n) [expr {$x_trunk0 + $i * 0.7}]; incr i }
set x0 [expr {$x_trunk0 + [llength $trunks] * 0.7 + 1.2}]   ;# the ring's left edge
set xd [expr {$x0 + 1.5}]                                  ;# devices from here

# ---- E2: switches (one 5.71 um finger at L 0.15 for each unit of the leg) --------------------------
set y_ring_bottom 1.0
set sw_w 5.71
set yE2 [expr {$y_ring_bottom + 1.0 + $sw_w / 2.0 + 0.39}]
set y_ch5 [expr {$yE2 + $sw_w / 2.0 + 0.39 + 0.8}]
set top_ch5 [channel ch5 $y_ch5 {VDD B1N BAND0 NS1 NS0 NSX NSD}]
channel ch6 $y_ring_bottom {VSS}
set x $xd
foreach {name units net gate} {MS1 6 NS1 BAND0  MS0 19 NS0 VDD  MSD 7 NSD VDD  MSX 4 NSX B1N} {
    set x [expr {$x + $units * 0.48 / 2.0}]
    mos $name n $sw_w 0.15 $units $x $yE2 alt
    set vss {}; set drn {}
    for {set j 0} {$j <= $units} {incr j} { if {$j % 2 == 0} { lappend vss $j } else { lappend drn $j } }
    bus $name VSS [yc $name -1.5] $vss
    bus $name $net [yc $name 1.5] $drn
    altbars $name
    set yg [gvia $name $gate [expr {[colx $name 0] - 0.15}]]
    drop $gate [expr {[colx $name 0] - 0.15}] $yg ch5
    drop $net [colx $name [lindex $drn [expr {[llength $drn] / 2}]]] [yc $name 1.5] ch5
    drop VSS [colx $name [lindex $vss 0]] [yc $name -1.5] ch6
    if {[llength $vss] > 2} { drop VSS [colx $name [lindex $vss end]] [yc $name -1.5] ch6 }
    set x [expr {$x + $units * 0.48 / 2.0 + 2.0}]
}

# ---- E1: output mirror units ---------------------------------------------------------------------
set mu 2.14
set yE1c [expr {$top_ch5 + 0.8 + $mu / 2.0 + 0.2}]
set yE1 [expr {$yE1c + 0.155}]
set y_drain [expr {$yE1c + 0.7}]
set y_sa $yE1c
set y_sb [expr {$yE1c - 0.7}]
# legs in pairs that share a source row: O base, P BAND0 leg, D diode, X diode leg
# left ICTL diffusion: 12 units; the diode's: 11; right ICTL diffusion: 13
set mirror {
    ML {O O P O O O} ICTL 0
    MD {D X D X D}   ND   1
    MR {O P O O P O} ICTL 1
}
set leg_src {O NS0 P NS1 D NSD X NSX}
set leg_track [list NS0 $y_sa NS1 $y_sb NSD $y_sa NSX $y_sb]
set x [expr {$xd + 0.5}]
set gate_ends {}
foreach {name pairs drain single} $mirror {
    set units [expr {2 * [llength $pairs] + $single}]
    set nf [expr {$units + 2}]
    set x [expr {$x + $nf * 1.04 / 2.0}]
    mos $name n $mu 0.75 $nf $x $yE1 top
    # rows: 0 and 1 the drain, then each pair's source between two drain rows; a single unit last,
    # its source on the last inner row, which its dummy's outer row repeats
    set rows(drain) {0 1}
    array unset src
    set j 1
    foreach leg $pairs {
        lappend src([dict get $leg_src $leg]) [expr {$j + 1}]
        lappend rows(drain) [expr {$j + 2}]
        incr j 2
    }
    if {$single} {
        set net_single [dict get $leg_src [expr {$drain eq "ND" ? "D" : "O"}]]
        lappend src($net_single) [expr {$j + 1}] [expr {$j + 2}]
    } else {
        lappend rows(drain) [expr {$j + 1}]
    }
    bus $name $drain $y_drain $rows(drain)
    foreach n [array names src] { bus $name $n [dict get $leg_track $n] $src($n) }
    # sources down into the channel below, at their first and last rows
    foreach n [array names src] {
        drop $n [colx $name [lindex $src($n) 0]] [dict get $leg_track $n] ch5
        if {[llength $src($n)] > 1} { drop $n [colx $name [lindex $src($n) end]] [dict get $leg_track $n] ch5 }
    }
    bar $name 1 [expr {$nf - 2}]
    dtie $name 0
    dtie $name [expr {$nf - 1}]
    # dummies: the left one's rows are both the drain's; the right one repeats its inner row
    lappend gate_ends [gatex $name 1] [gatex $name [expr {$nf - 2}]]
    foreach g [list 2 [expr {$nf - 3}]] { via1 [gatex $name $g] [expr {[dv $name padtop] + 0.1}] ND }
    set x [expr {$x + $nf * 1.04 / 2.0 + 1.3}]
}
set x_mirror_right [expr {$x - 1.3}]
# gate line on metal 2 above the bars, joined to the diode's drain row
set y_gline [expr {[dv MD padtop] + 0.6}]
wire m2 [expr {[lindex $gate_ends 0] - 0.3}] $y_gline [expr {[lindex $gate_ends end] + 0.3}] $y_gline 0.3 ND
foreach name {ML MD MR} {
    foreach g [list 2 [expr {[dv $name nf] - 3}]] {
        wire m2 [gatex $name $g] [expr {[dv $name padtop] + 0.1}] [gatex $name $g] $y_gline 0.3 ND
    }
}
set xj [colx MD 3]
wire m2 $xj $y_drain $xj $y_gline 0.3 ND

set y_ch4 [expr {$y_gline + 0.9}]
set top_ch4 [channel ch4 $y_ch4 {ICTL ND VSS}]
drop ND [colx MD 7] $y_gline ch4
drop ICTL [colx ML 5] $y_drain ch4
drop ICTL [colx MR 5] $y_drain ch4

# ---- D: IBIAS row, 25 units of W 8 L 2 and a dummy at each end ------------------------------------
set bw 8
set yDc [expr {$top_ch4 + 0.8 + $bw / 2.0}]
set yD [expr {$yDc + 0.155}]
# pairs sharing a drain row, then XMBK's single unit
set ib_pairs {BP T1 T2 B BC T2 T1 BP B T1 T2 BP}
set ib_net {B IBIAS BK VPK T1 SP T2 SN BP KBP BC VBC}
set ib_track [list IBIAS 3 VBC 2 KBP 1 SP 0 SN -1 VPK -2 VSS -3]
set nf 27
set xD [expr {$xd + $nf * 2.29 / 2.0}]
mos MB n $bw 2 $nf $xD $yD top
array unset drows
set vss {0 1}
set j 1
foreach p $ib_pairs {
    lappend drows([dict get $ib_net $p]) [expr {$j + 1}]
    lappend vss [expr {$j + 2}]
    incr j 2
}
lappend drows(VPK) 26 27
foreach n [concat VSS [array names drows]] {
    set rowlist [expr {$n eq "VSS" ? $vss : $drows($n)}]
    bus MB $n [yc MB [dict get $ib_track $n]] $rowlist
}
bar MB 1 25
dtie MB 0
dtie MB 26
# gate to the diode's drain: the bar's via over one of XMB's rows
set xg [colx MB [lindex $drows(IBIAS) 0]]
via1 $xg [expr {[dv MB padtop] + 0.1}] IBIAS
wire m2 $xg [expr {[dv MB padtop] + 0.1}] $xg [yc MB 3] 0.3 IBIAS
set y_ch3 [expr {[dv MB padtop] + 0.9}]
set top_ch3 [channel ch3 $y_ch3 {VBC VPK SP SN KBP IBIAS VSS ICTL B1N QS}]
# VSS down; the drains up, each at its own row
drop VSS [colx MB 1] [yc MB -3] ch4
drop VSS [colx MB 25] [yc MB -3] ch4
foreach n {IBIAS VBC KBP SP SN VPK} k {0 0 2 1 1 0} {
    set r [lindex $drows($n) $k]
    drop $n [colx MB $r] [yc MB [dict get $ib_track $n]] ch3
}
drop SP [colx MB [lindex $drows(SP) end]] [yc MB 0] ch3
drop SN [colx MB [lindex $drows(SN) end]] [yc MB -1] ch3

# ---- C: input pair, XRD, NK cascode, start-up, inverter --------------------------------------------
# XRD folded once, between the B halves; SP at its left head, SN at its right
set rd_half 3.4
set yCc [expr {$top_ch3 + 0.8 + $rd_half + 0.3}]
set x [expr {$xd + 1.3}]
set ph 5
foreach {name half} {PA1 A PB1 B RD R PB2 B PA2 A} {
    if {$half eq "R"} {
        set x [expr {$x + 2.0}]
        lassign [snake sky130_fd_pr__res_high_po_1p41 3.59 2 $x $yCc] xa ya xb yb
        via1 $xa $ya SP
        drop SP $xa $ya ch3
        via1 $xb $yb SN
        drop SN $xb $yb ch3
        set x [expr {$x + 2.8}]
        continue
    }
    set x [expr {$x + 0.9}]
    mos $name n $ph 0.5 2 $x [expr {$yCc + 0.155}] top
    set s [expr {$half eq "A" ? "SP" : "SN"}]
    set d [expr {$half eq "A" ? "VDD" : "XN"}]
    set g [expr {$half eq "A" ? "VCP" : "VCN"}]
    bus $name $s [yc $name -1.4] {0 2}
    bus $name $d [yc $name 1.4] {1}
    bar $name 0 1
    drop $s [colx $name 0] [yc $name -1.4] ch3
    wire m2 [colx $name 1] [yc $name 1.4] [expr {[colx $name 1] + 0.6}] [yc $name 1.4] 0.32 $d
    drop $d [expr {[colx $name 1] + 0.6}] [yc $name 1.4] ch2
    set yg [gvia $name $g [gatex $name 0]]
    drop $g [gatex $name 0] $yg ch2
    set x [expr {$x + 1.7}]
}
# NK cascode XMKP: rows KBP, VBP alternately, gate NK
set x [expr {$x + 2.0}]
mos MKP n 4 0.5 4 $x [expr {$yCc + 0.155}] top
bus MKP KBP [yc MKP -1] {0 2 4}
bus MKP VBP [yc MKP 1] {1 3}
bar MKP 0 3
drop KBP [colx MKP 0] [yc MKP -1] ch3
drop VBP [colx MKP 3] [yc MKP 1] ch2
set yg [gvia MKP NK [gatex MKP 0]]
drop NK [gatex MKP 0] $yg ch2
# start-up pull-down XMQ4: rows VSS, QS, gate IBIAS
set x [expr {$x + 5.0}]
mos MQ4 n 6 0.5 4 $x [expr {$yCc + 0.155}] top
bus MQ4 VSS [yc MQ4 -1.5] {0 2 4}
bus MQ4 QS [yc MQ4 1.5] {1 3}
bar MQ4 0 3
drop VSS [colx MQ4 4] [yc MQ4 -1.5] ch3
drop QS [colx MQ4 3] [yc MQ4 1.5] ch3
set yg [gvia MQ4 IBIAS [gatex MQ4 1]]
drop IBIAS [gatex MQ4 1] $yg ch3
# single-finger devices: MQ3 (QS | VBP, gate Q), MQ2 (VSS | Q, gate ND), MQ5 (VSS | ICTL, gate Q),
# MNK (VSS | NK diode, L 2)
set x [expr {$x + 4.0}]
foreach {name w l s d g} {MQ3 2 0.5 QS VBP Q  MQ2 2 0.5 VSS Q ND  MQ5 2 0.5 VSS ICTL Q  MNK 1 2 VSS NK NK} {
    mos $name n $w $l 1 $x [expr {$yCc + 0.155}] top
    set dy [expr {$w > 1.5 ? 0.8 : 0}]
    bus $name $s [yc $name -$dy] {0}
    bus $name $d [yc $name $dy] {1}
    set chs [expr {$s eq "QS" || $s eq "VSS" ? "ch3" : "ch2"}]
    set chd [expr {$d eq "ICTL" ? "ch3" : "ch2"}]
    drop $s [colx $name 0] [yc $name -$dy] $chs
    # the drain on metal 2 to the right first, clear of the gate's via
    wire m2 [colx $name 1] [yc $name $dy] [expr {[colx $name 1] + 0.7}] [yc $name $dy] 0.3 $d
    drop $d [expr {[colx $name 1] + 0.7}] [yc $name $dy] $chd
    set yg [gvia $name $g [gatex $name 0]]
    drop $g [gatex $name 0] $yg ch2
    set x [expr {$x + ($l > 1 ? 4.0 : 3.2)}]
}
# inverter's NMOS XBIN: VSS | B1N, gate BAND1
mos MBN n 0.5 0.15 1 $x [expr {$yCc + 0.155}] top
bus MBN B1N [yc MBN] {1}
bus MBN VSS [yc MBN -0.9] {0}
wire m2 [colx MBN 0] [yc MBN -0.9] [expr {[colx MBN 0] - 0.9}] [yc MBN -0.9] 0.3 VSS
drop VSS [expr {[colx MBN 0] - 0.9}] [yc MBN -0.9] ch3
drop B1N [colx MBN 1] [yc MBN] ch3
set yg [gvia MBN BAND1 [gatex MBN 0] top 0.25]
wire m3 [gatex MBN 0] $yg [expr {[gatex MBN 0] - 1.0}] $yg 0.34 BAND1
drop BAND1 [expr {[gatex MBN 0] - 1.0}] $yg ch2
set x_c_right [expr {$x + 1.5}]

# VSS ring round C, D and E, and tap lines in the channels between them (no n-diffusion 15 um from a tap)
proc ptap_line {x1 x2 y} {
    box values ${x1}um [expr {$y - 0.085}]um ${x2}um [expr {$y + 0.085}]um
    paint li
    box values [expr {$x1 + 0.3}]um [expr {$y - 0.085}]um [expr {$x2 - 0.3}]um [expr {$y + 0.085}]um
    paint psc
    box values ${x1}um [expr {$y - 0.085}]um ${x2}um [expr {$y + 0.085}]um
    paint psd
}
set y_ring_top [expr {$yCc + $rd_half + 1.0}]
set x_ring_right [expr {max($x_c_right, [colx MB 27] + 1.5, $x_mirror_right + 1.5)}]
box values ${x0}um ${y_ring_bottom}um ${x_ring_right}um ${y_ring_top}um
sky130::subconn_guard_draw
foreach y [list $y_ring_bottom $y_ring_top] {
    rect mcon [expr {$x0 + 0.5}] [expr {$y - 0.085}] [expr {$x_ring_right - 0.5}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.4}] [expr {$y - 0.17}] [expr {$x_ring_right - 0.4}] [expr {$y + 0.17}]
    for {set xv [expr {$x0 + 1.0}]} {$xv < $x_ring_right - 0.9} {set xv [expr {$xv + 2.0}]} { via1 $xv $y VSS }
}
reach ch6 VSS [expr {$x_ring_right - 0.4}]
foreach chan {ch3 ch4 ch5} first {VBC ICTL VDD} {
    ptap_line [expr {$x0 + 0.085}] [expr {$x_ring_right - 0.085}] [expr {[track $chan $first] + 0.3}]
}
set top_ch2 [channel ch2 $y_ring_top {VSS VCP VCN VBP NK Q BAND1 VDD XN ND VBC}]
reach ch2 VSS [expr {$x_ring_right - 0.4}]
reach ch2 VSS [expr {$x0 + 0.4}]

# ---- B: cascodes in their own wells, RB, RS, MIMs ------------------------------------------------
set hB 8.7                                             ;# half the band's height
set yBc [expr {$top_ch2 + 0.8 + $hB}]
set x [expr {$xd + 2.0}]
foreach {name w nf s d} {MCP 6 4 YB VBP  MCB 4 2 XB VBC  MC 6 8 XN ND} {
    set x [expr {$x + $nf * 0.48 / 2.0 + 1.0}]
    mos $name p $w 0.15 $nf $x $yBc guard
    set srows {}; set drows_ {}
    for {set j 0} {$j <= $nf} {incr j} { if {$j % 2 == 0} { lappend srows $j } else { lappend drows_ $j } }
    set chs [expr {$s eq "XN" ? "ch2" : "ch1"}]
    set chd [expr {$d eq "VBP" ? "ch1" : "ch2"}]
    # the bus that goes up above the one that goes down
    set ys [yc $name [expr {($chs eq "ch1" && $chd eq "ch2" ? 1 : -1) * $w / 4.0}]]
    set yd [yc $name [expr {($chs eq "ch1" && $chd eq "ch2" ? -1 : 1) * $w / 4.0}]]
    bus $name $s $ys $srows
    bus $name $d $yd $drows_
    altbars $name
    # body on source: the ring's li to the first row
    rect li [expr {[colx $name 0] - 0.57}] [expr {$yBc - 0.3}] [colx $name 0] [expr {$yBc + 0.3}]
    drop $s [colx $name $nf] $ys $chs
    drop $d [colx $name 1] $yd $chd
    set yg [gvia $name VBC [expr {[colx $name 0] - 0.35}] bot]
    drop VBC [expr {[colx $name 0] - 0.35}] $yg ch2
    set x [expr {$x + $nf * 0.48 / 2.0 + 2.6}]
}
# RB (VDD at its left head, XB at its right) and RS (XN, VSS), folded
set x [expr {$x + 2.0}]
lassign [snake sky130_fd_pr__res_high_po_0p69 9.26 4 $x $yBc] xa ya xb yb
via1 $xa $ya VDD
drop VDD $xa $ya ch2
via1 $xb $yb XB
drop XB $xb $yb ch1
set x [expr {$x + 2.39 + 1.6 + 3.54}]
lassign [snake sky130_fd_pr__res_high_po_0p35 10.41 8 $x $yBc] xa ya xb yb
via1 $xa $ya XN
drop XN $xa $ya ch2
via1 $xb $yb VSS
drop VSS $xb $yb ch1
set x_rs_end [expr {$x + 3.54}]
# MIMs: XCXN beside RS (XN over VSS); XCBP over XCBC (VBP and VBC over VDD)
proc mim {side x y top bottom chan_top chan_bottom y_chan_top y_chan_bottom} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    place $cell $x $y
    # bottom plate: metal 3 from the plate's edge into its channel
    set xb [expr {$x + $side / 2.0}]
    set ye [expr {$y_chan_bottom > $y ? $y + $side / 2.0 : $y - $side / 2.0}]
    wire m3 $xb $ye $xb $y_chan_bottom 0.5 $bottom
    via2 $xb $y_chan_bottom $bottom
    reach $chan_bottom $bottom $xb
    # top plate: metal 4 out past the bottom plate's left edge, down to metal 3 1.34 um clear of the MIM
    set xv [expr {$x - $side / 2.0 - 0.93 - 1.6}]
    wire m4 $xv $y [expr {$x - $side / 2.0}] $y 0.5
    via3 $xv $y $top
    wire m3 $xv $y $xv $y_chan_top 0.34 $top
    via2 $xv $y_chan_top $top
    reach $chan_top $top $xv
}
set s_xn 9.35
set x [expr {$x_rs_end + 2.6 + 0.93 + $s_xn / 2.0}]
set y_ch1 [expr {$yBc + $hB + 0.8}]
set top_ch1 [channel ch1 $y_ch1 {XB VSS YB VBP XN VPK NK Q B1N BAND1 VDD}]
mim $s_xn $x $yBc XN VSS ch2 ch1 [track ch2 XN] [track ch1 VSS]
set x [expr {$x + $s_xn / 2.0 + 0.93 + 3.5 + 0.93 + 5.0}]
mim 10 $x [expr {$yBc + $hB - 5.4}] VBP VDD ch1 ch2 [track ch1 VBP] [track ch2 VDD]
mim 5 [expr {$x - 2.5}] [expr {$yBc - $hB + 2.9}] VBC VDD ch2 ch2 [track ch2 VBC] [track ch2 VDD]

# ---- A: fold PMOS row and the VDD-bodied PMOS, one n-well ------------------------------------------
set y_nwell_bottom $top_ch1
set pw 8
set yAc [expr {$y_nwell_bottom + 1.3 + $pw / 2.0}]
set yA [expr {$yAc + 0.18}]
# pairs sharing a drain row: S for MPS, B for MPB (5 pairs centred); MPS's odd unit last
set pa_pairs {S S B S S S B S S S B S S S B S S S B S S}
set nf 45
set xA [expr {$xd + $nf * 1.29 / 2.0}]
mos MP p $pw 1 $nf $xA $yA top
set vdd {0 1}; set yb {}; set xn {}
set j 1
foreach p $pa_pairs {
    if {$p eq "B"} { lappend yb [expr {$j + 1}] } else { lappend xn [expr {$j + 1}] }
    lappend vdd [expr {$j + 2}]
    incr j 2
}
lappend xn 44 45
bus MP VDD [yc MP -2.5] $vdd
bus MP YB [yc MP 2.5] $yb
bus MP XN [yc MP 0.5] $xn
bar MP 1 43
dtie MP 0
dtie MP 44
foreach k {0 10 20 30 40} { drop VDD [colx MP [lindex $vdd [expr {$k / 2 + 1}]]] [yc MP -2.5] ch1 }
drop YB [colx MP [lindex $yb 0]] [yc MP 2.5] ch1
drop XN [colx MP [lindex $xn 0]] [yc MP 0.5] ch1
drop XN [colx MP [lindex $xn end]] [yc MP 0.5] ch1
set yg [gvia MP VBP [gatex MP 16]]
drop VBP [gatex MP 16] $yg ch1
set x [expr {[colx MP 45] + 2.0}]
# XMPK (VPK diode), XMPK2 (NK), XMQ1 (Q): sources VDD, gates VPK; XBIP: B1N, gate BAND1
foreach {name w l d g} {MPK 4 0.5 VPK VPK  MPK2 4 0.5 NK VPK  MQ1 1 0.5 Q VPK} {
    mos $name p $w $l 1 $x $yA top
    bus $name VDD [yc $name [expr {$w > 1 ? -1 : 0}]] {0}
    bus $name $d [yc $name [expr {$w > 1 ? 1 : 0}]] {1}
    drop VDD [colx $name 0] [yc $name [expr {$w > 1 ? -1 : 0}]] ch1
    drop $d [colx $name 1] [yc $name [expr {$w > 1 ? 1 : 0}]] ch1
    set yg [gvia $name $g [expr {[gatex $name 0] + 0.3}]]
    wire m3 [expr {[gatex $name 0] + 0.3}] $yg [expr {[gatex $name 0] + 1.2}] $yg 0.34 $g
    drop $g [expr {[gatex $name 0] + 1.2}] $yg ch1
    set x [expr {$x + 3.0}]
}
mos MBP p 1 0.15 1 $x $yA top
bus MBP B1N [yc MBP] {1}
bus MBP VDD [yc MBP -0.9] {0}
wire m2 [colx MBP 0] [yc MBP -0.9] [expr {[colx MBP 0] - 0.9}] [yc MBP -0.9] 0.3 VDD
drop VDD [expr {[colx MBP 0] - 0.9}] [yc MBP -0.9] ch1
drop B1N [colx MBP 1] [yc MBP] ch1
set yg [gvia MBP BAND1 [gatex MBP 0]]
wire m3 [gatex MBP 0] $yg [expr {[gatex MBP 0] + 0.9}] $yg 0.34 BAND1
drop BAND1 [expr {[gatex MBP 0] + 0.9}] $yg ch1
set x_a_right [expr {$x + 1.5}]
set y_nwell_top [expr {[dv MP padtop] + 1.3}]
box values ${x0}um ${y_nwell_bottom}um ${x_a_right}um ${y_nwell_top}um
sky130::nwell_draw
rect mcon [expr {$x0 + 0.5}] [expr {$y_nwell_bottom - 0.085}] [expr {$x_a_right - 0.5}] [expr {$y_nwell_bottom + 0.085}]
rect m1 [expr {$x0 + 0.4}] [expr {$y_nwell_bottom - 0.17}] [expr {$x_a_right - 0.4}] [expr {$y_nwell_bottom + 0.17}]
for {set xv [expr {$x0 + 1.0}]} {$xv < $x_a_right - 0.9} {set xv [expr {$xv + 2.0}]} { via1 $xv $y_nwell_bottom VDD }
reach ch1 VDD [expr {$x_a_right - 0.4}]
reach ch1 VDD [expr {$x0 + 0.4}]

# ---- tracks and trunks ---------------------------------------------------------------------------
foreach d $drops { drop_now {*}$d }
foreach key [array names T] {
    lassign [split $key ,] chan net
    if {![info exists E($chan,$net)]} { puts "Error: track $net in $chan has no drop"; continue }
    lassign $E($chan,$net) a b
    if {[info exists XT($net)]} {
        set a [expr {min($a, $XT($net))}]
        via2 $XT($net) $T($key) $net
        lappend trunk_y($net) $T($key)
    }
    set rail [expr {$key in {ch1,VDD ch2,VSS ch6,VSS} ? 0.5 : 0.3}]
    wire m2 [expr {$a - 0.2}] $T($key) [expr {$b + 0.2}] $T($key) $rail $net
}
foreach net [array names trunk_y] {
    set ys $trunk_y($net)
    wire m3 $XT($net) [tcl::mathfunc::min {*}$ys] $XT($net) [tcl::mathfunc::max {*}$ys] 0.34 $net
}

# ---- ports ---------------------------------------------------------------------------------------
label_port VDD metal2 [expr {$x0 + 2.0}] $y_nwell_bottom 1
label_port VSS metal2 [expr {$x0 + 2.0}] $y_ring_bottom 2
label_port VCP metal2 [expr {[lindex $E(ch2,VCP) 0] - 0.1}] [track ch2 VCP] 3
label_port VCN metal2 [expr {[lindex $E(ch2,VCN) 0] - 0.1}] [track ch2 VCN] 4
label_port BAND0 metal2 [expr {[lindex $E(ch5,BAND0) 0] - 0.1}] [track ch5 BAND0] 5
label_port BAND1 metal3 $XT(BAND1) [track ch2 BAND1] 6
label_port IBIAS metal2 [expr {[lindex $E(ch3,IBIAS) 0] - 0.1}] [track ch3 IBIAS] 7
label_port ICTL metal3 $XT(ICTL) [track ch4 ICTL] 8

# ---- write ---------------------------------------------------------------------------------------
select top cell
file mkdir $out
gds write $out/vi_conv.gds
puts "vi_conv: [box values] (internal units, 0.005 um)"
quit -noprompt
