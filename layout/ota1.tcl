# OTA1 layout: kit device generators, placed and wired by hand
drc off
crashbackups stop
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load ota1 -silent
units microns

# drawing helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width/2.0}]
    rect $layer [expr {min($x1,$x2)-$half}] [expr {$y-$half}] [expr {max($x1,$x2)+$half}] [expr {$y+$half}]
}
proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width/2.0}]
    rect $layer [expr {$x-$half}] [expr {min($y1,$y2)-$half}] [expr {$x+$half}] [expr {max($y1,$y2)+$half}]
}

# via stack from metal $from up to metal $to, with 0.4 um landing pads
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        rect metal$n [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        rect metal[expr {$n+1}] [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# generated cells are cached by their parameters
proc generate {device args} {
    set key [list $device {*}$args]
    if {![info exists ::generated($key)]} {
        set ::generated($key) [magic::gencell_makecell sg13g2::$device {*}$args]
        load ota1
        units microns
    }
    return $::generated($key)
}

proc place {name cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
}

# MOS strips have metal1 only: contacts on every source/drain column and
# poly contacts at both gate ends, so the strip stays centred on (x, y).
proc mos {name device w l nf x y} {
    set cell [generate $device w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0]
    place $name $cell $x $y
    set ::mos($name) [list $x $y $w $l $nf]
}
proc col {name k} {
    lassign $::mos($name) x y w l nf
    expr {$x + ($k - $nf/2.0)*($l + 0.38)}
}
proc gate {name k} {
    lassign $::mos($name) x y w l nf
    expr {$x + ($k + 0.5 - $nf/2.0)*($l + 0.38)}
}

# M2 strap at height y with via1 on the listed columns, optionally stretched to x1 and x2
proc strap {name y cols {x1 {}} {x2 {}}} {
    set xs {}
    foreach k $cols {lappend xs [col $name $k]}
    if {$x1 ne {}} {lappend xs $x1}
    if {$x2 ne {}} {lappend xs $x2}
    set xs [lsort -real $xs]
    hwire metal2 $y [lindex $xs 0] [lindex $xs end]
    foreach k $cols {
        set x [col $name $k]
        rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
}

# metal1 bar over the gate contacts of fingers first..last, reaching out to y edge
proc gatebar {name side first last edge} {
    lassign $::mos($name) x y w l nf
    set half [expr {max($l/2.0 - 0.02, 0.13)}]
    set inner [expr {$y + $side*($w/2.0 + 0.14)}]
    rect metal1 [expr {[gate $name $first]-$half}] $inner [expr {[gate $name $last]+$half}] $edge
}

# via1 on one gate contact, with its own metal1 landing; returns the via centre
proc gatevia {name side k} {
    lassign $::mos($name) x y w l nf
    set half [expr {max($l/2.0 - 0.02, 0.2)}]
    set xg [gate $name $k]
    set inner [expr {$y + $side*($w/2.0 + 0.14)}]
    set outer [expr {$y + $side*($w/2.0 + 0.54)}]
    set yv [expr {$y + $side*($w/2.0 + 0.34)}]
    rect metal1 [expr {$xg-$half}] $inner [expr {$xg+$half}] $outer
    rect via1 [expr {$xg-0.1}] [expr {$yv-0.1}] [expr {$xg+0.1}] [expr {$yv+0.1}]
    return $yv
}

# unused short-gate contacts need more metal1 for the minimum area
proc padfill {name side} {
    lassign $::mos($name) x y w l nf
    set half [expr {max($l/2.0 - 0.02, 0.13)}]
    set height [expr {max(0.2, 0.1/(2*$half))}]
    set inner [expr {$y + $side*($w/2.0 + 0.14)}]
    for {set k 0} {$k < $nf} {incr k} {
        set xg [gate $name $k]
        rect metal1 [expr {$xg-$half}] $inner [expr {$xg+$half}] [expr {$inner + $side*$height}]
    }
}

# via1 alone on a source/drain column
proc colvia {name k y} {
    set x [col $name $k]
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# substrate and n-well ties
proc ptie {x1 x2 y} {
    rect psd $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    rect psc [expr {$x1+0.15}] [expr {$y-0.08}] [expr {$x2-0.15}] [expr {$y+0.08}]
    rect metal1 [expr {$x1+0.05}] [expr {$y-0.25}] [expr {$x2-0.05}] [expr {$y+0.25}]
}
proc ntie {x1 x2 y} {
    rect nsd $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    rect nsc [expr {$x1+0.15}] [expr {$y-0.08}] [expr {$x2-0.15}] [expr {$y+0.08}]
    rect metal1 [expr {$x1+0.05}] [expr {$y-0.25}] [expr {$x2-0.05}] [expr {$y+0.25}]
}

# rows of the core, bottom to top
set yT0 0.0
set yA 3.5
set yB 11.5
set yT1 15.5
set yC 19.0
set yD 28.5
set yTP 34.75
set yE 41.0
set yF 53.5
set yT2 60.3
set yN0 62.0
set yG 67.0
set yH 78.0
set yI 89.0
set yJ 100.5
set yK 109.5
set yL 114.5

# vertical trunks on metal3 beside the core
set xD1N -19.5
set xOUTP -20.3
set xDC1 -21.1
set xDC2 -21.9
set xSENSE -22.7
set xCMB -23.5
set xD1P 19.5
set xOUTN 20.3
set xNC 21.1
set xPD 21.9
set xPDB 22.7
set xIB 23.5
set xVBC 23.5
set xVSS 24.3
set xVDD 25.1

# power-down switches, row A
mos XMTS sg13_lv_nmos 2 0.13 10 -15.5 $yA
mos XM7S sg13_lv_nmos 4 0.13 8 -8 $yA
mos XMC6S sg13_lv_nmos 4 0.13 1 -0.695 $yA
mos XMBDS sg13_lv_nmos 2 0.13 1 0.435 $yA
mos XM8S sg13_lv_nmos 4 0.13 8 8 $yA
mos XMCTS sg13_lv_nmos 2 0.13 2 13 $yA
mos XMOFF6 sg13_lv_nmos 0.5 0.13 1 16.5 $yA
mos XMBOFF sg13_lv_nmos 0.5 0.13 1 19 $yA

set ySource [expr {$yA - 0.45}]
set yDrain [expr {$yA + 0.45}]
strap XMTS $ySource {0 2 4 6 8 10}
strap XMTS $yDrain {1 3 5 7 9}
strap XM7S $ySource {0 2 4 6 8}
strap XM7S $yDrain {1 3 5 7}
strap XMC6S $ySource {0}
strap XMC6S $yDrain {1}
strap XMBDS $ySource {0}
strap XMBDS $yDrain {1}
strap XM8S $ySource {0 2 4 6 8}
strap XM8S $yDrain {1 3 5 7}
strap XMCTS $ySource {0 2}
strap XMCTS $yDrain {1}

# sources drop to the substrate tie below
foreach {name k} {XMTS 0 XMTS 10 XM7S 0 XM7S 8 XMC6S 0 XMBDS 0 XM8S 0 XM8S 8 XMCTS 0 XMCTS 2} {
    set x [col $name $k]
    vwire metal2 $x $ySource $yT0
    rect via1 [expr {$x-0.1}] [expr {$yT0-0.1}] [expr {$x+0.1}] [expr {$yT0+0.1}]
}

foreach name {XMTS XM7S XMC6S XMBDS XM8S XMCTS XMOFF6 XMBOFF} {padfill $name -1}

# the two 0.5 um clamps have room for one via a column
foreach name {XMOFF6 XMBOFF} {
    colvia $name 0 $yA
    colvia $name 1 $yA
    set x [col $name 0]
    rect metal2 [expr {$x-0.11}] [expr {$yT0-0.2}] [expr {$x+0.11}] [expr {$yA+0.2}]
    rect via1 [expr {$x-0.1}] [expr {$yT0-0.1}] [expr {$x+0.1}] [expr {$yT0+0.1}]
}
set x [col XMOFF6 1]
rect metal2 [expr {$x-0.11}] [expr {$yA-0.2}] [expr {$x+0.11}] 8.1
hwire metal2 7.9 $x $xNC
stack $xNC 7.9 2 3
set x [col XMBOFF 1]
rect metal2 [expr {$x-0.11}] [expr {$yA-0.2}] [expr {$x+0.11}] 7.4
hwire metal2 7.2 $x $xIB
stack $xIB 7.2 2 3

# switch gates: PDB line, and PD for the two clamps
set yLine [expr {$yA + 2.8}]
foreach name {XMTS XM7S XMC6S XMBDS XM8S XMCTS} {
    lassign $::mos($name) x y w l nf
    gatebar $name 1 0 [expr {$nf-1}] [expr {$yLine + 0.2}]
}
hwire metal1 $yLine [col XMTS 0] [col XMCTS 2]
gatebar XMOFF6 1 0 0 [expr {$yLine + 0.2}]
gatebar XMBOFF 1 0 0 [expr {$yLine + 0.2}]
hwire metal1 $yLine [gate XMOFF6 0] $xPD
stack $xPD $yLine 1 3
set x [expr {[col XMCTS 2] - 0.1}]
stack $x $yLine 1 2
vwire metal2 $x $yLine 8.6
hwire metal2 8.6 $x $xPDB
stack $xPDB 8.6 2 3

# row A drains up to row B and row C
set yS [expr {$yB - 0.6}]
stack -14 $yDrain 2 3
vwire metal3 -14 $yDrain [expr {$yC + 0.75}]
stack -8 $yDrain 2 3
vwire metal3 -8 $yDrain $yS
stack 8 $yDrain 2 3
vwire metal3 8 $yDrain $yS
stack [col XMC6S 1] $yDrain 2 3
vwire metal3 [col XMC6S 1] $yDrain $yS
stack [col XMBDS 1] $yDrain 2 3
vwire metal3 [col XMBDS 1] $yDrain [expr {$yC - 1.5}]
stack 13 $yDrain 2 3
vwire metal3 13 $yDrain [expr {$yC - 0.75}]

# output sinks and their CMFB diode, row B
mos XM7 sg13_lv_nmos 4 0.5 8 -8 $yB
mos XMC6 sg13_lv_nmos 4 0.5 1 0 $yB
mos XM8 sg13_lv_nmos 4 0.5 8 8 $yB
foreach name {XM7 XMC6 XM8} {padfill $name -1}
strap XM7 $yS {0 2 4 6 8}
strap XM7 [expr {$yB + 0.6}] {1 3 5 7} $xOUTP
strap XM8 $yS {0 2 4 6 8}
strap XM8 [expr {$yB + 0.6}] {1 3 5 7} {} $xOUTN
stack -8 $yS 2 3
stack 8 $yS 2 3
strap XMC6 $yS {0}
stack [col XMC6 0] $yS 2 3
stack $xOUTP [expr {$yB + 0.6}] 2 3
stack $xOUTN [expr {$yB + 0.6}] 2 3

set yLine [expr {$yB + 2.8}]
foreach name {XM7 XMC6 XM8} {
    lassign $::mos($name) x y w l nf
    gatebar $name 1 0 [expr {$nf-1}] [expr {$yLine + 0.2}]
}
hwire metal1 $yLine [col XM7 0] $xNC
stack $xNC $yLine 1 3
set x [col XMC6 1]
strap XMC6 [expr {$yB + 0.6}] {1}
vwire metal2 $x [expr {$yB + 0.6}] $yLine
rect via1 [expr {$x-0.1}] [expr {$yLine-0.1}] [expr {$x+0.1}] [expr {$yLine+0.1}]

# bias mirror, row C: XMBD in the middle, XMCT beside it, XMT split around them
set islands {
    MT1 2 -11.19 {TAIL TS TAIL}
    MT2 2 -7.53 {TAIL TS TAIL}
    MT3 1 -4.56 {TAIL TS}
    MCT1 1 -2.28 {CT CTS}
    MBD 1 0 {IB NBS}
    MCT2 1 2.28 {CTS CT}
    MT4 1 4.56 {TS TAIL}
    MT5 2 7.53 {TAIL TS TAIL}
    MT6 2 11.19 {TAIL TS TAIL}
}
set level(TAIL) [expr {$yC + 1.5}]
set level(TS) [expr {$yC + 0.75}]
set level(CT) $yC
set level(CTS) [expr {$yC - 0.75}]
set level(IB) [expr {$yC - 1.5}]
set level(NBS) [expr {$yC - 1.5}]
foreach {name nf x nets} $islands {
    mos $name sg13_lv_nmos 4 1 $nf $x $yC
    set k 0
    foreach net $nets {
        colvia $name $k $level($net)
        lappend columns($net) [col $name $k]
        incr k
    }
    gatebar $name 1 0 [expr {$nf-1}] [expr {$yC + 3.0}]
}
hwire metal2 $level(TAIL) [lindex [lsort -real $columns(TAIL)] 0] [lindex [lsort -real $columns(TAIL)] end]
hwire metal2 $level(TS) -14 [lindex [lsort -real $columns(TS)] end]
hwire metal2 $level(CT) -12 [lindex [lsort -real $columns(CT)] end]
hwire metal2 $level(CTS) [lindex [lsort -real $columns(CTS)] 0] 13
hwire metal2 $level(IB) [col MBD 0] [col MBD 0]
hwire metal2 $level(NBS) [col MBD 1] [col MBD 1]
stack -14 $level(TS) 2 3
stack 13 $level(CTS) 2 3
stack [col MBD 1] $level(NBS) 2 3
stack [col MBD 0] $level(IB) 2 3
vwire metal3 [col MBD 0] $level(IB) [expr {$yC + 2.8}]
stack [col MBD 0] [expr {$yC + 2.8}] 1 3
hwire metal1 [expr {$yC + 2.8}] [col MT1 0] $xIB
stack $xIB [expr {$yC + 2.8}] 1 3
vwire metal3 $xIB 7.2 [expr {$yC + 2.8}]
stack -12 $level(CT) 2 3
vwire metal3 -12 $level(CT) $yE

# tail current up to both rows of the pair
foreach x {-1.38 1.38} {
    stack $x $level(TAIL) 2 3
    vwire metal3 $x $level(TAIL) $yE
    stack $x $yD 2 3
    stack $x $yE 2 3
}

# input pair: two rows, ABBA over BAAB, with a dummy at each end.
# A dummy has its gate on its own source and drain net, because LVS drops only fully shorted devices.
mos XM12D sg13_lv_nmos 10 1 6 0 $yD
mos XM12E sg13_lv_nmos 10 1 6 0 $yE
strap XM12D [expr {$yD + 2.5}] {0 1 5 6} -4.6
strap XM12D $yD {2 4}
strap XM12D [expr {$yD - 2.5}] {3} {} 4.6
strap XM12E [expr {$yE + 2.5}] {3} -4.6
strap XM12E $yE {2 4}
strap XM12E [expr {$yE - 2.5}] {0 1 5 6} {} 4.6
foreach k {1 4} {set yv [gatevia XM12D 1 $k]}
hwire metal2 $yv -5.6 [gate XM12D 4]
foreach k {2 3} {set yv [gatevia XM12D -1 $k]}
hwire metal2 $yv [gate XM12D 2] 5.6
foreach k {2 3} {set yv [gatevia XM12E 1 $k]}
hwire metal2 $yv -5.6 [gate XM12E 3]
foreach k {1 4} {set yv [gatevia XM12E -1 $k]}
hwire metal2 $yv [gate XM12E 1] 5.6
foreach {k side} {0 -1 5 1} {
    foreach {name yStrap} [list XM12D [expr {$yD + 2.5}] XM12E [expr {$yE - 2.5}]] {
        set x [gate $name $k]
        set yv [gatevia $name $side $k]
        stack $x $yv 2 3
        vwire metal3 $x $yv $yStrap
        stack $x $yStrap 2 3
    }
}
set yInP1 [expr {$yD + 5.34}]
set yInP2 [expr {$yE + 5.34}]
set yInN1 [expr {$yD - 5.34}]
set yInN2 [expr {$yE - 5.34}]
stack -5.6 $yInP1 2 3
stack -5.6 $yInP2 2 3
vwire metal3 -5.6 $yInP1 $yInP2
stack 5.6 $yInN1 2 3
stack 5.6 $yInN2 2 3
vwire metal3 5.6 $yInN1 $yInN2

# drains of the pair up to the cascodes
foreach {x y1} [list -4.6 [expr {$yD + 2.5}] 4.6 [expr {$yD - 2.5}]] {
    stack $x $y1 2 3
    vwire metal3 $x $y1 [expr {$yF + ($x < 0 ? 1 : -1)}]
}
stack -4.6 [expr {$yE + 2.5}] 2 3
stack 4.6 [expr {$yE - 2.5}] 2 3
stack -4.6 [expr {$yF + 1}] 2 3
stack 4.6 [expr {$yF - 1}] 2 3

# CMFB input pair beside the main pair
mos XMC12 sg13_lv_nmos 10 1 2 -12 $yE
strap XMC12 [expr {$yE + 2.5}] {0} $xDC1
strap XMC12 $yE {1}
strap XMC12 [expr {$yE - 2.5}] {2} $xDC2
stack -12 $yE 2 3
stack $xDC1 [expr {$yE + 2.5}] 2 3
stack $xDC2 [expr {$yE - 2.5}] 2 3
set yv [gatevia XMC12 1 0]
hwire metal2 $yv $xSENSE [gate XMC12 0]
stack $xSENSE $yv 2 3
set yv [gatevia XMC12 -1 1]
hwire metal2 $yv -25.6 [gate XMC12 1]
set yVCM $yv

# cascodes, A B B A with the B pair sharing one island
mos XM1CA sg13_lv_nmos 10 0.5 2 -3.54 $yF
mos XM2C sg13_lv_nmos 10 0.5 4 0 $yF
mos XM1CB sg13_lv_nmos 10 0.5 2 3.54 $yF
foreach name {XM1CA XM2C XM1CB} {padfill $name -1}
foreach k {0 2} {colvia XM1CA $k [expr {$yF + 3}]; colvia XM1CB $k [expr {$yF + 3}]}
hwire metal2 [expr {$yF + 3}] $xD1N [col XM1CB 2]
colvia XM1CA 1 [expr {$yF + 1}]
colvia XM1CB 1 [expr {$yF + 1}]
hwire metal2 [expr {$yF + 1}] -4.6 [col XM1CB 1]
strap XM2C [expr {$yF - 1}] {1 3} {} 4.6
strap XM2C [expr {$yF - 3}] {0 2 4} {} $xD1P
stack $xD1N [expr {$yF + 3}] 2 3
stack $xD1P [expr {$yF - 3}] 2 3
foreach name {XM1CA XM2C XM1CB} {
    lassign $::mos($name) x y w l nf
    gatebar $name 1 0 [expr {$nf-1}] [expr {$yF + 5.6}]
}
hwire metal1 [expr {$yF + 5.45}] [gate XM1CA 0] $xVBC 0.3
stack $xVBC [expr {$yF + 5.45}] 1 3

# substrate ties. The row between the pair's two rows keeps every part of
# N+Activ within 20 um of a tie (LU.b): rows T1 and T2 alone leave the lower
# half of the pair's upper row up to 22 um from both.
foreach y [list $yT0 $yT1 $yTP $yT2] {
    ptie -24.6 [expr {$y == $yT0 ? 21.0 : 24.6}] $y
    stack [expr {-$xVSS}] $y 1 3
    stack $xVSS $y 1 3
}
rect metal1 20.9 [expr {$yT0-0.25}] 24.6 [expr {$yT0+0.25}]
vwire metal3 [expr {-$xVSS}] $yT0 $yT2
vwire metal3 $xVSS $yT0 $yT2

# n-well and its ties
set tieRows [list $yN0 [expr {$yG + 5.5}] [expr {$yH + 5.5}] [expr {$yI + 5.5}] [expr {$yJ + 5.5}] [expr {$yK + 3.5}]]
rect nwell -25.8 [expr {$yN0 - 0.8}] 25.8 [expr {$yL + 2.1}]
foreach y $tieRows {
    ntie -25.4 25.4 $y
    stack [expr {-$xVDD}] $y 1 3
    stack $xVDD $y 1 3
}
vwire metal3 [expr {-$xVDD}] $yN0 [lindex $tieRows end]

# first-stage loads, two rows of six two-finger units with end dummies
proc loadrow {name y units tieBelow} {
    mos $name sg13_lv_pmos 8 2 14 0 $y
    set drains(A) {}
    set drains(B) {}
    set i 0
    foreach unit $units {
        lappend drains($unit) [expr {2*$i + 2}]
        incr i
    }
    strap $name [expr {$y + 2.4}] {0 1 3 5 7 9 11 13 14} [expr {-$::xVDD}] $::xVDD
    strap $name $y $drains(A) $::xD1N
    strap $name [expr {$y - 2.4}] $drains(B) {} $::xD1P
    stack [expr {-$::xVDD}] [expr {$y + 2.4}] 2 3
    stack $::xVDD [expr {$y + 2.4}] 2 3
    stack $::xD1N $y 2 3
    stack $::xD1P [expr {$y - 2.4}] 2 3
    gatebar $name 1 1 12 [expr {$y + 4.9}]
    hwire metal1 [expr {$y + 4.75}] [gate $name 1] $::xCMB 0.3
    stack $::xCMB [expr {$y + 4.75}] 1 3
    gatebar $name -1 0 0 [expr {$tieBelow + 0.2}]
    gatebar $name -1 13 13 [expr {$tieBelow + 0.2}]
}
loadrow XM34G $yG {A B B A A B} $yN0
loadrow XM34H $yH {B A A B B A} [lindex $tieRows 1]

# output devices, two rows of twelve two-finger units with end dummies
proc outputrow {name y units tieBelow} {
    mos $name sg13_lv_pmos 8 1 26 0 $y
    set drains(A) {}
    set drains(B) {}
    set i 0
    foreach unit $units {
        set k [expr {2*$i + 1}]
        lappend drains($unit) [expr {$k + 1}]
        if {$unit eq "A"} {
            set yTop [gatevia $name 1 $k]
            gatevia $name 1 [expr {$k + 1}]
        } else {
            set yBottom [gatevia $name -1 $k]
            gatevia $name -1 [expr {$k + 1}]
        }
        incr i
    }
    hwire metal2 $yTop $::xD1N [gate $name 24]
    hwire metal2 $yBottom [gate $name 1] $::xD1P
    stack $::xD1N $yTop 2 3
    stack $::xD1P $yBottom 2 3
    set vdd {0 26}
    for {set k 1} {$k < 26} {incr k 2} {lappend vdd $k}
    strap $name [expr {$y + 2.4}] $vdd [expr {-$::xVDD}] $::xVDD
    strap $name $y $drains(A) $::xOUTP
    strap $name [expr {$y - 2.4}] $drains(B) {} $::xOUTN
    stack [expr {-$::xVDD}] [expr {$y + 2.4}] 2 3
    stack $::xVDD [expr {$y + 2.4}] 2 3
    stack $::xOUTP $y 2 3
    stack $::xOUTN [expr {$y - 2.4}] 2 3
    gatebar $name -1 0 0 [expr {$tieBelow + 0.2}]
    gatebar $name -1 25 25 [expr {$tieBelow + 0.2}]
}
outputrow XM56I $yI {A B B A A B B A A B B A} [lindex $tieRows 2]
outputrow XM56J $yJ {B A A B B A A B B A A B} [lindex $tieRows 3]

# CMFB loads, row K
mos XMC3 sg13_lv_pmos 4 0.5 1 -2.5 $yK
mos XMC5 sg13_lv_pmos 4 0.5 2 0 $yK
mos XMC4 sg13_lv_pmos 4 0.5 1 2.5 $yK
foreach name {XMC3 XMC5 XMC4} {padfill $name -1}
colvia XMC3 0 [expr {$yK + 0.4}]
colvia XMC5 0 [expr {$yK + 0.4}]
colvia XMC5 2 [expr {$yK + 0.4}]
colvia XMC4 1 [expr {$yK + 0.4}]
hwire metal2 [expr {$yK + 0.4}] [expr {-$xVDD}] $xVDD
stack [expr {-$xVDD}] [expr {$yK + 0.4}] 2 3
stack $xVDD [expr {$yK + 0.4}] 2 3
strap XMC5 [expr {$yK - 0.4}] {1} {} $xNC
stack $xNC [expr {$yK - 0.4}] 2 3
strap XMC4 [expr {$yK - 1.2}] {0} $xDC2
stack $xDC2 [expr {$yK - 1.2}] 2 3
set yLine [expr {$yK + 2.8}]
gatebar XMC3 1 0 0 [expr {$yLine + 0.2}]
gatebar XMC5 1 0 1 [expr {$yLine + 0.2}]
gatebar XMC4 1 0 0 [expr {$yLine + 0.2}]
hwire metal1 $yLine $xDC1 [gate XMC5 1]
stack $xDC1 $yLine 1 3
set x [col XMC3 1]
strap XMC3 [expr {$yK + 1.2}] {1}
vwire metal2 $x [expr {$yK + 1.2}] $yLine
rect via1 [expr {$x-0.1}] [expr {$yLine-0.1}] [expr {$x+0.1}] [expr {$yLine+0.1}]
set x [col XMC4 0]
stack $x [expr {$yK - 1.2}] 2 3
vwire metal3 $x [expr {$yK - 1.2}] $yLine
stack $x $yLine 1 3
rect metal1 [expr {$x-0.2}] [expr {$yLine-0.2}] [expr {[gate XMC4 0]+0.23}] [expr {$yLine+0.2}]

# power-down clamps and the cascode-bias switch, row L
set tieL [lindex $tieRows end]
set clamps {
    XMBCS 1 -9.5 VBT 120.7
    XMOFF3 1 -7 CMB 117.2
    XMOFF1 1 -4.5 D1N 117.9
    XMOFF4 0.5 -2 DC1 118.6
    XMOFF5 0.5 2 DC2 119.3
    XMOFF2 1 4.5 D1P 120.0
}
foreach {name w x net track} $clamps {
    mos $name sg13_lv_pmos $w 0.13 1 $x $yL
    padfill $name -1
    colvia $name 0 $yL
    colvia $name 1 $yL
    set xs [col $name 0]
    rect metal2 [expr {$xs-0.11}] [expr {$tieL-0.2}] [expr {$xs+0.11}] [expr {$yL+0.2}]
    rect via1 [expr {$xs-0.1}] [expr {$tieL-0.1}] [expr {$xs+0.1}] [expr {$tieL+0.1}]
    set xd [col $name 1]
    rect metal2 [expr {$xd-0.11}] [expr {$yL-0.35}] [expr {$xd+0.11}] [expr {$yL+0.35}]
    rect via2 [expr {$xd-0.1}] [expr {$yL-0.1}] [expr {$xd+0.1}] [expr {$yL+0.1}]
    rect metal3 [expr {$xd-0.11}] [expr {$yL-0.2}] [expr {$xd+0.11}] $track
    stack $xd $track 3 4
    set trackOf($net) $track
    set drainOf($net) $xd
}
foreach name {XMOFF3 XMOFF1 XMOFF4 XMOFF5 XMOFF2} {gatebar $name 1 0 0 [expr {$yL + 1.5}]}
hwire metal1 [expr {$yL + 1.3}] [gate XMOFF3 0] $xPDB
stack $xPDB [expr {$yL + 1.3}] 1 3
set yv [gatevia XMBCS 1 0]
vwire metal2 [gate XMBCS 0] $yv [expr {$yL + 1.9}]
hwire metal2 [expr {$yL + 1.9}] [gate XMBCS 0] $xPD
stack $xPD [expr {$yL + 1.9}] 2 3
foreach {net x} [list CMB $xCMB D1N $xD1N DC1 $xDC1 DC2 $xDC2 D1P $xD1P] {
    hwire metal4 $trackOf($net) $drainOf($net) $x
    stack $x $trackOf($net) 3 4
}

# inverter for PDB, from the kit's cell
box values 21.3 0 21.3 0
getcell sg13g2_inv_1 child 0 0 parent 21.3 0
identify XPDINV
rect via1 21.67 1.585 21.87 1.785
stack 21.77 1.685 2 3
rect via1 22.17 2.5 22.37 2.7
rect metal2 22.07 2.4 22.9 2.8
stack $xPDB 2.6 2 3
rect metal1 22.7 3.58 [expr {$xVDD + 0.2}] 3.98
stack $xVDD 3.78 1 3

# trunks
vwire metal3 $xPD 1.685 [expr {$yL + 1.9}]
vwire metal3 $xPDB 2.6 [expr {$yL + 1.3}]
vwire metal3 $xNC 7.9 [expr {$yK - 0.4}]
vwire metal3 $xVDD 3.78 [lindex $tieRows end]
vwire metal3 $xOUTP [expr {$yB + 0.6}] $yJ
vwire metal3 $xOUTN [expr {$yB + 0.6}] [expr {$yJ - 2.4}]
vwire metal3 $xDC1 [expr {$yE + 2.5}] $trackOf(DC1)
vwire metal3 $xDC2 [expr {$yE - 2.5}] $trackOf(DC2)
vwire metal3 $xD1N [expr {$yF + 3}] $trackOf(D1N)
vwire metal3 $xD1P [expr {$yF - 3}] $trackOf(D1P)

# poly resistors: straight bars in series, both ends at the same side.
# Bars are sized to the schematic's length with 2 w + 0.18 um added for every bend.
proc resistor {name w bar n x y ends} {
    set cell [generate rppd w $w l $bar nx $n bar 0 guard 0 vias 0]
    place $name $cell $x $y
    set pitch [expr {$w + 0.48}]
    set head [expr {$bar/2.0 + 0.28}]
    set half [expr {$w/2.0 - 0.02}]
    set xs {}
    for {set k 0} {$k < $n} {incr k} {lappend xs [expr {$x + ($k - ($n-1)/2.0)*$pitch}]}
    set far [expr {$ends eq "top" ? -1 : 1}]
    for {set k 0} {$k < $n} {incr k} {
        foreach side {1 -1} {
            set yh [expr {$y + $side*$head}]
            rect metal1 [expr {[lindex $xs $k]-$half}] [expr {$yh-0.15}] [expr {[lindex $xs $k]+$half}] [expr {$yh+0.15}]
        }
    }
    for {set k 0} {$k < $n-1} {incr k} {
        set side [expr {$k % 2 == 0 ? $far : -$far}]
        set yh [expr {$y + $side*$head}]
        rect metal1 [lindex $xs $k] [expr {$yh-0.15}] [lindex $xs [expr {$k+1}]] [expr {$yh+0.15}]
    }
    set yEnd [expr {$y - $far*$head}]
    return [list [lindex $xs 0] [lindex $xs end] $yEnd]
}

# top plate of a MIM cap down to metal $to
proc topstack {x y to} {
    rect metal6 [expr {$x-0.9}] [expr {$y-0.9}] [expr {$x+0.9}] [expr {$y+0.9}]
    rect metal5 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    stack $x $y $to 5
}

proc mim {name w l x y} {
    place $name [generate cap_cmim w $w l $l] $x $y
}

# channel tracks on metal4 between the core and the passives
# CMB is kept away from SENSE and the outputs by a VSSA track: 20 fF from SENSE to CMB
# turned the CMFB loop positive at ss_m40 and ff_m40.
set ySENSE 58.6
set yShield 59.4
set yCMBT 60.2
set yD1 61.0
set yOUT 61.8
hwire metal4 $ySENSE -57.5 57.5
hwire metal4 $yShield -76.2 76.2
stack [expr {-$xVSS}] $yShield 3 4
stack $xVSS $yShield 3 4
hwire metal4 $yCMBT -74.72 74.72
hwire metal4 $yD1 -69.0 $xD1N
hwire metal4 $yD1 $xD1P 69.0
hwire metal4 $yOUT -28.65 $xOUTP
hwire metal4 $yOUT $xOUTN 28.65
vwire metal3 $xSENSE [expr {$yE + 5.34}] $ySENSE
vwire metal3 $xCMB $yCMBT $trackOf(CMB)
foreach {x y} [list $xSENSE $ySENSE $xCMB $yCMBT $xD1N $yD1 $xOUTP $yOUT $xD1P $yD1 $xOUTN $yOUT] {
    stack $x $y 3 4
}

# both halves of the passives, the right one mirrored
foreach {s half} {-1 P 1 N} {
    # output sense and first-stage common-mode resistors
    set ends [resistor XRS$half 0.5 50.078 8 [expr {$s*31.23}] 31.2 top]
    lassign $ends x0 x1 yh
    set xOut [expr {$s < 0 ? $x1 : $x0}]
    set xSense [expr {$s < 0 ? $x0 : $x1}]
    stack $xOut $yh 1 3
    vwire metal3 $xOut $yh $yOUT
    stack $xOut $yOUT 3 4
    stack $xSense $yh 1 3
    vwire metal3 $xSense $yh $ySENSE
    stack $xSense $ySENSE 3 4

    set ends [resistor XRB$half 0.5 49.15 40 [expr {$s*55.61}] 31.2 top]
    lassign $ends x0 x1 yh
    set xD [expr {$s < 0 ? $x1 : $x0}]
    set xC [expr {$s < 0 ? $x0 : $x1}]
    stack $xD $yh 1 3
    vwire metal3 $xD $yh $yD1
    stack $xD $yD1 3 4
    stack $xC $yh 1 3
    vwire metal3 $xC $yh $yCMBT
    stack $xC $yCMBT 3 4

    # Miller cap with its zero resistor above it
    mim XCC$half 30 30 [expr {$s*42.25}] 79.6
    stack [expr {$s*28.65}] 62.9 3 5
    rect metal5 [expr {$s*27.65}] 62.4 [expr {$s*29.65}] 64.5
    vwire metal3 [expr {$s*28.65}] 62.9 $yOUT
    stack [expr {$s*28.65}] $yOUT 3 4
    resistor XRZ$half 1 4.4 1 [expr {$s*42.25}] 99.0 top
    set yLow [expr {99.0 - 2.48}]
    set yHigh [expr {99.0 + 2.48}]
    stack [expr {$s*27.0}] $yD1 3 4
    vwire metal3 [expr {$s*27.0}] $yD1 $yLow
    stack [expr {$s*27.0}] $yLow 2 3
    hwire metal2 $yLow [expr {$s*27.0}] [expr {$s*42.25}]
    stack [expr {$s*42.25}] $yLow 1 2
    rect metal6 [expr {$s*36.65}] 90 [expr {$s*38.65}] 103.9
    topstack [expr {$s*37.65}] 103.0 1
    hwire metal1 103.0 [expr {$s*37.65}] [expr {$s*42.25}]
    vwire metal1 [expr {$s*42.25}] $yHigh 103.0

    # first-stage common-mode cap
    mim XCB$half 16 25 [expr {$s*68.1}] 78.1
    rect metal6 [expr {$s*68.0}] 62.0 [expr {$s*70.0}] 66.5
    topstack [expr {$s*69.0}] 62.6 3
    vwire metal3 [expr {$s*69.0}] 62.6 $yD1
    stack [expr {$s*69.0}] $yD1 3 4
    rect metal5 [expr {$s*74.22}] 63.3 [expr {$s*75.22}] 65.5
    stack [expr {$s*74.72}] 63.8 3 5
    vwire metal3 [expr {$s*74.72}] 63.8 $yCMBT

    # output sense cap above it
    # Its top plate lands on the Miller cap's bottom plate (the output), and SENSE
    # drops along that plate's edge, to keep both away from the CMB plate.
    mim XCS$half 8 8 [expr {$s*68.1}] 97.8
    rect metal6 [expr {$s*49.1}] 96.8 [expr {$s*65.0}] 98.8
    topstack [expr {$s*50.0}] 97.8 5
    rect metal5 [expr {$s*49.5}] 94.5 [expr {$s*50.5}] 98.3
    rect metal5 [expr {$s*57.3}] 97.3 [expr {$s*64.0}] 98.3
    stack [expr {$s*57.5}] 97.8 3 5
    vwire metal3 [expr {$s*57.5}] 97.8 $ySENSE
    stack [expr {$s*57.5}] $ySENSE 3 4
}

# cascode bias divider and its cap, above the core
set ends [resistor XRBT 0.5 24.59 14 -17.13 135.175 bottom]
lassign $ends xVBT xTop yh
set ends [resistor XRBB 0.5 24.777 34 6.39 135.2685 bottom]
lassign $ends xBottom xGround yh
rect metal1 $xTop [expr {$yh-0.15}] $xBottom [expr {$yh+0.15}]
set yVBT $trackOf(VBT)
hwire metal4 $yVBT $drainOf(VBT) $xVBT
stack $xVBT $yVBT 3 4
vwire metal3 $xVBT $yVBT $yh
stack $xVBT $yh 1 3
set xMid [expr {($xTop + $xBottom)/2.0}]
stack $xMid $yh 1 4
hwire metal4 $yh $xMid 28.0
stack $xVBC $yh 3 4
vwire metal3 $xVBC [expr {$yF + 5.45}] $yh
stack $xGround $yh 1 2
hwire metal2 $yh $xGround $xVSS
stack $xVSS $yh 2 3
vwire metal3 $xVSS $yT2 $yh
mim XCBC 18.3 18.3 36.0 132.9
rect metal6 27.0 120.1 29.0 124.5
topstack 28.0 121.0 4
vwire metal4 28.0 121.0 $yh
rect metal5 44.0 121.1 46.0 123.5
stack 45.0 121.6 3 5
hwire metal3 121.6 $xVSS 45.0

# ports
pin VSSA metal3 [expr {$xVSS-0.2}] 30 [expr {$xVSS+0.2}] 31
pin VDDA metal3 [expr {-$xVDD-0.2}] 90 [expr {-$xVDD+0.2}] 91
pin IB metal3 [expr {$xIB-0.2}] 12 [expr {$xIB+0.2}] 13
pin PD metal3 [expr {$xPD-0.2}] 30 [expr {$xPD+0.2}] 31
pin INP metal3 -5.8 35 -5.4 36
pin INN metal3 5.4 35 5.8 36
pin OUTP metal3 [expr {$xOUTP-0.2}] 80 [expr {$xOUTP+0.2}] 81
pin OUTN metal3 [expr {$xOUTN-0.2}] 80 [expr {$xOUTN+0.2}] 81
pin VCM metal2 -25.8 [expr {$yVCM-0.2}] -25.4 [expr {$yVCM+0.2}]

# Magic leaves EXTBlock (111/0) out of rppd, so it is added to the GDS afterwards
select top cell
file mkdir build/layout
gds write build/layout/ota1.gds
exec klayout -zz -r layout/extblock.py -rd gds=build/layout/ota1.gds
quit -noprompt
