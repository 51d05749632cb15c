# nq_load layout: rppd loads, weak-inversion sinks under common-mode feedback, pMOS output followers
# (IHP SG13G2, sg13_lv). Writes build/layout/nq_load.mag and build/layout/nq_load.gds (make layout).
#
# Floorplan, north to south, mirrored about x = 0 but for the boost Mkb, Mjb (outp side west, outn side east):
#
#   R   ten rppd segments  D A B B A B A A B D  (A outp, B outn, D dummies on vss)
#   S   sinks M1/M2, one row of ten 10/2 um fingers  D A A B B B B A A D  in a p+ ring on vss;
#       C1 (west) and C2 (east) over them, bottom plates on vsink
#   N   M11, dummy, M9 M10 (shared source), dummy; p+ ring shared with S; Mjb under M11
#       well vdd west of N: Mkb, the sink-line boost source
#   P1  well tpa: dummy, M5 M6, dummy  |  well tpb: dummy, M8 M7, dummy
#   P2  well vdd: M12 M3 | M4 M16
#   F   M20 in a well on vop  |  M21 in a well on von
#
# Every dummy has all its terminals on one net (vss, tpa or tpb). Metal3 tracks run along the rows, Metal4
# lines down the cell: outp and outn over segments 1 and 8 to the follower gates, vss spines at the sides,
# vsink on the axis, tpa and tpb from the MIM top plates (TopMetal1 tabs), vop and von to the south edge, vbp
# and vdd up from P2 to Mkb. Mkb's well makes the cell wider on the west than on the east.
#
# Ports, Metal3 rectangles that touch the bounding box, in um from the north edge on the axis (the script prints
# them; the cell is 29.88 x 72.70 um, from (-15.64, -72.70) to (14.24, 0)):
#   vdd   west    x  -15.640 ..  -15.040   y  -55.550 ..  -55.250
#   vss   south   x  -11.150 ..  -10.850   y  -72.700 ..  -72.100
#   outp  north   x   -6.450 ..   -6.150   y   -0.600 ..    0.000
#   outn  north   x    6.150 ..    6.450   y   -0.600 ..    0.000
#   vop   south   x   -8.150 ..   -7.850   y  -72.700 ..  -72.100
#   von   south   x    7.850 ..    8.150   y  -72.700 ..  -72.100
#   vbp   west    x  -15.640 ..  -15.040   y  -54.995 ..  -54.695
#   vcmr  west    x  -15.640 ..  -15.040   y  -50.560 ..  -50.260
#   pd    west    x  -15.640 ..  -15.040   y  -40.385 ..  -40.085
#   fs    west    x  -15.640 ..  -15.040   y  -44.410 ..  -44.110

set here [file dirname [file normalize [info script]]]
source [file join $here nq_common.tcl]
set out build/layout

# Devices (schematic sizes; W is the total width)
set r_w 1.0 ; set r_l 20.2                 ;# each load segment
set k_w 40  ; set k_l 2   ; set k_nf 4     ;# each sink
set c_w 8   ; set c_l 8                    ;# each MIM
set t_w 3   ; set t_l 0.5 ; set t_nf 3     ;# each CMFB tail
set s_w 2   ; set s_l 2                    ;# each sense device, one finger: a pair shares its source strip
set m_w 7.5 ; set m_l 1.5                  ;# each mirror device, one finger, as the sense devices
set z_w 1   ; set z_l 0.5 ; set z_nf 1     ;# sleep pull-down
set f_w 9   ; set f_l 0.5 ; set f_nf 9     ;# each follower source
set o_w 40  ; set o_l 0.3 ; set o_nf 4     ;# each output follower
set b_w 6   ; set b_l 0.5 ; set b_nf 6     ;# sink-line boost source Mkb
set j_w 1   ; set j_l 0.13 ; set j_nf 1    ;# boost switch Mjb

# Placement
set r_p 1.8       ;# segment pitch
set ring 0.7      ;# diffusion and poly to a tap ring's centre line
set gap 0.3       ;# diffusion between islands of one row (dummies)
set i_gap 0.6     ;# diffusion between unrelated devices of one row
set nw_gap 1.8    ;# wells on different nets (NW.b1)
set c_gap 0.6     ;# MIM bottom plates
set c_dy 0.3      ;# MIMs north of the sinks' centre: Via4 onto a plate 0.81 um from its MIM (MIM.i)
set j_dy 2.0      ;# Mjb's channel under M11's
set np_gap 0.6    ;# a well to a p+ ring's diffusion

# Routing
set wt 0.3        ;# tracks and lines: narrower than 0.39, so plain spacing (M2.e to M5.e)
set tp 0.6        ;# track pitch
set pad 0.6       ;# port length
set xo [expr {3.5 * $r_p}]   ;# outp and outn lines: over segments 1 and 8
set xsp 11.0      ;# vss spines
set xvo 8.0       ;# vop and von lines
set xcp 3.0       ;# vsink vias onto the MIM bottom plates

# --- device cells and their geometry ---
# Each device cell is placed by its channel's centre; G(name) holds x, y, finger width, l, nf of a placed device.
proc dev {cell type w l nf {extra {}}} {
    global D
    set wf [expr {$w / double($nf)}]
    nq::mos $cell $type [dict merge [list w $wf l $l nf $nf] $extra]
    select top cell
    select area [expr {$type eq "sg13_lv_nmos" ? "nfet" : "pfet"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set D($cell) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $wf $l $nf]
}
proc put {name cell x y} {
    global D G
    lassign $D($cell) cx cy wf l nf
    nq::place $cell [expr {$x - $cx}] [expr {$y - $cy}]
    set G($name) [list $x $y $wf $l $nf]
}
proc geo {name} { global G; return $G($name) }
# strip k, finger j, diffusion half width, gate contact line (side 1 top, -1 bottom)
proc sx {name k} { lassign [geo $name] x y wf l nf; expr {$x + ($k - $nf / 2.0) * ($l + 0.38)} }
proc fx {name j} { lassign [geo $name] x y wf l nf; expr {$x + ($j - ($nf - 1) / 2.0) * ($l + 0.38)} }
proc dhalf {l nf} { expr {$nf * ($l + 0.38) / 2.0 + 0.15} }
proc gy {name side} { lassign [geo $name] x y wf; expr {$y + $side * ($wf / 2.0 + 0.22)} }

proc via {k x y} { nq::crect via$k $x $y 0.2 0.2 }
# Via2 on strips k0, k0+2, ... up to k1 of a device onto a track at y
proc taps {name k0 k1 y} {
    for {set k $k0} {$k <= $k1} {incr k 2} { via 2 [sx $name $k] $y }
}
# Dummy gate joined to strip k on Metal2 at the top gate line (the gate pad and the strip's end)
proc tie_gate {name j k} {
    set xs [sx $name $k]
    set xf [fx $name $j]
    set y [gy $name 1]
    nq::rect m2 [expr {min($xs, $xf) - 0.1}] [expr {$y - 0.5}] [expr {max($xs, $xf) + 0.1}] [expr {$y + 0.145}]
}
# Gates under L 0.72 um: the generator's pads are under M2.d, so one Metal2 bar over all of them, starting
# 0.22 um beyond the strips (M2.b), above them or (side -1) below; its centre line is returned.
proc gbar2 {name {side 1}} {
    lassign [geo $name] x y wf l nf
    set yg [gy $name $side]
    set h [expr {max($l / 2.0 - 0.11, 0.25)}]
    set ya [expr {$yg - $side * 0.03}]
    set yb [expr {$yg + $side * 0.3}]
    nq::rect m2 [expr {[fx $name 0] - $h}] [expr {min($ya, $yb)}] [expr {[fx $name [expr {$nf - 1}]] + $h}] \
        [expr {max($ya, $yb)}]
    return [expr {$yg + $side * 0.135}]
}

# the strip and head assignments below are written out for these finger and segment counts
if {$k_nf != 4 || $o_nf != 4} { error "the sink and follower rows are drawn for four fingers a device" }
if {$j_nf != 1 || $b_nf % 2} { error "the boost is drawn for a one-finger Mjb and an even number of Mkb fingers" }

random seed 1    ;# repeatable GDS
dev nq_load_k sg13_lv_nmos [expr {2 * $k_w + 2 * $k_w / $k_nf}] $k_l [expr {2 * $k_nf + 2}]
dev nq_load_m sg13_lv_nmos [expr {2 * $m_w}] $m_l 2
dev nq_load_md sg13_lv_nmos $m_w $m_l 1
dev nq_load_z sg13_lv_nmos $z_w $z_l $z_nf {botc 0}
dev nq_load_s sg13_lv_pmos [expr {2 * $s_w}] $s_l 2
dev nq_load_sd sg13_lv_pmos $s_w $s_l 1
dev nq_load_t sg13_lv_pmos $t_w $t_l $t_nf {botc 0}
dev nq_load_f sg13_lv_pmos $f_w $f_l $f_nf {botc 0}
dev nq_load_o sg13_lv_pmos $o_w $o_l $o_nf {conn_gates 1}
dev nq_load_b sg13_lv_pmos $b_w $b_l $b_nf {topc 0}
dev nq_load_j sg13_lv_nmos $j_w $j_l $j_nf {topc 0 viagate 0}
load nq_load_r
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $r_w l $r_l guard 0 bar 0 doports 0]]
load nq_load_c
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $c_w l $c_l doports 0]]

# Head of a segment: centre of its Metal2 pad from the body's centre
set r_hy [expr {$r_l / 2.0 + 0.24}]

# --- rows, north to south (y = 0 is the north edge) ---
set y_n 0.0
set y_ht [expr {-(2 * $tp + $wt / 2 + 0.3 + $pad)}]   ;# top heads under tracks T1..T3 and the port ends
set yR [expr {$y_ht - $r_hy}]
set y_hb [expr {$yR - $r_hy}]
set ySr [expr {$y_hb - 2 * $tp}]                       ;# sinks' ring, north side

set k_nfa [expr {2 * $k_nf + 2}]
set k_wf [expr {$k_w / double($k_nf)}]
set yS [expr {$ySr - $k_wf / 2.0 - 0.37 - $ring}]
set xSr [expr {[dhalf $k_l $k_nfa] + $ring}]
set yNr [expr {$yS - ($ySr - $yS)}]                     ;# shared by S and N

set yN [expr {$yNr - $m_w / 2.0 - 0.37 - $ring}]
set yNb [expr {$yN - $m_w / 2.0 - 0.37 - $ring}]

set s_dh [dhalf $s_l 2]
set sd_dh [dhalf $s_l 1]
set xg [expr {-($nw_gap / 2 + 0.46 + $ring + $s_dh + $gap + 2 * $sd_dh)}]   ;# centre of the tpa pair
set xPr [expr {$s_dh + $gap + 2 * $sd_dh + $ring}]       ;# its ring's half width
set yP1r [expr {$yNb - 0.15 - 0.6 - 0.46}]
set yP1 [expr {$yP1r - $s_w / 2.0 - 0.37 - $ring}]
set yP1b [expr {$yP1 - $s_w / 2.0 - 0.37 - $ring}]

set yP2r [expr {$yP1b - 0.46 - $nw_gap - 0.46}]
set yP2 [expr {$yP2r - 1.02 - $ring}]
set yP2b [expr {$yP2 - 0.5 - 0.18 - $ring}]

set yFr [expr {$yP2b - 0.46 - $nw_gap - 0.46}]
set o_wf [expr {$o_w / double($o_nf)}]
set yF [expr {$yFr - $o_wf / 2.0 - 0.37 - $ring}]
set yFb [expr {$yF - $o_wf / 2.0 - 0.37 - $ring}]
set y_s [expr {$yFb - 0.46 - 0.3}]

# --- placement ---
load nq_load_h
for {set i 0} {$i < 10} {incr i} {
    nq::place nq_load_r [expr {($i - 4.5) * $r_p}] $yR
}
put K nq_load_k 0 $yS
set xc [expr {$c_w / 2.0 + 0.6 + $c_gap / 2}]   ;# bottom plates 0.6 um beyond the MIM
nq::place nq_load_c [expr {-$xc}] [expr {$yS + $c_dy}]
nq::place nq_load_c $xc [expr {$yS + $c_dy}]

# N: M11, dummy, M9 M10, dummy
set m_dh [dhalf $m_l 2]
set md_dh [dhalf $m_l 1]
set z_dh [dhalf $z_l $z_nf]
put M nq_load_m 0 $yN
put ND1 nq_load_md [expr {-$m_dh - $gap - $md_dh}] $yN
put ND2 nq_load_md [expr {$m_dh + $gap + $md_dh}] $yN
put Z nq_load_z [expr {-$m_dh - $gap - 2 * $md_dh - $i_gap - $z_dh}] $yN
set xNw [expr {-$m_dh - $gap - 2 * $md_dh - $i_gap - 2 * $z_dh - $ring}]
set xNe [expr {$m_dh + $gap + 2 * $md_dh + $ring}]
put J nq_load_j [lindex [geo Z] 0] [expr {$yN - $j_dy}]

# Mkb west of N, its drains on the track of Mjb's drain, its gate below
set b_wf [expr {$b_w / double($b_nf)}]
set b_dh [dhalf $b_l $b_nf]
set yVk [expr {$yN - $j_dy + 0.2}]
set yB [expr {$yVk + 0.3}]
set xBe [expr {$xNw - 0.15 - $np_gap - 0.46}]
set xB [expr {$xBe - $ring - $b_dh}]
set xBw [expr {$xB - $b_dh - $ring}]
set yBr [expr {$yB + $b_wf / 2.0 + 0.18 + $ring}]
set yBb [expr {$yB - $b_wf / 2.0 - 0.52 - $ring}]
put B nq_load_b $xB $yB

# P1: tpa well west, tpb well east
foreach {s w} {-1 a 1 b} {
    put S$w nq_load_s [expr {$s * -$xg}] $yP1
    put SD${w}1 nq_load_sd [expr {$s * -$xg - $s_dh - $gap - $sd_dh}] $yP1
    put SD${w}2 nq_load_sd [expr {$s * -$xg + $s_dh + $gap + $sd_dh}] $yP1
}

# P2: M12 M3 | M4 M16
set t_dh [dhalf $t_l $t_nf]
set f_dh [dhalf $f_l $f_nf]
set xt [expr {$i_gap / 2 + $t_dh}]
set xf [expr {$i_gap / 2 + 2 * $t_dh + $i_gap + $f_dh}]
put T3 nq_load_t [expr {-$xt}] $yP2
put T4 nq_load_t $xt $yP2
put F12 nq_load_f [expr {-$xf}] $yP2
put F16 nq_load_f $xf $yP2
set xP2r [expr {$xf + $f_dh + $ring}]

# F: followers under the outp and outn lines
put O20 nq_load_o [expr {-$xo}] $yF
put O21 nq_load_o $xo $yF
set xOr [expr {[dhalf $o_l $o_nf] + $ring}]

flatten nq_load
load nq_load
foreach c {nq_load_h nq_load_r nq_load_c nq_load_k nq_load_m nq_load_md nq_load_z nq_load_s nq_load_sd \
    nq_load_t nq_load_f nq_load_o nq_load_b nq_load_j} { cellname delete $c }

# --- rings and wells ---
nq::ring [expr {-$xSr}] $yNr $xSr $ySr psd psc
nq::ring $xNw $yNb $xNe $yNr psd psc
foreach {s w} {-1 a 1 b} {
    set a [expr {$s * -$xg - $xPr}]
    set b [expr {$s * -$xg + $xPr}]
    nq::ring $a $yP1b $b $yP1r nsd nsc nwell
    set xP1($w) [list $a $b]
}
nq::ring [expr {-$xP2r}] $yP2b $xP2r $yP2r nsd nsc nwell
foreach s {-1 1} {
    nq::ring [expr {$s * $xo - $xOr}] $yFb [expr {$s * $xo + $xOr}] $yFr nsd nsc nwell
}
nq::ring $xBw $yBb $xBe $yBr nsd nsc nwell
if {$yBb - 0.46 < $yP1r + 0.46 + $nw_gap || $yBr + 0.46 > $yNr - 0.15 - $np_gap} {
    error "Mkb's well does not fit between the sinks' ring and the sense pairs' wells"
}

# Cell edges: ports reach them
set x_e [expr {max($xSr + 0.15, -$xg + $xPr + 0.46, $xP2r + 0.46, $xsp + $wt / 2)}]
set x_w [expr {min(-$x_e, $xBw - 0.46)}]

# --- R: load segments ---
# A at 1 4 6 7, B (mirror image) at 8 5 3 2. Chains: outp 1 top, 1-4 bottom, 4-6 top, 6-7 bottom, 7 top vss.
proc rx {i} { global r_p; expr {($i - 4.5) * $r_p} }
set yT1 $y_ht
set yT2 [expr {$y_ht + $tp}]
set yT3 [expr {$y_ht + 2 * $tp}]
set yB1 $y_hb
set yB2 [expr {$y_hb - $tp}]
# head i joined to a track at y: Via2 on the pad or a Metal2 stub to the track
proc head {i yh y} {
    set x [rx $i]
    if {$y != $yh} { nq::vline m2 $x $yh $y }
    via 2 $x $y
}
foreach {i j yt} [list 4 6 $yT1 3 5 $yT2] {
    head $i $y_ht $yt ; head $j $y_ht $yt
    nq::hline m3 [rx $i] [rx $j] $yt
}
foreach i {0 2 7 9} { head $i $y_ht $yT3 }
nq::hline m3 [expr {-$xsp}] $xsp $yT3
foreach {i j yb} [list 1 4 $yB1 8 5 $yB1 2 3 $yB2 7 6 $yB2] {
    head $i $y_hb $yb ; head $j $y_hb $yb
    nq::hline m3 [rx $i] [rx $j] $yb
}
# dummies: both heads on vss
foreach i {0 9} { nq::vline m2 [rx $i] $y_hb $y_ht }
# outp, outn: Metal4 from the north edge over segments 1 and 8, onto their top heads
foreach x [list [expr {-$xo}] $xo] {
    nq::stack $x $y_ht 2 4
    nq::stack $x [expr {$y_n - $pad / 2}] 3 4
}
# vss spines from T3 to the followers' row
foreach x [list [expr {-$xsp}] $xsp] { via 3 $x $yT3 }

# --- S: sinks ---
# strips 0 1 3 5 7 9 10 on vss, 2 and 8 outp, 4 and 6 outn; fingers 0 and 9 are dummies
set yKv $yS
set yKp [expr {$yS + 2 * $tp}]
set yKn [expr {$yS - 2 * $tp}]
taps K 0 0 $yKv ; taps K 1 9 $yKv ; taps K 10 10 $yKv
taps K 2 2 $yKp ; taps K 8 8 $yKp
taps K 4 6 $yKn
tie_gate K 0 0
tie_gate K 9 10
nq::hline m3 [expr {-$xSr}] $xSr $yKv
foreach x [list [expr {-$xSr}] $xSr] { nq::stack $x $yKv 1 3 }
foreach x [list [expr {-$xsp}] $xsp] { via 3 $x $yKv }
set xk [expr {max([sx K 8], $xo)}]
nq::hline m3 [expr {-$xk}] $xk $yKp
nq::hline m3 [expr {-$xk}] $xk $yKn
via 3 [expr {-$xo}] $yKp
via 3 $xo $yKn
# vsink: gate bar over fingers 1 to 8, onto both bottom plates and down the axis
set yKg [gy K 1]
nq::hline m3 [fx K 1] [fx K 8] $yKg
for {set j 1} {$j <= 8} {incr j} { via 2 [fx K $j] $yKg }
foreach x [list [expr {-$xcp}] $xcp] {
    nq::stack $x $yKg 3 5
    nq::rect m5 [expr {$x - 0.31}] [expr {$yS + $c_dy + $c_l / 2.0 + 0.3}] [expr {$x + 0.31}] [expr {$yKg + 0.31}]
}
via 3 0 $yKg
# tpa, tpb: TopMetal1 tabs from the top plates south, TopVia1 1.17 um from the plates' contacts (MIM.c + MIM.d
# + M5.b) onto Metal5
set yTv [expr {$yS + $c_dy - ($c_l / 2.0 - 0.2) - 1.17 - 0.31}]
foreach x [list [expr {-$xc}] $xc] {
    nq::rect m6 [expr {$x - 0.82}] [expr {$yTv - 0.63}] [expr {$x + 0.82}] [expr {$yS + $c_dy - $c_l / 2.0 + 1}]
    nq::crect via5 $x $yTv 0.62 0.62
    via 4 $x $yTv
}

# --- N: M11, mirror, dummies ---
set yNv [expr {$yN + 0.3}]
set yNs [expr {$yN - 0.3}]
set yNm [expr {$yN + 1.5}]
taps M 1 1 $yNv
taps M 2 2 $yNs
taps M 0 0 $yNm
foreach d {ND1 ND2} { taps $d 0 0 $yNv ; taps $d 1 1 $yNv ; tie_gate $d 0 0 }
taps Z 0 0 $yNv
taps Z 1 1 $yNs
nq::hline m3 $xNw $xNe $yNv
foreach x [list $xNw $xNe] { nq::stack $x $yNv 1 3 }
nq::hline m3 [sx Z 1] [sx M 2] $yNs
via 3 0 $yNs
# mirror gates and drain M9 (vmir)
set yNg [gy M 1]
nq::hline m3 [sx M 0] [fx M 1] $yNg
foreach j {0 1} { via 2 [fx M $j] $yNg }
set xvm [sx M 0]
nq::crect m3 $xvm $yNm 0.4 0.4
# pd: M11 gate to the west edge
set yZg [gbar2 Z]
via 2 [fx Z 0] $yZg
nq::hline m3 $x_w [fx Z 0] $yZg
# boost: Mjb drain (strip 0) to Mkb's drains on vkb, its source onto the vsink axis, its gate to the west edge
# (fs). Its strips are staggered and short: a Via2 0.2 um off the centre keeps inside each. Its gate pad is on
# Metal1 alone, a Metal2 pad there would be 0.175 um from strip 1 (M2.b): Metal1 down to a stack below.
set yJs [expr {$yN - $j_dy - 0.2}]
taps J 0 0 $yVk
taps J 1 1 $yJs
nq::hline m3 [sx J 1] 0 $yJs
via 3 0 $yJs
set yJp [gy J -1]
set yJg [expr {$yJp - 0.45}]
nq::rect m1 [expr {[fx J 0] - 0.15}] [expr {$yJg - 0.15}] [expr {[fx J 0] + 0.15}] $yJp
nq::stack [fx J 0] $yJg 1 3
nq::hline m3 $x_w [fx J 0] $yJg
# Mkb: sources and well on vdd, drains on vkb, gate bar below on vbp
set yBv [expr {$yB + 0.3}]
taps B 0 $b_nf $yBv
taps B 1 [expr {$b_nf - 1}] $yVk
nq::hline m3 $xBw $xBe $yBv
foreach x [list $xBw $xBe] { nq::stack $x $yBv 1 3 }
nq::hline m3 [sx B 1] [sx J 0] $yVk
set yBg [gbar2 B -1]
via 2 [fx B 2] $yBg
set xBg [fx B 1]
set xBd [fx B [expr {$b_nf - 1}]]
nq::hline m3 $xBg [fx B 2] $yBg

# --- P1: sense pairs ---
# west: strip 0 vmir (M5), 1 tpa, 2 vsink (M6); east mirrored: strip 2 vmir (M7), 0 vsink (M8)
set yPm [expr {$yP1 + $tp}]
set yPt $yP1
set yPs [expr {$yP1 - $tp}]
foreach {w s} {a -1 b 1} {
    set km [expr {$s < 0 ? 0 : 2}]
    set kv [expr {2 - $km}]
    taps S$w $km $km $yPm
    taps S$w 1 1 $yPt
    taps S$w $kv $kv $yPs
    foreach d [list SD${w}1 SD${w}2] { taps $d 0 0 $yPt ; taps $d 1 1 $yPt ; tie_gate $d 0 [expr {$s < 0 ? 0 : 1}] }
    lassign $xP1($w) a b
    nq::hline m3 $a $b $yPt
    foreach x [list $a $b] { nq::stack $x $yPt 1 3 }
}
nq::hline m3 [sx Sa 0] [sx Sb 2] $yPm
nq::hline m3 [sx Sa 2] [sx Sb 0] $yPs
# gates: M5, M7 (outer fingers) from their top pads to the outp, outn lines; M6, M8 on the vcmr track below
set yPg [gy Sa 1]
set yPc [gy Sa -1]
foreach {w j x} [list a 0 [expr {-$xo}] b 1 $xo] {
    via 2 [fx S$w $j] $yPg
    nq::hline m3 [fx S$w $j] $x $yPg
    via 3 $x $yPg
}
via 2 [fx Sa 1] $yPc
via 2 [fx Sb 0] $yPc
nq::hline m3 $x_w [fx Sb 0] $yPc

# --- P2: sources and tails ---
# west devices have their sources on even strips, east ones on odd strips
set yQv [expr {$yP2 + 0.3}]
set yQd [expr {$yP2 - 0.3}]
foreach {d s} {F12 -1 T3 -1 T4 1 F16 1} {
    lassign [geo $d] x y wf l nf
    set ks [expr {$s < 0 ? 0 : 1}]
    set kd [expr {1 - $ks}]
    taps $d $ks $nf $yQv
    taps $d $kd $nf $yQd
    set xd($d) [list [sx $d $kd] [sx $d [expr {$nf - ($nf - $kd) % 2}]]]
    set yQg [gbar2 $d]
    via 2 [fx $d [expr {($nf - 1) / 2}]] $yQg
}
nq::hline m3 $x_w $xP2r $yQv
foreach x [list [expr {-$xP2r}] $xP2r] { nq::stack $x $yQv 1 3 }
foreach d {F12 T3 T4 F16} { nq::hline m3 {*}$xd($d) $yQd }
nq::hline m3 $x_w [fx F16 4] $yQg

# --- F: followers ---
# strips 0 2 4 on vop (source and well), 1 3 on vss
set yOs [expr {$yF - 2 * $tp}]
set yOd [expr {$yF + 2 * $tp}]
foreach {d s} {O20 -1 O21 1} {
    set x [expr {$s * $xo}]
    taps $d 0 4 $yOs
    taps $d 1 3 $yOd
    set a [expr {$x - $xOr}]
    set b [expr {$x + $xOr}]
    nq::hline m3 $a $b $yOs
    foreach r [list $a $b] { nq::stack $r $yOs 1 3 }
    nq::hline m3 [expr {$s * $xsp}] [sx $d [expr {$s < 0 ? 3 : 1}]] $yOd
    via 3 [expr {$s * $xsp}] $yOd
    via 3 [expr {$s * $xvo}] $yOs
    # gate: the generator's bar, under the outp or outn line's end
    nq::stack $x [gy $d 1] 2 4
}

# --- Metal4 lines ---
foreach s {-1 1} {
    nq::vline m4 [expr {$s * $xo}] $y_n [gy O20 1]
    nq::vline m4 [expr {$s * $xsp}] $yT3 $yOd
    nq::vline m4 [expr {$s * $xvo}] $yQd $y_s
    nq::stack [expr {$s * $xvo}] [expr {$y_s + $pad / 2}] 3 4
    nq::vline m4 [expr {$s * $xc}] $yTv $yPt
    via 3 [expr {$s * $xc}] $yPt
    nq::vline m4 [expr {$s * -[sx T3 2]}] $yPt $yQd
    via 3 [expr {$s * -[sx T3 2]}] $yPt
    via 3 [expr {$s * -[sx T3 2]}] $yQd
    via 3 [expr {$s * $xvo}] $yQd
}
nq::vline m4 [expr {-$xsp}] $yOd $y_s
nq::stack [expr {-$xsp}] [expr {$y_s + $pad / 2}] 3 4
nq::vline m4 0 $yKg $yPs
via 3 0 $yPs
nq::vline m4 $xvm $yNg $yPm
foreach y [list $yNg $yNm $yPm] { via 3 $xvm $y }
# Mkb's gate from vbp and its source from vdd, both up from P2's tracks
nq::vline m4 $xBg $yBg $yQg
via 3 $xBg $yBg ; via 3 $xBg $yQg
nq::vline m4 $xBd $yBv $yQv
via 3 $xBd $yBv ; via 3 $xBd $yQv

# --- ports, in the schematic's order ---
proc edge_w {y} { global x_w pad wt; list $x_w [expr {$y - $wt / 2}] [expr {$x_w + $pad}] [expr {$y + $wt / 2}] }
proc edge_s {x} { global y_s pad wt; list [expr {$x - $wt / 2}] $y_s [expr {$x + $wt / 2}] [expr {$y_s + $pad}] }
proc edge_n {x} { global y_n pad wt; list [expr {$x - $wt / 2}] [expr {$y_n - $pad}] [expr {$x + $wt / 2}] $y_n }
set P [list \
    vdd  [edge_w $yQv] \
    vss  [edge_s [expr {-$xsp}]] \
    outp [edge_n [expr {-$xo}]] \
    outn [edge_n $xo] \
    vop  [edge_s [expr {-$xvo}]] \
    von  [edge_s $xvo] \
    vbp  [edge_w $yQg] \
    vcmr [edge_w $yPc] \
    pd   [edge_w $yZg] \
    fs   [edge_w $yJg] \
]
nq::ports $P

nq::write_cell nq_load $out
quit -noprompt
