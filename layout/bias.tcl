# ------------------------------------------------------------------------------
# bias.tcl    Magic layout of the vanlin bias generator
# ------------------------------------------------------------------------------
# Rows are stacked from the resistors upward, as in the core: every terminal
# rises in Metal3 to its net's Metal4 track above its row, and the Metal5
# spines join the tracks. The trim pins, PD and IBTEST leave at the bottom
# edge, the reference lines, VOCM and the power-down lines at the top edge,
# towards the core.

set top   bias
set heavy {VDD VSS}
source [file join [file dirname [info script]] lib.tcl]

set out build/layout
file mkdir $out
cd $out

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
# Spines may cross any row, since Metal5 carries nothing else here.

array set spine {
    VDD {-84 3 84 3}
    VSS {-79 3 79 3}
}
set x -75
foreach net {
    pdlo PD TRIM3 TRIM2 TRIM1 TRIM0 IBTEST ibout rtop hsrc hmid
    c3 c2 c1 c0 u9 u3 u2 u1 u0 mdd ndac psum ncasc hdet hold
    ncore m2d nstack pcore kick pcasc m5d
    mnmd mopd mocd nout mtd mobd mond momd
    IREFP IREFC IREFN VOCM PDH PDL PDS WKN pdbot
} {
    set spine($net) [list $x 0.6]
    set x [expr {$x + 3}]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

load bias

# XRTEST and XR1 in segments, dummy segments at the ends, the PD divider in
# rhigh segments and the PDS cap. The divider hangs between the PD pin and
# VSS, so its inner nodes never float. The cap's Metal5 plate is clear of the
# spines, which start at the first bundle, and of the bottom pins.
row n VSS [list \
    [res 2 15 2 ibout IBTEST VSS] [res 1 59 2 rtop VSS VSS] \
    [rhigh 0.5 73.6 4 PD PDH] [rhigh 0.5 202.4 8 PDH pdlo] \
    [rhigh 0.5 36.8 2 pdlo pdbot] [rhigh 0.5 55.2 2 pdbot VSS] [cap 14 PDS VSS]]

# XRHT one device between dummy strips, because pieces in series left nodes
# that only resistors reach, which float at the start of an operating point
row n VSS [list [strips {
    {0.5 144 VSS  VSS  -74 0}
    {0.5 144 hsrc hmid -72 1}
    {0.5 144 VSS  VSS  -70 2}
}]]

# open-pin pull-downs under their cascodes beside their switches, the
# switches' shared cascode, hold detector and the clamps of hold and ndac
row n VSS [list \
    [nmos 12.5 2 2 pdc3 ncore VSS] [nmos 4 0.6 1 TRIM3 pcore pdc3] [nmos 4 0.6 1 psw TRIM3 c3] \
    [nmos 12.5 2 2 pdc2 ncore VSS] [nmos 4 0.6 1 TRIM2 pcore pdc2] [nmos 2 0.6 1 psw TRIM2 c2] \
    [nmos 12.5 2 2 pdc1 ncore VSS] [nmos 4 0.6 1 TRIM1 pcore pdc1] [nmos 2 0.6 1 psw TRIM1 c1] \
    [nmos 12.5 2 2 pdc0 ncore VSS] [nmos 4 0.6 1 TRIM0 pcore pdc0] [nmos 2 0.6 1 psw TRIM0 c0] \
    [nmos 8 0.6 1 psum pcore psw] [nmos 1 18 1 ncasc ncasc VSS] [nmos 4 2 1 hdet hdet VSS] \
    [nmos 4 2 1 hold hdet VSS] [nmos 2 1 1 ndac hold VSS] \
    [nmos 2 1 1 hold PDH VSS] [nmos 2 1 1 ndac PDH VSS]]

# Trim DAC: 51 units in three rows, point-symmetric about the bit 0 unit at
# the centre (F fixed part, D reference). Each unit row has its cascodes in
# the row above, in the same order. Bit 1 sits in the outer rows so that every
# row has as many nets, and so as many tracks, which keeps the rows evenly
# spaced.
set units [dict create \
    F [nmos 2 6 1 u9 ndac VSS] D [nmos 2 6 1 mdd ndac VSS] \
    3 [nmos 2 6 1 u3 ndac VSS] 2 [nmos 2 6 1 u2 ndac VSS] \
    1 [nmos 2 6 1 u1 ndac VSS] 0 [nmos 2 6 1 u0 ndac VSS] \
    d [nmos 2 6 1 VSS VSS VSS]]
set cascodes [dict create \
    F [nmos 2 1 1 psum ncasc u9] D [nmos 2 1 1 ndac ncasc mdd] \
    3 [nmos 2 1 1 c3 ncasc u3] 2 [nmos 2 1 1 c2 ncasc u2] \
    1 [nmos 2 1 1 c1 ncasc u1] 0 [nmos 2 1 1 c0 ncasc u0]]
foreach pattern {F3FF2FF31FDFF3FFF F3FDF2FF0FF2FDF3F FFF3FFDF13FF2FF3F} {
    row n VSS [arrange d${pattern}d $units]
    row n VSS [arrange $pattern $cascodes]
}

# XM1 : XM2 = 1 : 8 in units of 5 fingers, cross-coupled over two rows
set pair [dict create \
    A [nmos 10 2 5 ncore ncore VSS] B [nmos 10 2 5 m2d ncore rtop] \
    d [nmos 10 2 1 VSS VSS VSS]]
row n VSS [arrange dBBABBBBBBd $pair]
row n VSS [arrange dBBBBBBABBd $pair]

# stack, start-up and pcasc bias
row n VSS [list \
    [nmos 10 1 4 nstack nstack ncore] [nmos 10 1 4 pcore nstack m2d] \
    [nmos 10 1 1 pcore kick ncore] [nmos 10 2 5 kick ncore VSS] \
    [nmos 12.5 2 2 pcasc ncore VSS]]

# clamps of ncore, kick and nout, WKN pull-downs, PDL and PDS pull-downs,
# trickle sinks of pcore and pcasc
row_narrow n VSS [list \
    [nmos 2 1 1 ncore PDH VSS] [nmos 2 1 1 kick PDH VSS] [nmos 2 1 1 nout PDH VSS] \
    [nmos 2.5 2 2 wkl ncore VSS] [nmos 1 2 1 WKN WKN wkl] [nmos 2 1 1 WKN PDH pdbot] \
    [nmos 2 1 1 PDL VDD pdm] [nmos 2 1 1 pdm PDH pdlo] \
    [nmos 2 1 1 PDS VDD pdm2] [nmos 2 1 1 pdm2 PDH pdbot] \
    [nmos 0.5 50 1 pcore pdlo VSS] [nmos 0.5 50 1 pcasc pdlo VSS]]

# NMOS master (M) and its outputs IREFP (P) and IREFC (C) interdigitated,
# cascodes above in the same order
set outputs PCMPMCMPCMCPCPM
row n VSS [arrange d${outputs}d [dict create \
    M [nmos 9 4 1 mnmd nout VSS] P [nmos 9 4 1 mopd nout VSS] \
    C [nmos 9 4 1 mocd nout VSS] d [nmos 9 4 1 VSS VSS VSS]]]
row n VSS [arrange $outputs [dict create \
    M [nmos 9 1 1 nout ncasc mnmd] P [nmos 9 1 1 IREFP ncasc mopd] \
    C [nmos 9 1 1 IREFC ncasc mocd]]]

# copies of the core current: XM3 and XM4 interdigitated between the two
# halves of XM5, then XMB1, XMHT and XMHU
set dummy_p [pmos 10 6 1 VDD VDD VDD]
row p VDD [concat [list $dummy_p [pmos 10 6 1 ncasc pcore VDD]] \
    [arrange 5ABBA5 [dict create \
        A [pmos 10 6 1 nstack pcore VDD] B [pmos 10 6 1 pcore pcore VDD] \
        5 [pmos 10 6 1 m5d pcore VDD]]] \
    [list [pmos 10 6 2 hsrc pcore VDD] [pmos 8 6 2 hold pcore VDD] $dummy_p]]

# DAC feed cascode, start-up pull-up, pcasc diode
row p VDD [list \
    [pmos 10 1 2 ndac pcasc m5d] [pmos 1 40 1 kickm kickm VDD] \
    [pmos 1 40 1 kick PDH kickm] [pmos 1 12 1 pcasc pcasc VDD]]

# PDL and PDS pull-ups, WKN generator
row p VDD [list \
    [pmos 2.5 6 2 PDL pcore VDD] [pmos 1 12 1 PDS pcore VDD] \
    [pmos 2.5 6 2 wks pcore VDD] [pmos 2 1 2 wkd wkd wks] [pmos 2 0.5 1 WKN PDS wkd]]

# supply-release replica of the ota's input pair, in its own well
row p hmid [list [pmos 2 0.4 1 hdet VOCM hmid]]

# summing diode (T) and the IBTEST (B), IREFN (N) and master feed (M) outputs
# interdigitated, cascodes above in the same order
set mirror MNBTNBMTBMNTNMBTBMN
row p VDD [arrange d${mirror}d [dict create \
    T [pmos 24 4 1 mtd psum VDD] B [pmos 24 4 1 mobd psum VDD] \
    N [pmos 24 4 1 mond psum VDD] M [pmos 24 4 1 momd psum VDD] \
    d [pmos 24 4 1 VDD VDD VDD]]]
row p VDD [arrange $mirror [dict create \
    T [pmos 24 1 1 psum pcasc mtd] B [pmos 24 1 1 ibout pcasc mobd] \
    N [pmos 24 1 1 IREFN pcasc mond] M [pmos 24 1 1 nout pcasc momd]]]

spines

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

edge_pins bottom 0 {PD TRIM3 TRIM2 TRIM1 TRIM0 IBTEST}
edge_pins top $ytop {IREFP IREFN IREFC VOCM PDH PDL PDS WKN}
ports {VDD VSS}

write_rows {
    "XRTEST, XR1, dummy segments, PD divider, XCPS"
    "XRHT between dummy strips"
    "trim pull-downs, switches and cascodes, hold detector, hold and ndac clamps"
    "trim DAC units 1"
    "trim DAC cascodes 1"
    "trim DAC units 2"
    "trim DAC cascodes 2"
    "trim DAC units 3"
    "trim DAC cascodes 3"
    "XM1 : XM2 1"
    "XM1 : XM2 2"
    "stack, start-up, pcasc bias"
    "clamps, WKN, PDL and PDS pull-downs, trickle sinks"
    "NMOS master and outputs"
    "NMOS output cascodes"
    "XM3, XM4, XM5, XMB1, XMHT, XMHU"
    "DAC feed cascode, start-up pull-up, pcasc diode"
    "PDL and PDS pull-ups, WKN generator"
    "supply-release replica XMHP"
    "PMOS output mirror"
    "PMOS output cascodes"
}

select top cell
puts "bias: [box values]"
gds write bias
quit -noprompt
