# hakra_core.tcl -- draws hakra_core (spice/hakra_core.spice) on IHP SG13G2 with the
# kit's Magic device generators, then writes its GDS.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hakra_core.tcl
#
# Output: build/magic/hakra_core.gds (before the EXTBlock step, see add_extblock.py).
#
# Floorplan, top to bottom (x grows to the right, rails on the left, caps on the right):
#   P1  PMOS sources XM3/XM4 interdigitated, the CMFB sources XM3C/XM4C in the middle
#   P2  PMOS mirror XMPA/XMPB | booster n (XMX1 XBIN XBTN XBRN) | cascodes XM5/XM6 | booster p
#   N1  CMFB cascodes XMAC/XMBC | input cascodes XM1C/XM2C | NMOS cascodes XM7/XM8
#   N3  CMFB sense/reference XMQ*/XMS*/XMR* | XMX3 | booster n NMOS | booster p NMOS
#   N2  CMFB branches XMA/XMB/XMQ0 | input pair XM1/XM2 | sinks XM9/XM10
#   N4, N5  tail XM0, two units of 32 fingers in each row; XCQ on their left
#   R   XRQ and XRX, horizontal
# Right of P2 and N1: XCC1 and XCC2.
#
# Wiring: the generators' contact stripes are vertical Metal1; inside a row every
# source/drain net is a horizontal Metal2 bus with a Via1 on the stripes of its net.
# Gates leave their bottom bar by a Metal1 stub to a Metal2 track in the channel
# below the row. Nets change rows on vertical Metal3 spines (Via2 onto the buses).
# The tie strip of a row lies in the channel above it; dummies are plated onto it.
# Every drawn shape carries its net. Shapes of two nets that come closer than the
# layer's spacing, or a via without metal of its net above and below, stop the
# script before the GDS is written (a short and open check ahead of DRC and LVS).
#
# All coordinates are in microns, snapped to the 5 nm grid.

set t_start [::tcl::clock::milliseconds]
set out_dir [expr {[info exists env(OUT_DIR)] ? $env(OUT_DIR) : "build/magic"}]
file mkdir $out_dir

drc off
snap internal
cellname create hakra_core
load hakra_core
units microns

#------------------------------------------------------------------
# Drawing with nets
#------------------------------------------------------------------
proc snap5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return [format %.3fum [snap5 $v]] }

set shapes {}
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# painted (paint 1) or only recorded (paint 0, the generators' own metal);
# tag "pad" marks a via's own pad, "stack" a via of a stripe-to-Metal3 stack
proc shape {layer net x1 y1 x2 y2 {paint 1} {tag ""}} {
    global shapes
    set x1 [snap5 $x1]; set y1 [snap5 $y1]; set x2 [snap5 $x2]; set y2 [snap5 $y2]
    if {$paint} { rect $layer $x1 $y1 $x2 $y2 }
    lappend shapes [list $layer $net $x1 $y1 $x2 $y2 $tag]
}

# Via1 / Via2 of one cut (or an area of cuts) with the metal pads around it.
proc via1 {net x y {h 0.2}} {
    shape via1 $net [expr {$x - 0.1}] [expr {$y - $h / 2}] [expr {$x + 0.1}] [expr {$y + $h / 2}]
}
proc via2 {net x y {vw 0.2}} {
    set a [expr {$vw / 2.0}]
    shape m2 $net [expr {$x - $a - 0.05}] [expr {$y - 0.25}] [expr {$x + $a + 0.05}] [expr {$y + 0.25}] 1 pad
    shape via2 $net [expr {$x - $a}] [expr {$y - 0.1}] [expr {$x + $a}] [expr {$y + 0.1}]
    shape m3 $net [expr {$x - $a - 0.05}] [expr {$y - 0.25}] [expr {$x + $a + 0.05}] [expr {$y + 0.25}] 1 pad
}
# Horizontal Metal2 bus of height h centred on y.
proc bus {net y x1 x2 {h 0.4}} {
    shape m2 $net $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}]
}
# Vertical Metal3 spine with a Via2 at every y of ys; width w.
proc spine {net x ys {w 0.3} {skip {}}} {
    set lo [expr {[::tcl::mathfunc::min {*}$ys] - 0.25}]
    set hi [expr {[::tcl::mathfunc::max {*}$ys] + 0.25}]
    shape m3 $net [expr {$x - $w / 2}] $lo [expr {$x + $w / 2}] $hi
    foreach y $ys { if {$y ni $skip} { via2 $net $x $y [expr {max(0.2, $w - 0.1)}] } }
}
# Via1 + Via2 stack on a contact stripe at (x, y): Metal1 stripe -> Metal3.
proc stack {net x y {h 0.5}} {
    shape m2 $net [expr {$x - 0.15}] [expr {$y - $h / 2}] [expr {$x + 0.15}] [expr {$y + $h / 2}] 1 pad
    shape via1 $net [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 1 stack
    shape via2 $net [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 1 stack
    shape m3 $net [expr {$x - 0.15}] [expr {$y - $h / 2}] [expr {$x + 0.15}] [expr {$y + $h / 2}] 1 pad
}

# Generated cells, one per parameter set.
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

#------------------------------------------------------------------
# MOS units and rows
#------------------------------------------------------------------
# Every unit is one generator call: w per finger, nf fingers sharing diffusion, gate
# contacts top and bottom joined by a Metal1 bar, no vias and no labels inside.
# The generator centres the device on its origin; the finger pitch is l + 0.38 um;
# contact column k sits at x = (k - nf/2) * pitch, k even = drain, k odd = source;
# the gate bars are centred at y = +-(w/2 + 0.22).
set gap 0.6
set mos_opts {doports 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 1 conn_gates 1 guard 0}
set unit [dict create]

proc unit_width {nf l} { return [expr {$nf * ($l + 0.38) + 0.30}] }

# units: {name nf l d g s}, a dummy has the nets of its tie ({name nf l vss vss vss});
# w per unit (wdef if the unit gives none as 7th element). Left edge at x0; returns the right edge.
proc mos_row {dev wdef yc x0 units} {
    global gap mos_opts unit
    set x $x0
    foreach u $units {
        lassign $u name nf l d g s w
        if {$w eq ""} { set w $wdef }
        set pitch [expr {$l + 0.38}]
        set half [expr {[unit_width $nf $l] / 2.0}]
        set xc [snap5 [expr {$x + $half}]]
        place [gencell $dev w $w l $l nf $nf {*}$mos_opts] $name $xc $yc
        dict set unit $name [dict create xc $xc yc $yc nf $nf l $l w $w pitch $pitch d $d g $g s $s dev $dev]
        # the generator's Metal1: stripes and gate bars, recorded for the short check
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [col_x $name $k]
            set net [expr {$k % 2 == 0 ? $d : $s}]
            shape m1 $net [expr {$cx - 0.13}] [expr {$yc - $w / 2.0 + 0.07}] [expr {$cx + 0.13}] [expr {$yc + $w / 2.0 - 0.07}] 0
        }
        foreach sgn {1 -1} {
            set yb [expr {$yc + $sgn * ($w / 2.0 + 0.22)}]
            shape m1 $g [expr {[col_x $name 0] - 0.13}] [expr {$yb - 0.08}] [expr {[col_x $name $nf] + 0.13}] [expr {$yb + 0.08}] 0
        }
        set x [expr {$xc + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

proc uget {name key} { global unit; return [dict get $unit $name $key] }
proc col_x {name k} {
    return [expr {[uget $name xc] + ($k - [uget $name nf] / 2.0) * [uget $name pitch]}]
}
proc unit_x1 {name} { return [expr {[col_x $name 0] - 0.15}] }
proc unit_x2 {name} { return [expr {[col_x $name [uget $name nf]] + 0.15}] }
# columns of a unit that carry net (d: even, s: odd)
proc cols {name kind} {
    set out {}
    for {set k 0} {$k <= [uget $name nf]} {incr k} {
        if {($kind eq "d") == ($k % 2 == 0)} { lappend out [col_x $name $k] }
    }
    return $out
}

# A net's bus across some units: Via1 on their stripes of kind d or s, extended over
# the x positions in extra (spines). h: bus height; vh: height of the via area.
proc net_bus {net y h units kind {extra {}} {vh 0.2}} {
    set xs $extra
    foreach name $units {
        foreach x [cols $name $kind] {
            via1 $net $x $y $vh
            lappend xs $x
        }
    }
    bus $net $y [expr {[::tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.3}] $h
}

# Gate stub from the bottom gate bar down to a Metal2 track at y (Via1 there).
proc gate_down {name y} {
    set xc [uget $name xc]
    set net [uget $name g]
    set yb [expr {[uget $name yc] - [uget $name w] / 2.0 - 0.14}]
    shape m1 $net [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$xc + 0.15}] $yb
    via1 $net $xc $y
    return $xc
}
# Gate track: stubs of the units down to y, and the Metal2 track over them and extra x.
proc gate_track {net y units {extra {}}} {
    set xs $extra
    foreach name $units { lappend xs [gate_down $name $y] }
    bus $net $y [expr {[::tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.3}]
}

# Substrate (p) or well (n) tie strip: diffusion with contacts, Metal1 over it.
proc tie {type net x1 y1 x2 y2} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    shape m1 $net $x1 $y1 $x2 $y2
}
# Dummy: one Metal1 plate over its stripes and both gate bars, up to the tie strip at y_to.
proc dummy_plate {name y_to} {
    set yc [uget $name yc]
    set h [expr {[uget $name w] / 2.0 + 0.30}]
    set x1 [expr {[col_x $name 0] - 0.13}]
    set x2 [expr {[col_x $name [uget $name nf]] + 0.13}]
    shape m1 [uget $name d] $x1 [expr {$yc - $h}] $x2 [expr {max($yc + $h, $y_to)}]
}

#------------------------------------------------------------------
# Floorplan: row centres, channel tracks, tie strips
#------------------------------------------------------------------
# A channel below a row holds its gate tracks (0.8 um apart, the first 0.6 um below the
# bar), then the tie strip of the next row (0.8 um), 0.4 um clear of the stubs and bars.
set half10 5.30
set halfN3 3.55      ;# N3: the follower sinks, w 6.5
proc tracks {ytop n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {$ytop - 0.6 - 0.8 * $k}] }
    return $out
}
proc below {ytop n half_next {extra 0}} {
    # returns {tracks tie_y1 tie_y2 yc_next}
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
set yR [expr {[lindex $gtN5 0] - 2.0}]

set xVss -2.5        ;# vss rail (Metal3, 2 um)
set xVdd -5.0        ;# vdd rail (Metal3, 2 um)
set xTie -6.0        ;# tie strips start here (left of the rails)

#------------------------------------------------------------------
# P1: XM3 (A) / XM4 (B) 10 units of 5 fingers each (9.2 um), common centroid, XM3C (C) / XM4C (E)
# 2 units of 8 in the middle: D ABABABABAB CEEC BABABABABA D
#------------------------------------------------------------------
set p1 [list {DP1a 1 0.3 vdd vdd vdd}]
set seq {A B A B A B A B A B C E E C B A B A B A B A B A}
set n 0
foreach t $seq {
    incr n
    switch $t {
        A { lappend p1 [list P1_$n 5 0.3 foldn vbp vdd 9.2] }
        B { lappend p1 [list P1_$n 5 0.3 foldp vbp vdd 9.2] }
        C { lappend p1 [list P1_$n 8 0.3 foldn vcmfb vdd] }
        E { lappend p1 [list P1_$n 8 0.3 foldp vcmfb vdd] }
    }
}
lappend p1 {DP1b 1 0.3 vdd vdd vdd}
set xP1end [mos_row sg13_lv_pmos 10 $yP1 0.0 $p1]
set p1_units {}
foreach u $p1 { lappend p1_units [lindex $u 0] }
set p1_act [lrange $p1_units 1 end-1]

#------------------------------------------------------------------
# P2: mirror ABBAAB | booster n | cascodes XM5 (A) / XM6 (B): A7 B8 B7 A8 | booster p
#------------------------------------------------------------------
set x [mos_row sg13_lv_pmos 10 $yP2 2.0 {
    {DPMa 1 1 vdd vdd vdd} {PA1 1 1 da da vdd} {PB1 1 1 vcmfb da vdd} {PB2 1 1 vcmfb da vdd}
    {PA2 1 1 da da vdd} {PA3 1 1 da da vdd} {PB3 1 1 vcmfb da vdd} {DPMb 1 1 vdd vdd vdd}}]
set x [mos_row sg13_lv_pmos 10 $yP2 33.0 {
    {DBNa 1 1 vdd vdd vdd} {XMX1 1 0.3 vbic vbp vdd} {XBIN 1 1 gbn lsn btn}
    {XBTN 1 0.3 btn vbp vdd} {XBRN 1 1 brn lsr btn} {DBNb 1 1 vdd vdd vdd}}]
set x [mos_row sg13_lv_pmos 10 $yP2 [expr {$x + 2.0}] {
    {DOa 1 0.3 vdd vdd vdd} {O5a 7 0.3 outn gbn foldn} {O6a 8 0.3 outp gbp foldp}
    {O6b 7 0.3 outp gbp foldp} {O5b 8 0.3 outn gbn foldn} {DOb 1 0.3 vdd vdd vdd}}]
set xBP [expr {$x + 2.5}]
set xP2end [mos_row sg13_lv_pmos 10 $yP2 $xBP {
    {DBPa 1 1 vdd vdd vdd} {XBRP 1 1 brp lsr btp} {XBTP 1 0.3 btp vbp vdd}
    {XBIP 1 1 gbp lsp btp} {DBPb 1 1 vdd vdd vdd}}]
set pm_units {DPMa PA1 PB1 PB2 PA2 PA3 PB3 DPMb}
set bn_units {DBNa XMX1 XBIN XBTN XBRN DBNb}
set o_units {DOa O5a O6a O6b O5b DOb}
set bp_units {DBPa XBRP XBTP XBIP DBPb}

#------------------------------------------------------------------
# N1: CMFB cascodes ABBA | input cascodes ABBA | NMOS cascodes ABBA
#------------------------------------------------------------------
set x [mos_row sg13_lv_nmos 10 $yN1 0.2 {
    {DCAa 1 1 vss vss vss} {CA1 4 1 da icmfb ca} {CB1 4 1 vcmfb icmfb cb}
    {CB2 4 1 vcmfb icmfb cb} {CA2 4 1 da icmfb ca} {DCAb 1 1 vss vss vss}}]
set x [mos_row sg13_lv_nmos 10 $yN1 32.3 {
    {DICa 1 0.5 vss vss vss} {IC1 5 0.5 foldn vbic d1n} {IC2 5 0.5 foldp vbic d1p}
    {IC3 5 0.5 foldp vbic d1p} {IC4 5 0.5 foldn vbic d1n} {DICb 1 0.5 vss vss vss}}]
set xN1end [mos_row sg13_lv_nmos 10 $yN1 [expr {$x + 2.5}] {
    {DNCa 1 2 vss vss vss} {NC1 4 2 outn vbnc srcn} {NC2 4 2 outp vbnc srcp}
    {NC3 4 2 outp vbnc srcp} {NC4 4 2 outn vbnc srcn} {DNCb 1 2 vss vss vss}}]
set ca_units {DCAa CA1 CB1 CB2 CA2 DCAb}
set ic_units {DICa IC1 IC2 IC3 IC4 DICb}
set nc_units {DNCa NC1 NC2 NC3 NC4 DNCb}

#------------------------------------------------------------------
# N3: small devices. Sense/reference Q S R R S Q between dummies (w 2, l 3);
# booster followers with their sinks side by side, so the shared node is one short bus.
#------------------------------------------------------------------
set x [mos_row sg13_lv_nmos 2 $yN3 0.2 {
    {DQa 1 3 vss vss vss} {XMQ1 1 3 sr vcmref vss} {XMS1 1 3 sa senp vss} {XMR1 1 3 sb vcmref vss}
    {XMR2 1 3 sb vcmref vss} {XMS2 1 3 sa senn vss} {XMQ2 1 3 sr vcmref vss} {DQb 1 3 vss vss vss}}]
set x [mos_row sg13_lv_nmos 2 $yN3 [expr {$x + 0.8}] {{XMX3 1 0.5 vbic vbic vxr}}]
# mirrors clear of the d1n and d1p spines, followers under the lsn and lsr spines
set x [mos_row sg13_lv_nmos 4 $yN3 [expr {$x + 6.2}] {
    {XBON 1 1.5 gbn brn vss 1.5} {XBLN 1 1.5 brn brn vss 1.5}
    {XBFN 1 1 vdd foldn lsn 0.5} {XBFNS 1 1 lsn vtail vss 6.5}
    {XBFR 1 1 vdd vfref lsr 0.5} {XBFRS 1 1 lsr vtail vss 6.5}}]
set xN3pb [expr {[lindex [cols XBRP d] 0] - 6.0}]
set xN3end [mos_row sg13_lv_nmos 4 $yN3 $xN3pb {
    {XBFP 1 1 vdd foldp lsp 0.5} {XBFPS 1 1 lsp vtail vss 6.5}
    {XBLP 1 1.5 brp brp vss 1.5} {XBOP 1 1.5 gbp brp vss 1.5}}]
set q_units {DQa XMQ1 XMS1 XMR1 XMR2 XMS2 XMQ2 DQb}

#------------------------------------------------------------------
# N2: CMFB branches A B Q0 B A | input pair ABBA | sinks ABBA
#------------------------------------------------------------------
set x [mos_row sg13_lv_nmos 10 $yN2 0.2 {
    {DCBa 1 2 vss vss vss} {BA1 1 2 ca qg sa} {BB1 1 2 cb qg sb} {XMQ0 2 2 qg qg sr}
    {BB2 1 2 cb qg sb} {BA2 1 2 ca qg sa} {DCBb 1 2 vss vss vss}}]
# pair centred under its cascodes
set w_in [expr {2 * [unit_width 1 0.13] + 4 * [unit_width 5 0.13] + 5 * $gap}]
set xc_ic [expr {([unit_x1 DICa] + [unit_x2 DICb]) / 2.0}]
set x [mos_row sg13_lv_nmos 10 $yN2 [expr {$xc_ic - $w_in / 2.0}] {
    {DINa 1 0.13 vss vss vss} {IN1 5 0.13 d1n inp tail} {IN2 5 0.13 d1p inn tail}
    {IN3 5 0.13 d1p inn tail} {IN4 5 0.13 d1n inp tail} {DINb 1 0.13 vss vss vss}}]
set xN2end [mos_row sg13_lv_nmos 10 $yN2 [unit_x1 DNCa] {
    {DSKa 1 2 vss vss vss} {SK1 4 2 srcn vbn0 vss} {SK2 4 2 srcp vbn0 vss}
    {SK3 4 2 srcp vbn0 vss} {SK4 4 2 srcn vbn0 vss} {DSKb 1 2 vss vss vss}}]
set cb_units {DCBa BA1 BB1 XMQ0 BB2 BA2 DCBb}
set in_units {DINa IN1 IN2 IN3 IN4 DINb}
set sk_units {DSKa SK1 SK2 SK3 SK4 DSKb}

#------------------------------------------------------------------
# N4, N5: tail, 4 units of 32 fingers (w 10, l 1)
#------------------------------------------------------------------
set xT0 31.0
mos_row sg13_lv_nmos 10 $yN4 $xT0 {{DT4a 1 1 vss vss vss} {T1 32 1 tail vtail vss} {T2 32 1 tail vtail vss} {DT4b 1 1 vss vss vss}}
set xTend [mos_row sg13_lv_nmos 10 $yN5 $xT0 {{DT5a 1 1 vss vss vss} {T3 32 1 tail vtail vss} {T4 32 1 tail vtail vss} {DT5b 1 1 vss vss vss}}]

#------------------------------------------------------------------
# Spine positions
#------------------------------------------------------------------
# x of each spine: inside the spans of the buses it joins, clear of the others
set xFn 50.5;  set xFp 56.8          ;# fold nodes: P1 -> P2 -> N1 (-> booster gate in N3)
set xOn 68.0;  set xOp 64.0          ;# outputs: P2 -> N1
set xSn 63.0;  set xSp 66.0          ;# sink drains: N1 -> N2
set xD1n 39.5; set xD1p 44.0         ;# pair drains: N1 -> N2
set xCa 6.0;   set xCb 10.5          ;# CMFB branch nodes: N1 -> N2
set xTail 44.5                       ;# tail: N2 -> N4 -> N5
set xVt 51.6                         ;# vtail: N5, N4 tracks -> N3 track
set xVbp 60.0                        ;# vbp: P1 track -> P2 track
set xLsr 54.0; set xLsn 49.55; set xLsp 74.15
set xVxr [col_x XMX3 1]
set xQg 1.0;  set xQg2 11.0
set xSkVss 97.0
set xXrx2 [expr {$xVxr + 68 + 0.48}]   ;# XRX tail end

#------------------------------------------------------------------
# Ties and wells
#------------------------------------------------------------------
set xR_p [expr {max($xP1end, $xP2end) + 0.3}]
set xR_n [expr {max($xN1end, $xN2end, $xN3end, $xTend) + 0.3}]
tie n vdd $xTie {*}[list [lindex $tieP1 0]] $xR_p [lindex $tieP1 1]
tie n vdd $xTie $tP2a $xR_p $tP2b
tie p vss $xTie $tN1a $xR_n $tN1b
tie p vss $xTie $tN3a $xR_n $tN3b
tie p vss $xTie $tN2a $xR_n $tN2b
tie p vss $xTie $tN4a $xR_n $tN4b
tie p vss $xTie $tN5a $xR_n $tN5b
# p tie under the resistors and beside the tail rows' left end (LU.b reach)
set tR2 [expr {$yR - 1.6}]
tie p vss $xTie [expr {$tR2 - 0.8}] $xR_n $tR2
# one n-well over P1, P2 and their ties
rect nwell [expr {$xTie - 0.5}] [expr {$yP2 - $half10 - 0.8}] [expr {$xR_p + 0.5}] [expr {[lindex $tieP1 1] + 0.5}]

# dummies onto their ties
foreach u {DP1a DP1b} { dummy_plate $u [lindex $tieP1 0] }
foreach u {DPMa DPMb DBNa DBNb DOa DOb DBPa DBPb} { dummy_plate $u $tP2a }
foreach u {DCAa DCAb DICa DICb DNCa DNCb} { dummy_plate $u $tN1a }
foreach u {DQa DQb} { dummy_plate $u $tN3a }
foreach u {DCBa DCBb DINa DINb DSKa DSKb} { dummy_plate $u $tN2a }
foreach u {DT4a DT4b} { dummy_plate $u $tN4a }
foreach u {DT5a DT5b} { dummy_plate $u $tN5a }

# rails: tie strips -> Via1 -> Metal2 -> Via2 -> rail
proc rail_tap {net x y} {
    shape m2 $net [expr {$x - 0.9}] [expr {$y - 0.3}] [expr {$x + 0.9}] [expr {$y + 0.3}]
    shape via1 $net [expr {$x - 0.7}] [expr {$y - 0.1}] [expr {$x + 0.7}] [expr {$y + 0.1}]
    shape via2 $net [expr {$x - 0.7}] [expr {$y - 0.1}] [expr {$x + 0.7}] [expr {$y + 0.1}]
}
set yRailLo [expr {$tR2 - 0.8}]
set yRailHi [lindex $tieP1 1]
shape m3 vss [expr {$xVss - 1.0}] $yRailLo [expr {$xVss + 1.0}] $yRailHi
shape m3 vdd [expr {$xVdd - 1.0}] $yRailLo [expr {$xVdd + 1.0}] $yRailHi
rail_tap vdd $xVdd [expr {[lindex $tieP1 0] + 0.4}]
rail_tap vdd $xVdd [expr {$tP2a + 0.4}]
foreach t [list $tN1a $tN3a $tN2a $tN4a $tN5a [expr {$tR2 - 0.8}]] { rail_tap vss $xVss [expr {$t + 0.4}] }

#------------------------------------------------------------------
# P1 wiring: vdd, foldn, foldp buses; gates to vbp and vcmfb tracks
#------------------------------------------------------------------
set pA {}; set pB {}; set pC {}; set pE {}
foreach u $p1_act {
    set d [uget $u d]; set g [uget $u g]
    if {$g eq "vbp"} { if {$d eq "foldn"} { lappend pA $u } else { lappend pB $u } } else {
        if {$d eq "foldn"} { lappend pC $u } else { lappend pE $u } }
}
set yP1vdd [expr {$yP1 + 3.3}]
set yP1fn [expr {$yP1 + 1.1}]
set yP1fp [expr {$yP1 - 0.6}]
net_bus vdd $yP1vdd 1.4 $p1_act s [list [expr {$xVdd - 0.6}] [uget DP1b xc]] 1.0
foreach u {DP1a DP1b} { via1 vdd [uget $u xc] $yP1vdd 1.0 }
via2 vdd $xVdd $yP1vdd
net_bus foldn $yP1fn 0.8 [concat $pA $pC] d {} 0.4
net_bus foldp $yP1fp 0.8 [concat $pB $pE] d {} 0.4
gate_track vbp [lindex $gtP1 0] [concat $pA $pB]
gate_track vcmfb [lindex $gtP1 1] [concat $pC $pE]

#------------------------------------------------------------------
# P2 wiring
#------------------------------------------------------------------
set yP2a [expr {$yP2 + 3.0}]
set yP2b [expr {$yP2 + 1.6}]
set yP2c [expr {$yP2 - 0.4}]
set yP2d [expr {$yP2 - 1.8}]
set yP2e [expr {$yP2 - 3.2}]
# vdd: mirror and booster n sources to the rail; booster p through a spine to P1
net_bus vdd $yP2a 0.6 {PA1 PB1 PB2 PA2 PA3 PB3 XMX1 XBTN} s [list [expr {$xVdd - 0.6}] [uget DBNb xc]]
foreach u {DPMa DPMb DBNa DBNb} { via1 vdd [uget $u xc] $yP2a }
via2 vdd $xVdd $yP2a
net_bus vdd $yP2a 0.6 {XBTP} s [list [uget DBPa xc] [uget DBPb xc]]
foreach u {DBPa DBPb} { via1 vdd [uget $u xc] $yP2a }
# mirror
set xDa [expr {[col_x PA1 0] + 0.5}]
net_bus da $yP2b 0.6 {PA1 PA2 PA3} d
set xVcm [expr {[col_x PB1 0] + 0.5}]
net_bus vcmfb $yP2c 0.6 {PB1 PB2 PB3} d
# booster n
net_bus btn $yP2b 0.6 {XBIN XBRN} s
via1 btn [col_x XBTN 0] $yP2b
set xGbn [col_x XBON 0]
net_bus gbn $yP2c 0.6 {XBIN} d [list $xGbn]
set xBrn [col_x XBLN 0]
net_bus brn $yP2d 0.6 {XBRN} d [list $xBrn]
set xVbic [expr {[col_x XMX3 1] + 0.95}]
net_bus vbic $yP2e 0.4 {XMX1} d [list $xVbic]
# booster p
net_bus btp $yP2b 0.6 {XBIP XBRP} s
via1 btp [col_x XBTP 0] $yP2b
set xGbp [col_x XBOP 0]
net_bus gbp $yP2c 0.6 {XBIP} d [list $xGbp]
set xBrp [col_x XBLP 0]
net_bus brp $yP2d 0.6 {XBRP} d [list $xBrp]
# cascodes
net_bus foldn $yP2a 0.6 {O5a O5b} s
net_bus foldp $yP2b 0.6 {O6a O6b} s
net_bus outn $yP2c 0.6 {O5a O5b} d
net_bus outp $yP2d 0.6 {O6a O6b} d
# P2 gate tracks
lassign $gtP2 g0 g1 g2 g3
gate_track da $g0 {PA1 PB1 PB2 PA2 PA3 PB3} [list $xDa]
gate_track vbp $g0 {XMX1 XBTN XBTP}
gate_track gbn $g1 {O5a O5b} [list $xGbn]
gate_track lsp $g1 {XBIP}
gate_track lsn $g2 {XBIN}
gate_track gbp $g2 {O6a O6b} [list $xGbp]
gate_track lsr $g3 {XBRN XBRP}

#------------------------------------------------------------------
# N1 wiring
#------------------------------------------------------------------
set yN1a [expr {$yN1 + 3.0}]
set yN1b [expr {$yN1 + 1.6}]
set yN1c [expr {$yN1 - 0.4}]
set yN1d [expr {$yN1 - 1.8}]
set yN1v [expr {$yN1 - 3.4}]
net_bus da $yN1a 0.6 {CA1 CA2} d [list $xDa]
net_bus vcmfb $yN1b 0.6 {CB1 CB2} d [list $xVcm]
net_bus ca $yN1c 0.6 {CA1 CA2} s
net_bus cb $yN1d 0.6 {CB1 CB2} s
net_bus foldn $yN1a 0.6 {IC1 IC4} d
net_bus foldp $yN1b 0.6 {IC2 IC3} d
net_bus d1n $yN1c 0.6 {IC1 IC4} s
net_bus d1p $yN1d 0.6 {IC2 IC3} s
# outputs run on to the caps at the right
set xCapStack [expr {$xR_n + 2.5}]
net_bus outn $yN1a 0.6 {NC1 NC4} d [list [expr {$xCapStack + 3.0}]]
net_bus outp $yN1b 0.6 {NC2 NC3} d [list $xCapStack]
net_bus srcn $yN1c 0.6 {NC1 NC4} s [list $xSn]
net_bus srcp $yN1d 0.6 {NC2 NC3} s
# dummies: their plates reach the tie; a vss bus joins them too
foreach blk [list $ca_units $ic_units $nc_units] {
    set a [lindex $blk 0]; set b [lindex $blk end]
    bus vss $yN1v [expr {[uget $a xc] - 0.3}] [expr {[uget $b xc] + 0.3}]
    via1 vss [uget $a xc] $yN1v; via1 vss [uget $b xc] $yN1v
}
set g0 [lindex $gtN1 0]
gate_track icmfb $g0 {CA1 CB1 CB2 CA2}
gate_track vbic $g0 {IC1 IC2 IC3 IC4} [list $xVbic]
gate_track vbnc $g0 {NC1 NC2 NC3 NC4}

#------------------------------------------------------------------
# N3 wiring: vss bus below the centre, drains up through stacks
#------------------------------------------------------------------
set yN3v [expr {$yN3 - 0.7}]
set yN3d [expr {$yN3 + 0.5}]     ;# drain stacks, inside the w 1.5 mirrors' stripes
net_bus vss $yN3v 0.3 {XMQ1 XMS1 XMR1 XMR2 XMS2 XMQ2 XBFNS XBFRS XBFPS} s [list [expr {$xVss - 0.6}] [col_x XBOP 1]]
# the w 1.5 mirrors: their sources reach the bus from 0.2 um higher
net_bus vss [expr {$yN3 - 0.5}] 0.3 {XBON XBLN} s
net_bus vss [expr {$yN3 - 0.5}] 0.3 {XBLP XBOP} s
foreach u {DQa DQb} { via1 vss [uget $u xc] $yN3v }
via2 vss $xVss $yN3v
# follower to its sink: one bus at the centre
foreach {f s net} {XBFN XBFNS lsn XBFR XBFRS lsr XBFP XBFPS lsp} {
    set xa [col_x $f 1]; set xb [col_x $s 0]
    via1 $net $xa $yN3; via1 $net $xb $yN3
    bus $net $yN3 [expr {$xa - 0.15}] [expr {$xb + 0.15}] 0.34
}
lassign $gtN3 g0 g1 g2 g3
gate_track vcmref $g0 {XMQ1 XMR1 XMR2 XMQ2}
gate_track senp $g1 {XMS1} [list [expr {[uget XMS1 xc] + 1.0}]]
gate_track senn $g2 {XMS2} [list [expr {[uget XMS2 xc] + 1.0}]]
gate_track brn $g0 {XBON XBLN} [list $xBrn]
gate_track vtail $g1 {XBFNS XBFRS XBFPS}
gate_track foldn $g2 {XBFN}
gate_track vfref $g3 {XBFR} [list [expr {[uget XBFR xc] + 1.0}]]
gate_track foldp $g3 {XBFP}
gate_track brp $g0 {XBLP XBOP} [list $xBrp]

#------------------------------------------------------------------
# N2 wiring
#------------------------------------------------------------------
set t {}
for {set k 0} {$k < 6} {incr k} { lappend t [expr {$yN2 + 3.0 - 1.2 * $k}] }
lassign $t yN2a yN2b yN2c yN2d yN2e yN2f
net_bus ca $yN2a 0.4 {BA1 BA2} d
net_bus cb $yN2b 0.4 {BB1 BB2} d
net_bus qg $yN2c 0.4 {XMQ0} d
net_bus sa $yN2d 0.4 {BA1 BA2} s [list [col_x XMS1 0] [col_x XMS2 0]]
net_bus sb $yN2e 0.4 {BB1 BB2} s [list [col_x XMR1 0] [col_x XMR2 0]]
net_bus sr $yN2f 0.4 {XMQ0} s [list [col_x XMQ1 0] [col_x XMQ2 0]]
net_bus d1n $yN2a 0.4 {IN1 IN4} d
net_bus d1p $yN2b 0.4 {IN2 IN3} d
set yN2t [expr {$yN2 - 2.2}]
net_bus tail $yN2t 1.2 {IN1 IN2 IN3 IN4} s {} 1.0
net_bus srcn $yN2a 0.4 {SK1 SK4} d
net_bus srcp $yN2b 0.4 {SK2 SK3} d
set yN2v [expr {$yN2 - 2.2}]
net_bus vss $yN2v 1.2 {SK1 SK2 SK3 SK4} s [list [uget DSKa xc] [uget DSKb xc]] 1.0
foreach u {DSKa DSKb} { via1 vss [uget $u xc] $yN2v 1.0 }
foreach blk [list $cb_units $in_units] {
    set a [lindex $blk 0]; set b [lindex $blk end]
    set yv [expr {$yN2 - 4.1}]
    bus vss $yv [expr {[uget $a xc] - 0.3}] [expr {[uget $b xc] + 0.3}]
    via1 vss [uget $a xc] $yv; via1 vss [uget $b xc] $yv
}
lassign $gtN2 g0 g1
gate_track qg $g0 {BA1 BB1 XMQ0 BB2 BA2}
gate_track inp $g0 {IN1 IN4}
gate_track inn $g1 {IN2 IN3}
gate_track vbn0 $g0 {SK1 SK2 SK3 SK4}

#------------------------------------------------------------------
# N4, N5 wiring: tail above, vss below the centre, 1.6 um buses
#------------------------------------------------------------------
foreach {row us gt} [list $yN4 {T1 T2} $gtN4 $yN5 {T3 T4} $gtN5] {
    set a [expr {$row == $yN4 ? "DT4a" : "DT5a"}]
    set b [expr {$row == $yN4 ? "DT4b" : "DT5b"}]
    net_bus tail [expr {$row + 2.2}] 1.6 $us d [list $xXrx2] 1.2
    net_bus vss [expr {$row - 2.2}] 1.6 $us s [list [expr {$xVss - 0.6}] [uget $b xc]] 1.2
    foreach u [list $a $b] { via1 vss [uget $u xc] [expr {$row - 2.2}] 1.2 }
    via2 vss $xVss [expr {$row - 2.2}]
    gate_track vtail [lindex $gt 0] $us [list $xVt]
}

#------------------------------------------------------------------
# Spines (Metal3) between rows
#------------------------------------------------------------------

# fold nodes, 0.8 um: 0.5 mA into the input cascodes
spine foldn $xFn [list $yP1fn $yP2a $yN1a [lindex $gtN3 2]] 0.8
spine foldp $xFp [list $yP1fp $yP2b $yN1b [lindex $gtN3 3]] 0.8
net_bus foldp $yN1b 0.6 {} d [list $xFp [col_x IC3 0]]
net_bus foldp [lindex $gtN3 3] 0.4 {} d [list $xFp [uget XBFP xc]]
net_bus foldn [lindex $gtN3 2] 0.4 {} d [list $xFn [uget XBFN xc]]
# outputs
spine outn $xOn [list $yP2c $yN1a] 0.6
spine outp $xOp [list $yP2d $yN1b] 0.6
net_bus outp $yN1b 0.6 {} d [list $xOp [col_x NC2 0]]
# sinks
spine srcn $xSn [list $yN1c $yN2a] 0.4
spine srcp $xSp [list $yN1d $yN2b] 0.4
net_bus srcp $yN1d 0.6 {} d [list $xSp [col_x NC2 1]]
net_bus srcp $yN2b 0.4 {} d [list $xSp [col_x SK2 0]]
# pair drains
spine d1n $xD1n [list $yN1c $yN2a] 0.6
spine d1p $xD1p [list $yN1d $yN2b] 0.6
# CMFB branches and sense devices
spine ca $xCa [list $yN1c $yN2a]
spine cb $xCb [list $yN1d $yN2b]
foreach {u net yb} [list XMQ1 sr $yN2f XMS1 sa $yN2d XMR1 sb $yN2e XMR2 sb $yN2e XMS2 sa $yN2d XMQ2 sr $yN2f] {
    set xd [col_x $u 0]
    stack $net $xd $yN3d
    spine $net $xd [list $yN3d $yb] 0.3 [list $yN3d]
}
# tail, 1.6 um: 1 mA
spine tail $xTail [list $yN2t [expr {$yN4 + 2.2}] [expr {$yN5 + 2.2}]] 1.6
# vtail
spine vtail $xVt [list [lindex $gtN5 0] [lindex $gtN4 0] [lindex $gtN3 1]]
foreach g [list [lindex $gtN5 0] [lindex $gtN4 0] [lindex $gtN3 1]] { net_bus vtail $g 0.4 {} d [list $xVt] }
# vbp
spine vbp $xVbp [list [lindex $gtP1 0] [lindex $gtP2 0]]
# mirror: da and vcmfb
spine da $xDa [list $yP2b [lindex $gtP2 0] $yN1a]
spine vcmfb $xVcm [list [lindex $gtP1 1] $yP2c $yN1b]
net_bus vcmfb [lindex $gtP1 1] 0.4 {} d [list $xVcm [uget P1_11 xc]]
# vbic: XMX1 drain, input cascode gates, XMX3 drain and gate
set yX3g [expr {$yN3 - 1.9}]
set yX3d [expr {$yN3 + 0.65}]
spine vbic $xVbic [list $yP2e [lindex $gtN1 0] $yX3d $yX3g]
via1 vbic [col_x XMX3 0] $yX3d
bus vbic $yX3d [expr {[col_x XMX3 0] - 0.15}] [expr {$xVbic + 0.15}] 0.3
gate_down XMX3 $yX3g
bus vbic $yX3g [expr {[uget XMX3 xc] - 0.15}] [expr {$xVbic + 0.15}]
# vxr: XMX3 source down to XRX
stack vxr $xVxr $yN3
# boosters
foreach {net x ysrc ydst} [list \
        gbn $xGbn $yP2c [list [lindex $gtP2 1] $yN3d] \
        brn $xBrn $yP2d [list $yN3d [lindex $gtN3 0]] \
        gbp $xGbp $yP2c [list [lindex $gtP2 2] $yN3d] \
        brp $xBrp $yP2d [list $yN3d [lindex $gtN3 0]]] {
    stack $net $x $yN3d
    spine $net $x [concat $ysrc $ydst] 0.3 [list $yN3d]
}
spine lsr $xLsr [list $yN3 [lindex $gtP2 3]]
spine lsn $xLsn [list $yN3 [lindex $gtP2 2]]
spine lsp $xLsp [list $yN3 [lindex $gtP2 1]]
net_bus lsr [lindex $gtP2 3] 0.4 {} d [list $xLsr [uget XBRN xc]]
net_bus lsn [lindex $gtP2 2] 0.4 {} d [list $xLsn [uget XBIN xc]]
net_bus lsp [lindex $gtP2 1] 0.4 {} d [list $xLsp [uget XBIP xc]]
# follower drains to vdd in P1
foreach u {XBFN XBFR XBFP} {
    set xd [col_x $u 0]
    stack vdd $xd $yN3
    spine vdd $xd [list $yN3 $yP1vdd] 0.3 [list $yN3]
}
spine vdd [uget DBPb xc] [list $yP2a $yP1vdd]
# sink sources also down to the tail rows' vss bus
spine vss $xSkVss [list $yN2v [expr {$yN4 - 2.2}]] 1.0
# qg: replica drain to the gate track
spine qg $xQg2 [list $yN2c [lindex $gtN2 0]]
net_bus qg [lindex $gtN2 0] 0.4 {} d [list $xQg [uget BA1 xc]]

#------------------------------------------------------------------
# Resistors: horizontal in the bottom strip; w 1, bar 0, no guard ring
#------------------------------------------------------------------
# Magic writes no pSD over an rppd that sits in a subcell (its PSD rule is a bloat-all):
# each resistor is flattened into the top cell.
proc resistor {name l x_left net_left net_right y} {
    set xc [expr {$x_left + $l / 2.0 + 0.24}]
    place [gencell rppd w 1 l $l m 1 nx 1 bar 0 guard 0 doports 0] $name $xc $y 90
    select cell $name
    flatten -doinplace
    select clear
    set x_right [expr {$xc + $l / 2.0 + 0.24}]
    shape m2 $net_left [expr {$x_left - 0.18}] [expr {$y - 0.43}] [expr {$x_left + 0.18}] [expr {$y + 0.43}] 0
    shape m2 $net_right [expr {$x_right - 0.18}] [expr {$y - 0.43}] [expr {$x_right + 0.18}] [expr {$y + 0.43}] 0
    return [list $x_left $x_right]
}
set xIcm [lindex [resistor XRQ 31.8 $xQg qg icmfb $yR] 1]
set xx2 [lindex [resistor XRX 68 $xVxr vxr tail $yR] 1]
spine qg $xQg [list $yR [lindex $gtN2 0]]
spine icmfb $xIcm [list $yR [lindex $gtN1 0]]
net_bus icmfb [lindex $gtN1 0] 0.4 {} d [list $xIcm [uget CA2 xc]]
spine vxr $xVxr [list $yR $yN3] 0.3 [list $yN3]
spine tail $xx2 [list $yR [expr {$yN5 + 2.2}]]

#------------------------------------------------------------------
# MIM caps. Bottom plate Metal5, top plate TopMetal1 (metal6); via stacks from Metal2.
#------------------------------------------------------------------
# Magic's own DRC flags a TopMetal1 tab where it crosses the MIM edge (MIM.e); the
# kit's KLayout deck, which signs off, passes it.
proc vstack {name top x y} {
    place [gencell via metalbot metal2 metaltop $top nxcuts 2 nycuts 2] $name $x $y
}
set xCapC [expr {$xCapStack + 18.0}]
set yCC2 $yN1
set yCC1 [expr {$yN1 + 20.0}]
place [gencell cap_cmim w 16 l 16 nx 1 ny 1 doports 0] XCC2 $xCapC $yCC2
place [gencell cap_cmim w 16 l 16 nx 1 ny 1 doports 0] XCC1 $xCapC $yCC1
# top plates: outp from (xCapStack, yN1b), outn from (xCapStack + 3.6, yN1a)
set xOnStack [expr {$xCapStack + 4.2}]
net_bus outn $yN1a 0.6 {} d [list $xOnStack [col_x NC4 8]]
vstack VSOP metal6 $xCapStack $yN1b
vstack VSON metal6 $xOnStack $yN1a
rect m6 [expr {$xCapStack - 1.0}] [expr {$yN1b - 1.0}] [expr {$xCapStack + 1.0}] [expr {$yCC1 + 1.0}]
rect m6 [expr {$xCapStack - 1.0}] [expr {$yCC1 - 1.0}] [expr {$xCapC - 2.0}] [expr {$yCC1 + 1.0}]
rect m6 [expr {$xOnStack - 1.0}] [expr {$yN1a - 1.0}] [expr {$xCapC - 2.0}] [expr {$yN1a + 1.0}]
# bottom plates: vcmfb from the P1 gate track, a Metal5 strip along both plates' left edges
set xVcStack [expr {$xCapC - 9.6}]
net_bus vcmfb [lindex $gtP1 1] 0.4 {} d [list $xVcStack [uget P1_14 xc]]
vstack VSCM metal5 $xVcStack [lindex $gtP1 1]
rect m5 [expr {$xVcStack - 0.5}] [expr {$yCC2 - 8.6}] [expr {$xCapC - 7.0}] [lindex $gtP1 1]
rect m5 [expr {$xVcStack - 0.5}] [expr {[lindex $gtP1 1] - 0.5}] [expr {$xVcStack + 0.5}] [expr {[lindex $gtP1 1] + 0.5}]

# XCQ (0.15 pF): top plate qg from the qg spine, bottom plate vss to the rail
set xCQ 16.0; set yCQ 27.0
place [gencell cap_cmim w 10 l 10 nx 1 ny 1 doports 0] XCQ $xCQ $yCQ
vstack VSQG metal6 $xQg $yCQ
shape m2 qg [expr {$xQg - 0.3}] [expr {$yCQ - 0.3}] [expr {$xQg + 0.3}] [expr {$yCQ + 0.3}]
rect m6 [expr {$xQg - 1.0}] [expr {$yCQ - 1.0}] [expr {$xCQ - 2.0}] [expr {$yCQ + 1.0}]
set yCQv [expr {$yCQ - 3.0}]
vstack VSQV metal5 6.0 $yCQv
rect m5 5.5 [expr {$yCQv - 0.5}] [expr {$xCQ - 3.0}] [expr {$yCQv + 0.5}]
bus vss $yCQv [expr {$xVss - 0.6}] 6.3 0.6
via2 vss $xVss $yCQv

#------------------------------------------------------------------
# Port labels, on metal, in the top cell
#------------------------------------------------------------------
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
# vbpc has no device in the core: a labelled stub keeps the port
shape m2 vbpc 1.0 [expr {[lindex $gtP2 1] - 0.2}] 3.0 [expr {[lindex $gtP2 1] + 0.2}]
port_label vbpc m2 2.0 [lindex $gtP2 1]
port_label vdd m3 $xVdd [expr {$yRailHi - 1.0}]
port_label vss m3 $xVss [expr {$yRailHi - 1.0}]
port_label inp m2 [expr {[uget IN1 xc] + 0.8}] [lindex $gtN2 0]
port_label inn m2 [expr {[uget IN2 xc] + 0.8}] [lindex $gtN2 1]
port_label outp m2 [expr {$xCapStack - 1.0}] $yN1b
port_label outn m2 [expr {$xCapStack - 1.0}] $yN1a
port_label senp m2 [expr {[uget XMS1 xc] + 0.8}] [lindex $gtN3 1]
port_label senn m2 [expr {[uget XMS2 xc] + 0.8}] [lindex $gtN3 2]
port_label vcmref m2 [expr {[uget XMQ1 xc] + 0.8}] [lindex $gtN3 0]
port_label vbp m2 [expr {[uget P1_1 xc] + 0.8}] [lindex $gtP1 0]
port_label vbn0 m2 [expr {[uget SK1 xc] + 0.8}] [lindex $gtN2 0]
port_label vbnc m2 [expr {[uget NC1 xc] + 0.8}] [lindex $gtN1 0]
port_label vtail m2 [expr {[uget T3 xc] + 0.8}] [lindex $gtN5 0]
port_label vfref m2 [expr {[uget XBFR xc] + 0.8}] [lindex $gtN3 3]
port_label icmfb m2 [expr {[uget CA1 xc] + 0.8}] [lindex $gtN1 0]
select clear

#------------------------------------------------------------------
# Short check: shapes of two nets on one layer closer than its spacing
#------------------------------------------------------------------
set space {m1 0.18 m2 0.21 m3 0.21 via1 0.22 via2 0.22}
set byl [dict create]
foreach s $shapes { dict lappend byl [lindex $s 0] $s }
set n_short 0
dict for {layer list} $byl {
    set sp [dict get $space $layer]
    set sorted [lsort -real -index 2 $list]
    set n [llength $sorted]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $sorted $i] l na ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $sorted $j] l nb bx1 by1 bx2 by2
            if {$bx1 >= $ax2 + $sp} break
            if {$na eq $nb} continue
            if {$by1 < $ay2 + $sp && $ay1 < $by2 + $sp} {
                incr n_short
                if {$n_short <= 40} { puts "SHORT $layer $na ($ax1 $ay1 $ax2 $ay2) ~ $nb ($bx1 $by1 $bx2 $by2)" }
            }
        }
    }
}
puts "short check: $n_short"

# Landing check: every via sits on metal of its net below and above (its own pads aside)
proc covered {layer net x y} {
    global byl
    foreach s [dict get $byl $layer] {
        lassign $s l n x1 y1 x2 y2 tag
        if {$n eq $net && $tag ne "pad" && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { return 1 }
    }
    return 0
}
set n_open 0
foreach s $shapes {
    lassign $s layer net x1 y1 x2 y2 tag
    if {$layer ni {via1 via2}} continue
    set x [expr {($x1 + $x2) / 2.0}]; set y [expr {($y1 + $y2) / 2.0}]
    if {$layer eq "via1"} { set need [list m1 [expr {$tag eq "stack" ? "" : "m2"}]] } else { set need [list [expr {$tag eq "stack" ? "" : "m2"}] m3] }
    foreach l $need {
        if {$l eq ""} continue
        if {![covered $l $net $x $y]} {
            incr n_open
            if {$n_open <= 40} { puts "OPEN $layer $net at ($x, $y): no $l" }
        }
    }
}
puts "landing check: $n_open"
if {$n_short + $n_open > 0} {
    puts "hakra_core: shorts or opens, no GDS written"
    quit -noprompt
}

set t_drawn [::tcl::clock::milliseconds]

#------------------------------------------------------------------
# Check with Magic's own rules, write the GDS
#------------------------------------------------------------------
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n_drc [drc list count total]
puts "magic drc: $n_drc"
if {$n_drc > 0} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] ([lrange $boxes 0 1])" }
}
drc off
set t_drc [::tcl::clock::milliseconds]

gds write $out_dir/hakra_core.gds
save $out_dir/hakra_core.mag
set t_end [::tcl::clock::milliseconds]
puts [format "timing: draw %.2f s, magic drc %.2f s, gds %.2f s" \
    [expr {($t_drawn - $t_start) / 1000.0}] [expr {($t_drc - $t_drawn) / 1000.0}] \
    [expr {($t_end - $t_drc) / 1000.0}]]
quit -noprompt
