# ------------------------------------------------------------------------------
# lib.tcl    device, row and track procedures of the block scripts
# ------------------------------------------------------------------------------
# A block script sets top (its cell) and heavy (nets that get wide risers and
# tracks), sources this file, loads its cell and draws its rows.

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

proc on_grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {type x0 y0 x1 y1} {
    box values [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
    paint $type
}

# via over the overlap of two metals, held 0.06 inside it
proc cut {type x0 y0 x1 y1} {
    rect $type [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
}

# Metal1 to Metal3 at a point
proc stack13 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Nets with supply or output current get wide risers and tracks.
proc riserw {net} { expr {$net in $::heavy ? 0.8 : 0.4} }
proc trackw {net} { expr {$net in $::heavy ? 3.0 : 0.5} }

# riser from (x, y) up to the track of net in the current bundle
proc rise {net x y {layer m3} {width ""}} {
    if {$width eq ""} { set width [riserw $net] }
    lappend ::risers [list $net $x $y $layer $width]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# One cell for each size, drawn by the kit's generators. Gates are joined at
# both ends, source and drain vias are left off (their Metal2 pads broke M2.d
# and M2.b), and the row rings replace the per-device guard rings.

proc devname {args} { string map {. p - m} [join $args _] }

proc mos_cell {kind w l nf} {
    set name [devname $kind $w $l $nf]
    if {$name ni [cellname list allcells]} {
        load $name
        set base [sg13g2::sg13_hv_${kind}_defaults]
        set params [dict merge $base [list w $w l $l nf $nf guard 0 conn_gates 1 \
            viasrc 0 viadrn 0 viagate 0 doports 0]]
        sg13g2::sg13_hv_${kind}_draw $params
    }
    return $name
}

# kind is rppd or rhigh. Magic writes both without EXTBlock and rhigh without
# nSD. layout/extblock.py adds them, and tells rhigh by its cell name.
proc res_cell {w l {kind rppd}} {
    set name [devname $kind $w $l]
    if {$name ni [cellname list allcells]} {
        load $name
        set params [dict merge [sg13g2::${kind}_defaults] [list w $w l $l bar 0 guard 0 doports 0]]
        sg13g2::${kind}_draw $params
    }
    return $name
}

proc cap_cell {w {l ""}} {
    if {$l eq "" || $l == $w} {
        set l $w
        set name [devname cmim $w]
    } else {
        set name [devname cmim $w $l]
    }
    if {$name ni [cellname list allcells]} {
        load $name
        set params [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
        sg13g2::cap_cmim_draw $params
    }
    return $name
}

proc place {cell x y} {
    load $::top
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x] [on_grid $y]
}

# ------------------------------------------------------------------------------
# Device specs
# ------------------------------------------------------------------------------
# A spec is one short list with its nets: kind, sizes, then terminals.

proc nmos {w l nf d g s} { list mos nmos $w $l $nf $d $g $s }
proc pmos {w l nf d g s} { list mos pmos $w $l $nf $d $g $s }
proc res  {w l n a b {dummy ""}} { list res $w $l $n $a $b $dummy }
proc rhigh {w l n a b {dummy ""}} { list res $w $l $n $a $b $dummy rhigh }
proc cap  {w top bottom {slot 0} {l ""}} { list cap $w $top $bottom $slot [expr {$l eq "" ? $w : $l}] }

# empty slot of a row, where spines pass
proc gap  {w} { list gap $w }

# Horizontal resistors stacked 3 um apart, each one device, so that no node
# lies between series pieces. An item is {w l a b x0 line}, x0 being the left
# end of the body from the block's centre.
proc strips {items} { list strips $items }

proc pitch {l} { expr {$l + 0.38} }

proc slot {spec} {
    switch [lindex $spec 0] {
        mos {
            lassign $spec - kind w l nf
            return [expr {max($nf * [pitch $l] + 0.3, 2.6) + 0.9}]
        }
        res {
            lassign $spec - w l n a b dummy
            return [expr {3.0 * ($dummy eq "" ? $n : $n + 2)}]
        }
        cap {
            lassign $spec - w top bottom slot
            return [expr {max($w + 1.2, $slot) + 4.0}]
        }
        strips {
            lassign [strip_span [lindex $spec 1]] lo hi
            return [expr {2.0 * max(-$lo, $hi) + 3.0}]
        }
        gap { return [lindex $spec 1] }
    }
}

proc height {spec} {
    switch [lindex $spec 0] {
        mos { return [expr {[lindex $spec 2] + 1.3}] }
        res { return [expr {double([lindex $spec 2]) / [lindex $spec 3] + 1.5}] }
        cap { return [expr {[lindex $spec 5] + 1.2}] }
        strips { return [expr {3.0 * ([lindex [strip_span [lindex $spec 1]] 2] + 1)}] }
        gap { return 0 }
    }
}

# left and right ends and the highest line of a strip stack
proc strip_span {items} {
    set lo 1e9
    set hi -1e9
    set top 0
    foreach item $items {
        lassign $item w l a b x0 line
        set lo [expr {min($lo, $x0 - 0.5)}]
        set hi [expr {max($hi, $x0 + $l + 0.5)}]
        set top [expr {max($top, $line)}]
    }
    return [list $lo $hi $top]
}

# ------------------------------------------------------------------------------
# Device drawing
# ------------------------------------------------------------------------------

proc draw_mos {spec cx cy sw} {
    lassign $spec - kind w l nf d g s
    place [mos_cell $kind $w $l $nf] $cx $cy
    load $::top
    set p [pitch $l]

    # drain strap above the centre, source strap below. Under 2.5 um the
    # straps stay within the contacts' Metal1, which ends 0.07 inside the
    # diffusion, to keep clear of the gate bar (M1.b, M2.b, V1.c). Straps
    # wider than 0.39 stand 0.24 apart (M2.e); narrower ones 0.22, so that
    # a 1 um finger keeps the 0.2 um of Via1 that Magic needs for a cut.
    if {$w < 2.5} {
        set hi [expr {$w / 2.0 - 0.07}]
        set lo [expr {$hi - 0.11 > 0.39 ? 0.12 : 0.11}]
    } else {
        set lo 0.25
        set hi 1.05
    }
    set x0 [expr {$cx - $sw / 2.0 + 0.45}]
    set x1 [expr {$cx + $sw / 2.0 - 0.45}]
    rect m2 $x0 [expr {$cy + $lo}] $x1 [expr {$cy + $hi}]
    rect m2 $x0 [expr {$cy - $hi}] $x1 [expr {$cy - $lo}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $p}]
        if {$i % 2 == 0} {
            rect via1 [expr {$x - 0.1}] [expr {$cy + $lo + 0.06}] [expr {$x + 0.1}] [expr {$cy + $hi - 0.06}]
        } else {
            rect via1 [expr {$x - 0.1}] [expr {$cy - $hi + 0.06}] [expr {$x + 0.1}] [expr {$cy - $lo - 0.06}]
        }
    }

    # gate bar widened for its via
    set half [expr {$nf == 1 ? $l / 2.0 : $nf * $p / 2.0 - 0.19}]
    set yb [expr {$cy + $w / 2.0 + 0.14}]
    rect m1 [expr {$cx - $half}] $yb [expr {$cx + $half}] [expr {$yb + 0.5}]
    stack13 $cx [expr {$yb + 0.25}]
    rise $g $cx $yb m3 0.4

    # risers, spread along wide devices
    set n [expr {$sw < 14 ? 1 : 2 * int($sw / 14)}]
    for {set j 0} {$j < $n} {incr j} {
        if {$n == 1} {
            set xd [expr {$cx - 0.9}]
            set xs [expr {$cx + 0.9}]
        } else {
            set base [expr {$cx - $sw / 2.0 + ($j + 0.5) * $sw / $n}]
            set xd [expr {$base - 0.7}]
            set xs [expr {$base + 0.7}]
        }
        foreach {net x y} [list $d $xd [expr {$cy + $lo}] $s $xs [expr {$cy - $hi}]] {
            set hw [expr {[riserw $net] / 2.0}]
            set y1 [expr {$y + $hi - $lo}]
            cut via2 [expr {$x - $hw}] $y [expr {$x + $hw}] $y1
            rise $net $x $y
        }
    }
}

# Long resistors are drawn as series segments of the kit's cell, joined
# head to head in Metal2 with both ends at the bottom. With a dummy net, one
# more segment at each end has both heads on that net.
proc draw_res {spec xl cy} {
    lassign $spec - w l n a b dummy kind
    set seg [expr {double($l) / $n}]
    set cell [res_cell $w $seg {*}$kind]
    set head [expr {$seg / 2.0 + 0.24}]
    if {$dummy ne ""} {
        foreach x [list [expr {$xl + 1.5}] [expr {$xl + 1.5 + 3.0 * ($n + 1)}]] {
            place $cell $x $cy
            load $::top
            foreach y [list [expr {$cy - $head}] [expr {$cy + $head}]] {
                rect m2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
                rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            }
            rise $dummy $x [expr {$cy - $head - 0.2}]
        }
        set xl [expr {$xl + 3.0}]
    }
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$xl + 1.5 + 3.0 * $k}]
        place $cell $x $cy
        load $::top
        if {$k < $n - 1} {
            set y [expr {$k % 2 == 0 ? $cy + $head : $cy - $head}]
            rect m2 [expr {$x - 0.15}] [expr {$y - 0.14}] [expr {$x + 3.15}] [expr {$y + 0.14}]
        }
    }
    set yb [expr {$cy - $head}]
    foreach {net x} [list $a [expr {$xl + 1.5}] $b [expr {$xl + 1.5 + 3.0 * ($n - 1)}]] {
        rect m2 [expr {$x - 0.25}] [expr {$yb - 0.2}] [expr {$x + 0.25}] [expr {$yb + 0.2}]
        rect via2 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
        rect m3 [expr {$x - 0.2}] [expr {$yb - 0.2}] [expr {$x + 0.2}] [expr {$yb + 0.2}]
        rise $net $x $yb
    }
}

# Each strip is the kit's cell turned on its side. Both heads rise in Metal3
# from a Metal2 pad over the cell's own via, so the stack must give every head
# its own x.
proc draw_strips {spec cx cy} {
    set items [lindex $spec 1]
    set lines [expr {[lindex [strip_span $items] 2] + 1}]
    foreach item $items {
        lassign $item w l a b x0 line
        set y [expr {$cy + 3.0 * ($line - ($lines - 1) / 2.0)}]
        set xc [expr {$cx + $x0 + $l / 2.0}]
        set cell [res_cell $w $l]
        load $::top
        box values 0 0 0 0
        getcell $cell 90 child 0 0 parent [on_grid $xc] [on_grid $y]
        foreach {net x} [list $a [expr {$xc - $l / 2.0 - 0.24}] $b [expr {$xc + $l / 2.0 + 0.24}]] {
            rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rise $net $x $y
        }
    }
}

# The bottom plate (Metal5) and the top plate (TopMetal1, down through
# TopVia1) each leave the cap upward in a Metal5 tab.
proc draw_cap {spec cx cy} {
    lassign $spec - w top bottom - l
    place [cap_cell $w $l] $cx $cy
    load $::top
    set edge [expr {$cy + $l / 2.0}]
    set xb [expr {$cx - $w / 2.0 + 1.0}]
    rise $bottom $xb $edge m5 1.0
    set xt [expr {$cx + $w / 2.0 - 1.5}]
    rect m6 [expr {$xt - 0.9}] [expr {$edge - 1.0}] [expr {$xt + 0.9}] [expr {$edge + 3.4}]
    rect m5 [expr {$xt - 0.6}] [expr {$edge + 1.8}] [expr {$xt + 0.6}] [expr {$edge + 3.4}]
    rect via5 [expr {$xt - 0.5}] [expr {$edge + 2.1}] [expr {$xt + 0.5}] [expr {$edge + 3.1}]
    rise $top $xt [expr {$edge + 2.6}] m5 1.0
}

# ------------------------------------------------------------------------------
# Rows and bundles
# ------------------------------------------------------------------------------

set ytop 0.0
set tracks {}
set rows {}

# Tie ring, 1 um wide, with plain Metal1 at the top corners for its risers.
proc ring {well net x0 y0 x1 y1} {
    if {$well eq "p"} {
        set diff hvnsd
        set cont hvnsc
        rect nwell [expr {$x0 - 0.8}] [expr {$y0 - 0.8}] [expr {$x1 + 0.8}] [expr {$y1 + 0.8}]
    } else {
        set diff hvpsd
        set cont hvpsc
    }
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 1}] $x0 [expr {$y1 - 1}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + 1}] $y1 [expr {$x1 - 1}] $y0 $x1 $y1] {
        rect $diff $a $b $c $d
        rect m1 $a $b $c $d
    }
    rect $cont [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y0 + 0.7}]
    rect $cont [expr {$x0 + 1.7}] [expr {$y1 - 0.7}] [expr {$x1 - 1.7}] [expr {$y1 - 0.3}]
    rect $cont [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x0 + 0.7}] [expr {$y1 - 1.7}]
    rect $cont [expr {$x1 - 0.7}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 1.7}]
    foreach x [list [expr {$x0 + 0.5}] [expr {$x1 - 0.5}]] {
        stack13 $x [expr {$y1 - 0.5}]
        rise $net $x [expr {$y1 - 0.75}]
    }
}

# A row is centred on x = 0. well is n (substrate ring), p (n-well ring on
# net tie) or "" (no ring).
proc row {well tie specs} {
    set ::risers {}
    set width 0
    set h 0
    foreach spec $specs {
        set width [expr {$width + [slot $spec]}]
        set h [expr {max($h, [height $spec])}]
    }
    set margin [expr {$well eq "" ? 1.0 : 3.0}]
    set cy [expr {$::ytop + $margin + $h / 2.0}]
    set x [expr {-$width / 2.0}]
    foreach spec $specs {
        set sw [slot $spec]
        switch [lindex $spec 0] {
            mos { draw_mos $spec [expr {$x + $sw / 2.0}] $cy $sw }
            res { draw_res $spec $x $cy }
            cap { draw_cap $spec [expr {$x + $sw / 2.0}] $cy }
            strips { draw_strips $spec [expr {$x + $sw / 2.0}] $cy }
        }
        set x [expr {$x + $sw}]
    }
    set top [expr {$cy + $h / 2.0 + $margin}]
    lappend ::rows [list $::ytop $top]
    if {$well ne ""} {
        ring $well $tie [expr {-$width / 2.0 - 2.0}] [expr {$cy - $h / 2.0 - 2.0}] \
            [expr {$width / 2.0 + 2.0}] $top
    }
    if {$well eq ""} { set top [expr {$top + 4.0}] }
    bundle [expr {$top + 1.0}]
}

# Tracks in the order of first use; each reaches its risers and its spines.
proc bundle {y} {
    set nets {}
    foreach r $::risers {
        set net [lindex $r 0]
        if {$net ni $nets} { lappend nets $net }
    }
    foreach net $nets {
        set tw [trackw $net]
        set yc [expr {$y + $tw / 2.0}]
        set xs {}
        foreach r $::risers {
            lassign $r rnet x y0 layer rw
            if {$rnet ne $net} continue
            lappend xs [expr {$x - $rw / 2.0}] [expr {$x + $rw / 2.0}]
            set via [expr {$layer eq "m3" ? "via3" : "via4"}]
            rect $layer [expr {$x - $rw / 2.0}] $y0 [expr {$x + $rw / 2.0}] [expr {$yc + $tw / 2.0}]
            cut $via [expr {$x - $rw / 2.0}] [expr {$yc - $tw / 2.0}] [expr {$x + $rw / 2.0}] [expr {$yc + $tw / 2.0}]
        }
        if {[info exists ::spine($net)]} {
            foreach {x sw} $::spine($net) {
                lappend xs [expr {$x - $sw / 2.0}] [expr {$x + $sw / 2.0}]
            }
        }
        rect m4 [tcl::mathfunc::min {*}$xs] [expr {$yc - $tw / 2.0}] \
            [tcl::mathfunc::max {*}$xs] [expr {$yc + $tw / 2.0}]
        set x0 [tcl::mathfunc::min {*}$xs]
        lappend ::tracks [list $net $yc $tw $x0]
        set y [expr {$y + $tw + 0.7}]
    }
    set ::ytop [expr {$y + 1.0}]
}

# Metal5 spines from the lowest to the highest track of their net
proc spines {} {
    foreach net [array names ::spine] {
        set ys {}
        foreach t $::tracks {
            lassign $t tnet yc tw
            if {$tnet eq $net} { lappend ys $yc $tw }
        }
        if {[llength $ys] < 4} { puts "spine $net: fewer than two tracks" }
        foreach {x sw} $::spine($net) {
            set lo 1e9
            set hi -1e9
            foreach {yc tw} $ys {
                set lo [expr {min($lo, $yc - $tw / 2.0)}]
                set hi [expr {max($hi, $yc + $tw / 2.0)}]
                cut via4 [expr {$x - $sw / 2.0}] [expr {$yc - $tw / 2.0}] [expr {$x + $sw / 2.0}] [expr {$yc + $tw / 2.0}]
            }
            rect m5 [expr {$x - $sw / 2.0}] $lo [expr {$x + $sw / 2.0}] $hi
        }
    }
}

proc pin {net layer x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $net c $layer
    select area label
    port make
    select clear
}

# pattern of unit devices, A and B for the two sides
proc interleave {pattern a b} {
    set specs {}
    foreach c [split $pattern ""] {
        lappend specs [expr {$c eq "A" ? $a : $b}]
    }
    return $specs
}

# A port label at the start of the first track of each net
proc ports {nets} {
    foreach net $nets {
        foreach t $::tracks {
            lassign $t tnet yc tw x0
            if {$tnet eq $net} {
                pin $net m4 [expr {$x0 + 0.25}] $yc
                break
            }
        }
    }
}

# Names and heights of the rows, bottom first, for the datasheet's figure
proc write_rows {names} {
    if {[llength $names] != [llength $::rows]} {
        error "write_rows: [llength $names] names for [llength $::rows] rows"
    }
    set file [open ${::top}_rows.txt w]
    puts $file "# generated by layout/${::top}.tcl: row name, bottom and top in um"
    foreach name $names row $::rows {
        puts $file "$name\t[lindex $row 0]\t[lindex $row 1]"
    }
    close $file
}

# ------------------------------------------------------------------------------
# Mirrored pairs
# ------------------------------------------------------------------------------

# draw_cap with its tabs exchanged, for the right-hand cap of a mirrored pair
proc draw_cap_mirrored {spec cx cy} {
    lassign $spec - w top bottom - l
    place [cap_cell $w $l] $cx $cy
    load $::top
    set edge [expr {$cy + $l / 2.0}]
    set xb [expr {$cx + $w / 2.0 - 1.0}]
    rise $bottom $xb $edge m5 1.0
    set xt [expr {$cx - $w / 2.0 + 1.5}]
    rect m6 [expr {$xt - 0.9}] [expr {$edge - 1.0}] [expr {$xt + 0.9}] [expr {$edge + 3.4}]
    rect m5 [expr {$xt - 0.6}] [expr {$edge + 1.8}] [expr {$xt + 0.6}] [expr {$edge + 3.4}]
    rect via5 [expr {$xt - 0.5}] [expr {$edge + 2.1}] [expr {$xt + 0.5}] [expr {$edge + 3.1}]
    rise $top $xt [expr {$edge + 2.6}] m5 1.0
}

# Tracks of nets that never overlap in x share one height: each group is
# bundled on its own at y.
proc bundle_side_by_side {y groups} {
    set all $::risers
    set ytop $y
    foreach nets $groups {
        set ::risers {}
        foreach r $all {
            if {[lindex $r 0] in $nets} { lappend ::risers $r }
        }
        bundle $y
        set ytop [expr {max($ytop, $::ytop)}]
    }
    set ::ytop $ytop
}

# Metal5 from the track of net at x to height y, with a port label at y
proc edge_pin {net x y} {
    foreach t $::tracks {
        lassign $t tnet yc tw
        if {$tnet ne $net} continue
        lassign $t - - - x0
        if {$x > $x0} {
            rect m4 $x0 [expr {$yc - $tw / 2.0}] [expr {$x + 1.0}] [expr {$yc + $tw / 2.0}]
        } else {
            rect m4 [expr {$x - 1.0}] [expr {$yc - $tw / 2.0}] $x0 [expr {$yc + $tw / 2.0}]
        }
        set lo [expr {min($y, $yc - $tw / 2.0)}]
        set hi [expr {max($y, $yc + $tw / 2.0)}]
        cut via4 [expr {$x - 1.0}] [expr {$yc - $tw / 2.0}] [expr {$x + 1.0}] [expr {$yc + $tw / 2.0}]
        rect m5 [expr {$x - 1.0}] $lo [expr {$x + 1.0}] $hi
        pin $net m5 $x [expr {$y > $yc ? $y - 0.5 : $y + 0.5}]
        return
    }
    error "edge_pin: no track of $net"
}

# Pins at an edge of the block, on the net's first spine carried in Metal5
# from its last track to the edge
proc edge_pins {side y nets} {
    foreach net $nets {
        set x [lindex $::spine($net) 0]
        set sw [lindex $::spine($net) 1]
        set lo 1e9
        set hi -1e9
        foreach t $::tracks {
            lassign $t tnet yc tw
            if {$tnet ne $net} continue
            set lo [expr {min($lo, $yc - $tw / 2.0)}]
            set hi [expr {max($hi, $yc + $tw / 2.0)}]
        }
        if {$side eq "top"} {
            rect m5 [expr {$x - $sw / 2.0}] $lo [expr {$x + $sw / 2.0}] $y
            pin $net m5 $x [expr {$y - 0.5}]
        } else {
            rect m5 [expr {$x - $sw / 2.0}] $y [expr {$x + $sw / 2.0}] $hi
            pin $net m5 $x [expr {$y + 0.5}]
        }
    }
}

# pattern of unit devices, one letter for each spec of the map
proc arrange {pattern map} {
    set specs {}
    foreach c [split $pattern ""] {
        lappend specs [dict get $map $c]
    }
    return $specs
}

# ------------------------------------------------------------------------------
# Narrow devices
# ------------------------------------------------------------------------------
# draw_mos has no room for its straps on a device under 1 um wide. row_narrow
# leaves such a device a gap in its row and draws it there once the row is
# done. Each terminal rises from a pad on its own contact column to the net's
# track in the row's bundle, and a net with no track there gets one above.

proc narrow {spec} { expr {[lindex $spec 0] eq "mos" && [lindex $spec 2] < 1} }

# one finger, drain on the left column and source on the right
proc draw_narrow {spec cx cy} {
    lassign $spec - kind w l nf d g s
    if {$nf != 1} { error "draw_narrow: $nf fingers, one only" }
    place [mos_cell $kind $w $l 1] $cx $cy
    load $::top
    set p [pitch $l]
    foreach {net x} [list $d [expr {$cx - $p / 2.0}] $s [expr {$cx + $p / 2.0}]] {
        stack13 $x $cy
        rise $net $x [expr {$cy - 0.25}]
    }
    set yb [expr {$cy + $w / 2.0 + 0.14}]
    rect m1 [expr {$cx - $l / 2.0}] $yb [expr {$cx + $l / 2.0}] [expr {$yb + 0.5}]
    stack13 $cx [expr {$yb + 0.25}]
    rise $g $cx $yb m3 0.4
}

proc row_narrow {well tie specs} {
    set plain {}
    foreach spec $specs {
        if {[narrow $spec]} { set spec [gap [slot $spec]] }
        lappend plain $spec
    }
    set first [llength $::tracks]
    row $well $tie $plain

    # narrow devices in their gaps
    lassign [lindex $::rows end] y0 y1
    set cy [expr {($y0 + $y1) / 2.0}]
    set x [expr {-[tcl::mathop::+ {*}[lmap spec $plain {slot $spec}]] / 2.0}]
    set ::risers {}
    foreach spec $specs {
        set sw [slot $spec]
        if {[narrow $spec]} { draw_narrow $spec [expr {$x + $sw / 2.0}] $cy }
        set x [expr {$x + $sw}]
    }

    # risers to the row's tracks, each track stretched to reach its riser
    set rest {}
    foreach r $::risers {
        lassign $r net x y layer rw
        set t [lsearch -inline -index 0 [lrange $::tracks $first end] $net]
        if {$t eq ""} {
            lappend rest $r
            continue
        }
        lassign $t - yc tw x0
        set xl [expr {$x - $rw / 2.0}]
        set xr [expr {$x + $rw / 2.0}]
        rect m3 $xl $y $xr [expr {$yc + $tw / 2.0}]
        cut via3 $xl [expr {$yc - $tw / 2.0}] $xr [expr {$yc + $tw / 2.0}]
        rect m4 [expr {min($x0, $xl)}] [expr {$yc - $tw / 2.0}] [expr {max($x0, $xr)}] [expr {$yc + $tw / 2.0}]
    }
    set ::risers $rest
    if {$rest ne ""} { bundle $::ytop }
}
