# ------------------------------------------------------------------------------
# feedback.tcl    Magic layout of the vanlin feedback network
# ------------------------------------------------------------------------------
# The two feedback caps sit on the edge that faces the core, the resistor
# array above them. Every net of the network is mirrored about x = 0, the
# P side on the left.

set top   feedback
set heavy {VSS VIN VIP VOP VON INP INN r1p1 r1n1 r1p3 r1n3 r2p1 r2n1 r2p3 r2n3}
source [file join [file dirname [info script]] lib.tcl]

set out build/layout
file mkdir $out
cd $out

# ------------------------------------------------------------------------------
# Resistor units
# ------------------------------------------------------------------------------
# Position in unit pitches from the centre, bottom head net and top head net
# of each P-side unit: R2 (r2p), R1 (r1p) and the dummy at the end. The N side
# is the mirror image. R2 of each side has its centroid at the centre, and R1
# within 0.01 pitch, weighting each unit by its share of R1 (the unit beside
# the four in series counts 0.64, each of the four 0.04).

set unit_w     2
set unit_l     1.66
set unit_pitch 3.0

set units {
    9.5   VOP  r2p1
    1.5   r2p1 r2p2
    0.5   r2p3 r2p2
    -11.5 r2p3 VIN
    -10.5 INP  r1p1
    2.5   r1p1 r1p2
    3.5   r1p3 r1p2
    8.5   r1p3 VIN
    -7.5  r1p3 r1p4
    -6.5  r1p5 r1p4
    -5.5  r1p5 r1p6
    -4.5  VIN  r1p6
    -12.5 VSS  VSS
}

proc twin {net} {
    string map {VOP VON VIN VIP INP INN r1p r1n r2p r2n} $net
}

set slots {}
foreach {k bottom top_net} $units {
    lappend slots [list $k $bottom $top_net 1]
    lappend slots [list [expr {-$k}] [twin $bottom] [twin $top_net] -1]
}
set slots [lsort -real -index 0 $slots]

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

array set spine {
    VOP {-44 2}
    VON {44 2}
    VIN {-3 2}
    VIP {3 2}
}

load feedback

# ------------------------------------------------------------------------------
# Feedback caps
# ------------------------------------------------------------------------------

set risers {}
set cap_y [expr {$ytop + 1.0 + 11.1}]
draw_cap          [cap 21 VIN VOP] -17 $cap_y
draw_cap_mirrored [cap 21 VIP VON]  17 $cap_y
lappend rows [list [expr {$cap_y - 10.5}] [expr {$cap_y + 10.5}]]
bundle_side_by_side [expr {$cap_y + 16.1}] {VOP VIN VIP VON}

# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

set risers {}
set head [expr {$unit_l / 2.0 + 0.24}]
set cy [expr {$ytop + 3.0 + 1.6}]
set cell [res_cell $unit_w $unit_l]

# A net seen on two neighbouring heads only is joined there in Metal2. Every
# other head leaves through a pad of several Via2 cuts, because one cut (9 Ohm)
# at each head added some 5% to R1 and R2.
set count [dict create]
foreach s $slots {
    foreach net [lrange $s 1 2] { dict incr count $net }
}

set previous {}
foreach s $slots {
    lassign $s k bottom top_net side
    set x [expr {$k * $unit_pitch}]
    place $cell $x $cy
    load feedback
    foreach net [list $bottom $top_net] y [list [expr {$cy - $head}] [expr {$cy + $head}]] \
            offset {-0.55 0.55} index {1 2} {
        if {$previous ne "" && [lindex $previous $index] eq $net && [dict get $count $net] == 2} {
            rect m2 [expr {$x - $unit_pitch}] [expr {$y - 0.185}] $x [expr {$y + 0.185}]
            continue
        }
        if {[dict get $count $net] == 2 && $net ni $heavy} continue
        set xr [expr {$x + $side * $offset}]
        if {$index == 1} {
            set x0 [expr {$x - 0.93}]
            set x1 [expr {$x + 0.93}]
            set y0 [expr {$y - 1.185}]
            set y1 [expr {$y + 0.185}]
        } else {
            set x0 [expr {$side > 0 ? $x + 0.1 : $x - 0.93}]
            set x1 [expr {$side > 0 ? $x + 0.93 : $x - 0.1}]
            set y0 [expr {$y - 0.185}]
            set y1 [expr {$y + 1.185}]
        }
        rect m2 $x0 $y0 $x1 $y1
        rect m3 $x0 $y0 $x1 $y1
        cut via2 $x0 $y0 $x1 $y1
        rise $net $xr $y
    }
    set previous $s
}

set half [expr {13 * $unit_pitch + 2.0}]
ring n VSS -$half [expr {$cy - 3.6}] $half [expr {$cy + 4.6}]
lappend rows [list [expr {$cy - 3.6}] [expr {$cy + 4.6}]]

# Twins on neighbouring tracks. The order sets the riser lengths, and it
# keeps the wiring of R2 equal to that of R1, so that their ratio holds with
# the wiring that the capacitance-only extraction leaves out.
set order {VSS r2p3 r2n3 r2p1 r2n1 VIN VIP r1p1 r1n1 r1p3 r1n3 VOP VON INP INN}
set risers [lsort -command {apply {{a b} {
    expr {[lsearch $::order [lindex $a 0]] - [lsearch $::order [lindex $b 0]]}
}}} $risers]
bundle [expr {$cy + 5.6}]

spines

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# VIN, VIP, VOP and VON leave at the bottom edge, which faces the core,
# INP and INN at the top edge.

set top_edge [expr {$ytop + 0.3}]
foreach {net x} {VOP -44 VIN -3 VIP 3 VON 44} {
    edge_pin $net $x 0
}
foreach {net x} {INP -30 INN 30} {
    edge_pin $net $x $top_edge
}
foreach t $tracks {
    lassign $t net yc
    if {$net eq "VSS"} {
        pin VSS m4 0 $yc
        break
    }
}

write_rows {"feedback caps Cf" "R1 and R2 units, dummies at the ends"}

select top cell
puts "feedback: [box values]"
gds write feedback
quit -noprompt
