# nq_adders layout: four flipped-voltage-follower adders and their shared sleep switches (IHP SG13G2, sg13_lv)
# Writes build/layout/nq_adders.mag and build/layout/nq_adders.gds (make layout).
#
# Floorplan: four identical columns, adders 1 4 3 2 from west to east, so that g1 g4 g3 g2 leave the north edge
# in the order that the core takes them on its south edge. Each column, from north to south:
#
#   A   D  M6  D            nMOS, vss tap ring around bands A and B, a tap bar between them
#   B   Mf  Ms  Mt / Mb Ma  nMOS
#   C   Mk Mj / Mr Mo Mm    pMOS in the vdd well
#   D   D  Mv  D            pMOS in the vda well
#   E   Rl: twelve 28.75 um rppd segments in series, Cl and Cf over it, vss tap ring
#
# The west block holds the shared parts: Msw in the vdd well, the pd and fs inverters, Mbs, and the vbq line from
# band B down to band C. Every matched device (Mv, M6, Ma/Mb, Mm/Mo) has the same orientation, neighbours and
# wiring in all four columns; Mv and M6 sit between two dummies of their own size, so the four rows end in dummies.
# The Rl arrays of neighbouring columns are 0.72 um apart: Magic's output merges their SalBlock across the gap.
# Metal2 is the device strips, Metal3 the tracks along the bands, Metal4 the lines along a column, Metal5 and
# TopMetal1 the MIM plates; Metal5 also takes fsb along band C and vbq over the west block.
# vbq is a weak bias line and keeps clear of the switching nets pd, pdb, fs and fsb: fsb runs on Metal5 over the
# vdd track and comes down only to the Mj gate pads, a vdd line separates the fsb and vbq lines in the west block,
# and a vss track lies between vbs and pdb under vbq.
#
# Ports, rectangles that touch the bounding box, in um at the sizes below (the script prints them; the cell is
# 57.225 x 72.22 um, from (0, 0) to (57.225, 72.22)):
#   vdd   west   m3   x   0.000 ..  0.600   y  47.450 .. 47.750
#   vss   west   m3   x   0.000 ..  0.600   y  66.500 .. 66.800
#   xp    south  m2   x  30.515 .. 30.815   y   0.000 ..  0.600
#   xn    south  m2   x  31.715 .. 32.015   y   0.000 ..  0.600
#   yp    south  m2   x  32.915 .. 33.215   y   0.000 ..  0.600
#   yn    south  m2   x  34.115 .. 34.415   y   0.000 ..  0.600
#   g1    north  m3   x  11.215 .. 11.515   y  71.620 .. 72.220
#   g2    north  m3   x  47.215 .. 47.515   y  71.620 .. 72.220
#   g3    north  m3   x  35.215 .. 35.515   y  71.620 .. 72.220
#   g4    north  m3   x  23.215 .. 23.515   y  71.620 .. 72.220
#   vbp   west   m3   x   0.000 ..  0.600   y  46.930 .. 47.230
#   vbn   west   m3   x   0.000 ..  0.600   y  55.090 .. 55.390
#   vbs   west   m3   x   0.000 ..  0.600   y  57.530 .. 57.830
#   vbq   west   m3   x   0.000 ..  0.600   y  58.130 .. 58.430
#   pd    west   m3   x   0.000 ..  0.600   y  52.090 .. 52.390
#   fs    west   m3   x   0.000 ..  0.600   y  49.400 .. 49.700
# The g ports are one column pitch apart, each at the same place in its column; the top joins them to the core.

set here [file dirname [file normalize [info script]]]
source [file join $here nq_common.tcl]
set out build/layout

# Devices (schematic sizes; w is one finger's width)
set dev(v)  {sg13_lv_pmos 4    1.5  1}   ;# Mv, V-to-I
set dev(6)  {sg13_lv_nmos 5.8  2.5  1}   ;# M6, follower
set dev(f)  {sg13_lv_nmos 7    0.5  2}   ;# Mf, FVF sink
set dev(a)  {sg13_lv_nmos 2    1    1}   ;# Ma, buffer pair
set dev(b)  {sg13_lv_nmos 2    1    1}   ;# Mb, buffer pair
set dev(t)  {sg13_lv_nmos 2    1    1}   ;# Mt, buffer tail
set dev(s)  {sg13_lv_nmos 2    1    2}   ;# Ms, level-shift sink
set dev(m)  {sg13_lv_pmos 2    1    1}   ;# Mm, Mo, buffer mirror
set dev(k)  {sg13_lv_pmos 1    0.5  4}   ;# Mk, wake boost
set dev(r)  {sg13_lv_pmos 1    0.5  4}   ;# Mr, shift source
set dev(j)  {sg13_lv_pmos 1    0.13 1}   ;# Mj, wake boost switch; Mpi, Mfp
set dev(w)  {sg13_lv_pmos 5    0.13 4}   ;# Msw, sleep switch
set dev(n)  {sg13_lv_nmos 0.5  0.13 1}   ;# Mni, Mfn
set dev(d)  {sg13_lv_nmos 4    0.13 1}   ;# Mbs
set r_w 0.5 ; set r_l 28.75 ; set r_n 12  ;# Rl: r_n segments of r_w x r_l in series (345 um)
set cl_w 7 ; set cf_w 8                   ;# Cl, Cf

# Placement
set wc 12.0       ;# column pitch
set gap 0.42      ;# diffusion gap between devices in a row
set t_ring 0.7    ;# devices to their ring's centre line
set p_gap 0.6     ;# p+ tap diffusion to a well
set w_gap 2.2     ;# vdd well to vda well (NW.b1: 1.8)
set r_ring 1.325  ;# resistor heads to the tap ring's diffusion: 0.6 would do; this keeps the cell 72.22 um tall
set c_gap 0.6     ;# Cf plate to Cl plate

# Routing
set wt 0.3        ;# tracks and lines: narrower than 0.39, so plain spacing
set tp 0.55       ;# track offset from a 2 um strip's centre
set pad 0.6       ;# port length

# Kit generator geometry. A device cell drawn without its bottom (top) gate contacts has its diffusion 0.095 um
# below (above) the cell's origin.
proc mkdev {cell key args} {
    global dev G
    lassign $dev($key) type wf l nf
    set p [dict merge [list w $wf l $l nf $nf] $args]
    set dc 0
    if {[dict exists $p botc] && ![dict get $p botc]} { set dc -0.095 }
    if {[dict exists $p topc] && ![dict get $p topc]} { set dc 0.095 }
    set G($cell) [list $wf $l $nf $dc]
    nq::mos $cell $type $p
}
proc dh {c} { lassign $::G($c) wf l nf; expr {$nf * ($l + 0.38) / 2.0 + 0.15} }
# strip k and finger j of device c placed at x; strip centre and half length, gate pad centre (side 1 top, -1 bottom)
proc sx {c x k} { lassign $::G($c) wf l nf; expr {$x + ($k - $nf / 2.0) * ($l + 0.38)} }
proc fx {c x j} { lassign $::G($c) wf l nf; expr {$x + ($j - ($nf - 1) / 2.0) * ($l + 0.38)} }
proc sc {c y} { lassign $::G($c) wf l nf dc; expr {$y + $dc} }
proc sh {c} { lassign $::G($c) wf l; expr {$wf / 2.0 - ($l < 0.42 && $wf >= 1 ? 0.135 : 0.03)} }
proc gy {c y side} { lassign $::G($c) wf l nf dc; expr {$y + $dc + $side * ($wf / 2.0 + 0.22)} }
proc ph {c} { lassign $::G($c) wf l; expr {max($l / 2.0 - 0.11, 0.1)} }
proc poly {c} { lassign $::G($c) wf; expr {$wf / 2.0 + 0.37} }
# placement y that puts the strip centre of device c at y
proc at {c y} { lassign $::G($c) wf l nf dc; expr {$y - $dc} }

# Lines between via centres, ending half a width beyond them
proc h {layer x1 x2 y} {
    global wt
    nq::rect $layer [expr {min($x1, $x2) - $wt / 2}] [expr {$y - $wt / 2}] \
        [expr {max($x1, $x2) + $wt / 2}] [expr {$y + $wt / 2}]
}
proc v {layer x y1 y2} {
    global wt
    nq::rect $layer [expr {$x - $wt / 2}] [expr {min($y1, $y2) - $wt / 2}] \
        [expr {$x + $wt / 2}] [expr {max($y1, $y2) + $wt / 2}]
}
proc via {n x y} { nq::crect via$n $x $y 0.2 0.2 }

# Via2 on strips k0, k0+2, ... of device c at x onto a track at y
proc taps {c x k0 y} {
    lassign $::G($c) wf l nf
    for {set k $k0} {$k <= $nf} {incr k 2} { via 2 [sx $c $x $k] $y }
}
proc tap {c x k y} { via 2 [sx $c $x $k] $y }

# Gate bar: Via2 on every finger's pad at (x, gate y) and a Metal3 bar over them reaching x1..x2.
# m2 adds a Metal2 bar that joins pads under the Metal2 minimum area (L under 0.72 um).
proc gbar {c x y side x1 x2 {m2 0}} {
    global wt
    lassign $::G($c) wf l nf
    set g [gy $c $y $side]
    set a [fx $c $x 0] ; set b [fx $c $x [expr {$nf - 1}]]
    if {$m2} {
        set hw [expr {max([ph $c], 0.15)}]
        if {$side > 0} {
            nq::rect m2 [expr {$a - $hw}] [expr {$g - 0.03}] [expr {$b + $hw}] [expr {$g + 0.3}]
        } else {
            nq::rect m2 [expr {$a - $hw}] [expr {$g - 0.3}] [expr {$b + $hw}] [expr {$g + 0.03}]
        }
    }
    nq::rect m3 [expr {min($x1 - $wt / 2, $a - 0.15)}] [expr {$g - $wt / 2}] \
        [expr {max($x2 + $wt / 2, $b + 0.15)}] [expr {$g + $wt / 2}]
    for {set j 0} {$j < $nf} {incr j} { via 2 [fx $c $x $j] $g }
    return $g
}

# Top gate pad of one L 0.13 um finger, made larger than the Metal2 minimum area: 0.52 um wide (the strips end
# 0.21 um below it). Returns the y for a Via2.
proc wpad {c x y} {
    set g [gy $c $y 1]
    nq::rect m2 [expr {$x - 0.26}] [expr {$g - 0.145}] [expr {$x + 0.26}] [expr {$g + 0.145}]
    return $g
}
# The 0.5 um nMOS is drawn without gate vias (the generator's pad comes within 0.12 um of the strips): its
# Metal1 pad goes up to a Via1 and a 0.2 x 0.76 um Metal2 pad clear of the strips. Returns the y for a Via2.
proc npad {c x y side} {
    set s [sc $c $y]
    foreach {layer hw a b} {m1 0.13 0.39 0.85 m2 0.1 0.495 1.255} {
        nq::rect $layer [expr {$x - $hw}] [expr {$s + $side * $a}] [expr {$x + $hw}] [expr {$s + $side * $b}]
    }
    via 1 $x [expr {$s + $side * 0.695}]
    return [expr {$s + $side * 1.045}]
}

# Dummy: strips and gate pads joined on Metal2 at both ends
proc dummy {c x y} {
    lassign $::G($c) wf l nf
    set a [expr {[sx $c $x 0] - 0.1}] ; set b [expr {[sx $c $x $nf] + 0.1}]
    set s [sh $c] ; set yc [sc $c $y]
    foreach side {1 -1} {
        set g [gy $c $y $side]
        set e [expr {$yc + $side * ($s - 0.3)}]
        set o [expr {$g + $side * 0.145}]
        nq::rect m2 $a [expr {min($e, $o)}] $b [expr {max($e, $o)}]
    }
}

# Tap bar between the vertical sides of a ring at x1, x2 (contact centre lines), as nq::ring draws its sides
proc tapbar {x1 x2 y diff cont} {
    nq::rect m1 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}]
    nq::rect $diff [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    nq::rect $cont [expr {$x1 + 0.5}] [expr {$y - 0.08}] [expr {$x2 - 0.5}] [expr {$y + 0.08}]
}

random seed 1    ;# repeatable GDS

# --- device cells ---
mkdev nq_adders_v  v
mkdev nq_adders_6  6
mkdev nq_adders_f  f botc 0
mkdev nq_adders_a  a
mkdev nq_adders_b  b
mkdev nq_adders_t  t
mkdev nq_adders_s  s botc 0
mkdev nq_adders_m  m
mkdev nq_adders_k  k topc 0
mkdev nq_adders_r  r topc 0
mkdev nq_adders_j  j botc 0
mkdev nq_adders_w  w botc 0 conn_gates 1
mkdev nq_adders_n  n botc 0 viagate 0
mkdev nq_adders_nt n topc 0 viagate 0
mkdev nq_adders_d  d botc 0
load nq_adders_rl
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $r_w l $r_l nx $r_n guard 0 bar 0 doports 0]]
foreach {cell w} [list nq_adders_cl $cl_w nq_adders_cf $cf_w] {
    load $cell
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $w doports 0]]
}
set r_p [expr {$r_w + 0.48}]            ;# segment pitch (generator)
set r_hy [expr {$r_l / 2 + 0.24}]       ;# head contact centre from the array's centre
set r_py [expr {$r_l / 2 + 0.43}]       ;# head poly end

# --- heights, south to north ---
set yb0 0.75                             ;# input tracks xp xn yp yn, 0.6 um apart
set yE1 [expr {$yb0 + 3 * 0.6 + 0.65}]  ;# band E ring
set yR  [expr {$yE1 + 0.15 + $r_ring + $r_py}]
set yE2 [expr {$yR + $r_py + $r_ring + 0.15}]
set yhead [expr {$yR + $r_hy}]
set yCl [expr {$yE2 - 1.0 - $cl_w / 2.0}]
set yCf [expr {$yCl - $cl_w / 2.0 - 0.6 - $c_gap - 0.6 - $cf_w / 2.0}]
set yv5 [expr {$yCl + $cl_w / 2.0 - 0.2 + 1.117 + 0.31 + 0.1}]   ;# TopVia1 of f, MIM.c + MIM.d + M5.b from Vmim

set yD1 [expr {$yE2 + 0.15 + $p_gap + 0.46}]          ;# band D ring
set yD  [expr {$yD1 + $t_ring + [poly nq_adders_v]}]
set yD2 [expr {$yD + [poly nq_adders_v] + $t_ring}]

set yC1 [expr {$yD2 + 0.46 + $w_gap + 0.46}]          ;# band C ring
set ysc [expr {$yC1 + $t_ring + 0.87}]                 ;# Mk strip centre (its poly ends 0.87 um below)
set yc1 [expr {$ysc + 2.75}]                            ;# Mm, Mo centre
set yq  [expr {$yc1 - $tp - 0.6}]                       ;# vbq track, on the Mr gate pads
set yrs [expr {$yq + 0.72}]                             ;# Mr strip centre: its bottom gate pads on vbq
set yC2 [expr {max($yc1 + [poly nq_adders_m], $ysc + 4.68) + $t_ring}]

set yB1 [expr {$yC2 + 0.46 + $p_gap + 0.15}]          ;# band B ring
set yb2 [expr {$yB1 + $t_ring + [poly nq_adders_t]}]  ;# Mt, Ms strip centre
set yb1 [expr {$yb2 + 3.0}]                            ;# Ma, Mb
set yfs [expr {$yb2 - [sh nq_adders_s] + [sh nq_adders_f]}]   ;# Mf strip centre: its strips start with Ms's
set yAB [expr {[gy nq_adders_f [at nq_adders_f $yfs] 1] + 0.3 + 0.7}]
set yA  [expr {$yAB + $t_ring + [poly nq_adders_6]}]
set yA2 [expr {$yA + [poly nq_adders_6] + $t_ring}]
set y_n [expr {$yA2 + 0.6}]
set y_s 0

# --- column, x from its west edge ---
set xA6 [expr {$wc / 2}]                               ;# band A: D M6 D
set pA  [expr {2 * [dh nq_adders_6] + $gap}]
set xBf 1.5 ; set xBs 4.6 ; set xBt 8.8                ;# band B: Mf Ms Mt, then Mb Ma
set xBb 6.0 ; set xBa [expr {$xBb + 2 * [dh nq_adders_b] + $gap}]
set xCk 5.0 ; set xCj 7.615                             ;# band C: Mk Mj, then Mr Mo Mm
set xCr 1.3 ; set xCo 4.6 ; set xCm 7.0
set xDv 5.0                                            ;# band D: D Mv D
set pD  [expr {2 * [dh nq_adders_v] + $gap}]
set xR  [expr {0.5 + ($r_n - 1) * $r_p / 2}]          ;# band E: segment 0 at 0.5 um
set xCap 5.2
# column lines (Metal4)
set L(g) 2.9 ; set L(gf) 3.6 ; set L(sf) 4.4 ; set L(ba) 7.2 ; set L(f) 8.4 ; set L(bt) 9.8
set L(x) 10.6 ; set L(y) 11.3 ; set L(vss) 6.0

load nq_adders_c
foreach {c x y} [list \
    nq_adders_6 [expr {$xA6 - $pA}] $yA  nq_adders_6 $xA6 $yA  nq_adders_6 [expr {$xA6 + $pA}] $yA \
    nq_adders_f $xBf [at nq_adders_f $yfs]  nq_adders_s $xBs [at nq_adders_s $yb2]  nq_adders_t $xBt $yb2 \
    nq_adders_b $xBb $yb1  nq_adders_a $xBa $yb1 \
    nq_adders_k $xCk [at nq_adders_k $ysc]  nq_adders_j $xCj [at nq_adders_j [expr {$ysc + 0.31}]] \
    nq_adders_r $xCr [at nq_adders_r $yrs]  nq_adders_m $xCo $yc1  nq_adders_m $xCm $yc1 \
    nq_adders_v [expr {$xDv - $pD}] $yD  nq_adders_v $xDv $yD  nq_adders_v [expr {$xDv + $pD}] $yD \
    nq_adders_rl $xR $yR  nq_adders_cf $xCap $yCf  nq_adders_cl $xCap $yCl] {
    nq::place $c $x $y
}

# band A: M6 source (strip 0) to g, drain (strip 1) to f, gate (bottom) to y; dummies to the A/B tap bar
set c nq_adders_6
tap $c $xA6 0 [expr {$yA + 1.0}] ; h m3 [sx $c $xA6 0] $L(g) [expr {$yA + 1.0}] ; via 3 $L(g) [expr {$yA + 1.0}]
tap $c $xA6 1 $yA ; h m3 [sx $c $xA6 1] $L(f) $yA ; via 3 $L(f) $yA
set ya_g [gy $c $yA -1]
via 2 $xA6 $ya_g ; h m3 $xA6 $L(y) $ya_g ; via 3 $L(y) $ya_g
foreach x [list [expr {$xA6 - $pA}] [expr {$xA6 + $pA}]] {
    dummy $c $x $yA
    nq::rect m2 [expr {$x - 0.15}] [expr {$yAB - 0.15}] [expr {$x + 0.15}] [expr {$ya_g - 0.1}]
    via 1 $x $yAB
}

# band B
# Mf: sources (strips 0, 2) and Ms's sources down to the ring, drain to g, gates (top) to gf
set c nq_adders_f
foreach k {0 2} {
    set x [sx $c $xBf $k]
    nq::rect m2 [expr {$x - 0.1}] [expr {$yB1 - 0.15}] [expr {$x + 0.1}] [expr {$yfs - [sh $c] + 0.1}]
    via 1 $x $yB1
}
tap $c $xBf 1 $yfs ; h m3 [sx $c $xBf 1] $L(g) $yfs ; via 3 $L(g) $yfs
set yfg [gbar $c $xBf [at $c $yfs] 1 $L(gf) $L(gf) 1] ; via 3 $L(gf) $yfg
set c nq_adders_s
foreach k {0 2} {
    set x [sx $c $xBs $k]
    nq::rect m2 [expr {$x - 0.1}] [expr {$yB1 - 0.15}] [expr {$x + 0.1}] [expr {$yb2 - [sh $c] + 0.1}]
    via 1 $x $yB1
}
tap $c $xBs 1 $yb2 ; h m3 [sx $c $xBs 1] $L(gf) $yb2 ; via 3 $L(gf) $yb2
set yvbs [gy $c [at $c $yb2] 1]
foreach j {0 1} { via 2 [fx $c $xBs $j] $yvbs }
# Mt: source (0) on bs, drain (1) on bt, gate (bottom) on vbn
set c nq_adders_t
set ybs [expr {$yb2 - $tp}]
set yvbn [gy $c $yb2 -1]
tap $c $xBt 0 $ybs
tap $c $xBt 1 [expr {$yb2 + $tp}] ; h m3 [sx $c $xBt 1] $L(bt) [expr {$yb2 + $tp}]
via 2 $xBt $yvbn
# Mb: strip 1 on bt, strip 0 and gate on sf; Ma, its mirror image: strip 0 on bt, 1 on ba, gate (bottom) on f
set c nq_adders_b
set g [gy $c $yb1 1]
set x [sx $c $xBb 0]
nq::rect m2 [expr {$x - 0.1}] [expr {$yb1 + [sh $c] - 0.3}] [expr {$xBb - [ph $c]}] [expr {$g + 0.145}]
tap $c $xBb 0 $yb1 ; h m3 $x $L(sf) $yb1 ; via 3 $L(sf) $yb1
tap $c $xBb 1 [expr {$yb1 - $tp}]
set c nq_adders_a
tap $c $xBa 0 [expr {$yb1 - $tp}]
h m3 [sx nq_adders_b $xBb 1] $L(bt) [expr {$yb1 - $tp}]
tap $c $xBa 1 [expr {$yb1 + $tp}] ; h m3 [sx $c $xBa 1] $L(ba) [expr {$yb1 + $tp}] ; via 3 $L(ba) [expr {$yb1 + $tp}]
set g [gbar $c $xBa $yb1 -1 $L(f) $L(f)] ; via 3 $L(f) $g
foreach y [list [expr {$yb2 + $tp}] [expr {$yb1 - $tp}]] { via 3 $L(bt) $y }
v m4 $L(bt) [expr {$yb2 + $tp}] [expr {$yb1 - $tp}]

# band C
# Mk: sources (0, 2, 4) on vdd, drains (1, 3) on fb, gates (bottom) on vbp; Mj: source fb, drain f, gate fsb
set c nq_adders_k
set yvdd2 [expr {$ysc - 0.2}] ; set yfb [expr {$ysc + 0.31}]
taps $c $xCk 0 $yvdd2
taps $c $xCk 1 $yfb
set yvbp [gy $c [at $c $ysc] -1]
nq::rect m2 [expr {[fx $c $xCk 0] - 0.15}] [expr {$yvbp - 0.3}] [expr {[fx $c $xCk 3] + 0.15}] [expr {$yvbp + 0.03}]
foreach j {0 1 2 3} { via 2 [fx $c $xCk $j] $yvbp }
set c nq_adders_j
set yj [at $c $yfb]
tap $c $xCj 0 $yfb ; h m3 [sx nq_adders_k $xCk 1] [sx $c $xCj 0] $yfb
tap $c $xCj 1 $yfb ; h m3 [sx $c $xCj 1] $L(f) $yfb ; via 3 $L(f) $yfb
set yfsb [wpad $c $xCj $yj] ; via 2 $xCj $yfsb
# fsb: down from its Metal5 track over vdd2 to Mj's gate pad, the one fsb shape beside the vbq track
set y5 $yvdd2
set yfp5 [expr {$yfsb - 0.085}]   ;# Metal3 pad 0.38 um square, as low as the fb track allows
set x5 [expr {$xCj - 0.5}]         ;# the drop, west of the pad, away from the f line
nq::crect m3 $xCj $yfp5 0.38 0.38 ; via 3 $xCj $yfp5
h m4 $x5 $xCj $yfp5 ; via 4 $x5 $yfp5
v m5 $x5 $y5 $yfp5
# Mr: sources (0, 2, 4) on vdd, drains (1, 3) up to the sf track, gates (bottom) on vbq
set c nq_adders_r
set ysf [expr {$yc1 + 0.3}]
set yvdd1 [expr {$ysf - 0.55}]   ;# as far from the vbq track as the sf track allows
taps $c $xCr 0 $yvdd1
foreach k {1 3} {
    set x [sx $c $xCr $k]
    nq::rect m2 [expr {$x - 0.1}] [expr {$yrs + [sh $c] - 0.1}] [expr {$x + 0.1}] [expr {$ysf + 0.15}]
    via 2 $x $ysf
}
gbar $c $xCr [at $c $yrs] -1 $xCr $xCr 1
# Mo: strip 0 on sf, strip 1 on vdd; Mm: strip 0 on ba (and its gate), strip 1 on vdd; both gates on ba
set c nq_adders_m
foreach x [list $xCo $xCm] { tap $c $x 1 $yvdd1 }
tap $c $xCo 0 $ysf ; h m3 [sx nq_adders_r $xCr 1] $L(sf) $ysf ; via 3 $L(sf) $ysf
set g [gy $c $yc1 1]
set x [sx $c $xCm 0]
nq::rect m2 [expr {$x - 0.1}] [expr {$yc1 + [sh $c] - 0.3}] [expr {$xCm - [ph $c]}] [expr {$g + 0.145}]
foreach x [list $xCo $xCm] { via 2 $x $g }
h m3 [expr {$xCo - [ph $c] + 0.15}] [expr {$xCm + [ph $c] - 0.15}] $g ; via 3 $L(ba) $g
v m4 $L(ba) $g [expr {$yb1 + $tp}]

# band D: Mv source (strip 0) and the dummies on vda, drain (strip 1) to f, gate (bottom) to x
set c nq_adders_v
set yvda [expr {$yD - 0.6}]
foreach x [list [expr {$xDv - $pD}] [expr {$xDv + $pD}]] {
    dummy $c $x $yD
    taps $c $x 0 $yvda ; taps $c $x 1 $yvda
}
tap $c $xDv 0 $yvda
tap $c $xDv 1 [expr {$yD + 0.6}] ; h m3 [sx $c $xDv 1] $L(f) [expr {$yD + 0.6}] ; via 3 $L(f) [expr {$yD + 0.6}]
set yd_g [gy $c $yD -1]
via 2 $xDv $yd_g ; h m3 $xDv $L(x) $yd_g ; via 3 $L(x) $yd_g

# band E: segments joined in pairs, 0 to gf and 9 to sf at the north heads
proc rx {i} { global xR r_n r_p; expr {$xR + ($i - ($r_n - 1) / 2.0) * $r_p} }
for {set i 0} {$i < $r_n - 1} {incr i} {
    set y [expr {$i % 2 ? $yhead : $yR - $r_hy}]
    nq::rect m2 [expr {[rx $i] - 0.18}] [expr {$y - 0.185}] [expr {[rx [expr {$i + 1}]] + 0.18}] [expr {$y + 0.185}]
}
foreach {i n} [list 0 gf [expr {$r_n - 1}] sf] {
    nq::rect m2 [expr {[rx $i] - 0.18}] [expr {$yhead - 0.185}] [expr {[rx $i] + 0.18}] [expr {$yhead + 0.3}]
    via 2 [rx $i] $yhead ; h m3 [rx $i] $L($n) $yhead ; via 3 $L($n) $yhead
}
# Cl's bottom plate (gf) reaches north to L(gf); f leaves both top plates north on TopMetal1 to L(f)
set yglv [expr {$yE2 + 0.6}]
nq::rect m5 [expr {$L(gf) - 0.3}] [expr {$yCl + $cl_w / 2.0}] [expr {$L(gf) + 0.3}] [expr {$yglv + 0.25}]
via 4 $L(gf) $yglv
v m4 $L(gf) $yhead $yfg
v m4 $L(sf) $yhead $yb1
set cwt [expr {$cl_w / 2.0 - 0.4}]
nq::rect m6 [expr {$xCap - $cwt}] $yCf [expr {$xCap + $cwt}] $yCl
# Magic's own MIM.e rule flags this tab, though it is the plate's own net; the kit's deck (TopMetal1 space to
# MIM) passes it.
nq::rect m6 [expr {$L(f) - 0.82}] $yCl [expr {$L(f) + 0.82}] [expr {$yv5 + 0.31 + 0.32}]
nq::crect via5 $L(f) $yv5 0.62 0.62
nq::rect m5 [expr {$L(f) - 0.31}] [expr {$yv5 - 0.31}] [expr {$L(f) + 0.31}] [expr {$yv5 + 0.76}]
via 4 $L(f) [expr {$yv5 + 0.56}]
v m4 $L(f) [expr {$yv5 + 0.56}] $yA
# Cf's bottom plate (vss) reaches south to a line down to the ring
set yfv [expr {$yCf - $cf_w / 2.0 - 1.0}]
nq::rect m5 [expr {$L(vss) - 0.3}] [expr {$yfv - 0.25}] [expr {$L(vss) + 0.3}] [expr {$yCf - $cf_w / 2.0}]
via 4 $L(vss) $yfv
v m4 $L(vss) $yE1 $yfv
nq::stack $L(vss) $yE1 1 4

# lines to the south tracks and the north edge
v m4 $L(g) $yfs [expr {$y_n - $pad / 2}]
nq::stack $L(g) [expr {$y_n - $pad / 2}] 3 4

# --- top: west block, columns, rings, tracks, ports ---
load nq_adders_h
set xW 0.0                   ;# west edge
set xwr [expr {$xW + 1.0}]   ;# west sides of rings C and A+B
set xw1 [expr {$xW + $wt / 2}]  ;# lines that end on the west edge

# West block, band C: Msw, then Mpi above Mfp; band B: Mbs, then Mni below Mfn. Its lines (Metal4) run
# between bands B and C east of the inverters.
set xsw [expr {$xwr + $t_ring + [dh nq_adders_w]}]
set ysw [expr {$ysc - 0.87 + [poly nq_adders_w] - 0.185}]       ;# its poly ends with Mk's
set xin [expr {$xsw + [dh nq_adders_w] + $gap + [dh nq_adders_j]}]
set ypd [gy nq_adders_w $ysw 1]                                   ;# pd: Msw's gate bar
set ypi [expr {$ypd - 0.72}]                                      ;# Mpi strip centre: its pad on pd
set yfp $yfsb                                                     ;# Mfp strip centre: its drain on fsb
set xbs [expr {$xsw - 0.4}]
set ybd [expr {$ybs + [sh nq_adders_d] - 0.5}]                   ;# Mbs strip centre: its drain on bs
set ygbs [gy nq_adders_d [at nq_adders_d $ybd] 1]                ;# Mbs gate track
set xnf $xin
set yni [expr {$ygbs + 0.51}] ; set yfn [expr {$yni + 2.75}]     ;# Mni, Mfn strip centres
set X(vda) $xsw
foreach {n k} {pdb 0 pd 1 fs 2 fsb 3} { set X($n) [expr {$xin + 0.9 + $k * 0.6}] }

set x0 [expr {$X(fsb) + 0.9}] ;# column 1's west edge
set X(vbq) [expr {$x0 + 0.3}]
set order {1 4 3 2}           ;# adders from west to east
for {set i 0} {$i < 4} {incr i} {
    set xc($i) [expr {$x0 + $i * $wc}]
    nq::place nq_adders_c $xc($i) 0
}
set xe [expr {$x0 + 4 * $wc}]            ;# east end of the columns
set xcr [expr {$x0 - 0.5}]               ;# west sides of rings D and E
set xer [expr {$xe + 0.3}]               ;# east sides of every ring
nq::place nq_adders_w $xsw $ysw
nq::place nq_adders_j $xin [at nq_adders_j $ypi]
nq::place nq_adders_j $xin [at nq_adders_j $yfp]
nq::place nq_adders_d $xbs [at nq_adders_d $ybd]
nq::place nq_adders_n $xnf [at nq_adders_n $yni]
nq::place nq_adders_nt $xnf [at nq_adders_nt $yfn]

# Msw: sources (0, 2, 4) on vdd, drains (1, 3) to vda, gate bar on pd
set c nq_adders_w
taps $c $xsw 0 $yvdd2
set yswd [expr {$ysw - 0.095 + 1.3}]
taps $c $xsw 1 $yswd ; h m3 [sx $c $xsw 1] [sx $c $xsw 3] $yswd ; via 3 $X(vda) $yswd
v m4 $X(vda) $yswd $yvda ; via 3 $X(vda) $yvda
via 2 $xsw $ypd
# Mpi: source to Msw's last source strip, drain to pdb, gate on pd
# Mfp: source down to vdd, drain on fsb, gate on fs
set c nq_adders_j
tap $c $xin 0 $ypi ; tap nq_adders_w $xsw 4 $ypi ; h m3 [sx nq_adders_w $xsw 4] [sx $c $xin 0] $ypi
tap $c $xin 1 $ypi ; h m3 [sx $c $xin 1] $X(pdb) $ypi ; via 3 $X(pdb) $ypi
via 2 $xin [wpad $c $xin [at $c $ypi]]
set x [sx $c $xin 0]
nq::rect m2 [expr {$x - 0.1}] [expr {$yvdd2 - 0.15}] [expr {$x + 0.1}] [expr {$yfp - [sh $c] + 0.1}]
via 2 $x $yvdd2
tap $c $xin 1 $yfp
set yfs_g [wpad $c $xin [at $c $yfp]] ; via 2 $xin $yfs_g
h m3 $xw1 $X(fs) $yfs_g ; via 3 $X(fs) $yfs_g
h m3 $xw1 $X(pd) $ypd ; via 3 $X(pd) $ypd
# Mbs: source down to the ring, drain on bs, gate to pdb
set c nq_adders_d
set x [sx $c $xbs 0]
nq::rect m2 [expr {$x - 0.1}] [expr {$yB1 - 0.15}] [expr {$x + 0.1}] [expr {$ybd - [sh $c] + 0.1}]
via 1 $x $yB1
tap $c $xbs 1 $ybs
via 2 $xbs [wpad $c $xbs [at $c $ybd]] ; h m3 $xbs $X(pdb) $ygbs ; via 3 $X(pdb) $ygbs
# Mni (gate up), Mfn (gate down): sources to the ring and the tap bar, drains to pdb and fsb, gates to pd and fs
set x [sx nq_adders_n $xnf 0]
nq::rect m2 [expr {$x - 0.1}] [expr {$yB1 - 0.15}] [expr {$x + 0.1}] [expr {$yni}]
via 1 $x $yB1
nq::rect m2 [expr {$x - 0.1}] [expr {$yfn}] [expr {$x + 0.1}] [expr {$yAB + 0.15}]
via 1 $x $yAB
foreach {c y side d gn} [list nq_adders_n $yni 1 pdb pd nq_adders_nt $yfn -1 fsb fs] {
    tap $c $xnf 1 $y ; h m3 [sx $c $xnf 1] $X($d) $y ; via 3 $X($d) $y
    set g [npad $c $xnf [at $c $y] $side] ; via 2 $xnf $g ; h m3 $xnf $X($gn) $g ; via 3 $X($gn) $g
    # the drain strip alone is under the Metal2 minimum area: lengthened away from the gate
    set x [sx $c $xnf 1]
    set e [expr {$y - $side * ([sh $c] + 0.3)}]
    nq::rect m2 [expr {$x - 0.1}] [expr {min($e, $y)}] [expr {$x + 0.1}] [expr {max($e, $y)}]
    set top($d) $y ; set top($gn) $g
}
v m4 $X(pdb) $ypi $top(pdb)
v m4 $X(pd) $ypd $top(pd)
v m4 $X(fs) $yfs_g $top(fs)
v m4 $X(fsb) $y5 $top(fsb) ; via 3 $X(fsb) $yfsb ; via 4 $X(fsb) $y5

# Rings: vss around A and B with a bar between them and around E, vdd around C, vda around D
nq::ring $xwr $yB1 $xer $yA2 psd psc
tapbar $xwr $xer $yAB psd psc
nq::ring $xcr $yE1 $xer $yE2 psd psc
nq::ring $xwr $yC1 $xer $yC2 nsd nsc nwell
nq::ring $xcr $yD1 $xer $yD2 nsd nsc nwell
# vss: rings joined on the east side
v m4 $xer $yE1 $yA2
foreach y [list [expr {$yE1 + 1}] [expr {$yE2 - 1}] [expr {$yB1 + 1}] [expr {$yA2 - 1}]] { nq::stack $xer $y 1 4 }

# Tracks along the bands
set last $xc(3)
h m3 $X(vda) $xer $yvda ; foreach x [list $xcr $xer] { nq::stack $x $yvda 1 3 }
h m3 $xw1 $xer $yvdd2 ; foreach x [list $xwr $xer] { nq::stack $x $yvdd2 1 3 }
h m3 [sx nq_adders_r [expr {$xc(0) + $xCr}] 0] $xer $yvdd1 ; nq::stack $xer $yvdd1 1 3
h m3 $xw1 [fx nq_adders_k [expr {$last + $xCk}] 3] $yvbp
h m3 [sx nq_adders_j $xin 1] $X(fsb) $yfsb
h m5 $X(fsb) [expr {$last + $wc - 0.3}] $y5   ;# on past the last column: every f line sees one crossing
h m3 $xw1 [fx nq_adders_t [expr {$last + $xBt}] 0] $yvbn
h m3 [sx nq_adders_d $xbs 1] [sx nq_adders_t [expr {$last + $xBt}] 0] $ybs
h m3 $xw1 [fx nq_adders_s [expr {$last + $xBs}] 1] $yvbs
# vbq: from the west edge on Metal5 over the west block's lines, down the X(vbq) line to its track in band C
set yvbq [expr {$yvbs + 0.6}]
set xq5 0.45                      ;# its stack up to Metal5, inside the port
set xsh [expr {$X(fsb) + 0.51}]   ;# vdd line between the fsb and vbq lines, at the Metal4 spacing from fsb
h m3 $xw1 $xq5 $yvbq ; nq::stack $xq5 $yvbq 3 5
h m5 $xq5 $X(vbq) $yvbq ; via 4 $X(vbq) $yvbq
v m4 $X(vbq) $yvbq $yq ; via 3 $X(vbq) $yq
h m3 $X(vbq) [fx nq_adders_r [expr {$last + $xCr}] 3] $yq
v m4 $xsh $yq $yvbq ; nq::stack $xsh $yC2 1 4   ;# tied to ring C
# vss track under vbq's Metal5, between vbs and the pdb track, on Mbs's source strip
h m3 [expr {$xq5 + 0.51}] $xsh $yvbq ; tap nq_adders_d $xbs 0 $yvbq

# Inputs: x lines of adders 1, 2 on xp and 3, 4 on xn; y lines of 1, 4 on yp and 2, 3 on yn
set xmid [expr {$x0 + 2 * $wc}]
foreach {n k} {xp 0 xn 1 yp 2 yn 3} {
    set yt($n) [expr {$yb0 + $k * 0.6}]
    set xp_($n) [expr {$xmid + ($k - 1.5) * 1.2}]
    set span($n) [list $xp_($n)]
}
for {set i 0} {$i < 4} {incr i} {
    set k [lindex $order $i]
    set nx [expr {$k <= 2 ? "xp" : "xn"}]
    set ny [expr {$k == 1 || $k == 4 ? "yp" : "yn"}]
    foreach {n l} [list $nx x $ny y] {
        set x [expr {$xc($i) + $L($l)}]
        v m4 $x $yt($n) [expr {$l eq "x" ? $yd_g : $ya_g}]
        via 3 $x $yt($n)
        lappend span($n) $x
    }
}
foreach n {xp xn yp yn} {
    h m3 [tcl::mathfunc::min {*}$span($n)] [tcl::mathfunc::max {*}$span($n)] $yt($n)
    nq::rect m2 [expr {$xp_($n) - $wt / 2}] $y_s [expr {$xp_($n) + $wt / 2}] [expr {$yt($n) + $wt / 2}]
    via 2 $xp_($n) $yt($n)
}

# --- ports, in the schematic's order ---
set x_w $xW
set yvss [expr {$yA - 1.0}]
nq::stack $xwr $yvss 1 3
proc west {y} { global x_w pad wt; list $x_w [expr {$y - $wt / 2}] [expr {$x_w + $pad}] [expr {$y + $wt / 2}] }
proc south {x} { global y_s pad wt; list [expr {$x - $wt / 2}] $y_s [expr {$x + $wt / 2}] [expr {$y_s + $pad}] }
proc north {x} { global y_n pad wt; list [expr {$x - $wt / 2}] [expr {$y_n - $pad}] [expr {$x + $wt / 2}] $y_n }
set P [list vdd m3 [west $yvdd2] vss m3 [west $yvss]]
foreach n {xp xn yp yn} { lappend P $n m2 [south $xp_($n)] }
foreach k {1 2 3 4} {
    lappend P g$k m3 [north [expr {$xc([lsearch $order $k]) + $L(g)}]]
}
lappend P vbp m3 [west $yvbp] vbn m3 [west $yvbn] vbs m3 [west $yvbs] vbq m3 [west $yvbq] pd m3 [west $ypd] \
    fs m3 [west $yfs_g]
h m3 $xw1 $xwr $yvss
set i 0
foreach {name layer r} $P {
    nq::port $name [incr i] $layer {*}$r
    lassign [lmap v $r {nq::snap $v}] a b c d
    puts [format "port %-4s  %s  x %8.3f .. %8.3f  y %8.3f .. %8.3f" $name $layer $a $c $b $d]
}

flatten nq_adders
load nq_adders
foreach c [concat nq_adders_h nq_adders_c [array names G] nq_adders_rl nq_adders_cl nq_adders_cf] {
    cellname delete $c
}

nq::write_cell nq_adders $out
quit -noprompt
