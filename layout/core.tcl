drc off
snap internal
cellname create core
load core

# HELPERS
# Coordinates in um. Devices come from the kit's generators; each is placed by its centre.
proc f {v} {format %.3f $v}
proc r {layer x1 y1 x2 y2} {
    box [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}
# wire of width wd from (x1,y1) to (x2,y2), horizontal leg first
proc w {layer wd x1 y1 x2 y2} {
    set h [expr {$wd / 2.0}]
    if {$y1 != $y2 && $x1 != $x2} {
        r $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        r $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    } else {
        r $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}
proc via {n x y} {
    set s [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $n]
    box [f [expr {$x - $s/2}]]um [f [expr {$y - $s/2}]]um [f [expr {$x + $s/2}]]um [f [expr {$y + $s/2}]]um
    sky130::via${n}_draw
}
# via stack from metal a up to metal b
proc vs {a b x y} {
    for {set i $a} {$i < $b} {incr i} {via $i $x $y}
    for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
        if {$i >= 3} {r m$i [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
    }
}
# li to met1 contact
proc lc {x y} {
    box [f [expr {$x - 0.085}]]um [f [expr {$y - 0.085}]]um [f [expr {$x + 0.085}]]um [f [expr {$y + 0.085}]]um
    sky130::mcon_draw
}

# DEVICES
# dev NAME TYPE PARAMS X Y ?ORIENT? ?ANCHOR?: ANCHOR c, b (bottom centre), t (top centre)
proc dsize {type pars {o 0}} {
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$pars]
    if {$o == 0} {getcell $g child 0 0 parent 0 0} else {getcell $g $o child 0 0 parent 0 0}
    lassign [box values] x1 y1 x2 y2
    delete
    list $g [expr {($x2 - $x1) * 0.0025}] [expr {($y2 - $y1) * 0.0025}]
}
proc dev {name type pars x y {o 0} {anchor c}} {
    global G
    lassign [dsize $type $pars $o] g hw hh
    set cy [expr {$y + [dict get [dict create c 0 b $hh t [expr {-$hh}]] $anchor]}]
    if {$o == 0} {
        getcell $g child 0 0 parent [f $x]um [f $cy]um
    } else {
        getcell $g $o child 0 0 parent [f $x]um [f $cy]um
    }
    identify $name
    set G($name) [dict create type $type pos [list $x $cy $o] hw $hw hh $hh {*}$pars]
}
proc par {name k {d 0}} {
    global G
    if {[dict exists $G($name) $k]} {return [dict get $G($name) $k]}
    return $d
}
# child point to parent point
proc tp {name x y} {
    global G
    lassign [dict get $G($name) pos] cx cy o
    switch $o {
        0   {list [expr {$cx + $x}] [expr {$cy + $y}]}
        90  {list [expr {$cx + $y}] [expr {$cy - $x}]}
        180 {list [expr {$cx - $x}] [expr {$cy - $y}]}
        270 {list [expr {$cx - $y}] [expr {$cy + $x}]}
    }
}
# MOS: source/drain strip k (0..nf) at y offset t (um from the centre); gate pad of finger j, top (1) or bottom (-1)
proc sd {name k {t 0}} {
    set l [par $name l]; set nf [par $name nf 1]
    tp $name [expr {($k - $nf / 2.0) * ($l + 0.29)}] $t
}
proc gp {name j {s 1}} {
    set l [par $name l]; set nf [par $name nf 1]; set wd [par $name w]
    set off [expr {[string match pfet* [par $name type]] ? 0.32 : 0.275}]
    tp $name [expr {($j - ($nf - 1) / 2.0) * ($l + 0.29)}] [expr {$s * ($wd / 2.0 + $off)}]
}
# guard ring centre line, side b t l r, at fraction t along it
proc ring {name side {t 0}} {
    set l [par $name l]; set nf [par $name nf 1]; set wd [par $name w]
    set rx [expr {($nf * ($l + 0.29) + 0.29) / 2.0 + 0.525}]
    set ry [expr {$wd / 2.0 + ([string match pfet* [par $name type]] ? 1.01 : 0.965)}]
    switch $side {
        b {tp $name [expr {$t * $rx}] [expr {-$ry}]}
        t {tp $name [expr {$t * $rx}] $ry}
        l {tp $name [expr {-$rx}] [expr {$t * $ry}]}
        r {tp $name $rx [expr {$t * $ry}]}
    }
}
# edges of a device's box
proc bx {name side} {
    global G
    lassign [dict get $G($name) pos] cx cy o
    set hw [dict get $G($name) hw]; set hh [dict get $G($name) hh]
    dict get [dict create l [expr {$cx - $hw}] r [expr {$cx + $hw}] b [expr {$cy - $hh}] t [expr {$cy + $hh}]] $side
}
# a row of devices abutted left to right from x, bottom-aligned (b) or top-aligned (t) at y
proc row {x y anchor specs} {
    foreach {name type pars} $specs {
        lassign [dsize $type $pars] g hw hh
        dev $name $type $pars [expr {$x + $hw}] $y 0 $anchor
        set x [expr {$x + 2 * $hw}]
    }
    return $x
}
# a row centred on cx
proc rowc {cx y anchor specs} {
    set wd 0
    foreach {name type pars} $specs {set wd [expr {$wd + 2 * [lindex [dsize $type $pars] 1]}]}
    row [expr {$cx - $wd / 2.0}] $y $anchor $specs
}
# nwell over the boxes of a set of devices
proc well {names {m 0}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach n $names {
        set x1 [expr {min($x1, [bx $n l])}]; set x2 [expr {max($x2, [bx $n r])}]
        set y1 [expr {min($y1, [bx $n b])}]; set y2 [expr {max($y2, [bx $n t])}]
    }
    r nwell [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
}
proc top {names} {set y -1e9; foreach n $names {set y [expr {max($y, [bx $n t])}]}; return $y}

# FLOORPLAN
# Bottom, full width: tails, PMOS loads and cascodes, output row. Above, the gain resistor on the
# left and the right column: auto-zero switches, tail cascodes, input pairs, reset-plate
# switches, the MIM array (its left dummies over the resistor), signal-plate switches.
set XC 22.5

# DEVICE SIZES
# the preamplifier's and CMFB's devices, and the output short, as in their schematics; the input
# pairs' strip wiring assumes 14 fingers (dummy, 12 active, dummy)
set SIZE [dict create XT {w 10 l 8 nf 4} XCP {w 2 l 4} XLOAD {w 4 l 4 nf 4} XCM {w 2 l 4} XMX {w 1 l 4} \
    XMLPC {w 4 l 1 nf 2} XMSHP {w 2 l 0.5} XMLMC {w 4 l 1 nf 2} XMY {w 1 l 4} \
    XMD1 {w 0.42 l 3} XMD2 {w 0.42 l 3} XMD3 {w 0.42 l 3} XMD4 {w 0.42 l 3} \
    XMCAP {w 4 l 0.5 nf 2} XMCAM {w 4 l 0.5 nf 2} XMSHN {w 1 l 0.5} XMT1 {w 2 l 8} \
    XMT2 {w 2 l 8} XMTAC {w 6 l 2 nf 2} XMTBC {w 6 l 2 nf 2} XPA {w 6 l 1 nf 14} \
    XPB {w 6 l 1 nf 14}]
proc sz {name} {global SIZE; dict get $SIZE $name}

# TAILS
# XMTA and XMTB as A B B A on shared vss strips: ta vss tb vss ta
dev XT nfet_g5v0d10v5 [sz XT] $XC 0.5 0 b

# PMOS
set YP [expr {[bx XT t] + 2.0 + 6.97}]
rowc $XC $YP t [list XCP pfet_g5v0d10v5 [sz XCP] XLOAD pfet_g5v0d10v5 [sz XLOAD] XCM pfet_g5v0d10v5 [sz XCM]]
rowc $XC $YP b [list XMX pfet_g5v0d10v5 [sz XMX] XMLPC pfet_g5v0d10v5 [sz XMLPC] XMSHP pfet_g5v0d10v5 [sz XMSHP] \
    XMLMC pfet_g5v0d10v5 [sz XMLMC] XMY pfet_g5v0d10v5 [sz XMY]]
set PM {XCP XLOAD XCM XMX XMLPC XMSHP XMLMC XMY}
well $PM

# OUTPUT ROW
set YN1 [expr {[top $PM] + 2.0}]
set XN1 25.2
rowc $XN1 $YN1 b [list XMD2 nfet_g5v0d10v5 [sz XMD2] XMD1 nfet_g5v0d10v5 [sz XMD1] XMCAP nfet_g5v0d10v5 [sz XMCAP] \
    XMSHN nfet_g5v0d10v5 [sz XMSHN] XMCAM nfet_g5v0d10v5 [sz XMCAM] XMD3 nfet_g5v0d10v5 [sz XMD3] XMD4 nfet_g5v0d10v5 [sz XMD4]]
set N1 {XMD2 XMD1 XMCAP XMSHN XMCAM XMD3 XMD4}

# GAIN RESISTOR
# nine 145 um segments side by side
set YR [expr {[top $PM] + 2.0}]
set RLEN 145
dev XR res_high_po_0p35 [list l $RLEN nx 9] 4.625 $YR 0 b

# AUTO-ZERO SWITCHES
# right over the output row; per gate: switch then dummy, in the order of the gate lines (left
# to right); strips bare of metal1, contacted only where wired: less output to gate coupling.
# Each gate's NMOS pair sits right under its PMOS pair, so that the four cells are one cell
# repeated and every gate sees its phase lines alike.
set XL 10.5
set AZ {inbm inbp inap inam}
set AZL [lindex $AZ 0]
set AZR [lindex $AZ end]
set YAZN [expr {[top $N1] + 4.2}]
set AZPITCH [expr {2 * ([lindex [dsize pfet_g5v0d10v5 {w 2 l 0.5 botc 0 viasrc 0 viadrn 0}] 1] + [lindex [dsize pfet_g5v0d10v5 {w 1 l 0.5 botc 0 viasrc 0 viadrn 0}] 1])}]
# the block leaves room for a fifth cell's phase drops beside the m2 channels at x 9.4 and 38.6
set XAZ0 11.9
foreach g $AZ i {0 1 2 3} {
    row [expr {$XAZ0 + $i * $AZPITCH}] $YAZN b [list XAZN_$g nfet_g5v0d10v5 {w 1 l 0.5 topc 0 viasrc 0 viadrn 0} XDN_$g nfet_g5v0d10v5 {w 0.5 l 0.5 topc 0 viasrc 0 viadrn 0}]
}
set YAZP [expr {[top {XAZN_inap}] + 3.0}]
set specs {}
foreach g $AZ {lappend specs XAZP_$g pfet_g5v0d10v5 {w 2 l 0.5 botc 0 viasrc 0 viadrn 0} XDP_$g pfet_g5v0d10v5 {w 1 l 0.5 botc 0 viasrc 0 viadrn 0}}
row $XAZ0 $YAZP b $specs
set AZP {}
foreach g $AZ {lappend AZP XAZP_$g XDP_$g}
well $AZP

# TAIL CASCODES AND CMFB TAILS
# above the gate bundle's turn; each CMFB tail over the source node of its input pair, its
# drain at the bottom
set YN2 [expr {[top $AZP] + 8.5}]
set XS1 [expr {([lindex [sd XMD2 1] 0] + [lindex [sd XMD1 0] 0]) / 2.0}]
set XS2 [expr {([lindex [sd XMD3 1] 0] + [lindex [sd XMD4 0] 0]) / 2.0}]
dev XMT1 nfet_g5v0d10v5 [sz XMT1] $XS1 $YN2 270 b
set x [row [bx XMT1 r] $YN2 b [list XMTAC nfet_g5v0d10v5 [sz XMTAC] XMTBC nfet_g5v0d10v5 [sz XMTBC]]]
dev XMT2 nfet_g5v0d10v5 [sz XMT2] [expr {$x + [dict get $G(XMT1) hw]}] $YN2 270 b
set N2 {XMTAC XMTBC XMT1 XMT2}

# INPUT PAIRS
# one row per pair, fingers dummy A B B A A B B A A B B A dummy on shared strips
set YPB 73.43
row $XL $YPB b [list XPB nfet_g5v0d10v5 [sz XPB]]
set YPA [expr {[top XPB] + 3.0}]
row $XL $YPA b [list XPA nfet_g5v0d10v5 [sz XPA]]

# RESET-PLATE SWITCHES
# S1 at the left end, its pix strip outermost, so that pix comes straight in from the left lines
# and never passes the pairs; the phi1 switches to the right, nearest the reset plate's riser.
# PMOS strips bare of metal1 and the dummy without a top gate contact: pix off prst, s1 and s1_b
# equal on it
set YS1 [expr {[top XPA] + 3.0}]
set x [row $XL $YS1 b {XMS1P pfet_g5v0d10v5 {w 1.68 l 0.5 viasrc 0 viadrn 0} XMS1DP pfet_g5v0d10v5 {w 0.84 l 0.5 topc 0 viasrc 0 viadrn 0} XM1RP pfet_g5v0d10v5 {w 2 l 0.5 viasrc 0 viadrn 0}}]
well {XM1RP XMS1P XMS1DP}
row [expr {$x + 2.0}] $YS1 b {XM1RN nfet_g5v0d10v5 {w 1 l 0.5}}
set YS1T [top {XM1RP XM1RN}]
puts "ROWS: N1 $YN1 N2 $YN2 AZN $YAZN AZP $YAZP PB $YPB PA $YPA S1 $YS1 top $YS1T"

# MIM ARRAY
# Sixteen 200 fF halves in two columns of eight, each gate's halves and each plate's halves
# point-symmetric about the array's centre. PLACE lists the rows top to bottom, left then right;
# ROLE gives each kind its gate and its bottom plate. The reset halves touch only static-bottomed
# halves; signal and ramp each touch A+ by one side and one diagonal.
set PLACE {
    {B+ ref}
    {B+ rst}
    {A+ A+}
    {ramp sig}
    {sig ramp}
    {A+ A+}
    {rst B+}
    {ref B+}
}
set ROLE [dict create A+ {inap vref} sig {inam psig} ramp {inam ramp} B+ {inbp vref} rst {inbm prst} ref {inbm vref}]
set HALF 10.0
# each row's bottom-plate tab: up or down, so that halves whose top plates meet face each other with
# their plain edges; gaps between capm edges by the number of tabs in them
set TAB {up down up up down down up down}
set GAP [dict create 0 1.6 1 3.2 2 4.0]
# columns' capm centres, symmetric about the gate channel's middle track
set XCH 26.59
set CXL [expr {$XCH - 9.29}]
set CXR [expr {$XCH + 9.29}]
# bottom dummies' capm bottom edge, above the gate bundle's turn
set YAB [expr {$YS1T + 10.2}]
set y [expr {$YAB + 2.0 + [dict get $GAP 2]}]
set CY [dict create]
for {set r 8} {$r >= 1} {incr r -1} {
    dict set CY $r [expr {$y + $HALF / 2.0}]
    set y [expr {$y + $HALF}]
    if {$r > 1} {
        set tabs [expr {([lindex $TAB [expr {$r - 2}]] eq "down") + ([lindex $TAB [expr {$r - 1}]] eq "up")}]
        set y [expr {$y + [dict get $GAP $tabs]}]
    }
}
set YAT [expr {$y + [dict get $GAP 2]}]
proc unit {name cx cy o {pars {w 10 l 10}}} {
    dev $name cap_mim_m3_1 $pars $cx [expr {$o == 90 ? $cy - 0.73 : $cy + 0.73}] $o
}
# tab band of a half: y of its middle, and the via row 0.55 um off the capm edge
proc band {r {at 0.83}} {
    global CY TAB HALF
    set cy [dict get $CY $r]
    expr {[lindex $TAB [expr {$r - 1}]] eq "up" ? $cy + $HALF / 2.0 + $at : $cy - $HALF / 2.0 - $at}
}
set CELLS {}
set COUNT [dict create]
for {set r 1} {$r <= 8} {incr r} {
    foreach role [lindex $PLACE [expr {$r - 1}]] side {L R} cx [list $CXL $CXR] {
        dict incr COUNT $role
        set name XC[string map {+ P} $role][dict get $COUNT $role]
        unit $name $cx [dict get $CY $r] [expr {[lindex $TAB [expr {$r - 1}]] eq "up" ? 270 : 90}]
        lappend CELLS [list $name $role $r $side $cx [dict get $CY $r]]
    }
}
# drawn placement for the centroid report
file mkdir build/layout
set out [open build/layout/array.tsv w]
foreach cell $CELLS {
    lassign $cell name role r side cx cy
    puts $out [join [list $name $role {*}[dict get $ROLE $role] [f $cx] [f $cy]] "\t"]
}
close $out
puts [exec python3 layout/centroid.py build/layout/array.tsv]

# EDGE DUMMIES
# 2 um capm strips on all four sides, top plate tied to the bottom plate and both on vref: one beside
# each row with its tab outwards, and one above and one below each column, tab inwards. The top and
# bottom ones span the side strips too and leave the channel open, 0.1 um wider, for the gate lines.
proc dummy {name cx cy o length} {
    if {$o == 0 || $o == 180} {
        dev $name cap_mim_m3_1 [list w 2 l $length] [expr {$o == 0 ? $cx + 0.73 : $cx - 0.73}] $cy $o
    } else {
        unit $name $cx $cy $o [list w 2 l $length]
    }
    lassign [tp $name 0.0 -0.5] x1 y1
    lassign [tp $name 1.5 0.5] x2 y2
    r m4 $x1 $y1 $x2 $y2
}
set XDL [expr {$CXL - $HALF / 2.0 - 1.6 - 1.0}]
set XDR [expr {$CXR + $HALF / 2.0 + 1.6 + 1.0}]
for {set r 1} {$r <= 8} {incr r} {
    dummy XDL$r $XDL [dict get $CY $r] 180 $HALF
    dummy XDR$r $XDR [dict get $CY $r] 0 $HALF
}
set DLEN [expr {$HALF + 3.5}]
foreach name {XDTL XDBL} o {90 270} yy [list [expr {$YAT + 1.0}] [expr {$YAB + 1.0}]] {
    unit $name [expr {$CXL - 1.85}] $yy $o [list w 2 l $DLEN]
    lassign [tp $name 0.0 -0.5] x1 y1; lassign [tp $name 1.5 0.5] x2 y2; r m4 $x1 $y1 $x2 $y2
}
foreach name {XDTR XDBR} o {90 270} yy [list [expr {$YAT + 1.0}] [expr {$YAB + 1.0}]] {
    unit $name [expr {$CXR + 1.85}] $yy $o [list w 2 l $DLEN]
    lassign [tp $name 0.0 -0.5] x1 y1; lassign [tp $name 1.5 0.5] x2 y2; r m4 $x1 $y1 $x2 $y2
}
set YATOP [expr {$YAT + 2.0}]

# SIGNAL-PLATE SWITCHES
# above the signal and ramp lines that cross over the top dummies
set YXR [expr {$YATOP + 1.6}]
set YXS [expr {$YXR + 0.8}]
set YS2 [expr {$YXS + 2.6}]
set x [row $XL $YS2 b {XM1SN nfet_g5v0d10v5 {w 1 l 0.5} XMS2N nfet_g5v0d10v5 {w 1 l 0.5}}]
row [expr {$x + 2.0}] $YS2 b {XM1SP pfet_g5v0d10v5 {w 2 l 0.5} XMS2P pfet_g5v0d10v5 {w 2 l 0.5}}
well {XM1SP XMS2P}
puts "ARRAY: rows [dict values $CY] bottom $YAB top $YATOP S2 $YS2 top [top {XM1SP}] R [bx XR t]"

# WIRING HELPERS
# m2 runs vertical, m3 horizontal, unless a comment says otherwise
proc v2 {x y1 y2} {w m2 0.3 $x $y1 $x $y2}
proc h3 {y x1 x2} {w m3 0.4 $x1 $y $x2 $y}
proc h1 {y x1 x2} {w m1 0.23 $x1 $y $x2 $y}
proc x {p} {lindex $p 0}
proc y {p} {lindex $p 1}
# strip or pad point (x,y) up to m3 at the same point
proc up3 {x y} {vs 1 3 $x $y}
# point on m1 up to m2, m2 to height yl, there up to m3
proc drop {x y yl} {via 1 $x $y; v2 $x $y $yl; via 2 $x $yl}
proc lab {name layer x y} {
    if {$layer eq "m1"} {r m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]}
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name FreeSans 0.1 0 0 0 c $layer
}

# LEFT TRUNKS
# over the resistor, m2: r5 0.6, ta 3.2, tb 4.0, vbn 4.8, na 5.6, nb 6.4, dp 7.2, dm 8.0
set T [dict create r5 0.6 ta 3.2 tb 4.0 vbn 4.8 na 5.6 nb 6.4 dp 7.2 dm 8.0]
proc tx {n} {global T; dict get $T $n}

# TAILS
lassign [gp XT 0 1] gx0 gy
h1 $gy [tx vbn] [x [gp XT 3 1]]
via 1 [tx vbn] $gy
lab vbn m1 [x [gp XT 1 1]] $gy
set yc [y [sd XT 0]]
foreach k {0 4} {up3 [x [sd XT $k]] [expr {$yc + 3}]}
h3 [expr {$yc + 3}] [tx ta] [x [sd XT 4]]
up3 [x [sd XT 2]] $yc
h3 $yc [tx tb] [x [sd XT 2]]
foreach k {1 3} {up3 [x [sd XT $k]] [expr {$yc - 3}]}
lassign [ring XT l] rx
lc $rx [expr {$yc - 3}]
up3 $rx [expr {$yc - 3}]
h3 [expr {$yc - 3}] 1.0 [x [sd XT 3]]
lab vss m3 1.2 [expr {$yc - 3}]
via 2 [tx ta] [expr {$yc + 3}]
via 2 [tx tb] $yc

# PMOS LOADS
# buses: avdd 17.2, pm 18.9, pp 20.2; cascode strips reached by m2 from below
set YAV [expr {[y [sd XLOAD 0]] - 1.365}]
set YPM [expr {[y [sd XCP 0]] - 0.665}]
set YPP [expr {[y [sd XCP 0]] + 0.635}]
h1 [y [gp XLOAD 0 1]] [x [gp XLOAD 0 1]] [x [gp XLOAD 3 1]]
lab vbp m1 [x [gp XLOAD 1 1]] [y [gp XLOAD 0 1]]
foreach k {1 3} {up3 [x [sd XLOAD $k]] $YAV}
foreach s {l r} {lassign [ring XLOAD $s] rx; lc $rx $YAV; up3 $rx $YAV}
h3 $YAV 1.0 42.5
lab avdd m3 1.2 $YAV
via 2 42.5 $YAV
foreach {n k} {XCP 0 XMX 0} {
    lassign [sd $n $k] sx sy; lassign [ring $n l] rx
    h1 $sy $rx $sx; lc $rx $sy
}
foreach {n k} {XCM 1 XMY 1} {
    lassign [sd $n $k] sx sy; lassign [ring $n r] rx
    h1 $sy $sx $rx; lc $rx $sy
}
foreach p [list [sd XLOAD 0] [sd XLOAD 4] [sd XCP 1]] {up3 [x $p] $YPP}
h3 $YPP [x [sd XCP 1]] [x [sd XLOAD 4]]
foreach p [list [sd XLOAD 2] [sd XCM 0]] {up3 [x $p] $YPM}
h3 $YPM [x [sd XLOAD 2]] [x [sd XCM 0]]
set YC [expr {[y [sd XMLPC 0]] - 1.5}]
foreach k {0 2} {
    set sx [x [sd XMLPC $k]]; via 1 $sx $YC; v2 $sx $YC $YPP; via 2 $sx $YPP
    set sx [x [sd XMLMC $k]]; via 1 $sx $YC; v2 $sx $YC $YPM; via 2 $sx $YPM
}
h1 [y [gp XMLPC 0 1]] [x [gp XMLPC 0 1]] [x [gp XMLMC 1 1]]
lab vbpc m1 [x [gp XMLPC 1 1]] [y [gp XMLPC 0 1]]
lab sh_b m1 [x [gp XMSHP 0 -1]] [y [gp XMSHP 0 -1]]
lab sh m1 [x [gp XMSHN 0 -1]] [y [gp XMSHN 0 -1]]

# CMFB
# diode loads: gate pad joined to its strip
foreach {n k} {XMX 1 XMY 0} {
    lassign [sd $n $k] sx sy; lassign [gp $n 0 1] px py
    r m1 [expr {$sx - 0.115}] [expr {$sy + 0.3}] [expr {$sx + 0.115}] [expr {$py + 0.115}]
    r m1 [expr {min($sx, $px)}] [expr {$py - 0.115}] [expr {max($sx, $px)}] [expr {$py + 0.115}]
}
# source nodes of the two input pairs, each to its tail above
set YD [y [sd XMD1 0]]
h1 $YD [x [sd XMD2 1]] [x [sd XMD1 0]]
h1 $YD [x [sd XMD3 1]] [x [sd XMD4 0]]
# down the channels beside the auto-zero switches, m2 at 9.4 and 38.6
foreach n {XMT1 XMT2} xc {9.4 38.6} {
    lassign [sd $n 0] sx sy
    via 1 $sx $sy; w m2 0.3 $sx $sy $xc $sy; v2 $xc $sy [expr {$xc < 20 ? [top $N1] - 0.6 : $YD}]
    lassign [sd $n 1] sx sy
    set ry [expr {[bx $n t] - 0.325}]
    w m1 0.23 $sx $sy $sx $ry; lc $sx $ry
}
set y [expr {[top $N1] - 0.6}]
via 1 $XS1 $YD; v2 $XS1 $YD $y; vs 2 4 $XS1 $y; vs 2 4 9.4 $y; w m4 0.3 $XS1 $y 9.4 $y
vs 1 3 $XS2 $YD; via 2 38.6 $YD; w m3 0.3 $XS2 $YD 38.6 $YD
# sx 29.6 and cmc 30.5 on m3 between the PMOS rows and the output row
set YSX [expr {[top $PM] + 0.6}]
set YCM [expr {[top $PM] + 1.5}]
drop [x [sd XMD1 1]] $YD $YSX
drop [x [sd XMD3 0]] $YD $YSX
drop [expr {[x [gp XMX 0 1]] + 0.7}] [y [gp XMX 0 1]] $YSX
h3 $YSX [expr {[x [gp XMX 0 1]] + 0.7}] [x [sd XMD3 0]]
drop [x [sd XMD2 0]] $YD $YCM
drop [x [sd XMD4 1]] $YD $YCM
drop [expr {[x [gp XMY 0 1]] + 0.8}] [y [gp XMY 0 1]] $YCM
drop [x [gp XCP 0 1]] [y [gp XCP 0 1]] $YCM
drop [x [gp XCM 0 1]] [y [gp XCM 0 1]] $YCM
h3 $YCM [x [gp XCP 0 1]] [x [sd XMD4 1]]
# vocm on m3 above the output row
set YVO [expr {[top $N1] + 0.6}]
foreach n {XMD2 XMD4} {lassign [gp $n 0 1] px py; drop $px $py $YVO}
h3 $YVO [x [gp XMD2 0 1]] [x [gp XMD4 0 1]]
lab vocm m3 [x [gp XMD2 0 1]] $YVO

# GAIN RESISTOR
# segment k at x 4.625 + (k - 4) 0.83. outp at the foot of 8: up 8, down 6, up 5, down 4, up 3 to
# r5, whose long wire comes down to the foot of 0 (r5 sits near the common mode, so that wire
# hardly loads the outputs); up 0, down 1, up 2, down 7 to outm. Both ends face the centre.
proc rx {k} {expr {4.625 + ($k - 4) * 0.83}}
set RC [lindex [dict get $G(XR) pos] 1]
set RB [expr {$RC - $RLEN / 2.0 - 1.0}]
set RT [expr {$RC + $RLEN / 2.0 + 1.0}]
# inner nodes named as in the schematic, for the benches' sidewall load
foreach {a b yy nd} [list 6 5 $RB r2 5 4 $RT r3 4 3 $RB r4 0 1 $RT r6 1 2 $RB r7] {
    r m1 [expr {[rx $b] - 0.125}] [expr {$yy - 0.125}] [expr {[rx $a] + 0.125}] [expr {$yy + 0.125}]
    lab xpreamp_$nd m1 [expr {([rx $a] + [rx $b]) / 2.0}] $yy
}
# links over other heads on m2
foreach {a b yy nd} [list 6 8 [expr {$RT + 0.5}] r1 2 7 [expr {$RT - 0.5}] r8] {
    via 1 [rx $a] $yy; via 1 [rx $b] $yy
    w m2 0.3 [rx $a] $yy [rx $b] $yy
    lab xpreamp_$nd m2 [expr {([rx $a] + [rx $b]) / 2.0}] $yy
}
set YR8 [expr {$RB - 0.6}]
via 1 [rx 3] $RT
w m2 0.3 [rx 3] $RT [tx r5] $RT
v2 [tx r5] $YR8 $RT
lab xpreamp_r5 m2 [tx r5] [expr {$RB + 20.0}]
w m2 0.3 [tx r5] $YR8 [rx 0] $YR8
via 1 [rx 0] $YR8

# OUTPUTS
# Each output is one narrow line from its PMOS cascode up to its bus between the auto-zero rows,
# with short legs to the devices on it: outp m2 at XP then XPU, outm m2 at XM and up from the
# short switch at XMU. The resistor's outp end joins XP on m3 past the CMFB gate; its outm end
# climbs on m4 left of the dp and dm trunks into its bus. The buses lie 1.9 um apart, outp on m3
# and outm on m4, and each spans only its own switches: less outp to outm.
proc wo {layer x1 y1 x2 y2} {w $layer [dict get {m2 0.14 m3 0.3 m4 0.3} $layer] $x1 $y1 $x2 $y2}
set YLP [expr {[top {XAZN_inap}] + 0.45}]
set YLM [expr {$YAZP - 0.6}]
set YO [expr {[y [sd XMLPC 1]] + 1.0}]
set YS [y [sd XMSHP 0]]
set YHP [expr {$RB + 0.4}]
set YHM [expr {$RB - 0.6}]
set YJM [expr {[top $N1] + 0.7}]
set XP [x [sd XMSHP 0]]
set XM [x [sd XMCAM 1]]
# the risers through the auto-zero rows: outp in the gap between the second and third cells,
# outm in the gap between the third and fourth, each with a dummy on its left and a switch on its
# right, so that both see the phase gates alike; their legs from the output row run below the
# phase lines
set XPU [expr {([bx XDN_inbp r] + [bx XAZN_inap l]) / 2.0}]
set XMU [expr {([bx XDN_inap r] + [bx XAZN_inam l]) / 2.0}]
set YJU $YJM
set XRM 6.4
set XPA [x [sd XAZN_inbp 0]]
# outp
via 1 $XP $YS
wo m2 $XP $YS $XP $YJM
wo m2 $XP $YJM $XPU $YJM
wo m2 $XPU $YJM $XPU $YLP
via 2 $XPU $YLP
via 1 [x [sd XMLPC 1]] $YO
wo m2 $XP $YO [x [sd XMLPC 1]] $YO
lassign [sd XMCAP 1 -1.4] sx sy
via 1 $sx $sy; wo m2 $XP $sy $sx $sy
lassign [sd XMSHN 0] sx sy
via 1 $sx $sy; wo m2 $XP $sy $sx $sy
lassign [gp XMD1 0 1] px py
vs 1 3 $px $py; r m3 [expr {$px - 0.19}] [expr {$py - 0.17}] [expr {$px + 0.19}] $YHP
r m2 [expr {$XP - 0.2}] [expr {[y [sd XMSHN 0]] - 0.07}] [expr {$XP + 0.3}] [expr {$YHP + 0.2}]
up3 [rx 8] $YHP
wo m3 [rx 8] $YHP $XP $YHP
via 2 $XP $YHP
lab outp m2 $XPU [expr {$YJM + 1.0}]
# outm
via 1 [x [sd XMSHP 1]] $YS
wo m2 [x [sd XMSHP 1]] $YS $XM $YS
wo m2 $XM $YS $XM [y [sd XMCAM 1 -1.4]]
via 1 [x [sd XMLMC 1]] $YO
wo m2 $XM $YO [x [sd XMLMC 1]] $YO
lassign [sd XMCAM 1 -1.4] sx sy
via 1 $sx $sy
lassign [sd XMSHN 1] sx sy
via 1 $sx $sy; wo m2 $XM $sy $sx $sy
wo m2 $sx $sy $sx $YJU
wo m2 $sx $YJU $XMU $YJU
wo m2 $XMU $YJU $XMU $YLM
vs 2 4 $XMU $YLM
lassign [gp XMD3 0 1] px py
via 1 $px $py; wo m2 $XM $py $px $py
vs 1 4 [rx 7] $YHM
wo m4 [rx 7] $YHM $XRM $YHM
wo m4 $XRM $YHM $XRM $YLM
wo m4 $XRM $YLM [x [sd XAZN_$AZL 0]] $YLM
lab outm m2 $XM [expr {$YS + 1.0}]

# PAIR DRAINS TO THE NMOS CASCODES
set YDP [expr {[y [sd XMCAP 0]] + 0.7}]
set YDM [expr {[y [sd XMCAP 0]] + 1.5}]
foreach k {0 2} {up3 [x [sd XMCAP $k]] $YDP; up3 [x [sd XMCAM $k]] $YDM}
h3 $YDP [tx dp] [x [sd XMCAP 2]]
h3 $YDM [tx dm] [x [sd XMCAM 2]]
via 2 [tx dp] $YDP
via 2 [tx dm] $YDM

# TAIL CASCODES
# ta 43.39, tb 42.39, vbn 44.6, na 46.1, nb 47.2
set yc [y [sd XMTAC 0]]
set YTA [expr {$yc - 1.5}]
set YTB [expr {$yc - 2.5}]
set YVN [expr {$yc - 0.3}]
set YNA [expr {$yc + 1.2}]
set YNB [expr {$yc + 2.3}]
up3 [x [sd XMTAC 1]] $YTA
h3 $YTA [tx ta] [x [sd XMTAC 1]]
up3 [x [sd XMTBC 1]] $YTB
h3 $YTB [tx tb] [x [sd XMTBC 1]]
foreach k {0 2} {up3 [x [sd XMTAC $k]] $YNA; up3 [x [sd XMTBC $k]] $YNB}
h3 $YNA [tx na] [x [sd XMTAC 2]]
h3 $YNB [tx nb] [x [sd XMTBC 2]]
foreach n {ta tb na nb} yy [list $YTA $YTB $YNA $YNB] {via 2 [tx $n] $yy}
v2 [tx ta] [expr {[y [sd XT 0]] + 3}] $YTA
v2 [tx tb] [y [sd XT 0]] $YTB
v2 [tx vbn] [y [gp XT 0 1]] $YVN
via 2 [tx vbn] $YVN
foreach n {XMT1 XMT2} {up3 [x [gp $n 0 -1]] $YVN}
h3 $YVN [tx vbn] [x [gp XMT2 0 -1]]
h1 [y [gp XMTAC 0 1]] [x [gp XMTAC 0 1]] [x [gp XMTBC 1 1]]
lab vbnc m1 [x [gp XMTAC 1 1]] [y [gp XMTAC 0 1]]
h1 [y [gp XMCAP 0 1]] [x [gp XMCAP 0 1]] [x [gp XMCAM 1 1]]
lab vbc m1 [x [gp XMCAP 1 1]] [y [gp XMCAP 0 1]]

# AUTO-ZERO SWITCHES
# out side: switch strip 0 to outp (m3 YLP, 44.8) or outm (m4 YLM, 46.8); gate side: m1 links in each row
# joined by m2, then m4 to the gate lines. phi_az and phi_az_b: m3 under the NMOS row and over
# the PMOS row, joined by m2 in the right channel.
set OUT {inap outm inam outp inbp outp inbm outm}
set YQN [expr {[y [sd XDN_inap 0]] + 0.1}]
set YQP [y [sd XDP_inap 0]]
set YA1 [expr {[bx XAZN_inap b] - 1.9}]
set YA2 [expr {[bx XAZN_inap b] - 1.1}]
set YA3 [expr {[top $AZP] + 0.55}]
set YA4 [expr {[top $AZP] + 1.35}]
set XPH 39.3
set XPHB 40.0
# GATE BUNDLE
# gate lines on m4 with vss shields between them, in nine tracks: S G1 S G2 S G3 S G4 S, gates
# in the order of AZ. From the array's central channel (pitch 0.7) they turn right above the
# reset-plate switches, come down right of the pairs (pitch 0.7), turn left over the
# auto-zero switches and drop, each between its switch's two phase drops.
set NT 9
set XC0 [expr {$XCH - 4 * 0.7}]
set XB0 35.7
for {set k 0} {$k < $NT} {incr k} {
    set TC($k) [expr {$XC0 + 0.7 * $k}]
    set TB($k) [expr {$XB0 + 0.7 * $k}]
    set TW($k) 0.3
}
set GK [dict create]
foreach g $AZ k {1 3 5 7} {dict set GK $g $k}
set GL [dict create]
foreach g $AZ {dict set GL $g $TB([dict get $GK $g])}
# drop of each gate: midway between its PMOS switch's and PMOS dummy's gate pads
set XD [dict create]
foreach g $AZ {dict set XD $g [expr {([x [gp XAZP_$g 0 1]] + [x [gp XDP_$g 0 1]]) / 2.0}]}
foreach g $AZ {
    set yo [expr {[dict get $OUT $g] eq "outp" ? $YLP : $YLM}]
    # both risers span the gap between the rows whichever bus they join, so that outp and outm
    # pass the phase gates alike
    lassign [sd XAZN_$g 0] sx sy
    lc $sx $sy; via 1 $sx $sy; v2 $sx $sy $YLM; vs 2 [expr {$yo == $YLM ? 4 : 3}] $sx $yo
    lassign [sd XAZP_$g 0] sx sy
    set sy [expr {$sy - 0.4}]
    lc $sx $sy; via 1 $sx $sy; v2 $sx $sy $YLP; vs 2 [expr {$yo == $YLM ? 4 : 3}] $sx $yo
    foreach n [list XAZN_$g XDN_$g XDN_$g] k {1 0 1} {lc [x [sd $n $k]] $YQN}
    foreach n [list XAZP_$g XDP_$g XDP_$g] k {1 0 1} {lc [x [sd $n $k]] $YQP}
    h1 $YQN [x [sd XAZN_$g 1]] [x [sd XDN_$g 1]]
    h1 $YQP [x [sd XAZP_$g 1]] [x [sd XDP_$g 1]]
    set xq [x [sd XDN_$g 1]]
    via 1 $xq $YQN; v2 $xq $YQN $YQP
    w m2 0.3 $xq $YQP [x [sd XDP_$g 1]] $YQP
    set xq [x [sd XDP_$g 1]]
    via 1 $xq $YQP
    set xa [expr {min([dict get $XD $g], [x [sd XDN_$g 1]]) - 0.15}]
    set xb [expr {max([dict get $XD $g], $xq) + 0.15}]
    r m2 $xa [expr {$YQP - 0.19}] $xb [expr {$YQP + 0.19}]
    vs 2 4 [dict get $XD $g] $YQP
    # phases
    lassign [gp XAZN_$g 0 -1] px py; drop $px $py $YA1
    lassign [gp XDN_$g 0 -1] px py; drop $px $py $YA2
    lassign [gp XAZP_$g 0 1] px py; drop $px $py $YA3
    lassign [gp XDP_$g 0 1] px py; drop $px $py $YA4
}
# each output bus from its leftmost to its rightmost switch
wo m3 [x [sd XAZN_inbp 0]] $YLP [x [sd XAZP_inam 0]] $YLP
set xe [tcl::mathfunc::max $XMU [x [sd XAZN_inap 0]] [x [sd XAZP_inap 0]]]
wo m4 [x [sd XAZN_$AZL 0]] $YLM $xe $YLM
r m4 [expr {[x [sd XAZP_inap 0]] - 0.25}] [expr {$YLM - 0.205}] [expr {$xe + 0.25}] [expr {$YLM + 0.205}]
# dummy phase drops where a fifth cell would stand on either side: the end cells get the
# neighbours that the inner ones have
set dl [expr {-$AZPITCH}]
set dr [expr {4 * $AZPITCH}]
foreach {n s d yl} [list XDN -1 $dl $YA2 XDP 1 $dl $YA4 XAZN -1 $dr $YA1 XAZP 1 $dr $YA3] {
    lassign [gp ${n}_$AZL 0 $s] px py
    set px [expr {$px + $d}]
    v2 $px $py $yl; via 2 $px $yl
}
# OUTPUT PHASE BALANCE
# Phase charge that reaches an output while its switches are still closed reaches the two gates on
# it, and outp's gates and outm's gates act on the trip with opposite signs. The end cells' dummy
# drops are bare metal, so outp, whose cells both have a real dummy device on their left, takes
# more phi_az_b than outm. A phi_az_b stub under the outm bus's left end, left of the cells, evens
# the two outputs out.
set OUTSTUBB 0.25
lassign [gp XDN_$AZL 0 -1] px py
set px [expr {$px + $dl}]
v2 $px $py $YLM; via 2 $px $YLM
h3 $YLM [expr {$px - $OUTSTUBB}] [expr {$px + 2.0}]
h3 $YA1 [x [gp XAZN_$AZL 0 -1]] $XPH
h3 $YA4 [expr {[x [gp XDP_$AZL 0 1]] + $dl}] $XPH
h3 $YA2 [expr {[x [gp XDN_$AZL 0 -1]] + $dl}] $XPHB
h3 $YA3 [x [gp XAZP_$AZL 0 1]] $XPHB
v2 $XPH $YA1 $YA4
v2 $XPHB $YA2 $YA3
foreach yy [list $YA1 $YA4] {via 2 $XPH $yy}
foreach yy [list $YA2 $YA3] {via 2 $XPHB $yy}
lab phi_az m2 $XPH [expr {($YA1 + $YA4) / 2}]
lab phi_az_b m2 $XPHB [expr {($YA2 + $YA3) / 2}]
# PMOS wells of the switches to avdd (trunk at x 42.5, m2)
set XAV 42.5
lassign [ring XDP_$AZR r] rx
set yy [expr {[y [sd XDP_$AZR 0]] - 1.0}]
lc $rx $yy; up3 $rx $yy; h3 $yy $rx $XAV; via 2 $XAV $yy

# INPUT PAIRS
# strips: drains of the A devices at 0 1 5 9 13 14, of the B devices at 3 7 11, sources even
proc pair {n da db s ga gb} {
    set yc [y [sd $n 0]]
    set yda [expr {$yc + 1.5}]
    set ydb [expr {$yc - 1.5}]
    foreach k {0 1 5 9 13 14} {up3 [x [sd $n $k]] $yda}
    foreach k {3 7 11} {up3 [x [sd $n $k]] $ydb}
    foreach k {2 4 6 8 10 12} {up3 [x [sd $n $k]] $yc}
    h3 $yda [tx $da] [x [sd $n 14]]
    h3 $ydb [tx $db] [x [sd $n 11]]
    h3 $yc [tx $s] [x [sd $n 12]]
    foreach t [list $da $db $s] yy [list $yda $ydb $yc] {via 2 [tx $t] $yy}
    # gates: A on the top pads, B on the bottom pads
    global GL
    set yt [y [gp $n 0 1]]
    set yb [y [gp $n 0 -1]]
    foreach j {1 4 5 8 9 12} {via 1 [x [gp $n $j 1]] $yt}
    foreach j {2 3 6 7 10 11} {via 1 [x [gp $n $j -1]] $yb}
    w m2 0.3 [x [gp $n 1 1]] $yt [dict get $GL $ga] $yt
    w m2 0.3 [x [gp $n 2 -1]] $yb [dict get $GL $gb] $yb
    vs 2 4 [dict get $GL $ga] $yt
    vs 2 4 [dict get $GL $gb] $yb
    # dummy gates tied to their own strips, so that each dummy is wholly shorted
    foreach {j k} {0 0 13 14} {
        lassign [gp $n $j -1] px py
        lassign [sd $n $k -2.95] sx sy
        r m1 [expr {min($px, $sx) - 0.115}] [expr {$py - 0.115}] [expr {max($px, $sx) + 0.115}] [expr {$py + 0.115}]
        r m1 [expr {$sx - 0.115}] [expr {$py - 0.115}] [expr {$sx + 0.115}] $sy
    }
}
pair XPA dm dp na inap inam
pair XPB dp dm nb inbp inbm
v2 [tx na] $YNA [y [sd XPA 0]]
v2 [tx nb] $YNB [y [sd XPB 0]]
v2 [tx dp] $YDP [expr {[y [sd XPA 0]] - 1.5}]
v2 [tx dm] $YDM [expr {[y [sd XPA 0]] + 1.5}]

# LEFT LINES
# m2 over the resistor: vref 1.6, pix 2.4, phi1 3.2, phi1_b 4.0
set LX [dict create vref 1.6 pix 2.4 phi1 3.2 phi1_b 4.0]
proc lx {n} {global LX; dict get $LX $n}

# RESET-PLATE SWITCHES
# prst: m1 link over the PMOS strips, m2 risers to YPR and along it to the spine that comes down
# the gate channel. phi1 lines on m3 under the row, with a vss shield between them and pair A's
# gate straps; vref on m3 over the row; pix on m3 straight in from the left to S1's outer strip.
set YC1 [expr {[top {XPA}] + 0.8}]
set YC2 [expr {[top {XPA}] + 1.6}]
set YC3 [expr {[top {XPA}] + 2.4}]
set YL [expr {[y [sd XMS1DP 0]] - 0.1}]
h1 $YL [x [sd XMS1DP 1]] [x [sd XM1RP 0]]
set xm [bx XMS1P r]
set yt [expr {[y [sd XMS1P 1]] + 0.5}]
h1 $YL $xm [x [sd XMS1DP 0]]
w m1 0.23 $xm $YL $xm $yt
h1 $yt [x [sd XMS1P 1]] $xm
lc [x [sd XMS1P 1]] $yt
set XPR [x [sd XMS1DP 0]]
set YVR [expr {$YS1T + 1.05}]
set YPR [expr {$YS1T + 2.05}]
foreach n {XMS1DP XMS1DP} k {0 1} {
    set sx [x [sd $n $k]]
    via 1 $sx $YL; v2 $sx $YL $YPR
}
lassign [sd XM1RN 0] sx sy
set sy [expr {$sy - 0.2}]
via 1 $sx $sy; v2 $sx $sy $YPR
w m2 0.3 $XPR $YPR $XCH $YPR
lassign [sd XM1RN 1] sx sy
drop $sx [expr {$sy - 0.2}] $YVR
lassign [sd XM1RP 1] sx sy
drop $sx [expr {$sy + 0.4}] $YVR
h3 $YVR [lx vref] [x [sd XM1RN 1]]
via 2 [lx vref] $YVR
lassign [gp XM1RN 0 -1] px py; drop $px $py $YC2; h3 $YC2 [lx phi1] $px; via 2 [lx phi1] $YC2
lassign [gp XM1RP 0 -1] px py; drop $px $py $YC3; h3 $YC3 [lx phi1_b] $px; via 2 [lx phi1_b] $YC3
foreach p [list [sd XM1RP 0] [sd XMS1DP 0] [sd XMS1DP 1]] {lc [x $p] $YL}
lc [x [sd XM1RP 1]] [expr {[y [sd XM1RP 1]] + 0.4}]
lassign [sd XMS1P 0] sx sy
set YPX [expr {$sy - 0.75}]
lc $sx $YPX; up3 $sx $YPX; h3 $YPX [lx pix] $sx; via 2 [lx pix] $YPX
lab s1_b m1 [x [gp XMS1P 0 -1]] [y [gp XMS1P 0 -1]]
# s1_b stub under S1's reset-plate strip: S1 alone couples s1_b onto prst less than the dummy
# couples s1, and the two lines swing equal and opposite after S1 opens
set S1STUB 0.41
lassign [gp XMS1P 0 -1] px py; w m1 0.23 $px $py [expr {$px + $S1STUB}] $py
lab s1 m1 [x [gp XMS1DP 0 -1]] [y [gp XMS1DP 0 -1]]
lassign [ring XM1RP r] rx
set yy [expr {[y [sd XM1RP 0]] + 0.1}]
lc $rx $yy; up3 $rx $yy; h3 $yy $rx $XAV; via 2 $XAV $yy
# shield over pair A's top gate straps, from the left lines on, tied to the pair's guard ring
set xs1 [expr {[lx phi1_b] + 0.6}]
set xs2 [expr {[dict get $GL inam] + 0.6}]
h3 $YC1 $xs1 $xs2
w m2 0.4 $xs1 $YC1 $xs2 $YC1
foreach t {-0.9 0.9} {
    lassign [ring XPA t $t] rx ry
    lc $rx $ry; up3 $rx $ry; w m3 0.3 $rx $ry $rx $YC1; via 2 $rx $YC1
}

# SIGNAL-PLATE SWITCHES
set YLN [y [sd XM1SN 1]]
set YLS [expr {[y [sd XM1SP 1]] - 0.5}]
h1 $YLN [x [sd XM1SN 1]] [x [sd XMS2N 0]]
h1 $YLS [x [sd XM1SP 1]] [x [sd XMS2P 0]]
set XSN [expr {([x [sd XM1SN 1]] + [x [sd XMS2N 0]]) / 2.0}]
set XSP [expr {([x [sd XM1SP 1]] + [x [sd XMS2P 0]]) / 2.0}]
set YSG [expr {$YS2 - 1.9}]
via 1 $XSN $YLN; v2 $XSN $YLN $YSG
via 1 $XSP $YLS; v2 $XSP $YLS $YSG
w m2 0.3 $XSN $YSG $XSP $YSG
via 2 $XSN $YSG
w m3 0.4 $XSN $YSG $XSN $YXS
set YV2 [expr {[top {XM1SP}] + 0.65}]
set YX2 [expr {[top {XM1SP}] + 1.45}]
lassign [sd XM1SN 0] sx sy; drop $sx [expr {$sy - 0.3}] $YV2
lassign [sd XM1SP 0] sx sy; drop $sx [expr {$sy + 0.2}] $YV2
h3 $YV2 [lx vref] $sx
lassign [sd XMS2N 1] sx sy; drop $sx [expr {$sy - 0.3}] $YX2
set x1 $sx
lassign [sd XMS2P 1] sx sy; drop $sx [expr {$sy + 0.2}] $YX2
h3 $YX2 [lx pix] $sx
set YP1 [expr {$YS2 - 1.4}]
set YP2 [expr {$YS2 - 0.6}]
lassign [gp XM1SN 0 -1] px py; drop $px $py $YP1; h3 $YP1 [lx phi1] $px
lassign [gp XM1SP 0 -1] px py; drop $px $py $YP2; h3 $YP2 [lx phi1_b] $px
lab s2 m1 [x [gp XMS2N 0 -1]] [y [gp XMS2N 0 -1]]
lab s2_b m1 [x [gp XMS2P 0 -1]] [y [gp XMS2P 0 -1]]
lassign [ring XMS2P r] rx
set yy [expr {[y [sd XMS2P 0]] + 0.3}]
lc $rx $yy; up3 $rx $yy; h3 $yy $rx $XAV; via 2 $XAV $yy
v2 $XAV $YAV $yy
lab avdd m2 $XAV [expr {$yy - 1.0}]
# LEFT LINES UP THE STRIP
# m2, hopping on m3 over the resistor's head links, whose m2 they would otherwise cut
set RH1 [expr {$RT - 1.4}]
set RH2 [expr {$RT + 1.4}]
foreach n {vref pix phi1 phi1_b} y1 [list $YVR $YPX $YC2 $YC3] y2 [list $YV2 $YX2 $YP1 $YP2] {
    set xl [lx $n]
    if {$y2 > $RH2} {
        v2 $xl $y1 $RH1; via 2 $xl $RH1; w m3 0.3 $xl $RH1 $xl $RH2; via 2 $xl $RH2; v2 $xl $RH2 $y2
    } else {
        v2 $xl $y1 $y2
    }
    via 2 $xl $y2
    lab $n m2 $xl [expr {$y2 - 1.0}]
}

# ARRAY WIRING
# All under the array but the gate lines: m2 for vref and prst, m1 for the signal and ramp plates'
# way out, each reaching its halves' tab bands by via2. vref: the dummies form a ring on m3, fed
# from the left lines, and one m2 spine under each column reaches its vref halves.
set XSL [expr {$CXL - 4.2}]
set XSR [expr {$CXR + 4.2}]
set XRL [expr {$XDL - 1.0 - 1.66}]
set XRR [expr {$XDR + 1.0 + 1.66}]
r m3 $XRL [expr {$YAB - 0.2}] [expr {$XRL + 0.5}] [expr {$YATOP + 0.2}]
r m3 [expr {$XRR - 0.5}] [expr {$YAB - 0.2}] $XRR [expr {$YATOP + 0.2}]
foreach yy [list $YAB $YAT] {
    r m3 $XRL $yy [expr {$XDL - 0.9}] [expr {$yy + 2.0}]
    r m3 [expr {$XDR + 0.9}] $yy $XRR [expr {$yy + 2.0}]
}
set YFEED [dict get $CY 8]
h3 $YFEED [lx vref] [expr {$XRL + 0.3}]
via 2 [lx vref] $YFEED
set YB1 [expr {$YAB + 2.0 + 0.55}]
set YB2 [expr {$YAT - 0.55}]
foreach xs [list $XSL $XSR] {
    v2 $xs $YB1 $YB2
    via 2 $xs $YB1; via 2 $xs $YB2
}
set YTOPBUS [expr {[dict get $CY 1] + $HALF / 2.0 + 2.0}]
w m2 0.3 $XSL $YTOPBUS $XSR $YTOPBUS
# the signal and ramp plates' lines outside the side dummies: ramp outermost on the left, signal
# outermost on the right, so that each signal half's way out mirrors a ramp half's
set XOUT [dict create L [dict create ramp 8.6 psig 9.3] R [dict create ramp [expr {2 * $XCH - 9.3}] psig [expr {2 * $XCH - 8.6}]]]
set PRST {}
foreach cell $CELLS {
    lassign $cell name role r side cx cy
    lassign [dict get $ROLE $role] gate plate
    set yb [band $r 0.55]
    switch $plate {
        vref {via 2 [expr {$side eq "L" ? $XSL : $XSR}] $yb}
        prst {
            set xv [expr {$side eq "L" ? $cx + 4.4 : $cx - 4.4}]
            via 2 $xv $yb; w m2 0.3 $xv $yb $XCH $yb
            lappend PRST $yb
        }
        default {
            set xv [expr {$side eq "L" ? $cx - 2.7 : $cx + 2.7}]
            set xo [dict get $XOUT $side $plate]
            vs 1 3 $xv $yb; h1 $yb $xv $xo; via 1 $xo $yb
        }
    }
}
v2 $XCH $YPR [tcl::mathfunc::max {*}$PRST]
set YOUT [band 5 0.55]
foreach side {L R} {
    dict for {plate xo} [dict get $XOUT $side] {
        set yo [expr {$plate eq "ramp" ? $YXR : $YXS}]
        v2 $xo $YOUT $yo; via 2 $xo $yo
    }
}
h3 $YXR [dict get $XOUT L ramp] [dict get $XOUT R ramp]
h3 $YXS [dict get $XOUT L psig] [dict get $XOUT R psig]
lab ramp m3 [expr {[dict get $XOUT R ramp] - 1.0}] $YXR

# PIX COMPENSATION
# S1 couples pix onto the held reset plate inside the device (about 0.09 fF, acting on 219 fF). A
# pix stub beside a B+ half's top plate gives the same trip shift with the other sign (about
# 0.16 fF, acting on 400 fF), at every signal and corner. It comes in on m4 through the gap
# between the side dummies of rows 1 and 2 and runs down the outer edge of the row-2 half, with
# the dummy's vref plates behind it.
set PIXSTUB 3.25
set yg [expr {([dict get $CY 1] + [dict get $CY 2]) / 2.0}]
set xg [expr {$CXL - $HALF / 2.0 - 0.8}]
vs 2 4 [lx pix] $yg
w m4 0.3 [lx pix] $yg $xg $yg
w m4 0.3 $xg $yg $xg [expr {$yg - $PIXSTUB}]

# GATE CHANNEL
# Nine m3 tracks between the columns, S G1 S G2 S G3 S G4 S with the gates in the order of AZ,
# each running the channel's whole height so that it passes every half alike; vss shields between
# them, the middle one over the prst spine. Each half's top plate reaches its track by an m4 stub,
# a left half's 0.8 um above its row's middle and a right half's as far below, so that two stubs
# of one row never meet.
set NT 9
set YTRK0 [expr {$YAB - 1.6}]
set YTRK1 [expr {[dict get $CY 1] + $HALF / 2.0 + 0.3}]
set GK [dict create]
foreach g $AZ k {1 3 5 7} {dict set GK $g $k}
# odd and even tracks go up to m4 at heights 0.8 um apart, so that no two via pads stand side by side
for {set k 0} {$k < $NT} {incr k} {
    set xt $TC($k)
    set YUP($k) [expr {$YTRK0 + ($k % 2 ? 0.8 : 0.0)}]
    w m3 0.3 $xt $YUP($k) $xt $YTRK1
    via 3 $xt $YUP($k)
}
# TRIM
# inbm's line below the array is the longest of the four, since its drop is the leftmost; a vss
# plate on m2 under inam's track makes up the difference between the two active gates
set xt $TC([dict get $GK inam])
set TRIM 42.0
# plate, kept below the signal and ramp halves' rows so that the prst spine still sees them alike
set xs $TC(8)
set y1 [expr {$YS1T + 2.7 + 0.7 * 7 + 0.6}]
r m2 [expr {$xt - 0.9}] $y1 [expr {$xs + 0.15}] [expr {$y1 + $TRIM}]
via 2 $xs [expr {$YTRK0 + 1.2}]
foreach cell $CELLS {
    lassign $cell name role r side cx cy
    set xt $TC([dict get $GK [lindex [dict get $ROLE $role] 0]])
    set xp [expr {$side eq "L" ? $cx + 4.6 : $cx - 4.6}]
    set ys [expr {$side eq "L" ? $cy + 0.8 : $cy - 0.8}]
    w m4 0.4 $xp $ys $xt $ys
    via 3 $xt $ys
}

# GATE BUNDLE BELOW THE ARRAY
# the channel's tracks go up to m4 under the array, turn right above the reset-plate switches
# (leftmost lowest) and left over the auto-zero switches (leftmost highest)
set YJ0 [expr {$YS1T + 2.7}]
set YH0 [expr {$YA4 + 0.95}]
set YSV [expr {[y [ring XPB b]] - 0.2}]
for {set k 0} {$k < $NT} {incr k} {
    set wd $TW($k)
    set yj [expr {$YJ0 + 0.7 * $k}]
    set yh [expr {$YH0 + 0.7 * ($NT - 1 - $k)}]
    w m4 $wd $TC($k) $YUP($k) $TC($k) $yj
    w m4 $wd $TC($k) $yj $TB($k) $yj
    w m4 $wd $TB($k) $yj $TB($k) $yh
    if {$k % 2} {
        set g [lindex $AZ [expr {$k / 2}]]
        set xd [dict get $XD $g]
        # inbp's leg runs on past its drop as a dead end, as far as inbm's drop
        set xt [expr {$k == 3 ? [dict get $XD $AZL] + 0.7 : $xd}]
        w m4 $wd $TB($k) $yh $xt $yh
        w m4 $wd $xd $yh $xd $YQP
    } else {
        # a shield ends just right of the drop above it; the top one passes over its drop
        if {$k == 0} {
            set xe [expr {[dict get $XD [lindex $AZ 0]] - 0.6}]
        } else {
            set xe [expr {[dict get $XD [lindex $AZ [expr {$k / 2 - 1}]]] + 0.7}]
        }
        w m4 $wd $TB($k) $yh $xe $yh
        via 3 $TB($k) $YSV
    }
}
# shields to vss: m3 along pair B's guard ring
h3 $YSV [x [ring XPB b 0.6]] [expr {$TB([expr {$NT - 1}]) + 0.3}]
foreach t {0.6 0.8} {lassign [ring XPB b $t] rx ry; lc $rx $ry; up3 $rx $ry}

# SUPPLY TIES
# sources that met their ring only through the well or substrate, joined in metal
foreach {n k d} {XCP 0 -0.6 XCM 1 -0.6 XMX 0 0 XMY 1 0} {
    lassign [sd $n $k] sx sy
    set sy [expr {$sy + $d}]
    via 1 $sx $sy; v2 $sx $sy $YAV; via 2 $sx $YAV
}
set XVS 8.8
set YVS [expr {[bx XMT1 b] + 0.325}]
via 2 $XVS [expr {[y [sd XT 0]] - 3}]
v2 $XVS [expr {[y [sd XT 0]] - 3}] $YVS
via 2 $XVS $YVS
foreach n {XMT1 XMT2} {
    set rx [expr {[x [sd $n 0]] - 1.5}]
    lc $rx $YVS; up3 $rx $YVS
}
h3 $YVS $XVS [expr {[x [sd XMT2 0]] - 1.5}]

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "core strip: %.2f um wide, %.2f um high" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
