# notch_quad layout: the four leaves placed as subcells and the routes between them (IHP SG13G2)
# Writes build/layout/notch_quad.mag and build/layout/notch_quad.gds (make layout, after the leaves).
#
# Floorplan, origin at the macro's south-west corner (not to scale):
#
#                                    vss  vop        von
#   +-----+-----+-----------------+---|----|----------|---+------+
#   | vss | vdd |                 |  nq_load, upside down |      |   the load's north edge (outp, outn) faces
#   |     |     |  vdd vbp vcmr ->|                       |      |   the core's north edge; its south edge
#   |     |     |  pd fs        ->|   outp          outn  |      |   (vop, von, vss) is the macro's north edge
#   |     |     |                 +--/--------------\----+      |
#   |     |     |                  [       nq_core         ]<-vbp|   vbp on Metal5 between core and load
#   |     |     |  vdd pd       -> [                       ]     |
#   pd fs ->    +-------------+    [      g1 g4 g3 g2      ]     |
#   |     |     | |           |     /   /         \   \          |   gate fan-in, equal lengths
#   |     |     | |  nq_bias  | W [        nq_adders         ]    |   W: Metal4 columns, bias to adders and on
#   +-----+-----+-|--|--|-----+---+-------------|--|--|--|----+---+      north to the core and the load
#    vss   vdd  vycm iref vxcm                  xp xn yp yn
#
# Vertical runs are Metal4, horizontal runs Metal3, crossings Metal5; the gate fan-in and the output jogs are
# Metal3 alone, each pair mirrored about the common axis of adders, core and load. vdd and vss are Metal4 straps
# along the west edge with a branch to every leaf's supply port; the core's vss leaves its south edge on Metal5,
# over the gate lines and the bias, which is taller than the adders.
#
# Ports, in um at the sizes below (the script prints them; the cell is 118.655 x 181.2 um from (0, 0)):
#   vdd   south  m4   x    2.600 ..    4.600   y    0.000 ..    2.000
#   vss   south  m4   x    0.000 ..    2.000   y    0.000 ..    2.000
#   iref  south  m2   x    6.050 ..    6.350   y    0.000 ..    0.600
#   pd    west   m3   x    0.000 ..    0.600   y   73.410 ..   73.710
#   fs    west   m3   x    0.000 ..    0.600   y   72.610 ..   72.910
#   xp    south  m2   x   85.915 ..   86.215   y    0.000 ..    0.600
#   xn    south  m2   x   87.115 ..   87.415   y    0.000 ..    0.600
#   yp    south  m2   x   88.315 ..   88.615   y    0.000 ..    0.600
#   yn    south  m2   x   89.515 ..   89.815   y    0.000 ..    0.600
#   vop   north  m3   x   75.615 ..   75.915   y  180.600 ..  181.200
#   von   north  m3   x   91.615 ..   91.915   y  180.600 ..  181.200
#   vxcm  south  m2   x    6.850 ..    7.150   y    0.000 ..    0.600
#   vycm  south  m2   x    5.250 ..    5.550   y    0.000 ..    0.600
# vdd and vss are the south ends of the 2 um straps, which run the whole west edge.

set here [file dirname [file normalize [info script]]]
source [file join $here nq_common.tcl]
namespace path {::tcl::mathop ::tcl::mathfunc}
set out build/layout

# Straps, lines and channels
set w_s 2.0       ;# vdd and vss straps
set s_gap 0.6     ;# between the straps
set wt 0.3        ;# lines: narrower than 0.39, so plain spacing (M2.e to M5.e)
set tp 0.8        ;# track and column pitch
set e_gap 0.8     ;# leaf edge to the nearest track or column
set g_ch 4.0      ;# adders to core: the gate fan-in
set o_ch 2.0      ;# core to load: the output jogs
set t_top 1.5     ;# load to the north edge: the vss line
set pad 0.6       ;# port length
set b_dy 0.5      ;# bias above the south edge: the implants of its tap ring reach past its box

file mkdir $out
cd $out

# Bounding box and ports of a leaf, in its own frame
proc leaf {cell} {
    load $cell
    box values 0 0 0 0
    select top cell
    set d [dict create bbox [box values]]
    select clear
    for {set i [magic::port first]} {$i >= 0} {set i [magic::port $i next]} {
        set name [magic::port $i name]
        findlabel $name
        dict set d $name [box values]
    }
    return $d
}
foreach c {nq_bias nq_adders nq_core nq_load} { set L($c) [leaf $c] }

# Placement: an instance's frame is its leaf's, moved by (dx, dy) and, with flip, mirrored in y
proc put {cell inst dx dy {flip 0}} {
    global I
    set dx [nq::snap $dx] ; set dy [nq::snap $dy]
    set I($inst) [list $cell $dx $dy $flip]
    if {$flip} {
        getcell $cell child 0 0 parent ${dx}um ${dy}um v
    } else {
        getcell $cell child 0 0 parent ${dx}um ${dy}um
    }
    identify $inst
    select clear
}
proc xf {inst r} {
    global I
    lassign $I($inst) cell dx dy flip
    lassign $r x1 y1 x2 y2
    if {$flip} { return [list [+ $x1 $dx] [- $dy $y2] [+ $x2 $dx] [- $dy $y1]] }
    return [list [+ $x1 $dx] [+ $y1 $dy] [+ $x2 $dx] [+ $y2 $dy]]
}
# Box of an instance, or of one of its ports, in the top frame; centre of a port
proc bb {inst {name bbox}} {
    global I L
    xf $inst [dict get $L([lindex $I($inst) 0]) $name]
}
proc cx {inst name} { lassign [bb $inst $name] a b c d; expr {($a + $c) / 2.0} }
proc cy {inst name} { lassign [bb $inst $name] a b c d; expr {($b + $d) / 2.0} }
# centre of a port in its leaf's frame
proc lcx {cell name} { global L; lassign [dict get $L($cell) $name] a b c d; expr {($a + $c) / 2.0} }

# Path of wt-wide segments through centre points, each segment half a width past its ends; returns its length
proc path {layer args} {
    global wt
    set h [expr {$wt / 2.0}]
    set len 0
    lassign $args x0 y0
    foreach {x1 y1} [lrange $args 2 end] {
        nq::rect $layer [- [min $x0 $x1] $h] [- [min $y0 $y1] $h] [+ [max $x0 $x1] $h] [+ [max $y0 $y1] $h]
        set len [expr {$len + abs($x1 - $x0) + abs($y1 - $y0)}]
        set x0 $x1 ; set y0 $y1
    }
    return $len
}
proc via {k x y} { nq::crect via$k $x $y 0.2 0.2 }

# a fresh top cell, not the one from the last run
file delete notch_quad.mag
load notch_quad

# --- placement ---
set x_vss [expr {$w_s / 2.0}]
set x_vdd [expr {$w_s + $s_gap + $w_s / 2.0}]
# input columns between the straps and the bias: vycm, iref, vxcm
set xi0 [expr {2 * $w_s + $s_gap + $tp}]
foreach n {vycm iref vxcm} k {0 1 2} { set x_in($n) [expr {$xi0 + $k * $tp}] }
set x_bw [expr {$x_in(vxcm) + $tp}]
lassign [dict get $L(nq_bias) bbox] bx1 by1
put nq_bias xbias [- $x_bw $bx1] [- $b_dy $by1]
set x_be [lindex [bb xbias] 2]
# channel W: one column a net, from the bias's side
set cols {vdd_a vss_a vbn vbp fs pd}
set k 0
foreach n $cols { set x_c($n) [expr {$x_be + $e_gap + $k * $tp}] ; incr k }
set x_A [expr {$x_c([lindex $cols end]) + $e_gap}]
lassign [dict get $L(nq_adders) bbox] ax1 ay1
put nq_adders xadd [- $x_A $ax1] [- $ay1]
set y_at [lindex [bb xadd] 3]
# core on the gates' axis above the adders, load upside down above the core on the same axis
set x_ax [expr {([cx xadd g1] + [cx xadd g2]) / 2.0}]
set x_cax [expr {([lcx nq_core g1] + [lcx nq_core g2]) / 2.0}]
lassign [dict get $L(nq_core) bbox] - cy1
put nq_core xcore [- $x_ax $x_cax] [expr {$y_at + $g_ch - $cy1}]
lassign [bb xcore] - y_cb - y_ct
lassign [dict get $L(nq_load) bbox] - - - ly2
set x_lax [expr {([lcx nq_load outp] + [lcx nq_load outn]) / 2.0}]
put nq_load xload [- $x_ax $x_lax] [expr {$y_ct + $o_ch + $ly2}] 1
lassign [bb xload] - y_lb - y_lt
set x_E [lindex [bb xadd] 2]
set y_N [expr {$y_lt + $t_top}]
if {abs([cx xcore g1] + [cx xcore g2] - 2 * $x_ax) > 0.01} { error "core gates not centred on the adders' axis" }

# --- supplies: straps, and a branch to each leaf's ports ---
nq::rect m4 0 0 $w_s $y_N
nq::rect m4 [+ $w_s $s_gap] 0 [expr {2 * $w_s + $s_gap}] $y_N
# bias: straight west
foreach n {vdd vss} {
    set y [cy xbias $n]
    path m3 [lindex [bb xbias $n] 0] $y [set x_$n] $y
    via 3 [set x_$n] $y
}
# adders: west to columns vdd_a, vss_a, north past the bias, west to the straps
set y_ab [expr {[lindex [bb xbias] 3] + $e_gap + $tp}]
foreach n {vss vdd} k {0 1} {
    set y [cy xadd $n]
    set yb [expr {$y_ab + $k * $tp}]
    path m3 $x_A $y $x_c(${n}_a) $y
    path m4 $x_c(${n}_a) $y $x_c(${n}_a) $yb
    path m3 $x_c(${n}_a) $yb [set x_$n] $yb
    foreach {xv yv} [list $x_c(${n}_a) $y $x_c(${n}_a) $yb [set x_$n] $yb] { via 3 $xv $yv }
}
# core vdd on Metal3 from the west; core vss from its south edge on Metal5 over the gate lines
set y [cy xcore vdd]
path m3 $x_vdd $y [lindex [bb xcore vdd] 0] $y
via 3 $x_vdd $y
set x [cx xcore vss]
set y_vs [expr {$y_cb - $e_gap + $wt / 2}]
path m3 $x $y_cb $x $y_vs
nq::stack $x $y_vs 3 5
path m5 $x $y_vs $x_vss $y_vs
via 4 $x_vss $y_vs
# load vdd from the west; load vss from the north edge
set y [cy xload vdd]
path m3 $x_vdd $y [lindex [bb xload vdd] 0] $y
via 3 $x_vdd $y
set x [cx xload vss]
set y_vn [expr {$y_lt + $t_top / 2}]
path m3 $x $y_lt $x $y_vn $x_vss $y_vn
via 3 $x_vss $y_vn

# --- bias lines ---
# bias to channel W and channel W to the adders
foreach n {vbn pd vbp} {
    set yb [cy xbias $n]
    set ya [cy xadd $n]
    path m3 $x_be $yb $x_c($n) $yb
    path m4 $x_c($n) $yb $x_c($n) $ya
    path m3 $x_c($n) $ya $x_A $ya
    via 3 $x_c($n) $yb ; via 3 $x_c($n) $ya
}
# pd and fs from the west edge, north of the bias
set y_pin(fs) [expr {$y_ab + 2 * $tp}]
set y_pin(pd) [expr {$y_ab + 3 * $tp}]
set y [cy xadd fs]
path m3 $x_A $y $x_c(fs) $y
path m4 $x_c(fs) $y $x_c(fs) $y_pin(fs)
via 3 $x_c(fs) $y
foreach n {fs pd} {
    path m3 [/ $wt 2] $y_pin($n) $x_c($n) $y_pin($n)
    via 3 $x_c($n) $y_pin($n)
}
# pd on to the core and the load
set y_lpd [cy xload pd]
path m4 $x_c(pd) [cy xadd pd] $x_c(pd) $y_lpd
foreach inst {xcore xload} {
    set y [cy $inst pd]
    path m3 $x_c(pd) $y [lindex [bb $inst pd] 0] $y
    via 3 $x_c(pd) $y
}
# fs on to the load
set y_lfs [cy xload fs]
path m4 $x_c(fs) $y_pin(fs) $x_c(fs) $y_lfs
path m3 $x_c(fs) $y_lfs [lindex [bb xload fs] 0] $y_lfs
via 3 $x_c(fs) $y_lfs
# vbp on to the load, and to the core's east edge over the output jogs on Metal5
set y_lvb [cy xload vbp]
path m4 $x_c(vbp) [cy xadd vbp] $x_c(vbp) $y_lvb
path m3 $x_c(vbp) $y_lvb [lindex [bb xload vbp] 0] $y_lvb
via 3 $x_c(vbp) $y_lvb
set y_p [expr {$y_ct + $o_ch / 4}]
set x_ve [expr {[lindex [bb xcore] 2] + $e_gap}]
set y_cvb [cy xcore vbp]
path m5 $x_c(vbp) $y_p $x_ve $y_p
via 4 $x_c(vbp) $y_p ; via 4 $x_ve $y_p
path m4 $x_ve $y_p $x_ve $y_cvb
path m3 $x_ve $y_cvb [lindex [bb xcore vbp] 2] $y_cvb
via 3 $x_ve $y_cvb
# vcmr from the bias's north edge up to the load
set x [cx xbias vcmr]
set y [expr {[lindex [bb xbias] 3] + $e_gap / 2}]
set y_lcm [cy xload vcmr]
path m3 $x [lindex [bb xbias] 3] $x $y
path m4 $x $y $x $y_lcm
path m3 $x $y_lcm [lindex [bb xload vcmr] 0] $y_lcm
via 3 $x $y ; via 3 $x $y_lcm

# --- gates: fan-in from the adders' 12 um pitch to the core's, symmetric about the axis ---
# The outer gate (g1, g2) turns on the highest track; the inner one (g4, g3) first runs out by d and back on
# two lower tracks, which makes it as long as the outer one.
set y_t1 [expr {$y_at + $e_gap}]
set y_t2 [+ $y_t1 $tp]
set y_t3 [+ $y_t2 $tp]
if {$y_t3 + $wt / 2 + $e_gap > $y_cb} { error "the fan-in channel is too low for three tracks" }
foreach {o i} {g1 g4 g2 g3} {
    set xo [cx xadd $o] ; set xi [cx xadd $i]
    set s [expr {$xo < $x_ax ? -1 : 1}]
    set d [expr {(abs([cx xcore $o] - $xo) - abs([cx xcore $i] - $xi)) / 2.0}]
    if {$d < 0} { error "the inner gate $i is longer than $o" }
    set len($o) [path m3 $xo $y_at $xo $y_t3 [cx xcore $o] $y_t3 [cx xcore $o] $y_cb]
    set len($i) [path m3 $xi $y_at $xi $y_t1 [expr {$xi + $s * $d}] $y_t1 \
        [expr {$xi + $s * $d}] $y_t2 [cx xcore $i] $y_t2 [cx xcore $i] $y_cb]
}

# --- outputs: core's north edge to the load's, mirrored about the axis ---
set y_oj [expr {$y_ct + $o_ch / 2}]
foreach n {outp outn} {
    set len($n) [path m3 [cx xcore $n] $y_ct [cx xcore $n] $y_oj [cx xload $n] $y_oj [cx xload $n] $y_lb]
}
foreach n {vop von} { path m3 [cx xload $n] $y_lt [cx xload $n] [- $y_N [/ $wt 2]] }

# inputs from the bias's west edge to the south edge on Metal2
foreach n {vycm iref vxcm} {
    set y [cy xbias $n]
    path m3 [lindex [bb xbias $n] 0] $y $x_in($n) $y
    path m2 $x_in($n) $y $x_in($n) [/ $wt 2]
    via 2 $x_in($n) $y
}

# names of the nets between the leaves
foreach {n layer x y} [list \
    vbp m4 $x_c(vbp) [cy xcore vdd]  vbn m4 $x_c(vbn) [cy xadd vbn] \
    vcmr m4 [cx xbias vcmr] [cy xcore vdd] \
    g1 m3 [cx xcore g1] $y_t3  g2 m3 [cx xcore g2] $y_t3  g3 m3 [cx xcore g3] $y_t2  g4 m3 [cx xcore g4] $y_t2 \
    outp m3 [cx xload outp] $y_oj  outn m3 [cx xload outn] $y_oj] {
    nq::crect $layer $x $y 0.1 0.1
    label $n c $layer
}

# --- ports, in the schematic's order ---
set h [expr {$wt / 2}]
set P [list \
    vdd  [list m4 [+ $w_s $s_gap] 0 [expr {2 * $w_s + $s_gap}] $w_s] \
    vss  [list m4 0 0 $w_s $w_s] \
    iref [list m2 [- $x_in(iref) $h] 0 [+ $x_in(iref) $h] $pad] \
    pd   [list m3 0 [- $y_pin(pd) $h] $pad [+ $y_pin(pd) $h]] \
    fs   [list m3 0 [- $y_pin(fs) $h] $pad [+ $y_pin(fs) $h]] \
    xp   [list m2 {*}[bb xadd xp]] \
    xn   [list m2 {*}[bb xadd xn]] \
    yp   [list m2 {*}[bb xadd yp]] \
    yn   [list m2 {*}[bb xadd yn]] \
    vop  [list m3 [- [cx xload vop] $h] [- $y_N $pad] [+ [cx xload vop] $h] $y_N] \
    von  [list m3 [- [cx xload von] $h] [- $y_N $pad] [+ [cx xload von] $h] $y_N] \
    vxcm [list m2 [- $x_in(vxcm) $h] 0 [+ $x_in(vxcm) $h] $pad] \
    vycm [list m2 [- $x_in(vycm) $h] 0 [+ $x_in(vycm) $h] $pad] \
]
set i 0
foreach {name r} $P {
    nq::port $name [incr i] {*}$r
    lassign [lmap v [lrange $r 1 end] {nq::snap $v}] a b c d
    puts [format "port %-4s  %s   x %8.3f .. %8.3f  y %8.3f .. %8.3f" $name [lindex $r 0] $a $c $b $d]
}
foreach n {g1 g4 g3 g2 outp outn} { puts [format "route %-4s %.3f um" $n $len($n)] }

select top cell
set bb [box values]
puts [format "notch_quad %.3f x %.3f um, box %s" [expr {[lindex $bb 2] - [lindex $bb 0]}] \
    [expr {[lindex $bb 3] - [lindex $bb 1]}] $bb]
if {[lindex $bb 0] != 0 || [lindex $bb 1] != 0 || abs([lindex $bb 2] - $x_E) > 0.001 || abs([lindex $bb 3] - $y_N) > 0.001} {
    error "the cell's box is not the floorplan's"
}
save notch_quad
gds nodatestamp yes
gds write notch_quad.gds
quit -noprompt
