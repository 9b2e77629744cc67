# ----------------------------------------------------------------------------
# capwake_core.tcl    Layout of the charge-transfer core
# ----------------------------------------------------------------------------

drc off
crashbackups stop

# ----------------------------------------------------------------------------
# Drawing helpers, in um
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# Via1 to Via4: one cut with 0.4 um pads, which meet the end-of-line rules
proc via {cut x y} {
    array set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach metal $metals($cut) { rect $metal [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
    rect $cut [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
proc stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} { via via$k $x $y }
}

# TopVia1 and TopVia2 need larger pads, so they are stepped aside from the
# vias below them rather than stacked
proc topvia {x y} {
    rect m5   [expr {$x-0.45}] [expr {$y-0.45}] [expr {$x+0.45}] [expr {$y+0.45}]
    rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    rect m6   [expr {$x-0.9}]  [expr {$y-0.9}]  [expr {$x+0.9}]  [expr {$y+0.9}]
}
proc topvia2 {x y} {
    rect m6   [expr {$x-1.1}]  [expr {$y-1.1}]  [expr {$x+1.1}]  [expr {$y+1.1}]
    rect via6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
    rect m7   [expr {$x-1.1}]  [expr {$y-1.1}]  [expr {$x+1.1}]  [expr {$y+1.1}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# kit device with its lower left corner at x y
proc place {type name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}
proc flip {name} { select cell $name; upsidedown; select clear }
proc bounds {name} { select cell $name; set b [box values]; select clear; return $b }
proc at {name label} {
    findlabel $name/$label
    lassign [box values] x y
    return [list [expr {round($x*200)/200.0}] [expr {round($y*200)/200.0}]]
}

# source and drain columns, left to right; drains sit on the even ones
proc columns {name nf} {
    if {$nf == 1} {set first D; set second S} else {set first D0; set second S1}
    lassign [at $name $first] x0
    set pitch [expr {[lindex [at $name $second] 0] - $x0}]
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x0 + $k*$pitch}] }
    return $xs
}
proc drains {dev nf y} {
    set k 0
    foreach x [columns $dev $nf] { if {$k % 2 == 0} {via via1 $x $y}; incr k }
}
proc sources_to {dev nf yrail {all 0}} {
    lassign [at $dev [expr {$nf == 1 ? "D" : "D0"}]] - yc
    set k 0
    foreach x [columns $dev $nf] {
        if {$all || $k % 2 == 1} { rect m1 [expr {$x-0.13}] $yrail [expr {$x+0.13}] $yc }
        incr k
    }
}

# gate contact to a wiring line, in Metal1, with the via on the line
proc gate_to {dev yline} {
    lassign [at $dev G] x y
    if {$yline > $y} {set y [expr {$y-0.08}]} else {set y [expr {$y+0.08}]}
    rect m1 [expr {$x-0.15}] $y [expr {$x+0.15}] $yline
    via via1 $x $yline
}

# dummy gate taken past the device and down to its rail
proc tie_gate {dev side yup yrail} {
    lassign [at $dev G] x y
    rect m1 [expr {$x-0.15}] [expr {$y-0.08}] [expr {$x+0.15}] $yup
    lassign [bounds $dev] x1 - x2 -
    set xo [expr {$side eq "left" ? $x1 - 0.45 : $x2 + 0.45}]
    hwire m1 $yup $x $xo 0.3
    vwire m1 $xo $yrail $yup 0.3
}

# substrate or well tie strip
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {set diff hvpsd; set cont hvpsc} else {set diff hvnsd; set cont hvnsc}
    rect $diff $x1 [expr {$y-0.18}] $x2 [expr {$y+0.18}]
    rect $cont [expr {$x1+0.1}] [expr {$y-0.08}] [expr {$x2-0.1}] [expr {$y+0.08}]
    hwire m1 $y $x1 $x2 0.36
}

# ----------------------------------------------------------------------------
# cmos_switch: NMOS row, gate channel, PMOS row turned to face it
# ----------------------------------------------------------------------------

load cmos_switch -silent
set options {l 0.6 viasrc 0 viadrn 0 viagate 0 botc 0}
place sg13_hv_nmos mnda 0.0 0.0 w 2 {*}$options
place sg13_hv_nmos mn   1.8 0.0 w 4 {*}$options
place sg13_hv_nmos mndb 3.6 0.0 w 2 {*}$options

# a and b straps on Metal2, half-size dummies on their own sides
set yn [expr {[lindex [at mnda D] 1] - 1.0}]
set ya [expr {$yn + 0.55}]
set yb [expr {$yn + 1.45}]
foreach {dev nets} {mnda {a a} mn {a b} mndb {b b}} {
    foreach x [columns $dev 1] net $nets { via via1 $x [set y$net] }
}
hwire m2 $ya -1.0 [lindex [columns mn 1] 0]
hwire m2 $yb [lindex [columns mn 1] 1] 5.7
set yvss [expr {$yn - 0.9}]
tap p -0.4 5.1 $yvss

# gate channel: on, onb, on; the PMOS gates reach it from above
set yon1 [expr {$yn + 5.3}]
set yonb [expr {$yon1 + 0.8}]
set yon2 [expr {$yonb + 0.8}]
foreach y [list $yon1 $yonb $yon2] { hwire m2 $y -0.6 5.4 }
foreach {dev y} [list mnda $yonb mn $yon1 mndb $yonb] { gate_to $dev $y }
vwire m1 -0.6 $yon1 $yon2
via via1 -0.6 $yon1
via via1 -0.6 $yon2

set options {l 0.5 viasrc 0 viadrn 0 viagate 0 botc 0}
set yp [expr {$yon2 + 0.6}]
place sg13_hv_pmos mpda -0.4 $yp w 4 {*}$options
place sg13_hv_pmos mp    1.6 $yp w 8 {*}$options
place sg13_hv_pmos mpdb  3.6 $yp w 4 {*}$options
foreach dev {mpda mp mpdb} { flip $dev }
foreach {dev y} [list mpda $yon2 mp $yonb mpdb $yon2] { gate_to $dev $y }

set yap [expr {[lindex [at mp G] 1] + 1.4}]
set ybp [expr {$yap + 1.6}]
foreach {dev nets} {mpda {a a} mp {a b} mpdb {b b}} {
    foreach x [columns $dev 1] net $nets { via via1 $x [set y${net}p] }
}
hwire m2 $yap -1.0 [lindex [columns mp 1] 0]
hwire m2 $ybp [lindex [columns mp 1] 1] 5.7
set yavdd [expr {[lindex [bounds mp] 3] + 0.3}]
rect nwell -1.4 $yp 6.1 [expr {$yavdd + 0.8}]
tap n -0.4 5.1 $yavdd

# terminals leave at the top on Metal3
set ytop [expr {$yavdd + 1.2}]
foreach {x net y} [list -1.0 a $ya 5.7 b $yb 0.8 on $yon1 3.8 onb $yonb] {
    via via2 $x $y
    vwire m3 $x $y $ytop
    pin $net m3 $x [expr {$ytop - 0.3}]
}
foreach {x net} {-1.0 a 5.7 b} { via via2 $x [set y${net}p] }
foreach {x net y} [list 1.8 vss $yvss 2.8 avdd $yavdd] {
    stack $x $y 1 3
    vwire m3 $x $y $ytop
    pin $net m3 $x [expr {$ytop - 0.3}]
}
save cmos_switch

# ----------------------------------------------------------------------------
# plate_switch: S3 with its dummy below, S1 with its dummy above, the sleep
# parks of ref, sense and exc to the right of S3
# ----------------------------------------------------------------------------

load plate_switch -silent
set options {l 0.6 viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1}
place sg13_hv_nmos s3  0.0 0.0 w 1 nf 2 {*}$options
place sg13_hv_nmos s3d 2.8 0.0 w 1 nf 1 {*}$options
lassign [at s3 D0] - yref
drains s3 2 $yref
foreach x [columns s3d 1] { via via1 $x $yref }
place sg13_hv_nmos park_ref   4.6 0.0 w 2 nf 2 {*}$options
place sg13_hv_nmos park_sense 7.6 0.0 w 0.6 nf 1 {*}$options
place sg13_hv_nmos park_exc   9.6 0.0 w 0.3 nf 1 {*}[dict replace $options l 10]
drains park_ref 2 $yref
hwire m2 $yref -1.0 [lindex [columns park_ref 2] 2]
set yvss [expr {$yref - 1.4}]
tap p -0.4 20.6 $yvss
sources_to s3 2 $yvss
sources_to park_ref 2 $yvss
sources_to park_sense 1 $yvss
sources_to park_exc 1 $yvss

# gate channel: p1d, p1db, p1d
set yc1 [expr {$yref + 2.0}]
set yc2 [expr {$yc1 + 0.8}]
set yc3 [expr {$yc2 + 0.8}]
foreach y [list $yc1 $yc2 $yc3] { hwire m2 $y -0.6 4.4 }
gate_to s3 $yc1
gate_to s3d $yc2
vwire m1 -0.6 $yc1 $yc3
via via1 -0.6 $yc1
via via1 -0.6 $yc3

# enb on its own stretch of the p1d track
foreach dev {park_ref park_sense park_exc} { gate_to $dev $yc1 }
hwire m2 $yc1 [lindex [at park_ref G] 0] [lindex [at park_exc G] 0]

# S1 turned, its source up to the well tie
set options {l 0.5 viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1}
set yp [expr {$yc3 + 0.6}]
place sg13_hv_pmos s1  -0.6 $yp w 3 nf 2 {*}$options
place sg13_hv_pmos s1d  2.1 $yp w 3 nf 1 {*}$options
foreach dev {s1 s1d} { flip $dev }
gate_to s1 $yc2
gate_to s1d $yc3
lassign [at s1 D0] - yc
set yexc [expr {$yc - 0.6}]
drains s1 2 $yexc
foreach x [columns s1d 1] { via via1 $x $yexc }
hwire m2 $yexc [lindex [columns s1 2] 0] 4.9
set yavdd [expr {[lindex [bounds s1] 3] + 0.3}]
rect nwell -1.4 $yp 5.6 [expr {$yavdd + 0.8}]
tap n -0.4 4.2 $yavdd
sources_to s1 2 $yavdd

# park drains: exc climbs to its strap, sense leaves at the top
# The long gate of park_exc carries its contact row just above the drain, so
# the drain's via sits below the device.
lassign [at park_exc D] xpe ype
set ype [expr {$ype - 0.35}]
rect m1 [expr {$xpe - 0.13}] $ype [expr {$xpe + 0.13}] [expr {$ype + 0.35}]
via via1 $xpe $ype
via via2 $xpe $ype
vwire m3 $xpe $ype $yexc
via via2 $xpe $yexc
hwire m2 $yexc 4.9 $xpe
lassign [at park_sense D] xps yps
via via1 $xps $yps

set ytop [expr {$yavdd + 1.2}]
foreach {x net y} [list -1.0 ref $yref 4.9 exc $yexc 0.8 p1d $yc1 1.8 p1db $yc2 \
                       $xps sense $yps 11.0 enb $yc1] {
    via via2 $x $y
    vwire m3 $x $y $ytop
    pin $net m3 $x [expr {$ytop - 0.3}]
}
foreach {x net y} [list 2.8 vss $yvss 3.8 avdd $yavdd] {
    stack $x $y 1 3
    vwire m3 $x $y $ytop
    pin $net m3 $x [expr {$ytop - 0.3}]
}
save plate_switch

# ----------------------------------------------------------------------------
# opamp: NMOS row with the mirror M3/M4 as ABBA, M6 and the clamps
# ----------------------------------------------------------------------------

load opamp -silent
set yvss  0.0
set yd    0.9
set xu    2.2
set pitch 9.3               ;# mirror units 10/8 um with 0.6 um between them
set options {viasrc 0 viadrn 0 viagate 0 botc 0}
place sg13_hv_nmos mc2 0.0 [expr {$yd - 0.18}] w 1 l 0.6 {*}$options
set units {md0 m3a m4a m4b m3b md1}
for {set k 0} {$k < 6} {incr k} {
    place sg13_hv_nmos [lindex $units $k] [expr {$xu + $k*$pitch}] [expr {$yd - 0.18}] w 10 l 8 {*}$options
}
set xmc3 [expr {$xu + 6*$pitch + 0.8}]
set xm6  [expr {$xmc3 + 2.2}]
set xout [expr {$xm6 + 10.0}]
place sg13_hv_nmos mc3 $xmc3 [expr {$yd - 0.18}] w 2 l 0.6 {*}$options
place sg13_hv_nmos mc6 -4.0  [expr {$yd - 0.18}] w 1 l 0.6 {*}$options
place sg13_hv_nmos m6  $xm6  [expr {$yd - 0.18}] w 8 l 1 nf 6 conn_gates 1 {*}$options
tap p -0.4 [expr {$xm6 + 9.0}] $yvss
hwire m1 $yvss -3.0 -0.4 0.36
foreach {dev nf} {mc2 1 m3a 1 m4a 1 m4b 1 m3b 1 mc3 1 m6 6 mc6 1} { sources_to $dev $nf $yvss }
foreach dev {md0 md1} { sources_to $dev 1 $yvss 1 }

# mirror and first low in the row, out across M6
set ymir [expr {$yd + 0.5}]
set yfst [expr {$yd + 1.4}]
set yout [expr {$yd + 4.0}]
foreach dev {mc2 m3a m3b} { drains $dev 1 $ymir }
foreach dev {m4a m4b} { drains $dev 1 $yfst }
set xd3 [lindex [columns mc3 1] 0]
via via1 $xd3 $ymir
vwire m2 $xd3 $ymir $yfst
drains m6 6 $yout
hwire m2 $ymir [lindex [columns mc2 1] 0] [lindex [columns m3b 1] 0]
hwire m2 $yfst [lindex [columns m4a 1] 0] $xd3
hwire m2 $yout [lindex [columns m6 6] 0] $xout

# mirror gates on one line, dummy gates to vss, enb above
set ygm  [expr {$yd + 11.0}]
set yenb [expr {$ygm + 0.9}]
foreach dev {m3a m4a m4b m3b} { gate_to $dev $ygm }
tie_gate md0 left $ygm $yvss
tie_gate md1 right $ygm $yvss
foreach dev {mc2 mc3 mc6} { gate_to $dev $yenb }
hwire m2 $yenb [lindex [at mc6 G] 0] [lindex [at mc3 G] 0]

# ----------------------------------------------------------------------------
# opamp: input pair M1/M2 as ABBA over BAAB, 20 um fingers, dummies at the ends
# ----------------------------------------------------------------------------

set x0 14.0                 ;# pair centred over the mirror
set options {l 1 viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1}
set ytail(0) [expr {$yenb + 2.8}]
foreach row {0 1} pattern {{a b b a} {b a a b}} {
    set ybot [expr {$ytail($row) + 0.9}]
    place sg13_hv_pmos r${row}d0 $x0 [expr {$ybot - 0.62}] w 20 nf 1 {*}$options
    set pair($row) {}
    for {set k 0} {$k < 4} {incr k} {
        set name r${row}[lindex $pattern $k]$k
        place sg13_hv_pmos $name [expr {$x0 + 2.36 + $k*6.5}] [expr {$ybot - 0.62}] w 20 nf 4 {*}$options
        lappend pair($row) $name
    }
    place sg13_hv_pmos r${row}d1 [expr {$x0 + 28.30}] [expr {$ybot - 0.62}] w 20 nf 1 {*}$options

    # tail strip below, sources down to it
    tap n [expr {$x0 - 3.4}] [expr {$x0 + 32.0}] $ytail($row)
    foreach dev $pair($row) { sources_to $dev 4 $ytail($row) }
    foreach dev "r${row}d0 r${row}d1" { sources_to $dev 1 $ytail($row) 1 }

    # A drains to mirror, B drains to first
    set yd1($row) [expr {$ybot + 3.0}]
    set yd2($row) [expr {$ybot + 17.0}]
    foreach dev $pair($row) {
        drains $dev 4 [expr {[string index $dev 2] eq "a" ? $yd1($row) : $yd2($row)}]
    }
    hwire m2 $yd1($row) [expr {$x0 - 1.2}] [expr {$x0 + 28.0}]
    hwire m2 $yd2($row) [expr {$x0 + 2.0}] [expr {$x0 + 32.4}]

    # A gates on inn, B gates on inp
    set yg1($row) [expr {$ybot + 21.0}]
    set yg2($row) [expr {$ybot + 21.9}]
    foreach dev $pair($row) {
        gate_to $dev [expr {[string index $dev 2] eq "a" ? $yg1($row) : $yg2($row)}]
    }
    hwire m2 $yg1($row) [expr {$x0 - 2.2}] [expr {$x0 + 28.0}]
    hwire m2 $yg2($row) [expr {$x0 + 2.0}] [expr {$x0 + 33.4}]
    tie_gate r${row}d0 left $yg1($row) $ytail($row)
    tie_gate r${row}d1 right $yg1($row) $ytail($row)
    if {$row == 0} { set ytail(1) [expr {$yg2(0) + 1.6}] }
}

# a third strip above keeps every PMOS within 20 um of a tie (LU.a)
set ytail(2) [expr {$yg2(1) + 1.6}]
tap n [expr {$x0 - 3.4}] [expr {$x0 + 32.0}] $ytail(2)
set ypair [expr {$ytail(2) + 0.8}]
rect nwell [expr {$x0 - 4.1}] [expr {$ytail(0) - 0.8}] [expr {$x0 + 32.7}] $ypair

# trunks: tail and inn on the left, mirror beside them, first and inp right
set xtail  [expr {$x0 - 3.2}]
set xinn   [expr {$x0 - 2.2}]
set xmir   [expr {$x0 - 1.2}]
set xfirst [expr {$x0 + 32.4}]
set xinp   [expr {$x0 + 33.4}]
foreach row {0 1 2} { stack $xtail $ytail($row) 1 3 }
foreach row {0 1} {
    via via2 $xmir $yd1($row)
    via via2 $xfirst $yd2($row)
    via via2 $xinn $yg1($row)
    via via2 $xinp $yg2($row)
}
hwire m2 $ygm $xmir [lindex [at m3b G] 0]

via via2 $xmir $ygm
via via2 $xmir $ymir
vwire m3 $xmir $ymir $yd1(1)
via via2 $xfirst $yfst
vwire m3 $xfirst $yfst $yd2(1)

# MC6 parks the tail well: its drain runs left of the row and over to the
# tail trunk
lassign [at mc6 D] xd6 yd6
set ytrk [expr {$yenb + 1.0}]
via via1 $xd6 $yd6
hwire m2 $yd6 -5.0 $xd6
vwire m2 -5.0 $yd6 $ytrk
hwire m2 $ytrk -5.0 $xtail
via via2 $xtail $ytrk
vwire m3 $xtail $ytrk $ytail(0)

# ----------------------------------------------------------------------------
# opamp: PMOS row on avdd with MT, MB, M7 and the clamps MC1, MC4, MC5
# ----------------------------------------------------------------------------

set yavdd [expr {$ypair + 3.5}]   ;# well spacing from the tail well
set ybot  [expr {$yavdd + 0.9}]
set options {l 1 viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1}
place sg13_hv_pmos mt  [expr {$x0 - 2.0}] [expr {$ybot - 0.62}] w 5 nf 4 {*}$options
place sg13_hv_pmos mb  [expr {$x0 + 5.4}] [expr {$ybot - 0.62}] w 5 nf 1 {*}$options
place sg13_hv_pmos mc1 [expr {$x0 + 9.2}] [expr {$ybot - 0.62}] w 1 nf 1 l 0.5 viasrc 0 viadrn 0 viagate 0 botc 0
place sg13_hv_pmos mc5 1.0 [expr {$ybot - 0.62}] w 5 nf 2 l 0.5 viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1
place sg13_hv_pmos mc4 4.8 [expr {$ybot - 0.62}] w 1 nf 1 l 0.5 viasrc 0 viadrn 0 viagate 0 botc 0
place sg13_hv_pmos m7  [expr {$x0 + 12.0}] [expr {$ybot - 0.62}] w 5 nf 12 {*}$options
tap n 0.8 [expr {$x0 + 30.0}] $yavdd
rect nwell 0.0 [expr {$yavdd - 0.8}] [expr {$x0 + 30.7}] [expr {$ybot + 5.8}]
foreach {dev nf} {mt 4 mb 1 mc1 1 m7 12 mc4 1} { sources_to $dev $nf $yavdd }

set yib  [expr {$ybot + 0.5}]
set ytl  [expr {$ybot + 2.5}]
set ygib [expr {$ybot + 6.0}]
set yen  [expr {$ybot + 6.9}]
drains mt 4 $ytl
drains m7 12 $ytl
drains mb 1 $yib
drains mc1 1 $yib
hwire m2 $ytl $xtail [lindex [columns mt 4] end]
hwire m2 $ytl [lindex [columns m7 12] 0] $xout
set xdb [lindex [columns mb 1] 0]
hwire m2 $yib $xdb [lindex [columns mc1 1] 0]
vwire m2 $xdb $yib $ygib
foreach dev {mt mb mc5} { gate_to $dev $ygib }
foreach dev {mc1 mc4} { gate_to $dev $yen }
hwire m2 $yen [lindex [at mc4 G] 0] [lindex [at mc1 G] 0]

# M7 has a gate line of its own, gate7, above en
set yg7 [expr {$yen + 0.9}]
gate_to m7 $yg7

# MC5 is a diode from gate7 to ibias, and MC4 ties gate7 to avdd in sleep;
# gate7 climbs to its line on Metal3 at xg7
set ymc5 [expr {$ybot + 3.5}]
drains mc5 2 $ymc5
set xmc5 [columns mc5 2]
hwire m2 $ymc5 [lindex $xmc5 0] [lindex $xmc5 2]
vwire m2 [lindex $xmc5 0] $ymc5 $ygib
lassign [at mc4 D] xd4 yg7_low
via via1 [lindex $xmc5 1] $yg7_low
via via1 $xd4 $yg7_low
hwire m2 $yg7_low [lindex $xmc5 1] $xd4
set xg7 4.1
via via2 $xg7 $yg7_low
vwire m3 $xg7 $yg7_low $yg7
via via2 $xg7 $yg7
hwire m2 $yg7 $xg7 [lindex [at m7 G] 0]

via via2 $xtail $ytl
vwire m3 $xtail $ytail(0) $ytl

# ----------------------------------------------------------------------------
# opamp: M6 gate, Rz and Cc
# ----------------------------------------------------------------------------

set yg6 [expr {$yd + 9.8}]
gate_to m6 $yg6
hwire m2 $yg6 $xfirst [lindex [at m6 G] 0]
via via2 $xfirst $yg6

place rppd rz [expr {$xfirst + 1.6}] $ytail(0) w 1 l 17 bar 0 vias 0 guard 0
lassign [at rz R2] xr yr
via via1 $xr $yr
hwire m2 $yr $xfirst $xr
via via2 $xfirst $yr

# Cc bottom plate on out, reached by a Metal5 tab off the MIM
place cap_cmim cc [expr {$xout + 2.5}] 0.0 w 40 l 40 wmax 80 lmax 80
lassign [bounds cc] xc1
rect m5 [expr {$xout - 0.5}] 18.0 [expr {$xc1 + 0.3}] 20.0
stack $xout 19.0 3 5
via via2 $xout $yout
via via2 $xout $ytl

# comp: Rz up to the top plate on TopMetal1
lassign [at rz R1] xr yc
stack $xr $yc 1 5
topvia $xr $yc
rect m6 [expr {$xr - 0.9}] [expr {$yc - 0.9}] [expr {$xc1 + 20.0}] [expr {$yc + 0.9}]

# ----------------------------------------------------------------------------
# opamp: class-AB drive, RB from ibias to gate7 and CB from first
# ----------------------------------------------------------------------------

# RB: four 42.25 um rhigh bars in series make its 169 um, in the free column
# beside the pair, with both ends at the top. extblock.py adds the EXTBlock
# and nSD that Magic leaves out of rhigh.
set xrb 52.0
set yrb [expr {$ytail(0) + 1.4}]
for {set k 0} {$k < 4} {incr k} {
    place rhigh rb$k [expr {$xrb + $k*2.0}] $yrb w 0.5 l 42.25 bar 0 vias 0 guard 0
    lassign [at rb$k R1] xtop($k) ytop_rb
    lassign [at rb$k R2] - ybot_rb
}
hwire m1 $ybot_rb $xtop(0) $xtop(1) 0.3
hwire m1 $ytop_rb $xtop(1) $xtop(2) 0.3
hwire m1 $ybot_rb $xtop(2) $xtop(3) 0.3

# ibias end up to the extended ibias line, gate7 end up to the M7 gate line
hwire m2 $ygib [lindex $xmc5 0] $xtop(0)
hwire m2 $yg7 [lindex [at m7 G] 0] $xtop(3)
foreach {k y} [list 0 $ygib 3 $yg7] {
    stack $xtop($k) $ytop_rb 1 3
    vwire m3 $xtop($k) $ytop_rb $y
    via via2 $xtop($k) $y
}

# CB above Cc: bottom plate on first by a Metal5 tab, top plate on gate7 by
# TopMetal1
lassign [bounds cc] - - - ycb
place cap_cmim cb [expr {$xout + 2.5}] [expr {$ycb + 1.5}] w 36.5 l 36.5 wmax 80 lmax 80
lassign [bounds cb] xb1 yb1
set ytab [expr {$yb1 + 6.0}]
rect m5 [expr {$xfirst - 0.5}] [expr {$ytab - 1.0}] [expr {$xb1 + 0.3}] [expr {$ytab + 1.0}]
stack $xfirst $ytab 3 5
stack $xtop(3) $ytop_rb 3 5
topvia $xtop(3) $ytop_rb
rect m6 [expr {$xtop(3) - 0.9}] [expr {$ytop_rb - 0.9}] [expr {$xb1 + 18.0}] [expr {$ytop_rb + 0.9}]

# ----------------------------------------------------------------------------
# opamp: ports leave at the top on Metal3
# ----------------------------------------------------------------------------

set ytop [expr {$yen + 2.0}]
stack -2.0 $yvss 1 3
stack [expr {$x0 + 29.0}] $yavdd 1 3
foreach {x y} [list -1.0 $yenb 7.0 $yen 8.0 $ygib] { via via2 $x $y }
foreach {net x y} [list vss -2.0 $yvss enb -1.0 $yenb en 7.0 $yen ibias 8.0 $ygib \
                       inn $xinn $yg1(0) inp $xinp $yg2(0) out $xout $yout avdd [expr {$x0 + 29.0}] $yavdd] {
    vwire m3 $x $y $ytop
    pin $net m3 $x [expr {$ytop - 0.3}]
}
save opamp

# ----------------------------------------------------------------------------
# capwake_core: amplifiers and switches in a row, their ports on top
# ----------------------------------------------------------------------------

load capwake_core -silent

proc instance {cell name x y {mirror 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    if {$mirror} {sideways}
    move to ${x}um ${y}um
    select clear
}

# Metal3 drop onto a channel track; each track spans the drops of its net
proc drop {net x y ytrack} {
    global reach
    vwire m3 $x $y $ytrack
    via via3 $x $ytrack
    lappend reach($net) $x
}

instance opamp xamp1 0.0 0.0
lassign [bounds xamp1] - - xop yop
set x [expr {$xop + 4.0}]
# S5 is mirrored, so that its sense-side dummies sit beside those of S6
foreach {cell name mirror} {cmos_switch xpre1 0  cmos_switch xs5 1  cmos_switch xs6 0
                            cmos_switch xs7 0  cmos_switch xs2 0  cmos_switch xs4 0
                            plate_switch xplates 0} {
    instance $cell $name $x 0.0 $mirror
    lassign [bounds $name] - - x2 y2
    select cell $name
    move n [expr {$yop - $y2}]um
    select clear
    set x [expr {$x2 + ($name eq "xpre1" ? 6.0 : 2.5)}]
}

# Cs: sense on the top plate, ref on the bottom plate. The generator stops at
# 30 um a side, so wmax and lmax are raised (MIM.g allows 5,625 um2).
set xcs [expr {$x + 4.0}]
place cap_cmim xcs $xcs [expr {$yop - 48.0}] w 40.78 l 40.78 wmax 80 lmax 80
lassign [bounds xcs] - - x2
instance cmos_switch xpre2 [expr {$x2 + 6.0}] 0.0
lassign [bounds xpre2] - - x2 y2
select cell xpre2
move n [expr {$yop - $y2}]um
select clear
instance opamp xamp2 [expr {$x2 + 4.0}] 0.0 1

# ----------------------------------------------------------------------------
# capwake_core: routing channel on Metal4
# ----------------------------------------------------------------------------

set nets {vss avdd en enb ib_tia1 ib_tia2 vcm vcmx exc ref sense
          p1 p1b p2 p2b p1d p1db p2d p2db pre preb tia1 out1 tia2 out2}
set k 0
foreach net $nets { set track($net) [expr {$yop + 1.5 + $k*1.0}]; incr k }

foreach {name map} {
    xamp1  {vss vss avdd avdd en en enb enb ibias ib_tia1 inn tia1 inp vcm out out1}
    xamp2  {vss vss avdd avdd en en enb enb ibias ib_tia2 inn tia2 inp vcm out out2}
    xpre1  {a out1 b tia1 on pre onb preb avdd avdd vss vss}
    xpre2  {a out2 b tia2 on pre onb preb avdd avdd vss vss}
    xs5    {a sense b tia1 on p1 onb p1b avdd avdd vss vss}
    xs6    {a sense b tia2 on p2 onb p2b avdd avdd vss vss}
    xs7    {a sense b vcm on pre onb preb avdd avdd vss vss}
    xs2    {a exc b vcmx on p2d onb p2db avdd avdd vss vss}
    xs4    {a ref b vcmx on p2d onb p2db avdd avdd vss vss}
    xplates {ref ref exc exc p1d p1d p1db p1db sense sense enb enb avdd avdd vss vss}
} {
    foreach {port net} $map {
        lassign [at $name $port] x y
        drop $net $x $y $track($net)
    }
}

# Cs tabs: ref on Metal5 from the bottom plate, sense on TopMetal1
lassign [bounds xcs] xc1 - - yc2
set x [expr {$xc1 + 10.0}]
rect m5 [expr {$x - 1.0}] [expr {$yc2 - 1.0}] [expr {$x + 1.0}] [expr {$track(ref) + 0.5}]
via via4 $x $track(ref)
lappend reach(ref) $x
set x [expr {$xc1 + 30.0}]
rect m6 [expr {$x - 1.0}] [expr {$yc2 - 5.0}] [expr {$x + 1.0}] $track(sense)
topvia $x $track(sense)
hwire m5 $track(sense) $x [expr {$x + 1.5}] 0.9
stack [expr {$x + 1.5}] $track(sense) 4 5
lappend reach(sense) [expr {$x + 1.5}]

# ----------------------------------------------------------------------------
# capwake_core: Rf of the two TIAs as ABBA bars, joined at the far end
# ----------------------------------------------------------------------------

# two 233.4 um bars for each Rf; the second pair of heads adds to Rf
set yrf [expr {$track(out2) + 4.0}]
set xrf -22.0
foreach k {0 1 2 3} net {out1 out2 tia2 tia1} {
    place rppd rf$k $xrf [expr {$yrf + $k*2.6}] w 1 l 233.4 bar 0 vias 0 guard 0
    select cell rf$k
    clockwise 90
    move to ${xrf}um [expr {$yrf + $k*2.6}]um
    select clear
    set heads [list [at rf$k R1] [at rf$k R2]]
    set heads [lsort -real -index 0 $heads]
    lassign [lindex $heads 0] xleft($k) yh($k)
    lassign [lindex $heads 1] xright($k)
    set x [expr {$xleft($k) - 1.5 - $k*1.0}]
    via via1 $xleft($k) $yh($k)
    hwire m2 $yh($k) $x $xleft($k)
    via via2 $x $yh($k)
    drop $net $x $yh($k) $track($net)
}
foreach k {0 3} { via via1 $xright($k) $yh($k) }
vwire m2 $xright(0) $yh(0) $yh(3)
vwire m1 $xright(1) $yh(1) $yh(2) 0.3

# ----------------------------------------------------------------------------
# capwake_core: Cf of the two TIAs, 2 x 8 units common-centroid
# ----------------------------------------------------------------------------

# A is TIA1, B is TIA2. Each unit meets its buses on the outer side of its
# row: bottom plate on Metal5 (out1) or Metal4 (out2), top plate on
# TopMetal1 (tia1) or TopMetal2 (tia2).
set pattern {{a b b a a b b a} {b a a b b a a b}}
set pitch 73.0
set ycf [expr {$yrf + 30.0}]
foreach row {0 1} side {-1 1} {
    set y0 [expr {$ycf + $row*$pitch}]
    set edge [expr {$row == 0 ? $y0 : $y0 + 71.9}]
    foreach {bus offset} {out1 2.5 out2 4.5 tia1 10.0 tia2 14.5} {
        set ybus($row,$bus) [expr {$edge + $side*$offset}]
    }
    for {set col 0} {$col < 8} {incr col} {
        set x [expr {$col*$pitch}]
        place cap_cmim cf${row}_$col $x $y0 w 70.7 l 70.7 wmax 80 lmax 80
        set xb [expr {$x + 18.0}]
        set xt [expr {$x + 54.0}]
        set inner [expr {$edge - $side*5.0}]
        if {[lindex $pattern $row $col] eq "a"} {
            rect m5 [expr {$xb-1.0}] $edge [expr {$xb+1.0}] $ybus($row,out1)
            rect m6 [expr {$xt-1.5}] $inner [expr {$xt+1.5}] $ybus($row,tia1)
        } else {
            set yv [expr {$edge + $side*1.0}]
            rect m5 [expr {$xb-1.0}] $edge [expr {$xb+1.0}] [expr {$edge + $side*1.4}]
            via via4 $xb $yv
            vwire m4 $xb $yv $ybus($row,out2) 1.0
            set yv [expr {$edge + $side*5.5}]
            rect m6 [expr {$xt-1.5}] $inner [expr {$xt+1.5}] $yv
            topvia2 $xt $yv
            vwire m7 $xt $yv $ybus($row,tia2) 2.2
        }
    }

    # buses run out to the left edge, where each net climbs to the other row
    set xend [expr {7*$pitch + 56.0}]
    hwire m5 $ybus($row,out1) -3.0 $xend 1.0
    hwire m4 $ybus($row,out2) -5.5 $xend 1.0
    hwire m6 $ybus($row,tia1) -9.0 $xend 2.0
    hwire m7 $ybus($row,tia2) -16.0 $xend 2.5
}
vwire m5 -3.0  $ybus(0,out1) $ybus(1,out1) 1.0
vwire m4 -5.5  $ybus(0,out2) $ybus(1,out2) 1.0
vwire m6 -9.0  $ybus(0,tia1) $ybus(1,tia1) 2.0
vwire m7 -16.0 $ybus(0,tia2) $ybus(1,tia2) 2.5

# drops from the lower buses to the channel
stack -3.0 $ybus(0,out1) 3 5
drop out1 -3.0 $ybus(0,out1) $track(out1)
via via3 -5.5 $ybus(0,out2)
drop out2 -5.5 $ybus(0,out2) $track(out2)
set y $ybus(0,tia1)
topvia -9.0 $y
hwire m5 $y -9.0 -10.5 0.9
stack -10.5 $y 3 5
drop tia1 -10.5 $y $track(tia1)
set y $ybus(0,tia2)
topvia2 -16.0 $y
hwire m6 $y -16.0 -18.6 1.8
topvia -18.6 $y
hwire m5 $y -18.6 -20.2 0.9
stack -20.2 $y 3 5
drop tia2 -20.2 $y $track(tia2)

# ----------------------------------------------------------------------------
# capwake_core: channel tracks and ports
# ----------------------------------------------------------------------------

foreach net $nets {
    set xs [lsort -real $reach($net)]
    set x1 [expr {[lindex $xs 0] - 1.0}]
    hwire m4 $track($net) $x1 [lindex $xs end]
    if {$net ni {tia1 tia2 ref}} { pin $net m4 [expr {$x1 + 0.2}] $track($net) }
}
save capwake_core

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

load capwake_core
writeall force
gds write capwake_core.gds
quit -noprompt
