# nq_bias layout: reference mirror, bias lines, common-mode references, power-down (IHP SG13G2, sg13_lv, rppd)
# Writes build/layout/nq_bias.mag and build/layout/nq_bias.gds (make layout).
#
# Floorplan, south to north, origin at the centre of the first n-unit column's lower device:
#
#   p+ tap ring on vss round the n rows:
#     N1  [ d A B A C A B A C A B A C A B A Q V Q d ]   n-units: A Mref, B Mn1, C Mxs, V Mvs, Q Mq1, d dummy
#         channel: Metal3 tracks shared by both rows
#     N2  [ d R N R X R N R X R N R X R N R K d K d ]   cascodes over their units: R Mrc, N Mnc, X Mxsc, K Mqc
#     misc n row: Myr, Msw, Mt and Mb side by side, Moffc, Moff, Mvoff, Min, their channel below
#   n-well with its n+ tap ring on vdd:
#     P   Mxr Mswp [ d Y P H C P Y H P C H P Y Q Q q Q Q d ] Mqup Mup Mvsw Mip
#         p-units: Y Myc, P Mpd, H Mc2, C Mc1, Q Mq2, q Mq3; their channel below
#   rppd block: Ryr (4 segments), Rv (32), Rh (2), folded and joined in series on Metal2
#
# Every unit is a one-finger device with its own diffusion at a fixed pitch, so each sees the same
# neighbours. Mref, Mn1 and Mxs share one centroid, Mq1 and Mvs another, and so do Mq2 and Mq3.
# Each row's gates face away from its channel: Metal2 runs from every source and drain strip into the
# channel, a Via2 there on the net's Metal3 track. Gate bars are Metal3 over Metal2 pads; Metal4 lines
# join tracks and gate bars between rows; Metal5 jogs reach the resistor ends. The script stops when two
# Metal3, Metal4 or Metal5 lines of different nets come closer than a track pitch.
# vbq only crosses the pd and pdb lines and runs beside none of them: a few fF from either slow its wake.
#
# Ports, Metal3 rectangles that touch the bounding box: vbp, vbn, vbs, vbq and pd east towards the adders and
# the core, vcmr north towards the load, iref, vxcm, vycm, vdd and vss west on the macro's outer edge. In um at
# the sizes below (the script prints them; the cell is 42.00 x 69.06 um, from (-2.00, -2.22) to (40.00, 66.84)):
#   vdd   west   x   -2.000 ..   -1.400   y   22.050 ..   22.350
#   vss   west   x   -2.000 ..   -1.400   y    1.150 ..    1.450
#   iref  west   x   -2.000 ..   -1.400   y    8.480 ..    8.780
#   pd    east   x   39.400 ..   40.000   y   16.330 ..   16.630
#   vbp   east   x   39.400 ..   40.000   y   21.540 ..   21.840
#   vbn   east   x   39.400 ..   40.000   y    2.170 ..    2.470
#   vbs   east   x   39.400 ..   40.000   y    8.480 ..    8.780
#   vbq   east   x   39.400 ..   40.000   y    8.990 ..    9.290
#   vcmr  north  x   36.770 ..   37.070   y   66.240 ..   66.840
#   vxcm  west   x   -2.000 ..   -1.400   y    4.720 ..    5.020
#   vycm  west   x   -2.000 ..   -1.400   y    9.500 ..    9.800

set here [file dirname [file normalize [info script]]]
source [file join $here nq_common.tcl]
set out build/layout

# Devices: finger width, L, fingers (schematic sizes; the units are one finger each)
set nu {2 1 1}                     ;# n-unit
set pu {1 0.5 1}                   ;# p-unit
set n_seq {d A B A C A B A C A B A C A B A Q V Q d}
set p_seq {d Y P H C P Y H P C H P Y Q Q q Q Q d}
set m_devs {Myr {5.8 2.5 1} Msw {2 0.5 1} Mt {4 2 1} Mb {2 2 1} Moffc {0.5 0.13 1} Moff {0.5 0.13 1}
            Mvoff {0.5 0.13 1} Min {0.5 0.13 1}}
set pw_devs {Mxr {4 1.5 1} Mswp {4 0.3 2}}
set pe_devs {Mqup {1 0.13 1} Mup {1 0.13 1} Mvsw {2 0.13 1} Mip {1 0.13 1}}
# Resistors: width, segments and segment length (Rv 1160 um, Ryr 112 um, Rh 41 um)
set r_w 0.5
set r_segs {Ryr 4 28 Rv 32 36.25 Rh 2 20.5}

# Placement
set n_px 2.0      ;# n-unit pitch: 0.32 um of field between diffusions
set p_px 1.4      ;# p-unit pitch
set m_gap 0.8     ;# diffusion gap between the other devices
set ring 0.7      ;# diffusion and poly to a tap ring's centre line
set w_gap 0.6     ;# n-well to the p+ tap ring's diffusion
set r_gap 1.2     ;# n-well to the resistor heads
set r_px 0.98     ;# resistor segment pitch (the generator's spacing)
set r_grp 0.5     ;# more between resistors

# Routing
set wt 0.3        ;# lines: narrower than 0.39, so plain spacing (M2.e to M5.e)
set tp 0.51       ;# track pitch: 0.21 um between 0.3 um lines
set pad 0.6       ;# port length

# Kit generator geometry (fingers l + 0.38 um apart): diffusion half width, strip k and finger j of device d.
# The generator draws a device with gates on one side only 0.095 um off its origin, away from the gates.
proc dhalf {l nf} { expr {$nf * ($l + 0.38) / 2.0 + 0.15} }
proc sx {d k} {
    lassign $::D($d) t wf l nf x
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}
proc fx {d j} {
    lassign $::D($d) t wf l nf x
    expr {$x + ($j - ($nf - 1) / 2.0) * ($l + 0.38)}
}

# Device d: type n or p, at x with its gate-side diffusion edge at ye; gates on side s (1 north, -1 south).
# Below 0.6 um the generator's source and drain pads come within 0.12 um of its gate pad on Metal2: such
# devices get Metal1 strips only, and tap takes them out on Metal1.
proc dev {d t size x ye s row} {
    lassign $size wf l nf
    set y [expr {$ye - $s * $wf / 2.0}]
    set m1 [expr {$wf < 0.6}]
    set ::D($d) [list $t $wf $l $nf $x $y $s $row $m1]
    set key [string map {. p} "${t}_${wf}_${l}_${nf}_[expr {$s > 0 ? {n} : {s}}]"]
    set ::cell($key) [list $t $wf $l $nf $s $m1]
    lappend ::at($key) $x [expr {$y + $s * 0.095}]
}
proc dy {d} { lindex $::D($d) 5 }

# --- lines, and the check that keeps them apart ---
proc hline {layer x1 x2 y} {
    nq::rect $layer [expr {min($x1, $x2) - $::wt / 2}] [expr {$y - $::wt / 2}] \
        [expr {max($x1, $x2) + $::wt / 2}] [expr {$y + $::wt / 2}]
}
proc vline {layer x y1 y2} {
    nq::rect $layer [expr {$x - $::wt / 2}] [expr {min($y1, $y2) - $::wt / 2}] \
        [expr {$x + $::wt / 2}] [expr {max($y1, $y2) + $::wt / 2}]
}
# Metal3 lines (tracks, gate bars, resistor ends) by name: L(name) = {y x1 x2 net}; each grows to every x it
# serves and is drawn at the end.
proc line {key y net} { set ::L($key) [list $y {} {} $net] }
proc track {row net i} { line $row:$net [expr {$::base($row) + $::dir($row) * $i * $::tp}] $net }
proc grow {key x} {
    if {![info exists ::L($key)]} { error "no line $key" }
    lassign $::L($key) y a b net
    set ::L($key) [list $y [expr {$a eq {} ? $x : min($a, $x)}] [expr {$b eq {} ? $x : max($b, $x)}] $net]
}
proc ly {key} { lindex $::L($key) 0 }
proc lnet {key} { lindex $::L($key) 3 }
# Lines of one layer and direction, {position from to net} each, closer than a track pitch: an error
proc apart {what lines} {
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $lines $i] p1 a1 b1 n1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $lines $j] p2 a2 b2 n2
            if {$n1 ne $n2 && abs($p1 - $p2) < $::tp - 0.001 && $a1 < $b2 + $::tp - 0.001 \
                    && $a2 < $b1 + $::tp - 0.001} {
                error "$what: $n1 at $p1 ($a1 .. $b1) and $n2 at $p2 ($a2 .. $b2) come too close"
            }
        }
    }
}

# Metal2 from strip k of device d into its channel, Via2 on the net's track
proc tap {d k net} {
    lassign $::D($d) t wf l nf x y s row m1
    set xs [sx $d $k]
    set yt [ly $row:$net]
    set y0 [expr {$y + $s * max($wf / 2.0 - 0.3, 0)}]
    if {$m1} {
        # Metal1 out of the diffusion, Via1 beyond it
        set y0 [expr {$y - $s * ($wf / 2.0 + 0.3)}]
        nq::rect m1 [expr {$xs - 0.13}] [expr {min($y, $y0 - 0.15)}] [expr {$xs + 0.13}] [expr {max($y, $y0 + 0.15)}]
        nq::crect via1 $xs $y0 0.2 0.2
        set y0 [expr {$y0 + $s * 0.15}]
    }
    nq::rect m2 [expr {$xs - 0.1}] [expr {min($y0, $yt - 0.2)}] [expr {$xs + 0.1}] [expr {max($y0, $yt + 0.2)}]
    nq::crect via2 $xs $yt 0.2 0.2
    grow $row:$net $xs
}
# Metal2 between strip k of a lower-row device and the same strip of the device above, Via2 on the net's
# track if it has one
proc bridge {d1 d2 k net} {
    set xs [sx $d1 $k]
    nq::rect m2 [expr {$xs - 0.1}] [dy $d1] [expr {$xs + 0.1}] [dy $d2]
    set row [lindex $::D($d1) 7]
    if {![info exists ::L($row:$net)]} return
    nq::crect via2 $xs [ly $row:$net] 0.2 0.2
    grow $row:$net $xs
}
# Dummy: strips and gate contact joined at the gate side
proc short {d} {
    lassign $::D($d) t wf l nf x y s
    set a [expr {$y + $s * ($wf / 2.0 - 0.3)}]
    set b [expr {$y + $s * ($wf / 2.0 + 0.365)}]
    nq::rect m2 [expr {[sx $d 0] - 0.1}] [expr {min($a, $b)}] [expr {[sx $d $nf] + 0.1}] [expr {max($a, $b)}]
}
# Gate bar key over devices ds of one row: a Metal2 pad over each gate contact (M2.d below L 0.72 um), a Via2
# on every finger, the Metal3 line
proc gates {key net ds} {
    lassign $::D([lindex $ds 0]) t wf l nf x y s
    set yg [expr {$y + $s * ($wf / 2.0 + 0.22)}]
    line $key $yg $net
    foreach d $ds {
        lassign $::D($d) t wf l nf
        set h [expr {max($l / 2.0 - 0.11, 0.15) + 0.3}]
        for {set j 0} {$j < $nf} {incr j} {
            set xf [fx $d $j]
            nq::rect m2 [expr {$xf - $h}] [expr {$yg + $s * 0.145 - 0.175}] \
                [expr {$xf + $h}] [expr {$yg + $s * 0.145 + 0.175}]
            nq::crect via2 $xf $yg 0.2 0.2
            grow $key $xf
        }
    }
}
# Metal4 at x through the lines named, a Via3 on each
proc rise {x args} {
    set ys [lmap key $args { grow $key $x ; nq::crect via3 $x [ly $key] 0.2 0.2 ; ly $key }]
    m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] [lnet [lindex $args 0]]
}
proc m4 {x y1 y2 net} {
    vline m4 $x $y1 $y2
    lappend ::V4 [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}
# Metal5 jog at level y from the Metal4 at (x1, y1) to a resistor end
proc jog {x1 y1 key y} {
    lassign $::L($key) yt xt xt2 net
    m4 $x1 $y1 $y $net
    m4 $xt $yt $y $net
    nq::crect via3 $xt $yt 0.2 0.2
    foreach x [list $x1 $xt] { nq::crect via4 $x $y 0.2 0.2 }
    hline m5 $x1 $xt $y
    lappend ::H5 [list $y [expr {min($x1, $xt)}] [expr {max($x1, $xt)}] $net]
}

# --- placement ---
lassign $nu nwf nl
lassign $pu pwf pl
set nh [dhalf $nl 1]
set ph [dhalf $pl 1]

# n rows and their channel (tracks upward from the lower row)
set yN1 0.0
set base(N) [expr {$yN1 + $nwf / 2.0 + 0.3}] ; set dir(N) 1
foreach {net i} {vss 0 vbs 1 vbn 2 vm1 3 vxm 4 vq1 4 vbc 5 vbp 6 vbq 6 vxcm 7} { track N $net $i }
set yN2 [expr {[ly N:vxcm] + 0.3 + $nwf / 2.0}]
for {set c 0} {$c < [llength $n_seq]} {incr c} {
    set x [expr {$c * $n_px}]
    dev n1_$c n $nu $x [expr {$yN1 - $nwf / 2.0}] -1 N
    dev n2_$c n $nu $x [expr {$yN2 + $nwf / 2.0}] 1 N
}
set xn_e [expr {([llength $n_seq] - 1) * $n_px}]

# misc n row above, its channel below it (tracks downward); tracks shared where their spans keep apart
set yg2 [expr {$yN2 + $nwf / 2.0 + 0.22}]
# Metal2 pads of the gates 0.32 um beyond their line, Metal2 lines 0.2 um beyond a track
set base(M) [expr {$yg2 + 0.32 + 0.21 + 0.2 + 4 * $tp}] ; set dir(M) -1
foreach {net i} {vss 0 vycm 1 vbc 1 gref 2 vx 2 vbn 2 vbq 2 iref 3 vgr 3 vbs 3 pdb 4} { track M $net $i }
set m_hi 0
foreach {d size} $m_devs { set m_hi [expr {max($m_hi, [lindex $size 0])}] }
set ym [expr {$base(M) + 0.3 + $m_hi}]
set x [expr {-$nh}]
foreach {d size} $m_devs {
    lassign $size wf l nf
    set h [dhalf $l $nf]
    dev $d n $size [expr {$x + $h}] $ym 1 M
    set x [expr {$x + 2 * $h + $m_gap}]
}

# p+ tap ring round the n rows
set xr_w [expr {-$nh - $ring}]
set xr_e [expr {$xn_e + $nh + $ring}]
set yr_s [expr {$yN1 - $nwf / 2.0 - 0.37 - $ring}]
set yr_n [expr {$ym + 0.37 + $ring}]

# p row in its n-well, its channel below it
set yw_s [expr {$yr_n + 0.15 + $w_gap + 0.46}]   ;# n+ ring's south line
set base(P) [expr {$yw_s + 0.6 + 6 * $tp}] ; set dir(P) -1
foreach {net i} {vdd 0 vbp 1 vcmr 2 vxcm 2 vgr 3 iref 3 vycm 4 vbq 4 rvt 4 vbc 5 pd 6 pdb 6} { track P $net $i }
set p_hi 0
foreach {d size} [concat $pw_devs $pe_devs] { set p_hi [expr {max($p_hi, [lindex $size 0])}] }
set yp [expr {$base(P) + 0.3 + $p_hi}]
set x [expr {-$nh}]
foreach {d size} $pw_devs {
    lassign $size wf l nf
    set h [dhalf $l $nf]
    dev $d p $size [expr {$x + $h}] $yp 1 P
    set x [expr {$x + 2 * $h + $m_gap}]
}
set xp0 [expr {$x + $ph}]
for {set c 0} {$c < [llength $p_seq]} {incr c} {
    dev p_$c p $pu [expr {$xp0 + $c * $p_px}] $yp 1 P
}
set x [expr {$xp0 + ([llength $p_seq] - 1) * $p_px + $ph + $m_gap}]
foreach {d size} $pe_devs {
    lassign $size wf l nf
    set h [dhalf $l $nf]
    dev $d p $size [expr {$x + $h}] $yp 1 P
    set x [expr {$x + 2 * $h + $m_gap}]
}
if {$x - $m_gap > $xn_e + $nh} { error "the p row is wider than the n rows" }
set yw_n [expr {$yp + 0.37 + $ring}]

# resistors: segments south to north from yr0, their heads' pads 0.24 um beyond the body
set yr0 [expr {$yw_n + 0.46 + $r_gap + 0.43}]
set x [expr {$xr_w + 0.5}]
set r_hi 0
foreach {r n len} $r_segs {
    set rx($r) $x
    set x [expr {$x + $n * $r_px + $r_grp}]
    set r_hi [expr {max($r_hi, $len)}]
}
if {$x - $r_px - $r_grp > $xr_e} { error "the resistors are wider than the n rows" }

# cell edges
set x_w [expr {$xr_w - 0.46}]
set x_e [expr {$xr_e + 0.46}]
set y_s [expr {$yr_s - 0.46}]
set y_n [expr {$yr0 + $r_hi + 0.43 + 0.5}]

# --- devices ---
random seed 1
foreach key [array names cell] {
    lassign $cell($key) t wf l nf s m1
    nq::mos nq_bias_$key sg13_lv_[expr {$t eq {n} ? {nmos} : {pmos}}] \
        [list w $wf l $l nf $nf conn_gates 0 topc [expr {$s > 0}] botc [expr {$s < 0}] \
            viasrc [expr {$m1 ? 0 : 100}] viadrn [expr {$m1 ? 0 : 100}]]
}
foreach {r n len} $r_segs {
    load nq_bias_$r
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $r_w l $len nx $n guard 0 doports 0 bar 0]]
}
load nq_bias_h
foreach key [array names cell] {
    foreach {x y} $at($key) { nq::place nq_bias_$key $x $y }
}
# the generator centres a resistor's segments on its origin
foreach {r n len} $r_segs {
    nq::place nq_bias_$r [expr {$rx($r) + ($n - 1) * $r_px / 2.0}] [expr {$yr0 + $len / 2.0}]
}
flatten nq_bias
load nq_bias
foreach c [concat nq_bias_h [lmap k [array names cell] {string cat nq_bias_ $k}] \
        [lmap {r n len} $r_segs {string cat nq_bias_ $r}]] {
    cellname delete $c
}

# --- tap rings ---
nq::ring $xr_w $yr_s $xr_e $yr_n psd psc
nq::ring $xr_w $yw_s $xr_e $yw_n nsd nsc nwell

# --- n rows ---
array set n_net {A vbn B vm1 C vxm V vbs Q vq1}
array set n_top {A vbc B vbp C vxcm Q vbq}
array set n_gate {A vbn B vbn C vbn V vbs Q vbs}
set nA {} ; set nV {} ; set nR {}
for {set c 0} {$c < [llength $n_seq]} {incr c} {
    set u [lindex $n_seq $c]
    if {[info exists n_top($u)]} {
        tap n1_$c 0 vss
        tap n2_$c 0 $n_top($u)
        bridge n1_$c n2_$c 1 $n_net($u)
        lappend nR n2_$c
    } else {
        # sources on vss, through to the dummy above
        short n2_$c
        bridge n1_$c n2_$c 0 vss
        if {$u eq {d}} { short n1_$c ; continue }
        tap n1_$c 1 $n_net($u)
    }
    if {$n_gate($u) eq {vbn}} { lappend nA n1_$c } else { lappend nV n1_$c }
}
gates g:N:vbn vbn $nA
gates g:N:vbs vbs $nV
gates g:N:vbc vbc $nR

# --- misc n row ---
foreach {d k0 k1} {Myr vycm gref Msw iref vbc Mt vgr vx Mb vx vss Moffc vbc vss Moff vbn vss Mvoff vbs vss
                   Min pdb vss} {
    tap $d 0 $k0
    tap $d 1 $k1
}
gates g:M:vycm vycm Myr
gates g:M:pdb pdb Msw
gates g:M:vgr vgr {Mt Mb}
gates g:M:pd pd {Moffc Moff Mvoff Min}

# --- p row ---
array set p_net {Y vycm P vbp H vcmr C vgr Q vbq q vcmr}
set pP {} ; set pQ {}
for {set c 0} {$c < [llength $p_seq]} {incr c} {
    set u [lindex $p_seq $c]
    tap p_$c 0 vdd
    if {$u eq {d}} { short p_$c ; continue }
    tap p_$c 1 $p_net($u)
    if {$u in {Q q}} { lappend pQ p_$c } else { lappend pP p_$c }
}
gates g:P:vbp vbp $pP
gates g:P:vbq vbq $pQ
foreach {d nets} {Mxr {vxcm vdd} Mswp {iref vbc iref} Mup {vdd vbp} Mqup {vdd vbq} Mvsw {vdd rvt}
                  Mip {vdd pdb}} {
    set k 0
    foreach net $nets { tap $d $k $net ; incr k }
}
gates g:P:vxcm vxcm Mxr
gates g:P:pdw pd Mswp
gates g:P:pdb pdb {Mup Mqup}
gates g:P:pde pd {Mvsw Mip}

# --- resistors ---
# Segment j of resistor r; series joins on Metal2 over the heads' pads, alternately north and south, so that
# both ends of each resistor are south heads. An end is a Via2 and a Metal3 pad, the line r:R0 or r:R1.
proc rseg {r j} { expr {$::rx($r) + $j * $::r_px} }
foreach {r n len} $r_segs {
    set ys [expr {$yr0 - 0.24}]
    set yn [expr {$yr0 + $len + 0.24}]
    for {set j 0} {$j < $n - 1} {incr j} {
        set yj [expr {$j % 2 ? $ys : $yn}]
        nq::rect m2 [expr {[rseg $r $j] - 0.2}] [expr {$yj - 0.2}] [expr {[rseg $r [expr {$j + 1}]] + 0.2}] \
            [expr {$yj + 0.2}]
    }
    foreach j [list 0 [expr {$n - 1}]] e {0 1} {
        foreach layer {m2 m3} { nq::crect $layer [rseg $r $j] $ys 0.4 0.4 }
        nq::crect via2 [rseg $r $j] $ys 0.2 0.2
        set L(r:$r$e) [list $ys [rseg $r $j] [rseg $r $j] {}]
    }
}
foreach {key net} {r:Ryr0 vss r:Ryr1 gref r:Rh0 vx r:Rh1 vcmr r:Rv0 rvt r:Rv1 vbs} {
    lset L($key) 3 $net
}

# --- rows joined ---
set V4 {} ; set H5 {}
proc ncol {c} { expr {$c * $::n_px} }
proc pcol {c} { expr {$::xp0 + $c * $::p_px} }
# vss and vdd: tracks onto the rings at both sides
foreach key {N:vss M:vss P:vdd} {
    foreach x [list $xr_w $xr_e] {
        grow $key $x
        nq::stack $x [ly $key] 1 3
    }
}
# the lines between the rows
rise [expr {[sx Moff 0] - 0.5}] g:N:vbn N:vbn M:vbn
rise [expr {[ncol 1] + 1.0}] N:vbc g:N:vbc
rise [expr {[sx Moffc 0] - 0.5}] N:vbc M:vbc
rise [expr {[sx Mswp 2] + 0.45}] M:vbc P:vbc
# vbq: up west of Mqup, and out to its port past the last column
rise [expr {[ncol 15] + 0.9}] N:vbq P:vbq
rise [expr {[ncol 19] + 0.6}] N:vbq M:vbq
rise [expr {[pcol 15] + 0.2}] P:vbq g:P:vbq
rise [expr {[pcol 8] - 0.7}] N:vbp P:vbp g:P:vbp
rise [expr {[fx Mxr 0] + 0.6}] N:vxcm P:vxcm g:P:vxcm
rise [expr {[fx Myr 0] - 0.8}] M:vycm g:M:vycm P:vycm
rise [expr {[fx Mt 0] + 0.5}] M:vgr g:M:vgr P:vgr
rise [expr {[sx Mswp 0] - 0.4}] M:iref P:iref
rise [expr {[fx Msw 0] - 0.6}] M:pdb g:M:pdb
rise [expr {[fx Mvsw 0] + 1.0}] M:pdb P:pdb
rise [expr {[fx Mup 0] - 0.7}] P:pdb g:P:pdb
rise [expr {[fx Min 0] + 0.3}] g:M:pd P:pd
rise [expr {[fx Mswp 0] + 0.35}] P:pd g:P:pdw
rise [expr {[fx Mvsw 0] + 0.35}] g:M:pd g:P:pde
# the resistors' ends: Ryr's vss end straight down to the p+ ring, vbs straight up from the n rows to Rv's,
# the others through Metal5 jogs
line ring:vss $yr_n vss
nq::stack [rseg Ryr 0] $yr_n 1 4
rise [rseg Ryr 0] ring:vss r:Ryr0
rise [rseg Rv 31] g:N:vbs N:vbs M:vbs r:Rv1
set lv [expr {$yr0 + 1.0}]
foreach {x key from} [list [expr {[sx Mt 0] - 0.07}] r:Ryr1 M:gref \
                           [expr {[fx Mt 0] + 1.6}] r:Rh0 M:vx \
                           [expr {([rseg Rv 31] + [rseg Rh 0]) / 2}] r:Rv0 P:rvt] {
    grow $from $x
    nq::crect via3 $x [ly $from] 0.2 0.2
    jog $x [ly $from] $key $lv
    set lv [expr {$lv + $tp}]
}
# vcmr: up the east side, past Rh's end, to the north edge
set xv [expr {[rseg Rh 1] + 0.7}]
rise $xv P:vcmr r:Rh1

# --- ports ---
# west and east ports on Metal3 lines carried to the edge; vcmr north on Metal4
m4 $xv [ly P:vcmr] [expr {$y_n - $pad / 2}] vcmr
nq::stack $xv [expr {$y_n - $pad / 2}] 3 4
set P {}
foreach {name key side} {vdd P:vdd w vss N:vss w iref M:iref w pd g:M:pd e vbp P:vbp e vbn N:vbn e vbs M:vbs e
                         vbq M:vbq e vxcm N:vxcm w vycm M:vycm w} {
    set y [ly $key]
    if {$side eq {w}} {
        grow $key [expr {$x_w + $wt / 2}]
        lappend P $name [list $x_w [expr {$y - $wt / 2}] [expr {$x_w + $pad}] [expr {$y + $wt / 2}]]
    } else {
        grow $key [expr {$x_e - $wt / 2}]
        lappend P $name [list [expr {$x_e - $pad}] [expr {$y - $wt / 2}] $x_e [expr {$y + $wt / 2}]]
    }
}
lappend P vcmr [list [expr {$xv - $wt / 2}] [expr {$y_n - $pad}] [expr {$xv + $wt / 2}] $y_n]

# --- lines ---
set H3 {}
foreach key [array names L] {
    lassign $L($key) y a b net
    if {$a eq {}} { error "line $key serves nothing" }
    hline m3 $a $b $y
    lappend H3 [list $y $a $b $net]
}
apart "Metal3 lines" $H3
apart "Metal4 lines" $V4
apart "Metal5 jogs" $H5

# ports in the schematic's order
nq::ports [concat {*}[lmap name {vdd vss iref pd vbp vbn vbs vbq vcmr vxcm vycm} {list $name [dict get $P $name]}]]

nq::write_cell nq_bias $out
quit -noprompt
