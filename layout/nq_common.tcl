# Layout procedures for the notch-quad leaves (Magic with the kit's rc file)
# Lengths are in um and are snapped to the kit's 5 nm grid.

namespace eval nq {
    namespace path {::tcl::mathop ::tcl::mathfunc}
}

proc nq::snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc nq::rect {layer x1 y1 x2 y2} {
    box values [nq::snap $x1]um [nq::snap $y1]um [nq::snap $x2]um [nq::snap $y2]um
    paint $layer
}

proc nq::crect {layer x y w h} {
    nq::rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Device cell from the kit's generator (type sg13_lv_pmos or sg13_lv_nmos), centred on the cell's origin.
# w is one finger's width. No guard ring and no labels: the leaf draws its own rings and ports.
proc nq::mos {cell type params} {
    load $cell
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] {guard 0 doports 0} $params]
}

proc nq::place {cell x y} {
    getcell $cell child 0 0 parent [nq::snap $x]um [nq::snap $y]um
}

# Via stack from metal lo up to metal hi at (x, y). Metals between get a pad of the minimum area (M2.d 0.144 um2);
# the end metals are the wires that the stack lands on.
proc nq::stack {x y lo hi {w 0.2} {h 0.2}} {
    for {set k [expr {$lo + 1}]} {$k < $hi} {incr k} {
        nq::crect m$k $x $y [max $w 0.4] [max $h 0.4]
    }
    for {set k $lo} {$k < $hi} {incr k} {
        nq::crect via$k $x $y $w $h
    }
}

# Tap ring on the contact centre lines x1, x2, y1, y2: 0.3 um of diffusion (nsd or psd), a contact strip (nsc or
# psc) on each side, a 0.26 um Metal1 ring, and optionally a well 0.31 um beyond the diffusion.
proc nq::ring {x1 y1 x2 y2 diff cont {well ""}} {
    if {$well ne ""} {
        nq::rect $well [- $x1 0.46] [- $y1 0.46] [+ $x2 0.46] [+ $y2 0.46]
    }
    foreach {hw layer} [list 0.13 m1 0.15 $diff] {
        nq::rect $layer [- $x1 $hw] [- $y1 $hw] [+ $x2 $hw] [+ $y1 $hw]
        nq::rect $layer [- $x1 $hw] [- $y2 $hw] [+ $x2 $hw] [+ $y2 $hw]
        nq::rect $layer [- $x1 $hw] [- $y1 $hw] [+ $x1 $hw] [+ $y2 $hw]
        nq::rect $layer [- $x2 $hw] [- $y1 $hw] [+ $x2 $hw] [+ $y2 $hw]
    }
    # contact strips stop short of the corners (Cnt.b)
    nq::rect $cont [+ $x1 0.5] [- $y1 0.08] [- $x2 0.5] [+ $y1 0.08]
    nq::rect $cont [+ $x1 0.5] [- $y2 0.08] [- $x2 0.5] [+ $y2 0.08]
    nq::rect $cont [- $x1 0.08] [+ $y1 0.5] [+ $x1 0.08] [- $y2 0.5]
    nq::rect $cont [- $x2 0.08] [+ $y1 0.5] [+ $x2 0.08] [- $y2 0.5]
}

# Port: a labelled rectangle of metal in the top cell, made port number index.
proc nq::port {name index layer x1 y1 x2 y2} {
    nq::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    magic::port make $index
    select clear
}

# Lines between via centres, ending half a width beyond them but not beyond the cell's edges (the leaf's globals
# wt, x_w, x_e, y_s and y_n)
proc nq::hline {layer x1 x2 y} {
    global wt x_w x_e
    set a [expr {max($x_w, min($x1, $x2) - $wt / 2)}]
    set b [expr {min($x_e, max($x1, $x2) + $wt / 2)}]
    nq::rect $layer $a [expr {$y - $wt / 2}] $b [expr {$y + $wt / 2}]
}

proc nq::vline {layer x y1 y2} {
    global wt y_s y_n
    set a [expr {max($y_s, min($y1, $y2) - $wt / 2)}]
    set b [expr {min($y_n, max($y1, $y2) + $wt / 2)}]
    nq::rect $layer [expr {$x - $wt / 2}] $a [expr {$x + $wt / 2}] $b
}

# Ports in order, from a list of name and {x1 y1 x2 y2} pairs, each a labelled Metal3 rectangle; printed for the log
proc nq::ports {pairs} {
    set i 0
    foreach {name r} $pairs {
        nq::port $name [incr i] m3 {*}$r
        lassign [lmap v $r {nq::snap $v}] a b c d
        puts [format "port %-4s  x %8.3f .. %8.3f  y %8.3f .. %8.3f" $name $a $c $b $d]
    }
}

# Print the top cell's size, then save it and write its GDS (no date stamp, so rebuilds are equal) in folder out
proc nq::write_cell {name out} {
    select top cell
    set bb [box values]
    puts [format "%s %.3f x %.3f um, box %s" $name [expr {[lindex $bb 2] - [lindex $bb 0]}] \
        [expr {[lindex $bb 3] - [lindex $bb 1]}] $bb]
    file mkdir $out
    cd $out
    save $name
    gds nodatestamp yes
    gds write $name.gds
}

