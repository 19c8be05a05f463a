# ------------------------------------------------------------------------------
# core.tcl    Magic layout of the vanlin core
# ------------------------------------------------------------------------------
# Rows of devices are stacked from the caps upward. Every device terminal
# rises in Metal3 to its net's Metal4 track in the bundle just above its row,
# and a net that appears in several bundles is joined by its Metal5 spine.

set top   core
set heavy {VDD VSS VOP VON}
source [file join [file dirname [info script]] lib.tcl]

set out build/layout
file mkdir $out
cd $out

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
# x and width of each Metal5 spine. Spines of nets that have a track below
# the small caps keep clear of them and of the big caps' tabs.

array set spine {
    VDD     {-95 5 95 5}
    VSS     {-88 5 88 5}
    VOP     {-81 3}
    VON     {81 3}
    foldp   {-76 1}
    foldn   {76 1}
    IREFP   {-50 0.6}
    irefpf  {-6 0.6}
    sense   {66 0.6}
    dummy   {-30 0.6}
    gatep   {-25 0.6}
    biaspc  {-20 0.6}
    IREFN   {-2 0.6}
    replicaf {2 0.6}
    replica {-10 0.6}
    cref    {-35 0.6}
    crep    {45 0.6}
    IREFC   {50 0.6}
    irefcf  {6 0.6}
    tail    {10 0.6}
    VCMO    {15 0.6}
    gatea   {20 0.6}
    gaten   {25 0.6}
    srca    {30 0.6}
    srcb    {35 0.6}
    biasp5  {-40 0.6}
    gatecm  {40 0.6}
    PDL     {-45 0.6}
    PDS     {-15 0.6}
    PDH     {-55 0.6}
    VCMI    {60 0.6}
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

load core

# caps, Cc and the sense caps mirrored about the centre
row "" "" [list \
    [cap 32.7 foldp VOP] [cap 14.14 sense VOP] [cap 45 VDD biasp5] \
    [cap 14.14 sense VON] [cap 32.7 foldn VON]]

# Every resistor is one device. Series pieces left nodes that only resistors
# reach, which float while the devices around them are off and broke the
# operating point in some mismatch samples.

# cascode-gate resistors, then the CMFB caps in the gap between the spines
# of biasp5 and sense, which rise from the row below
row "" "" [list \
    [strips {
        {1   29.5  IREFN  replica  -14.75 0}
        {1   28    cref   crep     -14    1}
    }] \
    [cap 58 VCMO gatea] \
    [cap 20.6 srca srcb]]

# degeneration, load and sense resistors, the pairs on neighbouring lines in
# the same sense. No Metal5 here, so the spines pass over.
row "" "" [list [strips {
    {1   19.4  srca   srcb    -12    0}
    {0.5 96    gatep  gatecm  -76    1}
    {0.5 96    gaten  gatecm  -20    2}
    {0.5 96    dummy  gatea   -48    3}
    {1   77.6  VOP    sense   -74.6  4}
    {1   77.6  VON    sense    -3    5}
    {0.5 144   replica replicaf -72  6}
    {0.5 144   IREFP  irefpf  -66    7}
    {0.5 144   IREFC  irefcf  -64    8}
}]]

# M4 mirrored, fixed sinks in common centroid between, the clamps of the M4
# gates mirrored at the ends
row n VSS [concat \
    [list [nmos 1 1 1 gatep PDH VSS] [nmos 4.7 0.45 64 VOP gatep VSS]] \
    [interleave ABBAABBAABBA [nmos 11 0.9 4 foldp replicaf VSS] [nmos 11 0.9 4 foldn replicaf VSS]] \
    [list [nmos 4.7 0.45 64 VON gaten VSS] [nmos 1 1 1 gaten PDH VSS]]]

# cascodes, M4 common-mode load, NMOS bias, CMFB sinks in common centroid,
# the clamps of the folding nodes mirrored at the ends
row n VSS [concat \
    [list [nmos 1 4 1 foldp PDH VSS] \
        [nmos 10 0.45 30 gatep IREFN foldp] [nmos 4.7 0.45 2 gatep gatecm VSS] \
        [nmos 9.4 0.9 2 biaspc replicaf VSS] [nmos 15 0.45 1 replica IREFN rsrc] \
        [nmos 9.4 0.9 2 rsrc replica VSS] \
        [nmos 15 0.45 1 biasp5 VDD n5c] [nmos 15 0.45 1 n5c IREFN n5src] \
        [nmos 9.4 0.9 2 n5src replicaf VSS]] \
    [interleave ABBAABBAABBAABBAABBAABBAABBA [nmos 9.4 0.7 2 foldp VCMI VSS] [nmos 9.4 0.7 2 foldn VCMI VSS]] \
    [list [nmos 4.7 0.45 2 gaten gatecm VSS] [nmos 10 0.45 30 gaten IREFN foldn] \
        [nmos 1 4 1 foldn PDH VSS]]]

# CMFB output diodes in common centroid, their cascodes and replica, the cref
# clamp, the wake-up bypasses of XRDA and the sink gate filter, and the sink
# gate clamps
set dummy_n [nmos 13.3 3.6 2 VSS VSS VSS]
row n VSS [concat \
    [list [nmos 1 1 1 cref PDH WKN] [nmos 15 0.45 1 crep cref csrc] [nmos 4.7 0.45 1 csrc crep VSS] \
        [nmos 15 0.45 8 VCMO cref dioa] $dummy_n] \
    [interleave ABBAABBA [nmos 13.3 3.6 4 dioa gatea VSS] [nmos 13.3 3.6 4 diob dummy VSS]] \
    [list $dummy_n [nmos 15 0.45 8 dummy cref diob] \
        [nmos 4 1 1 dummy WKN gatea] [nmos 4 1 1 replica WKN replicaf] \
        [nmos 4 1 1 replicaf PDH VSS] [nmos 2 1 1 VCMI PDH VSS]]]

# wake-up bypasses of the source and tail gate filters, each in a well of its
# own on its reference
row p IREFP [list [pmos 4 0.5 1 IREFP PDS irefpf]]
row p IREFC [list [pmos 4 0.5 1 IREFC PDS irefcf]]

# top cascodes, top sources interleaved
row p VDD [concat \
    [list [pmos 10 0.4 20 gatep biaspc topp]] \
    [interleave ABBAABBAABBAABBAABBAABBAABBAABBA [pmos 5.5 0.5 4 topp irefpf VDD] [pmos 5.5 0.5 4 topn irefpf VDD]] \
    [list [pmos 10 0.4 20 gaten biaspc topn]]]

# M5 mirrored in two rows
row p VDD [list [pmos 5.5 0.5 76 VOP biasp5 VDD] [pmos 5.5 0.5 76 VON biasp5 VDD]]
row p VDD [list [pmos 5.5 0.5 74 VOP biasp5 VDD] [pmos 5.5 0.5 74 VON biasp5 VDD]]

# PMOS bias, biaspc trickle diodes, clamps of the M5 and tail gates
row p VDD [list \
    [pmos 5.5 0.5 3 IREFP IREFP VDD] [pmos 5.5 0.5 3 biasp5 biasp5 VDD] \
    [pmos 5.5 0.5 3 stack stack VDD] [pmos 5.5 0.5 3 biaspc biaspc stack] \
    [pmos 1 50 1 tp2 tp2 biaspc] [pmos 1 50 1 tp1 tp1 tp2] [pmos 1 50 1 VSS VSS tp1] \
    [pmos 4 0.5 1 biasp5 PDL VDD] [pmos 4 0.5 1 irefcf PDL VDD]]

# CMFB tails in common centroid
row p VDD [interleave ABBAABBAABBA [pmos 22 3 4 srca irefcf VDD] [pmos 22 3 4 srcb irefcf VDD]]

# M3 and its gate clamp, CMFB diode and replica, CMFB pair in common centroid
set dummy_p [pmos 10 0.4 2 VDD VDD VDD]
row p VDD [concat \
    [list [pmos 4 0.5 1 irefpf PDL VDD] [pmos 5.5 0.5 72 tail irefpf VDD] \
        [pmos 11 3 6 IREFC IREFC VDD] [pmos 11 3 6 cref irefcf VDD] $dummy_p] \
    [interleave ABBAABBAABBAABBA [pmos 10 0.4 4 VCMO sense srca] [pmos 10 0.4 4 dummy VOCM srcb]] \
    [list $dummy_p]]

# input pair in common centroid, in its own well on the tail
set dummy_t [pmos 10 0.4 2 tail tail tail]
row p tail [concat [list $dummy_t] \
    [interleave ABBAABBAABBAABBAABBA [pmos 10 0.4 6 foldp VIP tail] [pmos 10 0.4 6 foldn VIN tail]] \
    [list $dummy_t]]

# gate filter and IREFN caps, the spines rising through the gaps at the centre
row "" "" [list [cap 74 irefpf VDD 0 46] [gap 10] [cap 74 irefcf VDD 0 46]]
row "" "" [list [cap 74 IREFN VSS 0 75] [gap 10] [cap 74 replicaf VSS 0 63]]

spines

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

ports {VIP VIN VOP VON VOCM VCMO VCMI IREFP IREFN IREFC PDH PDL PDS WKN VDD VSS}

write_rows {
    "Cc, sense caps, M5 gate cap"
    "cascode-gate resistors, CMFB caps"
    "degeneration, load, sense and gate filter resistors"
    "M4, fixed sinks, M4 gate clamps"
    "cascodes, common-mode load, NMOS bias, CMFB sinks, folding node clamps"
    "CMFB output diodes, cascodes, replica, cref clamp, wake-up bypasses, sink gate clamps"
    "source gate bypass"
    "tail gate bypass"
    "top cascodes, top sources"
    "M5"
    "M5"
    "PMOS bias, biaspc trickle diodes, gate clamps"
    "CMFB tails"
    "M3, gate clamp, CMFB diode and replica, CMFB pair"
    "input pair"
    "source and tail gate filter caps"
    "IREFN and sink gate filter caps"
}

select top cell
puts "core: [box values]"
gds write core
quit -noprompt
