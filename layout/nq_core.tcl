# nq_core layout: shared pMOS tail and the Vgs-squared pMOS quad (IHP SG13G2, sg13_lv)
# Writes build/layout/nq_core.mag and build/layout/nq_core.gds (make layout).
#
# Floorplan, origin at the quad's centre:
#
#   [ Msw | Mta ]  p+ tap ring on vss  [ D  D  D  D ]  p+ tap ring  [ Mtb ]
#   ring on vdd      around the quad   [ D  M1 M2 D ]               ring on vdd
#                                      [ D  M4 M3 D ]
#                                      [ D  D  D  D ]  in one well, its ring on vs
#
# M1/M3 (outp) and M2/M4 (outn) lie on the diagonals; the twelve dummies have source, drain and gate on vs.
# Metal2 strips on every source and drain (kit generator), Metal3 tracks across each row, Metal4 verticals
# (gates to the south edge, outputs to the north edge, vs trunks on the quad's ring), Metal5 for nt, vbp and
# vdd between the tail halves. The quad's two columns mirror each other (drains, gate bars and lines), so outp
# and outn, g1 and g2, g4 and g3 see the same wiring but for the order of the output tracks in a row.
#
# Ports, Metal3 rectangles that touch the bounding box, in um from the quad's centre at the sizes below (the
# script prints them; the cell is 53.78 x 38.98 um, from (-28.36, -19.49) to (25.42, 19.49)):
#   vdd   west    x  -28.360 ..  -27.760   y   -0.405 ..   -0.105
#   vss   south   x    6.120 ..    6.420   y  -19.490 ..  -18.890
#   g1    south   x   -2.090 ..   -1.790   y  -19.490 ..  -18.890
#   g2    south   x    1.790 ..    2.090   y  -19.490 ..  -18.890
#   g3    south   x    0.590 ..    0.890   y  -19.490 ..  -18.890
#   g4    south   x   -0.890 ..   -0.590   y  -19.490 ..  -18.890
#   outp  north   x   -4.170 ..   -3.870   y   18.890 ..   19.490
#   outn  north   x    3.870 ..    4.170   y   18.890 ..   19.490
#   vbp   east    x   24.820 ..   25.420   y    0.670 ..    0.970
#   pd    west    x  -28.360 ..  -27.760   y    2.570 ..    2.870

set here [file dirname [file normalize [info script]]]
source [file join $here nq_common.tcl]
set out build/layout

# Devices (schematic sizes; W is the total width)
set q_w 7.3 ; set q_l 1.4 ; set q_nf 1     ;# each quad device
set t_w 16  ; set t_l 0.5 ; set t_nf 16    ;# each tail half
set s_w 20  ; set s_l 0.13; set s_nf 4     ;# sleep switch

# Placement
set q_gx 0.6      ;# diffusion gap between quad columns, at least
set q_gy 0.5      ;# poly gap between quad rows
set q_ring 1.0    ;# quad diffusion and poly to the well-tie ring's centre line
set t_ring 0.7    ;# tail and switch diffusion and poly to their ring's centre line
set s_gap 0.6     ;# switch to tail half A
set w_gap 2.2     ;# quad well to the vdd wells (NW.b1: 1.8)
set p_gap 0.6     ;# quad well to the vss tap ring's diffusion

# Routing
set wt 0.3        ;# tracks and lines: narrower than 0.39, so plain spacing (M2.e to M5.e)
set q_t 0.6       ;# quad output tracks, from the row's centre
set t_t 0.255     ;# tail and switch tracks, from the device's centre: Metal3 spacing between them on 1 um strips
set v_y 0.6       ;# vdd ring stacks, below the lower tail track
set t_g 0.1       ;# tail gate bars, above the gate contacts: clear of the upper tail track
set g_d 0.6       ;# gate lines, from their column's centre
set pad 0.6       ;# port length

# Kit generator geometry (fingers l + 0.38 um apart): diffusion half width, end of the S/D Metal2 strips,
# gate contact line, poly end, strip k and finger j of a device centred on xc
# With botc 0 the generator draws the device b_dy below its origin: such cells are placed b_dy higher.
set b_dy 0.095
proc dhalf {l nf} { expr {$nf * ($l + 0.38) / 2.0 + 0.15} }
proc send {wf l} { expr {$wf / 2.0 - 0.03 - ($l < 0.42 ? 0.11 : 0)} }
proc gate_y {wf} { expr {$wf / 2.0 + 0.22} }
proc poly_y {wf} { expr {$wf / 2.0 + 0.37} }
proc sx {xc l nf k} { expr {$xc + ($k - $nf / 2.0) * ($l + 0.38)} }
proc fx {xc l nf j} { expr {$xc + ($j - ($nf - 1) / 2.0) * ($l + 0.38)} }

# Via2 on the strips k0, k0+2, ... of a device at (xc, yc) onto a track at y
proc taps {xc l nf k0 y} {
    for {set k $k0} {$k <= $nf} {incr k 2} {
        nq::crect via2 [sx $xc $l $nf $k] $y 0.2 0.2
    }
}

# Gate bar on Metal3 over the gate contacts at y, with a Via2 on each finger; spans x1..x2 as well.
# m2 = 1 adds a Metal2 bar above the contacts: the generator's own pads are under M2.d below L 0.72 um, and its
# gate bar (conn_gates) comes within 0.15 um of the strips from L 0.42 um.
proc gbar {xc l nf y x1 x2 {m2 0}} {
    global wt
    if {$m2} {
        set h [expr {max($l / 2.0 - 0.11, 0.15)}]
        nq::rect m2 [expr {[fx $xc $l $nf 0] - $h}] [expr {$y - 0.03}] \
            [expr {[fx $xc $l $nf [expr {$nf - 1}]] + $h}] [expr {$y + 0.3}]
    }
    set a [expr {min($x1, [fx $xc $l $nf 0] - 0.15)}]
    set b [expr {max($x2, [fx $xc $l $nf [expr {$nf - 1}]] + 0.15)}]
    nq::rect m3 $a [expr {$y - $wt / 2}] $b [expr {$y + $wt / 2}]
    for {set j 0} {$j < $nf} {incr j} {
        nq::crect via2 [fx $xc $l $nf $j] $y 0.2 0.2
    }
}


# Finger widths, and gates joined by the generator only where its gate bar keeps clear of the strips (L < 0.42)
foreach d {q t s} {
    set ${d}_wf [expr {[set ${d}_w] / double([set ${d}_nf])}]
    set ${d}_cg [expr {[set ${d}_l] < 0.42 && [set ${d}_nf] > 1}]
}
foreach {d t} [list q $q_t t $t_t s $t_t] {
    if {[send [set ${d}_wf] [set ${d}_l]] < $t + 0.15} { error "tracks do not fit on the $d device's strips" }
}
if {$t_t < ($wt + 0.21) / 2} { error "the tail tracks are closer than the Metal3 spacing" }
if {$v_y < $wt / 2 + 0.21 + 0.2} { error "the vdd stacks come too close to the lower tail track" }

random seed 1    ;# repeatable GDS
nq::mos nq_core_q sg13_lv_pmos [list w $q_wf l $q_l nf $q_nf conn_gates $q_cg]
nq::mos nq_core_t sg13_lv_pmos [list w $t_wf l $t_l nf $t_nf conn_gates $t_cg botc 0]
nq::mos nq_core_s sg13_lv_pmos [list w $s_wf l $s_l nf $s_nf conn_gates $s_cg botc 0]

# Quad array: columns px apart, rows py apart; rows 1 and 2 hold M4 M3 and M1 M2
set q_dh [dhalf $q_l $q_nf]
set px [expr {max(2 * $q_dh + $q_gx, 2 * $g_d + $wt + 0.21)}]
set py [expr {2 * [poly_y $q_wf] + $q_gy}]
proc colx {c} { global px; expr {($c - 1.5) * $px} }
proc rowy {r} { global py; expr {($r - 1.5) * $py} }

load nq_core_h
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        nq::place nq_core_q [colx $c] [rowy $r]
    }
}

# Quad ring (vs) and the vss tap ring round it
set xq [expr {[colx 3] + $q_dh + $q_ring}]
set yq [expr {[rowy 3] + [poly_y $q_wf] + $q_ring}]
set xp [expr {$xq + 0.46 + $p_gap + 0.15}]
set yp [expr {$yq + 0.46 + $p_gap + 0.15}]

# Tail halves and switch, centred on y = 0
set t_dh [dhalf $t_l $t_nf]
set s_dh [dhalf $s_l $s_nf]
set xr [expr {$xq + 0.46 + $w_gap + 0.46}]
set xta [expr {-$xr - $t_ring - $t_dh}]
set xsw [expr {$xta - $t_dh - $s_gap - $s_dh}]
set xl [expr {$xsw - $s_dh - $t_ring}]
set yt [expr {max([poly_y $t_wf], [poly_y $s_wf]) + $t_ring}]
set xrr [expr {$xr + 2 * $t_ring + 2 * $t_dh}]
nq::place nq_core_t $xta $b_dy
nq::place nq_core_t [expr {-$xta}] $b_dy
nq::place nq_core_s $xsw $b_dy

flatten nq_core
load nq_core
foreach c {nq_core_h nq_core_q nq_core_t nq_core_s} { cellname delete $c }

nq::ring [expr {-$xq}] [expr {-$yq}] $xq $yq nsd nsc nwell
nq::ring [expr {-$xp}] [expr {-$yp}] $xp $yp psd psc
nq::ring $xl [expr {-$yt}] [expr {-$xr}] $yt nsd nsc nwell
nq::ring $xr [expr {-$yt}] $xrr $yt nsd nsc nwell

# Cell edges: ports reach them
set x_w [expr {$xl - 0.46}]
set x_e [expr {$xrr + 0.46}]
set y_s [expr {-max($yp + 0.45, $yt + 0.46)}]
set y_n [expr {-$y_s}]

# --- quad ---
# With an odd finger count the right-hand column takes its drain on the right, so that the halves mirror.
proc dpar {c} { global q_nf; expr {$c >= 2 && $q_nf % 2 ? 1 : 0} }
set qgy [gate_y $q_wf]
set qse [send $q_wf $q_l]
for {set r 0} {$r < 4} {incr r} {
    set y [rowy $r]
    # vs track, ring taps and trunks at both ends
    nq::hline m3 [expr {-$xq}] $xq $y
    foreach x [list [expr {-$xq}] $xq] { nq::stack $x $y 1 4 0.2 0.2 }
    for {set c 0} {$c < 4} {incr c} {
        set x [colx $c]
        if {($r == 1 || $r == 2) && ($c == 1 || $c == 2)} {
            taps $x $q_l $q_nf [expr {1 - [dpar $c]}] $y
        } else {
            # dummy: all strips on vs, gate contacts joined to the strips at both ends
            taps $x $q_l $q_nf 0 $y
            taps $x $q_l $q_nf 1 $y
            set a [expr {[sx $x $q_l $q_nf 0] - 0.1}]
            set b [expr {[sx $x $q_l $q_nf $q_nf] + 0.1}]
            nq::rect m2 $a [expr {$y + $qse - 0.3}] $b [expr {$y + $qgy + 0.145}]
            nq::rect m2 $a [expr {$y - $qgy - 0.145}] $b [expr {$y - $qse + 0.3}]
        }
    }
}
foreach x [list [expr {-$xq}] $xq] { nq::vline m4 $x [rowy 0] [rowy 3] }

# outputs: row 2 outp above its centre, row 1 outp below (point symmetry); the lines north run over the dummy
# columns, away from the gate lines
set yo(2,p) [expr {[rowy 2] + $q_t}] ; set yo(2,n) [expr {[rowy 2] - $q_t}]
set yo(1,n) [expr {[rowy 1] + $q_t}] ; set yo(1,p) [expr {[rowy 1] - $q_t}]
foreach {r c o} {2 1 p 2 2 n 1 1 n 1 2 p} {
    taps [colx $c] $q_l $q_nf [dpar $c] $yo($r,$o)
}
foreach key [array names yo] { nq::hline m3 [colx 0] [colx 3] $yo($key) }
foreach {o x} [list p [colx 0] n [colx 3]] {
    nq::vline m4 $x $yo(1,p) [expr {$y_n - $pad / 2}]
    nq::crect via3 $x $yo(2,$o) 0.2 0.2
    nq::crect via3 $x $yo(1,$o) 0.2 0.2
    nq::stack $x [expr {$y_n - $pad / 2}] 3 4
}

# gates: M1, M2 from their lower contacts, M4, M3 from their upper ones; four equal Metal4 lines south
set ytop [expr {[rowy 2] - $qgy}]
foreach {name r c side} {g1 2 1 -1 g2 2 2 1 g3 1 2 -1 g4 1 1 1} {
    set xc [colx $c]
    set y [expr {$r == 2 ? $ytop : [rowy 1] + $qgy}]
    set xg [expr {$xc + $side * $g_d}]
    gbar $xc $q_l $q_nf $y [expr {$xg - $wt / 2}] [expr {$xg + $wt / 2}]
    nq::crect via3 $xg $y 0.2 0.2
    nq::vline m4 $xg [expr {$y_s + $pad / 2}] $ytop
    nq::stack $xg [expr {$y_s + $pad / 2}] 3 4
    set gx($name) $xg
}

# --- tail halves and switch ---
# Msw: drains on nt (upper track), sources on vdd (lower track); Mta, Mtb: sources on nt, drains on vs
taps $xsw $s_l $s_nf 0 $t_t
taps $xsw $s_l $s_nf 1 [expr {-$t_t}]
foreach x [list $xta [expr {-$xta}]] {
    taps $x $t_l $t_nf 1 $t_t
    taps $x $t_l $t_nf 0 [expr {-$t_t}]
}
set xnt [sx $xta $t_l $t_nf [expr {$t_nf - 1 + $t_nf % 2}]]
nq::hline m3 [sx $xsw $s_l $s_nf 0] $xnt $t_t
nq::hline m3 [expr {-$xnt}] [expr {-[sx $xta $t_l $t_nf 0]}] $t_t
nq::hline m3 $x_w [sx $xsw $s_l $s_nf [expr {$s_nf - 1 + $s_nf % 2}]] [expr {-$t_t}]
nq::hline m3 [sx $xta $t_l $t_nf 0] [expr {-$xq}] [expr {-$t_t}]
nq::hline m3 $xq [expr {-[sx $xta $t_l $t_nf 0]}] [expr {-$t_t}]
foreach x [list [expr {-$xq}] $xq] { nq::crect via3 $x [expr {-$t_t}] 0.2 0.2 }

# vdd: switch sources and left ring on the west track; right ring through Metal5, below the tail tracks
nq::stack $xl [expr {-$t_t}] 1 3
set yv [expr {-$t_t - $v_y}]
foreach x [list [expr {-$xr}] $xr] { nq::stack $x $yv 1 5 }
nq::hline m5 [expr {-$xr}] $xr $yv

# nt and vbp cross the quad on Metal5 over the centres of rows 1 and 2, between their output tracks
foreach x [list $xnt [expr {-$xnt}]] {
    nq::crect via3 $x $t_t 0.2 0.2
    nq::vline m4 $x $t_t [rowy 1]
    nq::crect via4 $x [rowy 1] 0.2 0.2
}
nq::hline m5 $xnt [expr {-$xnt}] [rowy 1]

# vbp: gate bars of both halves, port on the east edge
set ytg [expr {[gate_y $t_wf] + $t_g}]
set xvb [fx $xta $t_l $t_nf [expr {$t_nf - 1}]]
gbar $xta $t_l $t_nf $ytg $xvb $xvb 1
gbar [expr {-$xta}] $t_l $t_nf $ytg [expr {-$xvb}] $x_e 1
foreach x [list $xvb [expr {-$xvb}]] {
    nq::crect via3 $x $ytg 0.2 0.2
    nq::vline m4 $x $ytg [rowy 2]
    nq::crect via4 $x [rowy 2] 0.2 0.2
}
nq::hline m5 $xvb [expr {-$xvb}] [rowy 2]

# pd: switch gate bar to the west edge
set ysg [gate_y $s_wf]
gbar $xsw $s_l $s_nf $ysg $x_w $x_w 1

# vss: tap ring to the south edge at its south-east corner
set xvs [expr {$xp - 1.0}]
nq::stack $xvs [expr {-$yp}] 1 3
nq::vline m3 $xvs $y_s [expr {-$yp}]

# --- ports, in the schematic's order ---
set P [list \
    vdd  [list $x_w [expr {-$t_t - $wt / 2}] [expr {$x_w + $pad}] [expr {-$t_t + $wt / 2}]] \
    vss  [list [expr {$xvs - $wt / 2}] $y_s [expr {$xvs + $wt / 2}] [expr {$y_s + $pad}]] \
    g1   [list [expr {$gx(g1) - $wt / 2}] $y_s [expr {$gx(g1) + $wt / 2}] [expr {$y_s + $pad}]] \
    g2   [list [expr {$gx(g2) - $wt / 2}] $y_s [expr {$gx(g2) + $wt / 2}] [expr {$y_s + $pad}]] \
    g3   [list [expr {$gx(g3) - $wt / 2}] $y_s [expr {$gx(g3) + $wt / 2}] [expr {$y_s + $pad}]] \
    g4   [list [expr {$gx(g4) - $wt / 2}] $y_s [expr {$gx(g4) + $wt / 2}] [expr {$y_s + $pad}]] \
    outp [list [expr {[colx 0] - $wt / 2}] [expr {$y_n - $pad}] [expr {[colx 0] + $wt / 2}] $y_n] \
    outn [list [expr {[colx 3] - $wt / 2}] [expr {$y_n - $pad}] [expr {[colx 3] + $wt / 2}] $y_n] \
    vbp  [list [expr {$x_e - $pad}] [expr {$ytg - $wt / 2}] $x_e [expr {$ytg + $wt / 2}]] \
    pd   [list $x_w [expr {$ysg - $wt / 2}] [expr {$x_w + $pad}] [expr {$ysg + $wt / 2}]] \
]
nq::ports $P

nq::write_cell nq_core $out
quit -noprompt
