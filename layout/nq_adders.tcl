# nq_adders layout: four flipped-voltage-follower adders, their regulating transconductors, the shared sleep
# switches and the shared reference vfr (IHP SG13G2, sg13_lv, rhigh)
# Writes build/layout/nq_adders.mag and build/layout/nq_adders.gds (make layout).
#
# Floorplan: four identical columns, adders 1 4 3 2 from west to east, so that g1 g4 g3 g2 leave the north edge
# in the order that the core takes them on its south edge. The transconductor and its mirrors split each column
# into halves, a (west, the f side) and b (east, the vfr side), each b device 6 um east of its a partner. From
# north to south:
#
#   A   D  M6  D                      nMOS, vss tap ring around bands A and B, a tap bar between them
#   B1  Mz Mf  Ma   |  Mb             nMOS; Mf's one finger is 3.5 um tall
#   B2  Meb Mta     |  Mdb Mtb        nMOS; each tail midway between two n mirror devices
#   C1  Moa Mca     |  Mob Mcb        pMOS in the vdd well, each pair one two-finger cell on a shared source
#   C2  Mj Mk                         pMOS in the vdd well
#   D   D  Mv  D                      pMOS in the vda well
#   E   Rd: ten 20 um rhigh segments in series, Cl and Cf over it, Rz (rppd) east of it, vss tap ring
#
# The west block holds Msw in the vdd well, the pd and fs inverters and Mbs; the east block holds the reference,
# Mrn over Mrd in band B and Mrp in the vdd well of band C. Every matched device (Mv, M6, Ma/Mb, Mta/Mtb,
# Mca/Mcb, Moa/Mob, Mdb/Meb) has the same orientation, neighbours and wiring in all four columns; the a and b
# devices of a pair have their source on the same side. Mv and M6 sit between two dummies of their own size.
# Metal2 is the device strips, Metal3 the tracks along the bands, Metal4 the lines along a column, Metal5 and
# TopMetal1 the MIM plates; Metal5 also takes fsb along band C.
# f and gf keep clear of the switching nets: pd runs along the top of band B, above the upper end of every gf line,
# and fsb on Metal5 over the vdd track of band C comes down only to the Mj gate pads. Each f line crosses the pd
# and fsb tracks once, each gf line the fsb track once; the tracks of band B and C run on to the last tail's
# source, past the last column, so that every column sees the same crossings. A vdd line parts the west block's
# pdb, pd, fs and fsb lines from the first column. vfr comes from the east and crosses no switching net.
# Magic writes an rhigh as it writes an rppd: every Rd segment is labelled rhigh, and layout/gds_post.py adds the
# EXTBlock and nSD of the segments so labelled.
#
# Ports, rectangles that touch the bounding box, in um at the sizes below (the script prints them; the cell is
# 63.255 x 62.02 um, from (0, 0) to (63.255, 62.02)):
#   vdd   west   m3   x   0.000 ..  0.600   y  37.250 .. 37.550
#   vss   west   m3   x   0.000 ..  0.600   y  56.300 .. 56.600
#   xp    south  m2   x  30.515 .. 30.815   y   0.000 ..  0.600
#   xn    south  m2   x  31.715 .. 32.015   y   0.000 ..  0.600
#   yp    south  m2   x  32.915 .. 33.215   y   0.000 ..  0.600
#   yn    south  m2   x  34.115 .. 34.415   y   0.000 ..  0.600
#   g1    north  m3   x  10.215 .. 10.515   y  61.420 .. 62.020
#   g2    north  m3   x  46.215 .. 46.515   y  61.420 .. 62.020
#   g3    north  m3   x  34.215 .. 34.515   y  61.420 .. 62.020
#   g4    north  m3   x  22.215 .. 22.515   y  61.420 .. 62.020
#   vbp   west   m3   x   0.000 ..  0.600   y  36.730 .. 37.030
#   vbn   west   m3   x   0.000 ..  0.600   y  44.890 .. 45.190
#   pd    west   m3   x   0.000 ..  0.600   y  41.890 .. 42.190
#   fs    west   m3   x   0.000 ..  0.600   y  39.200 .. 39.500
# The g ports are one column pitch apart, each at the same place in its column; the top joins them to the core.

set here [file dirname [file normalize [info script]]]
source [file join $here nq_common.tcl]
set out build/layout

# Devices (schematic sizes; w is one finger's width)
set dev(v)  {sg13_lv_pmos 4    1.5  1}   ;# Mv, V-to-I
set dev(6)  {sg13_lv_nmos 5.8  2.5  1}   ;# M6, follower
set dev(f)  {sg13_lv_nmos 3.5  0.5  1}   ;# Mf, FVF sink
set dev(a)  {sg13_lv_nmos 1    1    1}   ;# Ma, Mb, transconductor pair
set dev(t)  {sg13_lv_nmos 2    2    1}   ;# Mta, Mtb, tails
set dev(e)  {sg13_lv_nmos 2    2    1}   ;# Meb, Mdb, n mirror
set dev(p)  {sg13_lv_pmos 1    2    2}   ;# Moa and Mca, Mob and Mcb, p mirrors
set dev(k)  {sg13_lv_pmos 1    0.5  4}   ;# Mk, wake boost
set dev(j)  {sg13_lv_pmos 1    0.13 1}   ;# Mj, wake boost switch; Mpi, Mfp
set dev(w)  {sg13_lv_pmos 5    0.13 4}   ;# Msw, sleep switch
set dev(n)  {sg13_lv_nmos 0.5  0.13 1}   ;# Mz, gf clamp; Mni, Mfn
set dev(d)  {sg13_lv_nmos 4    0.13 1}   ;# Mbs
set dev(q)  {sg13_lv_pmos 5    4    1}   ;# Mrp, reference
set dev(r)  {sg13_lv_nmos 1    4    1}   ;# Mrn, Mrd, reference
set r_w 0.5 ; set r_l 20 ; set r_n 10    ;# Rd: r_n segments of r_w x r_l in series (200 um)
set z_w 0.5 ; set z_l 15                 ;# Rz, under Cf
set cl_w 7 ; set cf_w 8                  ;# Cl, Cf

# Placement
set wc 12.0       ;# column pitch
set hc 6.0        ;# half column: a device of the b side sits this far east of its a partner
set gap 0.42      ;# diffusion gap between devices in a row
set t_ring 0.7    ;# devices to their ring's centre line
set p_gap 0.6     ;# p+ tap diffusion to a well
set w_gap 2.2     ;# vdd well to vda well (NW.b1: 1.8)
set r_ring 0.6    ;# resistor heads to the tap ring's diffusion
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
# poly end on the side without gate contacts, from the strip centre
proc bare {c} { lassign $::G($c) wf; expr {$wf / 2.0 + 0.18} }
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
# Strip k of device c at x up to the Metal4 line over it: Via2, a Metal3 pad, Via3
proc drop {c x k y} { nq::stack [sx $c $x $k] $y 2 4 }

# Gate bar: Via2 on every finger's pad at (x, gate y) and a Metal3 bar over them reaching x1..x2.
# m2 adds a Metal2 bar that joins pads under the Metal2 minimum area (L under 0.72 um); under one finger it is
# 0.5 um wide, which it can be clear of the strips.
proc gbar {c x y side x1 x2 {m2 0}} {
    global wt
    lassign $::G($c) wf l nf
    set g [gy $c $y $side]
    set a [fx $c $x 0] ; set b [fx $c $x [expr {$nf - 1}]]
    if {$m2} {
        set hw [expr {max([ph $c], $nf > 1 ? 0.15 : 0.25)}]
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

# Diode: strip k of device c (at x, y) joined on Metal2 to the gate pad of finger j beside it (side 1 top,
# -1 bottom)
proc diode {c x y k j side} {
    set xs [sx $c $x $k] ; set xf [fx $c $x $j]
    set e [expr {[sc $c $y] + $side * ([sh $c] - 0.3)}]
    set o [expr {[gy $c $y $side] + $side * 0.145}]
    set xp [expr {$xs < $xf ? $xf - [ph $c] : $xf + [ph $c]}]
    nq::rect m2 [expr {min($xs - 0.1, $xp)}] [expr {min($e, $o)}] [expr {max($xs + 0.1, $xp)}] [expr {max($e, $o)}]
}

# Strip k of device c (at x, y) on Metal2 to a ring or tap bar at yr, a Via1 there
proc tie {c x y k yr} {
    set xs [sx $c $x $k] ; set s [sc $c $y]
    if {$yr < $s} {
        nq::rect m2 [expr {$xs - 0.1}] [expr {$yr - 0.15}] [expr {$xs + 0.1}] [expr {$s - [sh $c] + 0.1}]
    } else {
        nq::rect m2 [expr {$xs - 0.1}] [expr {$s + [sh $c] - 0.1}] [expr {$xs + 0.1}] [expr {$yr + 0.15}]
    }
    via 1 $xs $yr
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
# The drain strip of a 0.5 um nMOS alone is under the Metal2 minimum area: lengthened away from the gate
proc nstrip {c x y k side} {
    set xs [sx $c $x $k] ; set s [sc $c $y]
    set e [expr {$s - $side * ([sh $c] + 0.3)}]
    nq::rect m2 [expr {$xs - 0.1}] [expr {min($e, $s)}] [expr {$xs + 0.1}] [expr {max($e, $s)}]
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
mkdev nq_adders_f  f topc 0
mkdev nq_adders_a  a
mkdev nq_adders_t  t topc 0
mkdev nq_adders_e  e botc 0
mkdev nq_adders_p  p topc 0
mkdev nq_adders_k  k topc 0
mkdev nq_adders_j  j botc 0
mkdev nq_adders_w  w botc 0 conn_gates 1
mkdev nq_adders_n  n botc 0 viagate 0
mkdev nq_adders_nt n topc 0 viagate 0
mkdev nq_adders_d  d botc 0
mkdev nq_adders_q  q botc 0
mkdev nq_adders_r  r botc 0
load nq_adders_rd
box values 0 0 0 0
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] [list w $r_w l $r_l nx $r_n guard 0 bar 0 doports 0]]
load nq_adders_rz
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $z_w l $z_l guard 0 bar 0 doports 0]]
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
set yRz [expr {$yE1 + 0.15 + $r_ring + $z_l / 2.0 + 0.43}]   ;# Rz's south head as far from the ring as Rd's
set yzs [expr {$yRz - $z_l / 2.0 - 0.24}]                     ;# its head contacts, cz (south) and vss (north)
set yzn [expr {$yRz + $z_l / 2.0 + 0.24}]
set yCl [expr {$yE2 - 1.0 - $cl_w / 2.0}]
set yCf [expr {$yCl - $cl_w / 2.0 - 0.6 - $c_gap - 0.6 - $cf_w / 2.0}]
set yv5 [expr {$yCl + $cl_w / 2.0 - 0.2 + 1.117 + 0.31 + 0.1}]   ;# TopVia1 of f, MIM.c + MIM.d + M5.b from Vmim

set yD1 [expr {$yE2 + 0.15 + $p_gap + 0.46}]          ;# band D ring
set yD  [expr {$yD1 + $t_ring + [poly nq_adders_v]}]
set yD2 [expr {$yD + [poly nq_adders_v] + $t_ring}]

set yC1 [expr {$yD2 + 0.46 + $w_gap + 0.46}]          ;# band C ring
set ysc [expr {$yC1 + $t_ring + [poly nq_adders_k]}]  ;# C2: Mk strip centre
set yfb [expr {$ysc + 0.31}]                           ;# Mj strip centre, on the fb track
set yc1 [expr {$ysc + 2.75}]                           ;# C1: p mirror strip centre
set yq  [expr {$yC1 + $t_ring + [bare nq_adders_q]}]  ;# Mrp strip centre: its poly ends with Mk's
set yC2 [expr {max($yc1 + [bare nq_adders_p], $yq + [poly nq_adders_q]) + $t_ring}]

set yB1 [expr {$yC2 + 0.46 + $p_gap + 0.15}]          ;# band B ring
set yb2 [expr {$yB1 + $t_ring + [poly nq_adders_t]}]  ;# B2: Mta, Meb strip centre
set yb1 [expr {$yb2 + 2.45}]                           ;# B1: Ma strip centre; vfr track 0.21 um over the eb bar
set ybs [expr {$yb2 - $tp}]                            ;# bs track
# west block: Mbs on bs, Mni over its gate track, Mfn over Mni with its source on the tap bar
set ybd [expr {$ybs + [sh nq_adders_d] - 0.5}]        ;# Mbs strip centre: its drain on bs
set ygbs [gy nq_adders_d [at nq_adders_d $ybd] 1]     ;# Mbs gate track
set yni [expr {$ygbs + 0.51}] ; set yfn [expr {$yni + 2.75}]   ;# Mni, Mfn strip centres
# Mf's gate, the gf bar, at least 0.21 um over the vfr track, and Mf as high as the tap bar allows
set yfs [expr {$yb1 - 0.21 + [lindex $dev(f) 1] / 2.0 + 0.22}]
set yAB [expr {max($yfs + [bare nq_adders_f] + $t_ring, $yfn + 0.925)}]   ;# tap bar between A and B
set yfs [expr {$yAB - $t_ring - [bare nq_adders_f]}]  ;# Mf strip centre
set ygf [gy nq_adders_f [at nq_adders_f $yfs] -1]
set ypdt [expr {$yAB - 0.155}]                         ;# pd track along band B
set yz  [expr {$ypdt - 1.045}]                         ;# Mz strip centre: its gate pad on the pd track
set yA  [expr {$yAB + $t_ring + [poly nq_adders_6]}]
set yA2 [expr {$yA + [poly nq_adders_6] + $t_ring}]
set y_n [expr {$yA2 + 0.6}]
set y_s 0

# --- column, x from its west edge ---
set xA6 [expr {$wc / 2}]                               ;# A: D M6 D
set pA  [expr {2 * [dh nq_adders_6] + $gap}]
set L(ta) 4.0                                          ;# B: Ma's source and Mta's drain on the ta line
set xT  [expr {$L(ta) - [sx nq_adders_a 0 0]}]        ;#    Ma
set xTt [expr {$L(ta) - [sx nq_adders_t 0 0]}]        ;#    Mta, halfway between Meb and Mdb
set xE  [expr {$xTt - $hc / 2}]                       ;#    Meb
set xF  1.9                                            ;#    Mf
set xZ  [expr {$xT + $hc - $wc + [dh nq_adders_a] + $gap + [dh nq_adders_n]}]   ;# Mz, beside the last Mb
set xP  [expr {[sx nq_adders_e $xE 0] - [sx nq_adders_p 0 0]}]   ;# C1: p mirror, drain under Meb's
set xJ  5.0                                            ;# C2: Mj and its fsb drop between the column lines, Mk
set xK  [expr {$xJ + [dh nq_adders_j] + $gap + [dh nq_adders_k]}]
set xDv 5.0                                            ;# D: D Mv D
set pD  [expr {2 * [dh nq_adders_v] + $gap}]
set xR  5.0                                            ;# E: Rd's centre
set xCap 4.0                                           ;#    Cl, Cf
set xRz 11.0                                           ;#    Rz, midway between Rd and the next column's Rd
# column lines (Metal4); ta, da, gf, eb, tb, db lie over device strips
set L(gf) [sx nq_adders_e $xE 0] ; set L(eb) [expr {$L(gf) + $hc}]
set L(tb) [expr {$L(ta) + $hc}]
set L(da) [sx nq_adders_a $xT 1] ; set L(db) [expr {$L(da) + $hc}]
set L(g) $xF ; set L(f) 3.2 ; set L(x) 9.3 ; set L(y) 10.7 ; set L(cz) 6.0

load nq_adders_c
foreach {c x y} [list \
    nq_adders_6 [expr {$xA6 - $pA}] $yA  nq_adders_6 $xA6 $yA  nq_adders_6 [expr {$xA6 + $pA}] $yA \
    nq_adders_n $xZ [at nq_adders_n $yz]  nq_adders_f $xF [at nq_adders_f $yfs] \
    nq_adders_a $xT $yb1  nq_adders_a [expr {$xT + $hc}] $yb1 \
    nq_adders_e $xE [at nq_adders_e $yb2]  nq_adders_e [expr {$xE + $hc}] [at nq_adders_e $yb2] \
    nq_adders_t $xTt [at nq_adders_t $yb2]  nq_adders_t [expr {$xTt + $hc}] [at nq_adders_t $yb2] \
    nq_adders_p $xP [at nq_adders_p $yc1]  nq_adders_p [expr {$xP + $hc}] [at nq_adders_p $yc1] \
    nq_adders_j $xJ [at nq_adders_j $yfb]  nq_adders_k $xK [at nq_adders_k $ysc] \
    nq_adders_v [expr {$xDv - $pD}] $yD  nq_adders_v $xDv $yD  nq_adders_v [expr {$xDv + $pD}] $yD \
    nq_adders_rd $xR $yR  nq_adders_rz $xRz $yRz  nq_adders_cf $xCap $yCf  nq_adders_cl $xCap $yCl] {
    nq::place $c $x $y
}

# band A: M6 drain (strip 0) to f, source (strip 1) to g over the end of the f line, gate (bottom) to y;
# dummies to the A/B tap bar
set c nq_adders_6
tap $c $xA6 0 $yA ; h m3 [sx $c $xA6 0] $L(f) $yA ; via 3 $L(f) $yA
tap $c $xA6 1 [expr {$yA + 1.0}] ; h m3 [sx $c $xA6 1] $L(g) [expr {$yA + 1.0}] ; via 3 $L(g) [expr {$yA + 1.0}]
set ya_g [gy $c $yA -1]
via 2 $xA6 $ya_g ; h m3 $xA6 $L(y) $ya_g ; via 3 $L(y) $ya_g
foreach x [list [expr {$xA6 - $pA}] [expr {$xA6 + $pA}]] {
    dummy $c $x $yA
    nq::rect m2 [expr {$x - 0.15}] [expr {$yAB - 0.15}] [expr {$x + 0.15}] [expr {$ya_g - 0.1}]
    via 1 $x $yAB
}

# band B1
# Mz: drain (strip 0) to gf, source (strip 1) on Metal2 to Mf's source, gate (top) on the pd track
set c nq_adders_n
set yzc [at $c $yz]
nstrip $c $xZ $yzc 0 1
tap $c $xZ 0 $yz ; h m3 [sx $c $xZ 0] $L(gf) $yz ; via 3 $L(gf) $yz
nq::rect m2 [expr {[sx $c $xZ 1] - 0.1}] [expr {$yz - 0.1}] [expr {[sx nq_adders_f $xF 0] + 0.1}] [expr {$yz + 0.1}]
via 2 $xZ [npad $c $xZ $yzc 1]
# Mf: source (strip 0) up to the tap bar, drain (strip 1) to g, gate (bottom) to gf
set c nq_adders_f
tie $c $xF [at $c $yfs] 0 $yAB
tap $c $xF 1 $yfs ; h m3 [sx $c $xF 1] $L(g) $yfs ; via 3 $L(g) $yfs
gbar $c $xF [at $c $yfs] -1 $L(gf) $L(gf) 1 ; via 3 $L(gf) $ygf
# Ma, Mb: sources (strip 0) on ta, tb, drains (strip 1) on da, db; Ma's gate (top) to f, Mb's (bottom) on vfr
set c nq_adders_a
set yvfr [gy $c $yb1 -1]
foreach x [list $xT [expr {$xT + $hc}]] {
    foreach k {0 1} { drop $c $x $k [expr {$yb1 - 0.1}] }
}
gbar $c $xT $yb1 1 $L(f) $L(f) ; via 3 $L(f) [gy $c $yb1 1]
via 2 [expr {$xT + $hc}] $yvfr

# band B2
# Mta, Mtb: drains (strip 0) on ta, tb, sources (strip 1) on bs, gates (bottom) on vbn
set c nq_adders_t
set yvbn [gy $c [at $c $yb2] -1]
foreach x [list $xTt [expr {$xTt + $hc}]] {
    drop $c $x 0 [expr {$yb2 + 0.3}]
    tap $c $x 1 $ybs
    via 2 $x $yvbn
}
# Meb, Mdb: drains (strip 0) on gf and eb, sources (strip 1) down to the ring, gates (top) on the eb bar
set c nq_adders_e
set yeb [gy $c [at $c $yb2] 1]
drop $c $xE 0 [expr {$yb2 + 0.3}]
foreach x [list $xE [expr {$xE + $hc}]] {
    tie $c $x [at $c $yb2] 1 $yB1
    via 2 $x $yeb
}
diode $c [expr {$xE + $hc}] [at $c $yb2] 0 0 1
h m3 [expr {$xE - 0.15}] [expr {$xE + $hc + 0.15}] $yeb ; via 3 $L(eb) $yeb

# band C1: p mirrors, Moa (finger 0) and Mca (finger 1) on the a side, Mob and Mcb on the b side; sources
# (strip 1) up to the ring, diodes (strip 2) to their gate pads, outputs (strip 0) on gf and eb
set c nq_adders_p
foreach {x n} [list $xP da [expr {$xP + $hc}] db] {
    set y [at $c $yc1]
    tie $c $x $y 1 $yC2
    diode $c $x $y 2 1 -1
    set g [gbar $c $x $y -1 $L($n) $L($n)] ; via 3 $L($n) $g
    drop $c $x 0 [expr {$yc1 + 0.1}]
}

# band C2
# Mk: sources (0, 2, 4) on vdd, drains (1, 3) on fb, gates (bottom) on vbp; Mj: source fb, drain f, gate fsb
set c nq_adders_k
set yvdd2 [expr {$ysc - 0.2}]
taps $c $xK 0 $yvdd2
taps $c $xK 1 $yfb
set yvbp [gy $c [at $c $ysc] -1]
nq::rect m2 [expr {[fx $c $xK 0] - 0.15}] [expr {$yvbp - 0.3}] [expr {[fx $c $xK 3] + 0.15}] [expr {$yvbp + 0.03}]
foreach j {0 1 2 3} { via 2 [fx $c $xK $j] $yvbp }
set c nq_adders_j
set yj [at $c $yfb]
tap $c $xJ 1 $yfb ; h m3 [sx $c $xJ 1] [sx nq_adders_k $xK 3] $yfb
tap $c $xJ 0 $yfb ; h m3 [sx $c $xJ 0] $L(f) $yfb ; via 3 $L(f) $yfb
set yfsb [wpad $c $xJ $yj] ; via 2 $xJ $yfsb
# fsb: down from its Metal5 track over vdd to Mj's gate pad, the one fsb shape in the column
set y5 $yvdd2
set yfp5 [expr {$yfsb - 0.085}]   ;# Metal3 pad 0.38 um square, as low as the fb track allows
set x5 [expr {$xJ + 0.5}]          ;# the drop, east of the pad, away from the f line
nq::crect m3 $xJ $yfp5 0.38 0.38 ; via 3 $xJ $yfp5
h m4 $xJ $x5 $yfp5 ; via 4 $x5 $yfp5
v m5 $x5 $y5 $yfp5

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

# band E: segments joined in pairs, 0 to ta and the last to tb at the north heads
proc rx {i} { global xR r_n r_p; expr {$xR + ($i - ($r_n - 1) / 2.0) * $r_p} }
for {set i 0} {$i < $r_n - 1} {incr i} {
    set y [expr {$i % 2 ? $yhead : $yR - $r_hy}]
    nq::rect m2 [expr {[rx $i] - 0.18}] [expr {$y - 0.185}] [expr {[rx [expr {$i + 1}]] + 0.18}] [expr {$y + 0.185}]
}
foreach {i n} [list 0 ta [expr {$r_n - 1}] tb] {
    nq::rect m2 [expr {[rx $i] - 0.18}] [expr {$yhead - 0.185}] [expr {[rx $i] + 0.18}] [expr {$yhead + 0.3}]
    via 2 [rx $i] $yhead ; h m3 [rx $i] $L($n) $yhead ; via 3 $L($n) $yhead
}
# Cl's bottom plate (gf) reaches north to L(gf); f leaves both top plates north on TopMetal1 to L(f)
set yglv [expr {$yE2 + 0.6}]
nq::rect m5 [expr {$L(gf) - 0.3}] [expr {$yCl + $cl_w / 2.0}] [expr {$L(gf) + 0.3}] [expr {$yglv + 0.25}]
via 4 $L(gf) $yglv
set cwt [expr {$cl_w / 2.0 - 0.4}]
nq::rect m6 [expr {$xCap - $cwt}] $yCf [expr {$xCap + $cwt}] $yCl
# Magic's own MIM.e rule flags this tab, though it is the plate's own net; the kit's deck (TopMetal1 space to
# MIM) passes it.
nq::rect m6 [expr {$L(f) - 0.82}] $yCl [expr {$L(f) + 0.82}] [expr {$yv5 + 0.31 + 0.32}]
nq::crect via5 $L(f) $yv5 0.62 0.62
nq::rect m5 [expr {$L(f) - 0.31}] [expr {$yv5 - 0.31}] [expr {$L(f) + 0.31}] [expr {$yv5 + 0.76}]
via 4 $L(f) [expr {$yv5 + 0.56}]
# Cf's bottom plate (cz) reaches south on Metal5 to a stack at Rz's south head level, and Metal3 runs east to the
# head, over Rd's south heads and under the x and y lines; Rz's north head goes up to the ring on Metal1
nq::rect m5 [expr {$L(cz) - 0.3}] [expr {$yzs - 0.3}] [expr {$L(cz) + 0.3}] [expr {$yCf - $cf_w / 2.0}]
nq::stack $L(cz) $yzs 3 5 0.2 0.2
h m3 $L(cz) $xRz $yzs
via 2 $xRz $yzs
# the generator's Metal2 head pads are under the Metal2 minimum area
foreach y [list $yzs $yzn] { nq::crect m2 $xRz $y 0.36 0.45 }
nq::rect m1 [expr {$xRz - 0.15}] $yzn [expr {$xRz + 0.15}] $yE2

# column lines
v m4 $L(g) $yfs [expr {$y_n - $pad / 2}]
nq::stack $L(g) [expr {$y_n - $pad / 2}] 3 4
v m4 $L(f) [expr {$yv5 + 0.56}] $yA
v m4 $L(gf) $yglv $yz
v m4 $L(ta) $yhead [expr {$yb1 - 0.1}]
v m4 $L(tb) $yhead [expr {$yb1 - 0.1}]
v m4 $L(da) [gy nq_adders_p [at nq_adders_p $yc1] -1] [expr {$yb1 - 0.1}]
v m4 $L(db) [gy nq_adders_p [at nq_adders_p $yc1] -1] [expr {$yb1 - 0.1}]
v m4 $L(eb) [expr {$yc1 + 0.1}] $yeb

# --- top: west block, columns, east block, rings, tracks, ports ---
load nq_adders_h
set xW 0.0                   ;# west edge
set xwr [expr {$xW + 1.0}]   ;# west sides of rings C and A+B
set xw1 [expr {$xW + $wt / 2}]  ;# lines that end on the west edge

# West block, band C: Msw, then Mpi above Mfp; band B: Mbs, then Mni below Mfn. Its lines (Metal4) run
# between bands B and C east of the inverters.
set xsw [expr {$xwr + $t_ring + [dh nq_adders_w]}]
set ysw [expr {$ysc - [poly nq_adders_k] + [poly nq_adders_w] - 0.185}]   ;# its poly ends with Mk's
set xin [expr {$xsw + [dh nq_adders_w] + $gap + [dh nq_adders_j]}]
set ypd [gy nq_adders_w $ysw 1]                                   ;# pd: Msw's gate bar
set ypi [expr {$ypd - 0.72}]                                      ;# Mpi strip centre: its pad on pd
set yfp $yfsb                                                     ;# Mfp strip centre: its drain on fsb
set xbs [expr {$xsw - 0.4}]
set xnf $xin
set X(vda) $xsw
foreach {n k} {pdb 0 pd 1 fs 2 fsb 3} { set X($n) [expr {$xin + 0.9 + $k * 0.6}] }

set x0 [expr {$X(fsb) + 0.9}] ;# column 1's west edge
set order {1 4 3 2}           ;# adders from west to east
for {set i 0} {$i < 4} {incr i} {
    set xc($i) [expr {$x0 + $i * $wc}]
    nq::place nq_adders_c $xc($i) 0
}
set xe [expr {$x0 + 4 * $wc}]            ;# east end of the columns
set xcr [expr {$x0 - 0.5}]               ;# west sides of rings D and E
set xtl [expr {$xe - $wc + $xTt + $hc}]  ;# the last Mtb, which reaches past the columns' east end
set xte [sx nq_adders_t $xtl 1]          ;# east end of the tracks along the columns: its source
# East block: Mrp in band C over Mrn (band B1) on Mrd (band B2)
set xq [expr {$xtl + [dh nq_adders_t] + $gap + [dh nq_adders_q]}]
set xer [expr {$xq + [dh nq_adders_q] + $t_ring}]   ;# east sides of every ring
nq::place nq_adders_w $xsw $ysw
nq::place nq_adders_j $xin [at nq_adders_j $ypi]
nq::place nq_adders_j $xin [at nq_adders_j $yfp]
nq::place nq_adders_d $xbs [at nq_adders_d $ybd]
nq::place nq_adders_n $xnf [at nq_adders_n $yni]
nq::place nq_adders_nt $xnf [at nq_adders_nt $yfn]
nq::place nq_adders_q $xq [at nq_adders_q $yq]
nq::place nq_adders_r $xq [at nq_adders_r $yb1]
nq::place nq_adders_r $xq [at nq_adders_r $yb2]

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
tie $c $xbs [at $c $ybd] 0 $yB1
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
    nstrip $c $xnf [at $c $y] 1 $side
    set top($d) $y ; set top($gn) $g
}
v m4 $X(pdb) $ypi $top(pdb)
v m4 $X(pd) $ypd $ypdt ; via 3 $X(pd) $ypdt
v m4 $X(fs) $yfs_g $top(fs)
v m4 $X(fsb) $y5 $top(fsb) ; via 3 $X(fsb) $yfsb ; via 4 $X(fsb) $y5
# vdd line between these lines and the first column's gf line, tied to ring C
set xsh [expr {$X(fsb) + 0.6}]
v m4 $xsh $y5 $ypdt ; nq::stack $xsh $yC2 1 4

# East block. Mrp: drain (strip 1) and gate (top) on vfr, source (strip 0) down a line to the vda track
set c nq_adders_q
diode $c $xq [at $c $yq] 1 0 1
set ygq [gbar $c $xq [at $c $yq] 1 [expr {$xq - 0.5}] [expr {$xq + 0.5}]]
set xqs [sx $c $xq 0]
drop $c $xq 0 [expr {$yq - 1.0}]
v m4 $xqs $yvda [expr {$yq - 1.0}] ; via 3 $xqs $yvda
# Mrn: drain (strip 1) and gate (top) on vfr, its drain strip down to the vfr track; source (strip 0) down to
# Mrd's drain (strip 0), which is joined to Mrd's gate; Mrd's source (strip 1) down to the ring
set c nq_adders_r
set yrn [at $c $yb1] ; set yrd [at $c $yb2]
diode $c $xq $yrn 1 0 1
diode $c $xq $yrd 0 0 1
set x [sx $c $xq 1]
nq::rect m2 [expr {$x - 0.1}] [expr {$yvfr - 0.15}] [expr {$x + 0.1}] [expr {$yb1 - [sh $c] + 0.1}]
via 2 $x $yvfr
set x [sx $c $xq 0]
nq::rect m2 [expr {$x - 0.1}] [expr {$yb2 + [sh $c] - 0.1}] [expr {$x + 0.1}] [expr {$yb1 - [sh $c] + 0.1}]
tie $c $xq $yrd 1 $yB1
# vfr: Mrp's gate bar up a line to the vfr track
v m4 $xq $ygq $yvfr ; via 3 $xq $ygq ; via 3 $xq $yvfr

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
h m3 $X(vda) $xer $yvda ; foreach x [list $xcr $xer] { nq::stack $x $yvda 1 3 }
h m3 $xw1 $xer $yvdd2 ; foreach x [list $xwr $xer] { nq::stack $x $yvdd2 1 3 }
h m3 $xw1 $xte $yvbp
h m3 [sx nq_adders_j $xin 1] $X(fsb) $yfsb
h m5 $X(fsb) $xte $y5
h m3 $xw1 $xte $yvbn
h m3 [sx nq_adders_d $xbs 1] $xte $ybs
h m3 $X(pd) $xte $ypdt
h m3 [expr {$x0 + 0.3}] [sx nq_adders_r $xq 1] $yvfr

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
lappend P vbp m3 [west $yvbp] vbn m3 [west $yvbn] pd m3 [west $ypd] fs m3 [west $yfs_g]
h m3 $xw1 $xwr $yvss
set i 0
foreach {name layer r} $P {
    nq::port $name [incr i] $layer {*}$r
    lassign [lmap v $r {nq::snap $v}] a b c d
    puts [format "port %-4s  %s  x %8.3f .. %8.3f  y %8.3f .. %8.3f" $name $layer $a $c $b $d]
}

flatten nq_adders
load nq_adders
# Magic writes an rhigh as it writes an rppd: each body is labelled rhigh, and layout/gds_post.py completes the
# bodies so labelled
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < $r_n} {incr j} {
        box values [nq::snap [expr {$xc($i) + [rx $j]}]]um [nq::snap $yR]um [nq::snap [expr {$xc($i) + [rx $j]}]]um \
            [nq::snap $yR]um
        label rhigh c xpolyres
    }
}
foreach c [concat nq_adders_h nq_adders_c [array names G] nq_adders_rd nq_adders_rz nq_adders_cl nq_adders_cf] {
    cellname delete $c
}

nq::write_cell nq_adders $out
quit -noprompt
