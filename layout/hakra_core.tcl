# HAKRA core layout
#
# Draws hakra_core (spice/hakra_core.spice) on IHP SG13G2 from the kit's Magic device
# generators and writes build/magic/hakra_core.gds (EXTBlock follows in add_extblock.py):
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hakra_core.tcl
#
# Rows, top to bottom; the CMFB error amplifier is a column on the left, the OTA on the right:
#   P1  PMOS sources XM3/XM4 interdigitated, the CMFB sources XM3C/XM4C in the middle
#   P2  CMFB mirror XMPA/XMPB | booster n | PMOS cascodes XM5/XM6 | booster p
#   N1  CMFB cascodes XMAC/XMBC | input cascodes XM1C/XM2C | NMOS cascodes XM7/XM8
#   N3  sense and reference quad XMS*/XMR* | XMX3 | booster NMOS devices
#   N2  CMFB branches XMA/XMB with the replica diode XMQ0 | input pair XM1/XM2 | sinks XM9/XM10
#   N4, N5  XCQ, XCC1 and XCC2 on the left; the tail XM0 on the right
#   R   XRQ and XRX, and XRR below XRQ
# Inside a row, every source/drain net is a horizontal Metal2 bus with a Via1 on each of
# its contact stripes; gates drop to Metal2 tracks in the channel below the row, where
# the next row's tie strip also lies. Vertical Metal3 spines join the rows. The CM caps
# reach the outputs on TopMetal1 and vcmfb on Metal5. Coordinates are um on a 5 nm grid.

set out_dir [expr {[info exists env(OUT_DIR)] ? $env(OUT_DIR) : "build/magic"}]
file mkdir $out_dir
drc off
snap internal
cellname create hakra_core
load hakra_core
units microns

# Drawing primitives
proc snap5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return [format %.3fum [snap5 $v]] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc via1 {x y {h 0.2}} { rect via1 [expr {$x - 0.1}] [expr {$y - $h / 2}] [expr {$x + 0.1}] [expr {$y + $h / 2}] }
proc via2 {x y {vw 0.2}} {
    set a [expr {$vw / 2.0}]
    foreach {layer e ey} {m2 0.05 0.25 via2 0 0.1 m3 0.05 0.25} {
        rect $layer [expr {$x - $a - $e}] [expr {$y - $ey}] [expr {$x + $a + $e}] [expr {$y + $ey}]
    }
}
# horizontal Metal2 of height h centred on y
proc bus {y x1 x2 {h 0.4}} { rect m2 $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}] }
# Manhattan wire of width w on layer through the points {x y x y ...}
proc wire {layer w pts} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $pts 0 end-2] {xb yb} [lrange $pts 2 end] {
        if {$xb eq ""} break
        rect $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
}
# The wiring procedures below take the net's name first: it names the wire in the
# script; Magic finds the connectivity from the shapes.
# Vertical Metal3 spine of width w with a Via2 at every y of ys but those in skip
proc spine {net x ys {w 0.3} {skip {}}} {
    set lo [expr {[::tcl::mathfunc::min {*}$ys] - 0.25}]
    set hi [expr {[::tcl::mathfunc::max {*}$ys] + 0.25}]
    rect m3 [expr {$x - $w / 2}] $lo [expr {$x + $w / 2}] $hi
    foreach y $ys { if {$y ni $skip} { via2 $x $y [expr {max(0.2, $w - 0.1)}] } }
}
# Via1 and Via2 stacked on a contact stripe: Metal1 to Metal3
proc stack {net x y {h 0.5}} {
    foreach {layer a b} {m2 0.15 0 via1 0.1 0.1 via2 0.1 0.1 m3 0.15 0} {
        set hb [expr {$b > 0 ? $b : $h / 2}]
        rect $layer [expr {$x - $a}] [expr {$y - $hb}] [expr {$x + $a}] [expr {$y + $hb}]
    }
}

# Generated cells, one per parameter set; placement by centre
set gencells [dict create]
proc gencell {dev args} {
    global gencells
    set key [list $dev {*}$args]
    if {![dict exists $gencells $key]} {
        dict set gencells $key [magic::gencell_makecell sg13g2::$dev {*}$args]
        load hakra_core
    }
    return [dict get $gencells $key]
}
proc place {cell name x y {orient 0}} {
    load hakra_core
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}
proc vstack {name top x y} { place [gencell via metalbot metal2 metaltop $top nxcuts 2 nycuts 2] $name $x $y }

# MOS units and rows
# A unit is one generator call: w per finger, nf fingers sharing diffusion, gate contacts
# top and bottom joined by a Metal1 bar, no vias or labels inside. The finger pitch is
# l + 0.38 um; contact column k sits at x = xc + (k - nf/2) * pitch, even k the drain;
# the gate bars are centred at y = yc +- (w/2 + 0.22).
set gap 0.6
set mos_opts {doports 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 1 conn_gates 1 guard 0}
set unit [dict create]
proc unit_width {nf l} { return [expr {$nf * ($l + 0.38) + 0.30}] }
proc row_width {units} {
    global gap
    set total [expr {-$gap}]
    foreach u $units { set total [expr {$total + [unit_width [lindex $u 1] [lindex $u 2]] + $gap}] }
    return $total
}
# units: {name nf l d g s ?w?}; a dummy carries the nets of its tie. Left edge x0; returns the right edge.
proc mos_row {dev wdef yc x0 units} {
    global gap mos_opts unit
    set x $x0
    foreach u $units {
        lassign $u name nf l d g s w
        if {$w eq ""} { set w $wdef }
        set half [expr {[unit_width $nf $l] / 2.0}]
        set xc [snap5 [expr {$x + $half}]]
        place [gencell $dev w $w l $l nf $nf {*}$mos_opts] $name $xc $yc
        dict set unit $name [dict create xc $xc yc $yc nf $nf w $w pitch [expr {$l + 0.38}] d $d g $g]
        set x [expr {$xc + $half + $gap}]
    }
    return [expr {$x - $gap}]
}
# the same row centred on x
proc mos_row_at {dev wdef yc x units} { return [mos_row $dev $wdef $yc [expr {$x - [row_width $units] / 2.0}] $units] }
proc uget {name key} { global unit; return [dict get $unit $name $key] }
proc col_x {name k} { return [expr {[uget $name xc] + ($k - [uget $name nf] / 2.0) * [uget $name pitch]}] }
proc unit_x1 {name} { return [expr {[col_x $name 0] - 0.15}] }
proc unit_x2 {name} { return [expr {[col_x $name [uget $name nf]] + 0.15}] }
# columns of a unit of kind d (even) or s (odd)
proc cols {name kind} {
    set out {}
    for {set k [expr {$kind eq "d" ? 0 : 1}]} {$k <= [uget $name nf]} {incr k 2} { lappend out [col_x $name $k] }
    return $out
}
# A net's bus across units: Via1 (height vh) on their stripes of kind d or s, the bus
# reaching on to the x positions in extra (spines). h: bus height.
proc net_bus {net y h units kind {extra {}} {vh 0.2}} {
    set xs $extra
    foreach name $units {
        foreach x [cols $name $kind] { via1 $x $y $vh; lappend xs $x }
    }
    bus $y [expr {[::tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.3}] $h
}
# Gate stub from the bottom gate bar down to a Metal2 track at y
proc gate_down {name y} {
    set xc [uget $name xc]
    set yb [expr {[uget $name yc] - [uget $name w] / 2.0 - 0.14}]
    rect m1 [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$xc + 0.15}] $yb
    via1 $xc $y
    return $xc
}
# Gate track: stubs of the units and the Metal2 track over them and extra x
proc gate_track {net y units {extra {}}} {
    set xs $extra
    foreach name $units { lappend xs [gate_down $name $y] }
    bus $y [expr {[::tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.3}]
}
# Substrate (p) or well (n) tie strip: diffusion, contacts, Metal1
proc tie {type net x1 y1 x2 y2} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}
# Dummy: one Metal1 plate over its stripes and gate bars, up to the tie strip at y_to
proc dummy_plate {name y_to} {
    set yc [uget $name yc]
    set h [expr {[uget $name w] / 2.0 + 0.30}]
    rect m1 [expr {[col_x $name 0] - 0.13}] [expr {$yc - $h}] [expr {[col_x $name [uget $name nf]] + 0.13}] [expr {max($yc + $h, $y_to)}]
}
# Rail tap: tie strip -> Via1 -> Metal2 -> Via2 -> Metal3 rail
proc rail_tap {x y} {
    rect m2 [expr {$x - 0.9}] [expr {$y - 0.3}] [expr {$x + 0.9}] [expr {$y + 0.3}]
    foreach layer {via1 via2} { rect $layer [expr {$x - 0.7}] [expr {$y - 0.1}] [expr {$x + 0.7}] [expr {$y + 0.1}] }
}
# Poly resistor, horizontal, flattened into the top cell (Magic writes the pSD of an rppd
# only there); w 1, bar 0, no guard ring. Ends are Metal2 pads; returns the right end's x.
proc resistor {name l x_left y} {
    set xc [expr {$x_left + $l / 2.0 + 0.24}]
    place [gencell rppd w 1 l $l m 1 nx 1 bar 0 guard 0 doports 0] $name $xc $y 90
    select cell $name
    flatten -doinplace
    select clear
    return [expr {$xc + $l / 2.0 + 0.24}]
}
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Floorplan: row centres, channel tracks, tie strips
# A channel below a row holds its gate tracks (0.8 um apart, the first 0.6 um below the
# bar), then the tie strip of the next row (0.8 um), 0.4 um clear of the stubs and bars.
set half10 5.30
set halfN3 3.55      ;# N3: the follower sinks, w 6.5
proc tracks {ytop n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {$ytop - 0.6 - 0.8 * $k}] }
    return $out
}
# returns {tracks tie_y1 tie_y2 yc_next}
proc below {ytop n half_next {extra 0}} {
    set tr [tracks $ytop $n]
    set tie2 [expr {[lindex $tr end] - 0.4 - $extra}]
    set tie1 [expr {$tie2 - 0.8}]
    return [list $tr $tie1 $tie2 [expr {$tie1 - 0.4 - $half_next}]]
}
set yP1 100.0
set tieP1 [list [expr {$yP1 + $half10 + 0.4}] [expr {$yP1 + $half10 + 1.2}]]
lassign [below [expr {$yP1 - $half10}] 2 $half10] gtP1 tP2a tP2b yP2
lassign [below [expr {$yP2 - $half10}] 4 $half10 1.2] gtP2 tN1a tN1b yN1
lassign [below [expr {$yN1 - $half10}] 1 $halfN3] gtN1 tN3a tN3b yN3
lassign [below [expr {$yN3 - $halfN3}] 4 $half10] gtN3 tN2a tN2b yN2
lassign [below [expr {$yN2 - $half10}] 2 $half10] gtN2 tN4a tN4b yN4
lassign [below [expr {$yN4 - $half10}] 1 $half10] gtN4 tN5a tN5b yN5
set gtN5 [tracks [expr {$yN5 - $half10}] 1]
set yR [expr {[lindex $gtN5 0] - 2.0}]      ;# XRQ, XRX
set yR2 [expr {$yR - 2.5}]                   ;# XRR
set tRb [expr {$yR2 - 1.6}]                  ;# bottom p tie, top edge
set xVss -36.5       ;# vss rail (Metal3, 2 um)
set xVdd -39.0       ;# vdd rail (Metal3, 2 um)
set xTie -40.0       ;# tie strips start here
set xC 0.44          ;# centre of the CMFB column
set xL -33.8         ;# left edge of the CMFB branch row

# P1: XM3 (A) / XM4 (B) 10 units of 5 fingers (9.2 um), common centroid, XM3C (C) / XM4C (E)
# 2 units of 8 in the middle: D ABABABABAB CEEC BABABABABA D
set p1 [list {DP1a 1 0.3 vdd vdd vdd}]
set n 0
foreach t {A B A B A B A B A B C E E C B A B A B A B A B A} {
    incr n
    set d [expr {$t in {A C} ? "foldn" : "foldp"}]
    if {$t in {A B}} { lappend p1 [list P1_$n 5 0.3 $d vbp vdd 9.2] } else { lappend p1 [list P1_$n 8 0.3 $d vcmfb vdd] }
}
lappend p1 {DP1b 1 0.3 vdd vdd vdd}
set xP1end [mos_row sg13_lv_pmos 10 $yP1 0.0 $p1]
set p1_act {}
foreach u [lrange $p1 1 end-1] { lappend p1_act [lindex $u 0] }

# P2: CMFB mirror D ABBA ABBA D (1 finger of 6.5/2 each) | booster n | cascodes A7 B8 B7 A8 | booster p
set pm {}; set pA {}; set pB {}; set n 0
foreach t {A B B A A B B A} {
    set name PM[incr n]
    lappend pm [list $name 1 2 [expr {$t eq "A" ? "da" : "vcmfb"}] da vdd]
    lappend p$t $name
}
mos_row_at sg13_lv_pmos 6.5 $yP2 $xC [list {DPMa 1 2 vdd vdd vdd} {*}$pm {DPMb 1 2 vdd vdd vdd}]
set x [mos_row sg13_lv_pmos 10 $yP2 33.0 {
    {DBNa 1 1 vdd vdd vdd} {XMX1 1 0.3 vbic vbp vdd} {XBIN 1 1 gbn lsn btn}
    {XBTN 1 0.3 btn vbp vdd} {XBRN 1 1 brn lsr btn} {DBNb 1 1 vdd vdd vdd}}]
set x [mos_row sg13_lv_pmos 10 $yP2 [expr {$x + 2.0}] {
    {DOa 1 0.3 vdd vdd vdd} {O5a 7 0.3 outn gbn foldn} {O6a 8 0.3 outp gbp foldp}
    {O6b 7 0.3 outp gbp foldp} {O5b 8 0.3 outn gbn foldn} {DOb 1 0.3 vdd vdd vdd}}]
set xP2end [mos_row sg13_lv_pmos 10 $yP2 [expr {$x + 2.5}] {
    {DBPa 1 1 vdd vdd vdd} {XBRP 1 1 brp lsr btp} {XBTP 1 0.3 btp vbp vdd}
    {XBIP 1 1 gbp lsp btp} {DBPb 1 1 vdd vdd vdd}}]

# N1: CMFB cascodes ABBA (4 fingers of 10/1) | input cascodes ABBA | NMOS cascodes ABBA
mos_row_at sg13_lv_nmos 10 $yN1 $xC {
    {DCAa 1 1 vss vss vss} {CA1 4 1 da icmfb ca} {CB1 4 1 vcmfb icmfb cb}
    {CB2 4 1 vcmfb icmfb cb} {CA2 4 1 da icmfb ca} {DCAb 1 1 vss vss vss}}
set x [mos_row sg13_lv_nmos 10 $yN1 32.3 {
    {DICa 1 0.5 vss vss vss} {IC1 5 0.5 foldn vbic d1n} {IC2 5 0.5 foldp vbic d1p}
    {IC3 5 0.5 foldp vbic d1p} {IC4 5 0.5 foldn vbic d1n} {DICb 1 0.5 vss vss vss}}]
set xN1end [mos_row sg13_lv_nmos 10 $yN1 [expr {$x + 2.5}] {
    {DNCa 1 2 vss vss vss} {NC1 4 2 outn vbnc srcn} {NC2 4 2 outp vbnc srcp}
    {NC3 4 2 outp vbnc srcp} {NC4 4 2 outn vbnc srcn} {DNCb 1 2 vss vss vss}}]

# N3: sense/reference quad S R R S between dummies (1.5/5.7, one orientation) | XMX3 |
# booster followers beside their sinks, mirrors clear of the d1n and d1p spines
mos_row_at sg13_lv_nmos 1.5 $yN3 $xC {
    {DQa 1 5.7 vss vss vss} {XMS1 1 5.7 sa senp vss} {XMR1 1 5.7 sb vcmref vss}
    {XMR2 1 5.7 sb vcmref vss} {XMS2 1 5.7 sa senn vss} {DQb 1 5.7 vss vss vss}}
set x [mos_row sg13_lv_nmos 2 $yN3 34.64 {{XMX3 1 0.5 vbic vbic vxr}}]
set x [mos_row sg13_lv_nmos 4 $yN3 [expr {$x + 6.2}] {
    {XBON 1 1.5 gbn brn vss 1.5} {XBLN 1 1.5 brn brn vss 1.5}
    {XBFN 1 1 vdd foldn lsn 0.5} {XBFNS 1 1 lsn vtail vss 6.5}
    {XBFR 1 1 vdd vfref lsr 0.5} {XBFRS 1 1 lsr vtail vss 6.5}}]
set xN3end [mos_row sg13_lv_nmos 4 $yN3 [expr {[lindex [cols XBRP d] 0] - 6.0}] {
    {XBFP 1 1 vdd foldp lsp 0.5} {XBFPS 1 1 lsp vtail vss 6.5}
    {XBLP 1 1.5 brp brp vss 1.5} {XBOP 1 1.5 gbp brp vss 1.5}}]

# N2: CMFB branches D A B Q Q B A D (4 fingers of 10/2; one centroid for XMA, XMB and
# XMQ0) | input pair ABBA centred under its cascodes | sinks ABBA
mos_row sg13_lv_nmos 10 $yN2 $xL {
    {DCBa 1 2 vss vss vss} {BA1 4 2 ca qg sa} {BB1 4 2 cb qg sb} {Q1 4 2 qg qg sr}
    {Q2 4 2 qg qg sr} {BB2 4 2 cb qg sb} {BA2 4 2 ca qg sa} {DCBb 1 2 vss vss vss}}
mos_row_at sg13_lv_nmos 10 $yN2 [expr {([unit_x1 DICa] + [unit_x2 DICb]) / 2.0}] {
    {DINa 1 0.13 vss vss vss} {IN1 5 0.13 d1n inp tail} {IN2 5 0.13 d1p inn tail}
    {IN3 5 0.13 d1p inn tail} {IN4 5 0.13 d1n inp tail} {DINb 1 0.13 vss vss vss}}
set xN2end [mos_row sg13_lv_nmos 10 $yN2 [unit_x1 DNCa] {
    {DSKa 1 2 vss vss vss} {SK1 4 2 srcn vbn0 vss} {SK2 4 2 srcp vbn0 vss}
    {SK3 4 2 srcp vbn0 vss} {SK4 4 2 srcn vbn0 vss} {DSKb 1 2 vss vss vss}}]

# N4, N5: tail, 4 units of 32 fingers (10/1)
foreach {row a u1 u2 b} [list $yN4 DT4a T1 T2 DT4b $yN5 DT5a T3 T4 DT5b] {
    set xTend [mos_row sg13_lv_nmos 10 $row 31.0 [list "$a 1 1 vss vss vss" "$u1 32 1 tail vtail vss" \
        "$u2 32 1 tail vtail vss" "$b 1 1 vss vss vss"]]
}

# Spine positions
set xFn 50.5;  set xFp 56.8          ;# fold nodes: P1 -> P2 -> N1 (-> booster gate in N3)
set xOn 68.0;  set xOp 64.0          ;# outputs: P2 -> N1
set xSn 63.0;  set xSp 66.0          ;# sink drains: N1 -> N2
set xD1n 39.5; set xD1p 44.0         ;# pair drains: N1 -> N2
set xTail 44.5                       ;# tail: N2 -> N4 -> N5
set xVt 51.6                         ;# vtail: N5, N4 tracks -> N3 track
set xVbp 60.0                        ;# vbp: P1 track -> P2 track
set xLsr 54.0; set xLsn 49.55; set xLsp 74.15
set xSkVss 97.0                      ;# sink sources -> tail rows' vss
set xVxr [col_x XMX3 1]
set xVbic [expr {[col_x XMX3 1] + 0.95}]
set xDa [expr {[col_x [lindex $pA 0] 0] + 0.5}]       ;# da: P2 -> N1
set xVcm [expr {[col_x [lindex $pB 0] 0] + 0.5}]      ;# vcmfb: P1 track -> P2 -> N1
set xCa [expr {([col_x CA1 1] + [col_x CA1 2]) / 2}]  ;# ca: N1 -> N2
set xCb [expr {([col_x CB1 2] + [col_x CB1 3]) / 2}]  ;# cb: N1 -> N2
set xQg [expr {$xL + 0.8}]                            ;# qg: XRQ -> XCQ -> N2
set xSr [expr {$xL + 2.8}]                            ;# sr: XRR -> N2
set xVs -25.0                                         ;# vcmfb: N1 -> Metal5 to the CM caps

# Resistors: XRQ (qg | icmfb), XRX (vxr | tail); XRR (sr | vss) below XRQ
set xIcm [resistor XRQ 37 $xQg $yR]
set xRrv [resistor XRR 36 $xSr $yR2]
set xXrx2 [resistor XRX 68 $xVxr $yR]

# Ties and wells
set xR_p [expr {max($xP1end, $xP2end) + 0.3}]
set xR_n [expr {max($xN1end, $xN2end, $xN3end, $xTend) + 0.3}]
tie n vdd $xTie [lindex $tieP1 0] $xR_p [lindex $tieP1 1]
tie n vdd $xTie $tP2a $xR_p $tP2b
foreach {t1 t2} [list $tN1a $tN1b $tN3a $tN3b $tN2a $tN2b $tN4a $tN4b $tN5a $tN5b [expr {$tRb - 0.8}] $tRb] {
    tie p vss $xTie $t1 $xR_n $t2
}
rect nwell [expr {$xTie - 0.5}] [expr {$yP2 - $half10 - 0.8}] [expr {$xR_p + 0.5}] [expr {[lindex $tieP1 1] + 0.5}]

# Dummies onto their ties
foreach {t us} [list [lindex $tieP1 0] {DP1a DP1b} $tP2a {DPMa DPMb DBNa DBNb DOa DOb DBPa DBPb} \
        $tN1a {DCAa DCAb DICa DICb DNCa DNCb} $tN3a {DQa DQb} $tN2a {DCBa DCBb DINa DINb DSKa DSKb} \
        $tN4a {DT4a DT4b} $tN5a {DT5a DT5b}] {
    foreach u $us { dummy_plate $u $t }
}

# Rails
set yRailLo [expr {$tRb - 0.8}]
set yRailHi [lindex $tieP1 1]
rect m3 [expr {$xVss - 1.0}] $yRailLo [expr {$xVss + 1.0}] $yRailHi
rect m3 [expr {$xVdd - 1.0}] $yRailLo [expr {$xVdd + 1.0}] $yRailHi
foreach t [list [lindex $tieP1 0] $tP2a] { rail_tap $xVdd [expr {$t + 0.4}] }
foreach t [list $tN1a $tN3a $tN2a $tN4a $tN5a $yRailLo] { rail_tap $xVss [expr {$t + 0.4}] }

# P1 wiring
set yP1vdd [expr {$yP1 + 3.3}]
set yP1fn [expr {$yP1 + 1.1}]
set yP1fp [expr {$yP1 - 0.6}]
set fn {}; set fp {}; set gb {}; set gc {}
foreach u $p1_act {
    if {[uget $u d] eq "foldn"} { lappend fn $u } else { lappend fp $u }
    if {[uget $u g] eq "vbp"} { lappend gb $u } else { lappend gc $u }
}
net_bus vdd $yP1vdd 1.4 $p1_act s [list [expr {$xVdd - 0.6}] [uget DP1b xc]] 1.0
foreach u {DP1a DP1b} { via1 [uget $u xc] $yP1vdd 1.0 }
via2 $xVdd $yP1vdd
net_bus foldn $yP1fn 0.8 $fn d {} 0.4
net_bus foldp $yP1fp 0.8 $fp d {} 0.4
lassign $gtP1 g0 g1
gate_track vbp $g0 $gb
gate_track vcmfb $g1 $gc [list $xVcm]

# P2 wiring
foreach {v dy} {a 3.0 b 1.6 c -0.4 d -1.8 e -3.2} { set yP2$v [expr {$yP2 + $dy}] }
set xGbn [col_x XBON 0]; set xBrn [col_x XBLN 0]
set xGbp [col_x XBOP 0]; set xBrp [col_x XBLP 0]
net_bus vdd $yP2a 0.6 [concat $pA $pB XMX1 XBTN] s [list [expr {$xVdd - 0.6}] [uget DBNb xc]]
foreach u {DPMa DPMb DBNa DBNb} { via1 [uget $u xc] $yP2a }
via2 $xVdd $yP2a
net_bus vdd $yP2a 0.6 {XBTP} s [list [uget DBPa xc] [uget DBPb xc]]
foreach u {DBPa DBPb} { via1 [uget $u xc] $yP2a }
net_bus da $yP2b 0.6 $pA d
net_bus vcmfb $yP2c 0.6 $pB d
net_bus btn $yP2b 0.6 {XBIN XBRN} s
via1 [col_x XBTN 0] $yP2b
net_bus gbn $yP2c 0.6 {XBIN} d [list $xGbn]
net_bus brn $yP2d 0.6 {XBRN} d [list $xBrn]
net_bus vbic $yP2e 0.4 {XMX1} d [list $xVbic]
net_bus btp $yP2b 0.6 {XBIP XBRP} s
via1 [col_x XBTP 0] $yP2b
net_bus gbp $yP2c 0.6 {XBIP} d [list $xGbp]
net_bus brp $yP2d 0.6 {XBRP} d [list $xBrp]
net_bus foldn $yP2a 0.6 {O5a O5b} s
net_bus foldp $yP2b 0.6 {O6a O6b} s
net_bus outn $yP2c 0.6 {O5a O5b} d
net_bus outp $yP2d 0.6 {O6a O6b} d
lassign $gtP2 g0 g1 g2 g3
gate_track da $g0 [concat $pA $pB] [list $xDa]
gate_track vbp $g0 {XMX1 XBTN XBTP}
gate_track gbn $g1 {O5a O5b} [list $xGbn]
gate_track lsp $g1 {XBIP} [list $xLsp]
gate_track lsn $g2 {XBIN} [list $xLsn]
gate_track gbp $g2 {O6a O6b} [list $xGbp]
gate_track lsr $g3 {XBRN XBRP} [list $xLsr]

# N1 wiring
foreach {v dy} {a 3.0 b 1.6 c -0.4 d -1.8} { set yN1$v [expr {$yN1 + $dy}] }
set xOpS [expr {$xN1end + 2.5}]; set xOnS [expr {$xOpS + 4.2}]
net_bus da $yN1a 0.6 {CA1 CA2} d [list $xDa]
net_bus vcmfb $yN1b 0.6 {CB1 CB2} d [list $xVcm $xVs]
net_bus ca $yN1c 0.6 {CA1 CA2} s [list $xCa]
net_bus cb $yN1d 0.6 {CB1 CB2} s [list $xCb]
net_bus foldn $yN1a 0.6 {IC1 IC4} d
net_bus foldp $yN1b 0.6 {IC2 IC3} d [list $xFp]
net_bus d1n $yN1c 0.6 {IC1 IC4} s
net_bus d1p $yN1d 0.6 {IC2 IC3} s
net_bus outn $yN1a 0.6 {NC1 NC4} d [list $xOnS]
net_bus outp $yN1b 0.6 {NC2 NC3} d [list $xOp $xOpS]
net_bus srcn $yN1c 0.6 {NC1 NC4} s [list $xSn]
net_bus srcp $yN1d 0.6 {NC2 NC3} s [list $xSp]
foreach {a b} {DCAa DCAb DICa DICb DNCa DNCb} {
    bus [expr {$yN1 - 3.4}] [expr {[uget $a xc] - 0.3}] [expr {[uget $b xc] + 0.3}]
    foreach u [list $a $b] { via1 [uget $u xc] [expr {$yN1 - 3.4}] }
}
set g0 [lindex $gtN1 0]
gate_track icmfb $g0 {CA1 CB1 CB2 CA2} [list $xIcm]
gate_track vbic $g0 {IC1 IC2 IC3 IC4} [list $xVbic]
gate_track vbnc $g0 {NC1 NC2 NC3 NC4}

# N3 wiring
set yN3v [expr {$yN3 - 0.7}]
set yN3d [expr {$yN3 + 0.5}]     ;# drain stacks, inside the w 1.5 stripes
net_bus vss $yN3v 0.3 {XBFNS XBFRS XBFPS} s [list [expr {$xVss - 0.6}] [col_x XBOP 1]]
foreach us {{XMS1 XMR1 XMR2 XMS2} {XBON XBLN} {XBLP XBOP}} { net_bus vss [expr {$yN3 - 0.5}] 0.3 $us s }
foreach u {DQa DQb} { via1 [uget $u xc] $yN3v }
via2 $xVss $yN3v
foreach {f s} {XBFN XBFNS XBFR XBFRS XBFP XBFPS} {
    set xa [col_x $f 1]; set xb [col_x $s 0]
    via1 $xa $yN3; via1 $xb $yN3
    bus $yN3 [expr {$xa - 0.15}] [expr {$xb + 0.15}] 0.34
}
lassign $gtN3 g0 g1 g2 g3
gate_track vcmref $g0 {XMR1 XMR2}
gate_track senp $g1 {XMS1} [list [expr {[uget XMS1 xc] + 1.0}]]
gate_track senn $g2 {XMS2} [list [expr {[uget XMS2 xc] + 1.0}]]
gate_track brn $g0 {XBON XBLN} [list $xBrn]
gate_track vtail $g1 {XBFNS XBFRS XBFPS} [list $xVt]
gate_track foldn $g2 {XBFN} [list $xFn]
gate_track vfref $g3 {XBFR} [list [expr {[uget XBFR xc] + 1.0}]]
gate_track foldp $g3 {XBFP} [list $xFp]
gate_track brp $g0 {XBLP XBOP} [list $xBrp]

# N2 wiring
foreach {v dy} {a 3.0 b 1.8 c 0.6 d -0.6 e -1.8 f -3.0} { set yN2$v [expr {$yN2 + $dy}] }
set yN2t [expr {$yN2 - 2.2}]
net_bus ca $yN2a 0.4 {BA1 BA2} d [list $xCa]
net_bus cb $yN2b 0.4 {BB1 BB2} d [list $xCb]
net_bus qg $yN2c 0.4 {Q1 Q2} d [list $xQg]
net_bus sa $yN2d 0.4 {BA1 BA2} s [list [col_x XMS1 0] [col_x XMS2 0]]
net_bus sb $yN2e 0.4 {BB1 BB2} s [list [col_x XMR1 0] [col_x XMR2 0]]
net_bus sr $yN2f 0.4 {Q1 Q2} s [list $xSr]
net_bus d1n $yN2a 0.4 {IN1 IN4} d
net_bus d1p $yN2b 0.4 {IN2 IN3} d
net_bus tail $yN2t 1.2 {IN1 IN2 IN3 IN4} s {} 1.0
net_bus srcn $yN2a 0.4 {SK1 SK4} d
net_bus srcp $yN2b 0.4 {SK2 SK3} d [list $xSp]
net_bus vss $yN2t 1.2 {SK1 SK2 SK3 SK4} s [list [uget DSKa xc] [uget DSKb xc]] 1.0
foreach u {DSKa DSKb} { via1 [uget $u xc] $yN2t 1.0 }
foreach {a b} {DCBa DCBb DINa DINb} {
    bus [expr {$yN2 - 4.1}] [expr {[uget $a xc] - 0.3}] [expr {[uget $b xc] + 0.3}]
    foreach u [list $a $b] { via1 [uget $u xc] [expr {$yN2 - 4.1}] }
}
lassign $gtN2 g0 g1
gate_track qg $g0 {BA1 BB1 Q1 Q2 BB2 BA2} [list $xQg]
gate_track inp $g0 {IN1 IN4}
gate_track inn $g1 {IN2 IN3}
gate_track vbn0 $g0 {SK1 SK2 SK3 SK4}

# N4, N5 wiring
foreach {row us gt a b} [list $yN4 {T1 T2} $gtN4 DT4a DT4b $yN5 {T3 T4} $gtN5 DT5a DT5b] {
    net_bus tail [expr {$row + 2.2}] 1.6 $us d [list $xXrx2] 1.2
    net_bus vss [expr {$row - 2.2}] 1.6 $us s [list [expr {$xVss - 0.6}] [uget $b xc]] 1.2
    foreach u [list $a $b] { via1 [uget $u xc] [expr {$row - 2.2}] 1.2 }
    via2 $xVss [expr {$row - 2.2}]
    gate_track vtail [lindex $gt 0] $us [list $xVt]
}

# OTA spines
spine foldn $xFn [list $yP1fn $yP2a $yN1a [lindex $gtN3 2]] 0.8   ;# 0.5 mA into the input cascodes
spine foldp $xFp [list $yP1fp $yP2b $yN1b [lindex $gtN3 3]] 0.8
spine outn $xOn [list $yP2c $yN1a] 0.6
spine outp $xOp [list $yP2d $yN1b] 0.6
spine srcn $xSn [list $yN1c $yN2a] 0.4
spine srcp $xSp [list $yN1d $yN2b] 0.4
spine d1n $xD1n [list $yN1c $yN2a] 0.6
spine d1p $xD1p [list $yN1d $yN2b] 0.6
spine tail $xTail [list $yN2t [expr {$yN4 + 2.2}] [expr {$yN5 + 2.2}]] 1.6   ;# 1 mA
spine tail $xXrx2 [list $yR [expr {$yN5 + 2.2}]]
spine vtail $xVt [list [lindex $gtN5 0] [lindex $gtN4 0] [lindex $gtN3 1]]
spine vbp $xVbp [list [lindex $gtP1 0] [lindex $gtP2 0]]
spine vss $xSkVss [list $yN2t [expr {$yN4 - 2.2}]] 1.0
spine vdd [uget DBPb xc] [list $yP2a $yP1vdd]

# vbic and vxr
set yX3g [expr {$yN3 - 1.9}]
set yX3d [expr {$yN3 + 0.65}]
spine vbic $xVbic [list $yP2e [lindex $gtN1 0] $yX3d $yX3g]
via1 [col_x XMX3 0] $yX3d
bus $yX3d [expr {[col_x XMX3 0] - 0.15}] [expr {$xVbic + 0.15}] 0.3
gate_down XMX3 $yX3g
bus $yX3g [expr {[uget XMX3 xc] - 0.15}] [expr {$xVbic + 0.15}]
stack vxr $xVxr $yN3
spine vxr $xVxr [list $yR $yN3] 0.3 [list $yN3]

# Booster spines
foreach {net x ys} [list gbn $xGbn [list $yP2c [lindex $gtP2 1] $yN3d] brn $xBrn [list $yP2d $yN3d [lindex $gtN3 0]] \
        gbp $xGbp [list $yP2c [lindex $gtP2 2] $yN3d] brp $xBrp [list $yP2d $yN3d [lindex $gtN3 0]]] {
    stack $net $x $yN3d
    spine $net $x $ys 0.3 [list $yN3d]
}
spine lsr $xLsr [list $yN3 [lindex $gtP2 3]]
spine lsn $xLsn [list $yN3 [lindex $gtP2 2]]
spine lsp $xLsp [list $yN3 [lindex $gtP2 1]]
foreach u {XBFN XBFR XBFP} {
    stack vdd [col_x $u 0] $yN3
    spine vdd [col_x $u 0] [list $yN3 $yP1vdd] 0.3 [list $yN3]
}

# CMFB spines
spine da $xDa [list $yP2b [lindex $gtP2 0] $yN1a]
spine vcmfb $xVcm [list [lindex $gtP1 1] $yP2c $yN1b]
spine ca $xCa [list $yN1c $yN2a]
spine cb $xCb [list $yN1d $yN2b]
foreach {u net yb} [list XMS1 sa $yN2d XMR1 sb $yN2e XMR2 sb $yN2e XMS2 sa $yN2d] {
    stack $net [col_x $u 0] $yN3d
    spine $net [col_x $u 0] [list $yN3d $yb] 0.3 [list $yN3d]
}

# CMFB replica resistors
spine qg $xQg [list $yR [lindex $gtN2 0] $yN2c]
spine icmfb $xIcm [list $yR [lindex $gtN1 0]]
spine sr $xSr [list $yR2 $yN2f]
set yTb [expr {$tRb - 0.4}]
rect m2 [expr {$xRrv - 0.18}] [expr {$yTb - 0.15}] [expr {$xRrv + 0.18}] $yR2
via1 $xRrv $yTb

# MIM caps: XCQ, then XCC1 and XCC2 side by side, drawn alike
set yC [expr {($yN4 + $yN5) / 2.0}]
set xQ [expr {$xQg + 7.5}]
set xC1 [expr {$xQ + 5.6 + 2.0 + 10.6}]
set xC2 [expr {$xC1 + 21.2 + 2.0}]
place [gencell cap_cmim w 10 l 10 nx 1 ny 1 doports 0] XCQ $xQ $yC
place [gencell cap_cmim w 20 l 20 nx 1 ny 1 doports 0] XCC1 $xC1 $yC
place [gencell cap_cmim w 20 l 20 nx 1 ny 1 doports 0] XCC2 $xC2 $yC

# XCQ plates: qg on TopMetal1, vss on Metal5
vstack VSQG metal6 $xQg $yC
wire m6 2.0 [list $xQg $yC [expr {$xQ - 3.0}] $yC]
vstack VSQV metal5 $xQ [expr {$yN5 - 2.2}]
wire m5 1.0 [list $xQ [expr {$yN5 - 2.2}] $xQ [expr {$yC - 4.0}]]

# CM caps' bottom plates: vcmfb on Metal5
vstack VSCM metal5 $xVs $yN1b
wire m5 1.0 [list $xVs $yN1b $xVs [expr {$yC + 10.6}]]
rect m5 [expr {$xVs - 0.5}] [expr {$yC + 10.1}] [expr {$xC2 + 10.6}] [expr {$yC + 11.1}]

# CM caps' top plates: outp and outn on TopMetal1
vstack VSOP metal6 $xOpS $yN1b
vstack VSON metal6 $xOnS $yN1a
set yTp [expr {$yC + 7.0}]
wire m6 2.0 [list $xOpS $yN1b $xOpS [expr {$yN2 + 2.0}] $xC1 [expr {$yN2 + 2.0}] $xC1 $yTp]
wire m6 2.0 [list $xOnS $yN1a $xOnS [expr {$yN2 - 2.0}] $xC2 [expr {$yN2 - 2.0}] $xC2 $yTp]

# Port labels (vbpc, with no device in the core, on a stub)
bus [lindex $gtP2 1] 1.0 3.0
port_label vbpc m2 2.0 [lindex $gtP2 1]
port_label vdd m3 $xVdd [expr {$yRailHi - 1.0}]
port_label vss m3 $xVss [expr {$yRailHi - 1.0}]
port_label outp m2 [expr {$xOpS - 1.0}] $yN1b
port_label outn m2 [expr {$xOpS - 1.0}] $yN1a
foreach {name u g} [list inp IN1 [lindex $gtN2 0] inn IN2 [lindex $gtN2 1] senp XMS1 [lindex $gtN3 1] \
        senn XMS2 [lindex $gtN3 2] vcmref XMR1 [lindex $gtN3 0] vbp P1_1 [lindex $gtP1 0] \
        vbn0 SK1 [lindex $gtN2 0] vbnc NC1 [lindex $gtN1 0] vtail T3 [lindex $gtN5 0] \
        vfref XBFR [lindex $gtN3 3] icmfb CA1 [lindex $gtN1 0]] {
    port_label $name m2 [expr {[uget $u xc] + 0.8}] $g
}
select clear

# Magic DRC count, GDS
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n_drc [drc list count total]
puts "magic drc: $n_drc"
foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] ([lrange $boxes 0 1])" }
drc off
gds write $out_dir/hakra_core.gds
save $out_dir/hakra_core.mag
quit -noprompt
