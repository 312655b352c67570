# ------------------------------------------------------------------------------
# ring_vco.tcl   Magic layout of the eight-phase ring VCO
# ------------------------------------------------------------------------------
# Run by `make layout` in Magic batch mode with the kit's magicrc. Devices come
# from the kit's generators; wires, contacts and labels are drawn here with
# explicit coordinates in um.

# Written into the current folder: ring_vco.gds and Magic's cell files.

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
               [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}

# a wire of width W from (x0,y0) to (x1,y1), horizontal or vertical
proc wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0,$x1) - $h}] [expr {$y0 - $h}] \
                    [expr {max($x0,$x1) + $h}] [expr {$y0 + $h}]
    } else {
        rect $layer [expr {$x0 - $h}] [expr {min($y0,$y1) - $h}] \
                    [expr {$x0 + $h}] [expr {max($y0,$y1) + $h}]
    }
}

# via stacks centred on (x,y), from metal FROM up to metal TO (1 to 4)
proc via {x y from to} {
    set cut  {0 {} 1 via1 2 via2 3 via3}
    set half {1 0.13 2 0.14 3 0.16}
    set pad  {1 {m1 0.16 m2 0.16} 2 {m2 0.19 m3 0.25} 3 {m3 0.25 m4 0.25}}
    for {set m $from} {$m < $to} {incr m} {
        foreach {layer p} [dict get $pad $m] {
            rect $layer [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        }
        set c [dict get $half $m]
        rect [dict get $cut $m] [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

# a port label on metal, in the current edit cell
set PORTS {n0 n1 n2 n3 n4 n5 n6 n7 ictl en}
foreach n {0 1 2 3 4 5 6 7} { foreach b {0 1 2 3 4 5} { lappend PORTS t${n}_$b } }
lappend PORTS vdd vss

proc pin {name layer x y} {
    global PORTS
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values $x $y $x $y
    label $name c $layer
    port make [expr {[lsearch $PORTS $name] + 1}]
}

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------
# A device is placed centred on (x,y). Its fingers' source and drain strips
# are joined in two met2 bars: the even strips in the lower bar, the odd ones
# in the upper bar. Its gates are joined by a met1 loop on its left side,
# whose stub leaves through the channel.

array set dev {}

# finger pitch of the kit's generator: a gate and its two contact spacings,
# the gate counted at least 0.185 um long
proc pitch {l} {
    expr {$l < 0.185 ? 0.48 : round(($l + 0.29) * 200) / 200.0}
}

proc fet {name kind w l nf x y} {
    global dev
    # the generators draw in internal units
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
                  w $w l $l nf $nf guard 1]
    units microns
    getcell $cell child 0 0 parent $x $y
    set p  [pitch $l]
    set gy [expr {$kind eq "pfet" ? 0.205 : 0.16}]
    set ry [expr {$kind eq "pfet" ? 0.915 : 0.87}]
    set rx [expr {$nf * $p / 2.0 + ($nf == 1 ? 0.635 : 0.655)}]
    set dev($name) [dict create kind $kind w $w l $l nf $nf x $x y $y p $p \
        gy $gy x0 [expr {$x - $rx}] x1 [expr {$x + $rx}] \
        y0 [expr {$y - $w / 2.0 - $ry}] y1 [expr {$y + $w / 2.0 + $ry}]]
}

proc d {name key} { global dev; return [dict get $dev($name) $key] }

# x of strip I
proc strip {name i} {
    expr {[d $name x] + ($i - [d $name nf] / 2.0) * [d $name p]}
}

# lower (even strips) or upper (odd strips) bar, returns {xleft xright y}
proc bar {name side} {
    set nf [d $name nf]
    set w  [d $name w]
    # a narrow device keeps both bars on its centre, clear of the gate loop
    set yo [expr {$w < 0.8 ? 0.0 : $w / 4.0}]
    set yb [expr {[d $name y] + ($side eq "upper" ? 1 : -1) * $yo}]
    set first [expr {$side eq "upper" ? 1 : 0}]
    set xs {}
    for {set i $first} {$i <= $nf} {incr i 2} {
        set xi [strip $name $i]
        lappend xs $xi
        rect m1 [expr {$xi - 0.13}] [expr {$yb - 0.16}] [expr {$xi + 0.13}] [expr {$yb + 0.16}]
        rect via1 [expr {$xi - 0.13}] [expr {$yb - 0.13}] [expr {$xi + 0.13}] [expr {$yb + 0.13}]
    }
    set xl [expr {[lindex $xs 0] - 0.16}]
    set xr [expr {[lindex $xs end] + 0.16}]
    rect m2 $xl [expr {$yb - 0.16}] $xr [expr {$yb + 0.16}]
    return [list $xl $xr $yb]
}

# gate loop; returns the x of its stub
proc gates {name {side auto}} {
    set nf [d $name nf]
    set w  [d $name w]
    set y  [d $name y]
    set gy [d $name gy]
    set p  [d $name p]
    # the loop closes on the left, or on the right of a single finger, away
    # from the strip that a node riser leaves from
    if {$side eq "auto"} { set side [expr {$nf == 1 ? "right" : "left"}] }
    set xs [expr {$side eq "right" ? [strip $name $nf] + 0.36 : [strip $name 0] - 0.36}]
    set top [expr {$y + $w / 2.0 + $gy}]
    set bot [expr {$y - $w / 2.0 - $gy}]
    set xl [expr {min($xs - 0.07, [strip $name 0])}]
    set xr [expr {max($xs + 0.07, [strip $name $nf])}]
    # pads: odd fingers on top, even ones below; one finger has both
    set xt $xl
    set xb $xl
    for {set j 0} {$j < $nf} {incr j} {
        set xc [expr {[d $name x] + ($j + 0.5 - $nf / 2.0) * $p}]
        if {$nf == 1 || $j % 2 == 1} { set xt [expr {$xc + 0.145}] }
        if {$nf == 1 || $j % 2 == 0} { set xb [expr {$xc + 0.145}] }
    }
    if {$side eq "right"} { set xt $xr; set xb $xr }
    rect m1 $xl $top [expr {max($xt, $xs + 0.07)}] [expr {$top + 0.23}]
    rect m1 $xl [expr {$bot - 0.23}] [expr {max($xb, $xs + 0.07)}] $bot
    rect m1 [expr {$xs - 0.07}] [expr {$bot - 0.23}] [expr {$xs + 0.07}] [expr {$top + 0.23}]
    return $xs
}

# met2 jog from bar A of device DA to bar B of its right neighbour DB, through
# the middle of their gap
proc jog {da a db b} {
    lassign $a axl axr ay
    lassign $b bxl bxr by
    set xg [expr {([d $da x1] + [d $db x0]) / 2.0}]
    rect m2 $axr [expr {$ay - 0.16}] [expr {$xg + 0.16}] [expr {$ay + 0.16}]
    rect m2 [expr {$xg - 0.16}] [expr {min($ay,$by) - 0.16}] [expr {$xg + 0.16}] [expr {max($ay,$by) + 0.16}]
    rect m2 [expr {$xg - 0.16}] [expr {$by - 0.16}] $bxl [expr {$by + 0.16}]
}

# met2 riser from the last strip of a bar to height Y
proc riser {b y} {
    lassign $b xl xr yb
    set x [expr {$xr - 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {min($yb,$y) - 0.16}] [expr {$x + 0.16}] [expr {max($yb,$y) + 0.16}]
    return $x
}

# gate stub from a device's loop to channel track Y, up to met3
proc stub {name y {side auto}} {
    set x [gates $name $side]
    set w [d $name w]
    if {$y > [d $name y]} {
        set y0 [expr {[d $name y] + $w / 2.0 + [d $name gy]}]
    } else {
        set y0 [expr {[d $name y] - $w / 2.0 - [d $name gy]}]
    }
    rect m1 [expr {$x - 0.07}] [expr {min($y0,$y)}] [expr {$x + 0.07}] [expr {max($y0,$y)}]
    via $x $y 1 3
    return $x
}

# ------------------------------------------------------------------------------
# Half stage (rail a; rail b is its mirror image)
# ------------------------------------------------------------------------------
# The p row sits on the vdd rail at the stage's centre line, which the mirror
# image shares, and the n row under the vss rail at the outer edge, where the
# trim bank sits. Between the rows runs a channel of met3 tracks, one a net.
# The rail's inverter input and output, the latch input (the other rail's
# node), the biases and the enables leave on these tracks.

# channel tracks
# The node's track has the quiet bias tracks on both sides, which shield it
# from the latch input (the other rail's node) and from the inverter input.
set track(pen)   4.3
set track(hp)    5.1
set track(lin)   5.9
set track(ictl)  6.7
set track(node)  7.5
set track(nbias) 8.3
set track(in)    9.1
set track(hn)    9.9
set track(nen)   10.7

set Y_VSS   15.0    ;# top of the n row's guard rings
set P_BASE  0.2     ;# bottom of the p row's guard rings, clear of the mirror's

proc row {kind devices base top {x0 0.0}} {
    global dev
    # Neighbours of one width share a guard-ring side; others keep apart,
    # since Magic refuses tap shapes that partly overlap between cells.
    set x $x0
    set wlast 0
    foreach {name w l nf} $devices {
        set p  [pitch $l]
        set rx [expr {$nf * $p / 2.0 + ($nf == 1 ? 0.635 : 0.655)}]
        set ry [expr {$kind eq "pfet" ? 0.915 : 0.87}]
        set yc [expr {$top ? $base - $w / 2.0 - $ry : $base + $w / 2.0 + $ry}]
        if {$wlast != 0 && $w != $wlast} { set x [expr {$x + 0.47}] }
        fet $name $kind $w $l $nf [expr {$x + $rx}] $yc
        set x [expr {$x + 2 * $rx - 0.17}]
        set wlast $w
    }
    return [expr {$x + 0.17}]
}

proc half_stage {} {
    global track Y_VSS P_BASE bank
    cellname create ring_half
    load ring_half
    units microns

    # p row
    # Finger widths of 2 um keep the row at one height. The latch halves are a
    # sixth of the inverter.
    set xp [row pfet {
        mpe  2    0.15 13
        mps  2    0.15 19
        mpi  2    0.15 8
        lmpi 1.35 0.15 2
        lmps 2.1  0.15 3
        hp   2    0.15 2
    } $P_BASE 0]

    # n row
    # Set 0.4 um right of the p row, so that no gate stub from one row meets
    # a stub of another net from the other row. The hold device leads the
    # row, because every gate stub of the row must stay left of the bank's
    # node riser, which crosses the row's tracks near the right end.
    set xn [row nfet {
        hn   2     0.15 1
        mne  2     0.15 7
        mns  1.97  0.42 18
        mni  2     0.15 4
        lmni 1.35  0.15 1
        lmns 1.97  0.42 3
    } $Y_VSS 1 0.4]
    set xw [expr {max($xp, $xn)}]

    # rails
    rect m1 0 0 $xw 0.45
    rect m2 0 0 $xw 0.45
    rect m1 0 [expr {$Y_VSS - 0.235}] $xw [expr {$Y_VSS + 0.065}]
    rect m2 0 [expr {$Y_VSS - 0.235}] $xw [expr {$Y_VSS + 0.065}]
    foreach n {mpe mps mpi lmpi lmps hp mne mns mni lmni lmns hn} {
        set y [expr {[d $n kind] eq "pfet" ? $P_BASE : $Y_VSS - 0.17}]
        for {set x [expr {[d $n x0] + 0.45}]} {$x < [d $n x1] - 0.4} {set x [expr {$x + 0.45}]} {
            rect mcon [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
        }
    }
    for {set x 0.5} {$x < $xw - 0.3} {set x [expr {$x + 2.0}]} {
        rect via1 [expr {$x - 0.13}] 0.1 [expr {$x + 0.13}] 0.36
        rect via1 [expr {$x - 0.13}] [expr {$Y_VSS - 0.215}] [expr {$x + 0.13}] [expr {$Y_VSS + 0.045}]
    }

    # p row: vdd - mpe - ps - mps - sp - mpi - node, vdd - lmps - spl - lmpi - node
    set b(mpe,l)  [bar mpe lower];  set b(mpe,u)  [bar mpe upper]
    set b(mps,l)  [bar mps lower];  set b(mps,u)  [bar mps upper]
    set b(mpi,l)  [bar mpi lower];  set b(mpi,u)  [bar mpi upper]
    set b(lmpi,l) [bar lmpi lower]; set b(lmpi,u) [bar lmpi upper]
    set b(lmps,l) [bar lmps lower]; set b(lmps,u) [bar lmps upper]
    set b(hp,l)   [bar hp lower];   set b(hp,u)   [bar hp upper]
    jog mpe $b(mpe,u) mps $b(mps,l)
    jog mps $b(mps,u) mpi $b(mpi,l)
    jog lmpi $b(lmpi,l) lmps $b(lmps,u)
    foreach n {mpe lmps hp} { riser $b($n,l) 0.15 }

    # n row: vss - mne - ns - mns - sn - mni - node, vss - lmns - snl - lmni - node
    set b(mne,u)  [bar mne upper];  set b(mne,l)  [bar mne lower]
    set b(mns,u)  [bar mns upper];  set b(mns,l)  [bar mns lower]
    set b(mni,u)  [bar mni upper];  set b(mni,l)  [bar mni lower]
    set b(lmni,u) [bar lmni upper]; set b(lmni,l) [bar lmni lower]
    set b(lmns,u) [bar lmns upper]; set b(lmns,l) [bar lmns lower]
    set b(hn,u)   [bar hn upper];   set b(hn,l)   [bar hn lower]
    jog mne $b(mne,l) mns $b(mns,u)
    jog mns $b(mns,l) mni $b(mni,u)
    jog lmni $b(lmni,u) lmns $b(lmns,l)
    foreach n {mne lmns hn} { riser $b($n,u) [expr {$Y_VSS - 0.085}] }

    # node: drains of the inverter, the latch half and the holds
    # risers closer than a via's spacing share one via on a met2 bridge
    set nx {}
    foreach bb [list $b(mpi,u) $b(lmpi,u) $b(hp,u) $b(mni,l) $b(lmni,l) $b(hn,l)] {
        lappend nx [riser $bb $track(node)]
    }
    set nx [lsort -real $nx]
    set group [list [lindex $nx 0]]
    foreach x [concat [lrange $nx 1 end] 1e9] {
        if {$x - [lindex $group end] < 0.6} { lappend group $x; continue }
        set g0 [lindex $group 0]
        set g1 [lindex $group end]
        rect m2 [expr {$g0 - 0.16}] [expr {$track(node) - 0.16}] [expr {$g1 + 0.16}] [expr {$track(node) + 0.16}]
        via [expr {($g0 + $g1) / 2.0}] $track(node) 2 3
        set group [list $x]
    }
    set node_x0 [lindex $nx 0]

    # gates, on tracks that run from their leftmost stub to the right or the
    # left end of the row
    foreach {n net} {mpe pen mps ictl mpi in lmpi lin lmps ictl hp hp
                     mne nen mns nbias mni in lmni lin lmns nbias hn hn} {
        lappend xs($net) [stub $n $track($net)]
    }
    foreach net {pen hp in hn nen} { track_run $net [concat 0 $xs($net)] }
    track_run lin   [concat $xs(lin) $xw]
    track_run node  [list $node_x0 $xw]
    track_run ictl  [concat 0 $xs(ictl) $xw]
    track_run nbias [concat 0 $xs(nbias) [expr {$bank(w) - 1.8}]]
    return $xw
}

# met3 track of NET from x0 to x1 (both taken with the vias on it)
proc track_run {net xs} {
    global track
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    rect m3 [expr {$x0 - 0.25}] [expr {$track($net) - 0.25}] [expr {$x1 + 0.25}] [expr {$track($net) + 0.25}]
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------
# Rail a above the centre line, rail b its mirror image below, each with its
# trim bank on its vss rail. The shared biases and enables are joined on met2
# at the left end, where the inputs enter at +-0.4 um; the latch crossing and
# the outputs at +-1.2 um are at the right end.

set IN_Y   0.4
set OUT_Y  1.2

proc stage {} {
    global track Y_VSS IN_Y OUT_Y bank
    set xw [half_stage]
    cellname create ring_stage
    load ring_stage
    units microns
    getcell ring_half child 0 0 parent 0 0
    getcell ring_half v child 0 0 parent 0 0
    # one n-well over both p rows
    rect nwell -0.18 -0.4 [expr {$xw + 0.18}] 0.4

    # trim banks, their switches' guard rings clear of the n row's
    set yb [expr {$Y_VSS + 0.2}]
    foreach s {1 -1} {
        rect m1 0 [expr {$s * ($Y_VSS - 0.1)}] $bank(w) [expr {$s * ($Y_VSS + 0.3)}]
    }
    getcell ring_trim child 0 0 parent 0 $yb
    getcell ring_trim v child 0 0 parent 0 [expr {-$yb}]
    set xr [expr {max($xw, $bank(w)) + 0.5}]

    # node to its bank, and on to the right end
    set xn [expr {$bank(w) - 1.01}]
    set yn [expr {$yb + 1.5}]
    foreach s {1 -1} {
        rect m3 [expr {$xw - 0.25}] [expr {$s * $track(node) - 0.25}] $xr [expr {$s * $track(node) + 0.25}]
        rect m3 [expr {$xw - 0.25}] [expr {$s * $track(lin) - 0.25}] [expr {$xr + 2.0}] [expr {$s * $track(lin) + 0.25}]
        rect m3 [expr {$xw - 0.25}] [expr {$s * $track(ictl) - 0.25}] [expr {$xr + 3.0}] [expr {$s * $track(ictl) + 0.25}]
        # up to the bank's own metal3 island in its node pad
        rect m3 [expr {$xn - 0.21}] [expr {$s * $track(node)}] [expr {$xn + 0.21}] [expr {$s * $yn}]
    }

    # latch crossing: node a to lin b at xr, node b to lin a two um on
    wire m2 0.32 $xr $track(node) $xr [expr {-$track(lin)}]
    via $xr $track(node) 2 3
    via $xr [expr {-$track(lin)}] 2 3
    set x2 [expr {$xr + 2.0}]
    rect m3 $xr [expr {-$track(node) - 0.25}] [expr {$x2 + 1.0}] [expr {-$track(node) + 0.25}]
    rect m3 $xr [expr {$track(node) - 0.25}] [expr {$x2 + 1.0}] [expr {$track(node) + 0.25}]
    wire m2 0.32 $x2 [expr {-$track(node)}] $x2 $track(lin)
    via $x2 [expr {-$track(node)}] 2 3
    via $x2 $track(lin) 2 3

    # outputs
    set x3 [expr {$x2 + 1.0}]
    foreach s {1 -1} {
        wire m2 0.32 $x3 [expr {$s * $track(node)}] $x3 [expr {$s * $OUT_Y}]
        via $x3 [expr {$s * $track(node)}] 2 3
        via $x3 [expr {$s * $OUT_Y}] 2 3
        rect m3 $x3 [expr {$s * $OUT_Y - 0.25}] [expr {$x3 + 1.0}] [expr {$s * $OUT_Y + 0.25}]
    }

    # left end: inputs, joined biases and enables, ties
    # x of each met2 joint and the tracks it takes, rail a then rail b
    set joints {
        -0.6 {}
        -1.2 {ictl ictl}
        -1.8 {nbias nbias}
        -2.4 {pen pen hn {}}
        -3.0 {nen nen {} hp}
    }
    foreach {x nets} $joints {
        set ys {}
        foreach {na nb} $nets {
            if {$na ne ""} { rect m3 $x [expr {$track($na) - 0.25}] 0 [expr {$track($na) + 0.25}]; via $x $track($na) 2 3; lappend ys $track($na) }
            if {$nb ne ""} { rect m3 $x [expr {-$track($nb) - 0.25}] 0 [expr {-$track($nb) + 0.25}]; via $x [expr {-$track($nb)}] 2 3; lappend ys [expr {-$track($nb)}] }
        }
        if {[llength $ys] > 1} {
            wire m2 0.32 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
        }
    }

    # inputs
    set xl -4.8
    foreach s {1 -1} {
        rect m3 -0.6 [expr {$s * $track(in) - 0.25}] 0 [expr {$s * $track(in) + 0.25}]
        via -0.6 [expr {$s * $track(in)}] 2 3
        wire m2 0.32 -0.6 [expr {$s * $track(in)}] -0.6 [expr {$s * $IN_Y}]
        via -0.6 [expr {$s * $IN_Y}] 2 3
        rect m3 $xl [expr {$s * $IN_Y - 0.25}] -0.6 [expr {$s * $IN_Y + 0.25}]
    }

    # hp of rail a to vdd, hn of rail b to vss
    rect m3 -3.6 [expr {$track(hp) - 0.25}] 0 [expr {$track(hp) + 0.25}]
    via -3.6 $track(hp) 2 3
    rect m3 -3.6 [expr {-$track(hn) - 0.25}] 0 [expr {-$track(hn) + 0.25}]
    via -3.6 [expr {-$track(hn)}] 2 3
    wire m2 0.32 -3.6 $track(hp) -3.6 0.15
    via -3.6 0.15 1 2
    wire m2 0.32 -3.6 [expr {-$track(hn)}] -3.6 [expr {-$Y_VSS + 0.085}]
    via -3.6 [expr {-$Y_VSS + 0.085}] 1 2

    # rails to the left end; vss of the two rails joined
    rect m1 $xl -0.45 0 0.45
    foreach s {1 -1} {
        rect m1 $xl [expr {$s * ($Y_VSS - 0.085) - 0.15}] 0 [expr {$s * ($Y_VSS - 0.085) + 0.15}]
    }
    wire m2 0.32 -4.2 [expr {$Y_VSS - 0.085}] -4.2 [expr {-$Y_VSS + 0.085}]
    via -4.2 [expr {$Y_VSS - 0.085}] 1 2
    via -4.2 [expr {-$Y_VSS + 0.085}] 1 2

    return [list $xl [expr {$x3 + 1.0}]]
}

# ------------------------------------------------------------------------------
# Placement in the top cell
# ------------------------------------------------------------------------------
# The four stages form a pinwheel about the origin, stage k turned clockwise
# by k quarter turns, so every stage, link and bias feed is a rotated copy of
# stage 0's. Stage k's right end faces the side of stage k+1 across a link of
# one shape. The rails cross in the link from stage 3 to stage 0, whose two
# wires turn in swapped order and so cross once on met2 over met3.

proc rot {k x y} {
    switch $k {
        0 { return [list $x $y] }
        1 { return [list $y [expr {-$x}]] }
        2 { return [list [expr {-$x}] [expr {-$y}]] }
        3 { return [list [expr {-$y}] $x] }
    }
}

proc rectk {k layer x0 y0 x1 y1} {
    lassign [rot $k $x0 $y0] a0 b0
    lassign [rot $k $x1 $y1] a1 b1
    rect $layer $a0 $b0 $a1 $b1
}

proc wirek {k layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    if {$y0 == $y1} {
        rectk $k $layer [expr {min($x0,$x1) - $h}] [expr {$y0 - $h}] [expr {max($x0,$x1) + $h}] [expr {$y0 + $h}]
    } else {
        rectk $k $layer [expr {$x0 - $h}] [expr {min($y0,$y1) - $h}] [expr {$x0 + $h}] [expr {max($y0,$y1) + $h}]
    }
}

proc viak {k x y from to} {
    lassign [rot $k $x $y] a b
    via $a $b $from $to
}

proc pink {k name layer x y} {
    lassign [rot $k $x $y] a b
    pin $name $layer $a $b
}

# ------------------------------------------------------------------------------
# Bias and enable
# ------------------------------------------------------------------------------
# The ictl diode, the nbias branch and the two enable inverters, in the rows
# of a stage: p row on vdd, n row under vss, a met3 track a net between. The
# tracks end on the right edge, where stage 0's feed lines pick them up.

set bias_track(en)    4.3
set bias_track(enb)   5.1
set bias_track(enp)   5.9
set bias_track(ictl)  6.7
set bias_track(nbias) 7.5
set BIAS_VSS 11.8

proc bias_cell {} {
    global track bias_track BIAS_VSS P_BASE
    set stage_tracks [array get track]
    array set track [array get bias_track]
    cellname create ring_bias
    load ring_bias
    units microns

    # The nbias branch's PMOS follows the ictl diode, so that its drain riser
    # stays clear of the nbias diode's, which its row places below bpd.
    set xp [row pfet {
        bep1 2    0.15 2
        bep2 2    0.15 2
        bpd  1.8  0.15 2
        bpb  1.8  0.15 1
    } $P_BASE 0]
    set xn [row nfet {
        ben1 2    0.15 1
        ben2 2    0.15 1
        bnd  1.13 0.42 2
    } $BIAS_VSS 1 0.5]
    set xw [expr {max($xp, $xn) + 0.6}]

    # rails
    rect m1 0 0 $xw 0.45
    rect m2 0 0 $xw 0.45
    rect m1 0 [expr {$BIAS_VSS - 0.235}] $xw [expr {$BIAS_VSS + 0.065}]
    rect m2 0 [expr {$BIAS_VSS - 0.235}] $xw [expr {$BIAS_VSS + 0.065}]
    for {set x 0.5} {$x < $xw - 0.3} {set x [expr {$x + 2.0}]} {
        rect via1 [expr {$x - 0.13}] 0.1 [expr {$x + 0.13}] 0.36
        rect via1 [expr {$x - 0.13}] [expr {$BIAS_VSS - 0.215}] [expr {$x + 0.13}] [expr {$BIAS_VSS + 0.045}]
    }
    foreach n {bep1 bep2 bpb bpd ben1 ben2 bnd} {
        set y [expr {[d $n kind] eq "pfet" ? $P_BASE : $BIAS_VSS - 0.17}]
        for {set x [expr {[d $n x0] + 0.45}]} {$x < [d $n x1] - 0.4} {set x [expr {$x + 0.45}]} {
            rect mcon [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
        }
    }

    # sources to the rails, drains to their tracks
    foreach {n net} {bep1 enb bep2 enp bpb nbias bpd ictl} {
        riser [bar $n lower] 0.2
        set x [riser [bar $n upper] $track($net)]
        via $x $track($net) 2 3
        lappend xs($net) $x
    }
    foreach {n net} {ben1 enb ben2 enp bnd nbias} {
        riser [bar $n upper] [expr {$BIAS_VSS - 0.085}]
        set x [riser [bar $n lower] $track($net)]
        via $x $track($net) 2 3
        lappend xs($net) $x
    }

    # gates
    foreach {n net side} {bep1 en auto bep2 enb auto bpb ictl left bpd ictl auto
                          ben1 en auto ben2 enb left bnd nbias auto} {
        lappend xs($net) [stub $n $track($net) $side]
    }
    foreach net {en enb enp ictl nbias} { track_run $net [concat $xs($net) $xw] }
    array unset track
    array set track $stage_tracks
    return [list $xw $BIAS_VSS]
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
# Stage k's node names, rail a then rail b
set NODES {{n0 n4} {n5 n1} {n2 n6} {n7 n3}}

set GAP   5.5    ;# between a stage's left end and the next stage's side
set TURN  3.0    ;# from a stage's right end to its link's first turn
set LINK_X 1.6   ;# half the spacing of a link's two wires

# feed lines in each stage's gap, from the stage outward: net, branch height
# at the stage's left end, and the end of that branch (x, and lowest metal)
set FEEDS {
    vss   1.5  -4.2 2
    nbias -2.3 -1.8 2
    ictl  2.3  -1.2 2
    enp   3.1  -3.0 2
    enb   4.3  -2.4 2
    vdd   0.0  {}   1
}

proc top {} {
    global Y_VSS IN_Y OUT_Y bank NODES GAP TURN LINK_X FEEDS bias_track
    lassign [stage] xl xr
    lassign [bias_cell] bw bh
    cellname create ring_vco
    load ring_vco
    units microns

    set hh [expr {$Y_VSS + 0.2 + $bank(h)}]
    # on a 50 nm grid, so that every shape drawn from them is on Magic's grid
    set px [expr {round(($GAP - $xr - $TURN - $xl + $hh) * 10.0) / 20.0}]
    set py [expr {round(($px + $xr + $TURN) * 20.0) / 20.0}]
    set orient {0 90 180 270}
    for {set k 0} {$k < 4} {incr k} {
        lassign [rot $k $px $py] x y
        getcell ring_stage [lindex $orient $k] child 0 0 parent $x $y
    }

    # links, in the frame of stage k: right end of stage k to the input end
    # of stage k+1; equal lengths by a sideways bump in the shorter wires
    # The two wires run 3.2 um apart and close in to the inputs at the end.
    set yo [expr {-$px - $xl}]
    set x0 [expr {$px + $xr}]
    set yj [expr {$yo + 0.5}]
    set len {}
    for {set k 0} {$k < 4} {incr k} {
        foreach s {1 -1} {
            set t [expr {$k == 3 ? -$s : $s}]
            lappend len [expr {($py + $t * $LINK_X - $x0) + ($py + $s * $OUT_Y - $yo) + ($LINK_X - $IN_Y)}]
        }
    }
    set lmax [tcl::mathfunc::max {*}$len]
    set i 0
    for {set k 0} {$k < 4} {incr k} {
        foreach s {1 -1} name [lindex $NODES $k] {
            set t  [expr {$k == 3 ? -$s : $s}]
            set xv [expr {$py + $t * $LINK_X}]
            set xt [expr {$py + $t * $IN_Y}]
            set ys [expr {$py + $s * $OUT_Y}]
            wirek $k m3 0.3 $x0 $ys $xv $ys
            viak $k $xv $ys 2 3
            wirek $k m2 0.3 $xv $yj $xt $yj
            wirek $k m2 0.3 $xt $yj $xt $yo
            viak $k $xt $yo 2 3
            set bump [expr {($lmax - [lindex $len $i]) / 2.0}]
            incr i
            if {$bump < 0.01} {
                wirek $k m2 0.3 $xv $ys $xv $yj
            } else {
                # away from the other wire of the link
                set dir [expr {$xv < $py ? -1 : 1}]
                set xb [expr {$xv + $dir * $bump}]
                set y1 [expr {$yo + 8.0}]
                set y2 [expr {$yo + 10.0}]
                wirek $k m2 0.3 $xv $ys $xv $y2
                wirek $k m2 0.3 $xv $y2 $xb $y2
                wirek $k m2 0.3 $xb $y2 $xb $y1
                wirek $k m2 0.3 $xb $y1 $xv $y1
                wirek $k m2 0.3 $xv $y1 $xv $yj
            }
            pink $k $name m3 [expr {($x0 + $xv) / 2.0}] $ys
        }
    }

    # feed lines: from the hole's ring up each gap, a branch into the stage's
    # left end; stage 0's go on up to the bias cell above its gap
    set xg  [expr {$px + $xl}]
    set by  [expr {$py + 4.5}]
    set bx  [expr {$xg - 0.5 - 0.8 * 5 - 0.8 - $bw}]
    set pin [dict create vdd 0.2 enb $bias_track(enb) enp $bias_track(enp) \
                 ictl $bias_track(ictl) nbias $bias_track(nbias) vss [expr {$bh - 0.085}]]
    set i 0
    foreach {net yb xj mj} $FEEDS {
        set xf  [expr {$xg - 0.5 - 0.8 * $i}]
        set r   [expr {-$xf}]
        set ybr [expr {$py + $yb}]
        set ring [expr {$net ne "enp" && $net ne "enb"}]
        for {set k 0} {$k < 4} {incr k} {
            if {$k > 0 && !$ring} continue
            set ylo [expr {$ring ? $r : $ybr}]
            set yhi [expr {$k == 0 ? $by + [dict get $pin $net] : $ybr}]
            if {$mj == 1} {
                # vdd: the stage's m1 rail runs out to the line, midway
                # between the link's two wires
                rectk $k m1 [expr {$xf - 0.2}] [expr {$ybr - 0.45}] $xg [expr {$ybr + 0.45}]
                viak $k $xf $ybr 1 4
            } else {
                viak $k $xf $ybr 3 4
                wirek $k m3 0.3 $xf $ybr [expr {$px + $xj}] $ybr
                viak $k [expr {$px + $xj}] $ybr 2 3
            }
            wirek $k m4 0.3 $xf $ylo $xf $yhi
            if {$ring} { viak $k $xf $r 3 4 }
        }

        # ring in the hole
        if {$ring} {
            foreach {x0 y0 x1 y1} [list -$r -$r $r -$r  -$r $r $r $r  -$r -$r -$r $r  $r -$r $r $r] {
                wire m3 0.3 $x0 $y0 $x1 $y1
            }
        }

        # to the bias cell
        set yp [expr {$by + [dict get $pin $net]}]
        set xp [expr {$bx + $bw - 0.3}]
        wire m4 0.3 $xf $yp $xp $yp
        via $xp $yp [expr {$net eq "vdd" || $net eq "vss" ? 2 : 3}] 4
        incr i
    }
    getcell ring_bias child 0 0 parent $bx $by

    # ports not on a node
    pin en    m3 [expr {$bx + $bw - 0.3}] [expr {$by + $bias_track(en)}]
    pin ictl  m4 [expr {$xg - 0.5 - 0.8 * 2}] [expr {$py + 5.0}]
    pin vdd   m4 [expr {$xg - 0.5 - 0.8 * 5}] [expr {$py + 3.0}]
    pin vss   m4 [expr {$xg - 0.5}] [expr {$py + 5.0}]

    # pen and nen of stages 1 to 3: enables held on
    for {set k 1} {$k < 4} {incr k} {
        wirek $k m3 0.5 [expr {$px - 4.2}] [expr {$py + 3.0}] [expr {$px - 2.4}] [expr {$py + 3.0}]
        viak $k [expr {$px - 4.2}] [expr {$py + 3.0}] 2 3
        viak $k [expr {$px - 2.4}] [expr {$py + 3.0}] 2 3
        viak $k [expr {$px - 3.0}] $py 1 2
    }

    return [list $px $py $bx $by $bw $bh]
}

# ------------------------------------------------------------------------------
# Trim bank
# ------------------------------------------------------------------------------
# One bank a node: switches on the vss strip along the lower edge, the MIMs
# above them, the node pad at the lower right and the six trim lines at the
# upper edge. The ring relies on the size and pin centres below.

set bank(w)  29.07
set bank(h)  17.21
set bank(ty) 16.71
foreach b {0 1 2 3 4 5} x {0.79 3.69 6.69 13.58 18.85 24.01} { set bank(t$b) $x }

proc draw_trim_bank {} {

    # --------------------------------------------------------------------------
    # Device cells
    # --------------------------------------------------------------------------
    # Units go to the default while the kit's generators run, because they
    # draw at the wrong scale in micron units.
    set saved [lindex [units] 0]
    units default

    foreach w {2 2.1 2.15 3.4 5.25} {
        set mim($w) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w $w l $w]
    }

    # bit   finger w   centre x
    # Two fingers with the drains outside keep the drain junction at the
    # schematic's W x 0.29 um, which sets part of the weights of bits 3 to 5.
    # Bit 3's fingers are 0.75 um, because narrower ones bring the drain vias
    # within 0.14 um of the gate strap on metal1.
    set switches {
        0   3.00    1.70
        1   1.50    4.60
        2   0.75    7.60
        3   0.75   14.49
        4   1.00   19.76
        5   2.00   24.92
    }
    foreach {bit w x} $switches {
        set fet($bit) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
            w $w l 0.15 nf 2 guard 1]
    }
    units $saved

    # --------------------------------------------------------------------------
    # Drawing helpers
    # --------------------------------------------------------------------------
    # Plates stay 0.6 um inside the frame, so abutted banks keep 1.2 um
    # between lower plates.
    set width  29.07
    set height 17.21

    set rect {{layer x0 y0 x1 y1} {
        box values $x0 $y0 $x1 $y1
        paint $layer
    }}

    # contact centred on x, y
    # Each metal gets its surround all round plus its one-direction
    # extension along x or y.
    set cut {{type x y {direction x}} {
        set rule [dict get {
            mcon {0.17 {m1 0.03 0.03}}
            via1 {0.26 {m1 0 0.03   m2 0 0.03}}
            via2 {0.28 {m2 0 0.045  m3 0.025 0}}
            via3 {0.32 {m3 0 0.03   m4 0.005 0}}
        } $type]
        set half [expr {[lindex $rule 0] / 2.0}]
        foreach {layer around along} [lindex $rule 1] {
            set short [expr {$half + $around}]
            set long  [expr {$short + $along}]
            if {$direction eq "x"} {
                box values [expr {$x - $long}] [expr {$y - $short}] \
                           [expr {$x + $long}] [expr {$y + $short}]
            } else {
                box values [expr {$x - $short}] [expr {$y - $long}] \
                           [expr {$x + $short}] [expr {$y + $long}]
            }
            paint $layer
        }
        box values [expr {$x - $half}] [expr {$y - $half}] \
                   [expr {$x + $half}] [expr {$y + $half}]
        paint $type
    }}

    # MIM placed by the lower-left corner of its capm
    # The generator adds 1.66 um of lower plate east of the capm for its
    # contact, and flipped cells have it on the west.
    set place {{cell w flipped x y} {
        set reach [expr {($w + 1.86) / 2.0}]
        if {$flipped} {
            getcell $cell h child 0 0 parent [expr {$x + $w + 0.2 - $reach}] [expr {$y + $w / 2.0}]
        } else {
            getcell $cell child 0 0 parent [expr {$x + $reach - 0.2}] [expr {$y + $w / 2.0}]
        }
    }}

    # --------------------------------------------------------------------------
    # Capacitors
    # --------------------------------------------------------------------------
    # Columns from west to east: C2 of bits 0 to 2 on one vss plate, C1 of
    # bits 0 to 2, the MIMs of bits 3 and 4, and bit 5.  The C1 column and
    # bits 3 and 4 face each other with their plain sides, so the node joins
    # on metal4 without crossing a lower-plate contact.  A MIM keeps 1.35 um
    # from another bit's lower plate (capm.11), so some C1s sit up to 0.66 um
    # off their C2.  The east half from x = 19 um holds only bit 5 and the
    # switches of bits 4 and 5, and is kept so that the ring's floor plan
    # stays as drawn.

    # C2 west, bits 2, 1, 0
    foreach {w y} {2.1 3.79  3.4 6.73  5.25 11.12} {
        apply $place $mim($w) $w 1 [expr {7.51 - $w}] $y
    }

    # C1 west, bits 2, 1, 0
    foreach {w y} {2.1 4.4  2 8.1  2 12.745} {
        apply $place $mim($w) $w 1 10.57 $y
    }

    # bit 3, then bit 4 on one lower plate
    foreach y {1.89 5.59 8.58} {
        apply $place $mim(2.15) 2.15 0 14.59 $y
    }

    # bit 5
    # Its plate carries less wiring per MIM than those of bits 3 and 4, so
    # its MIMs are 0.05 um smaller to keep it at four times bit 3.
    foreach y {3.40 6.34 9.28 12.22} {
        apply $place $mim(2.1) 2.1 0 24.71 $y
    }

    # shared lower plates
    apply $rect m3  0.60  0.65  7.71 16.57
    apply $rect m3 14.39  5.39 18.40 10.93
    apply $rect m3 24.51  3.20 28.47 14.52

    # C1 lower plates to C2 top plates
    foreach {y0 y1} {4.7 5.3  8.7 9.3  13.4 14.0} {
        apply $rect m4 7.00 $y0 9.20 $y1
    }

    # C2 lower plate to vss
    apply $rect m2 3.00 0.17 3.28 1.025
    apply $cut via2 3.14 0.84 y
    apply $cut via1 3.14 0.30 y

    # --------------------------------------------------------------------------
    # Node
    # --------------------------------------------------------------------------
    # C1 column, bits 3 and 4, and the bridge between them
    apply $rect m4 11.42  2.30 11.72 13.50
    apply $rect m4 11.42  2.30 14.90  2.60
    apply $rect m4 15.44  1.15 15.74 10.40

    # bit 5 and the run to the pad
    apply $rect m4 25.66  1.15 25.96 14.00
    apply $rect m4 15.44  1.15 28.27  1.45

    # stack down to the pad
    apply $rect m3 27.85 1.10 28.27 1.93
    apply $cut via3 28.06 1.30 y
    apply $cut via2 28.06 1.74 y
    apply $rect m2 [expr {$width - 1.5}] 1.0 [expr {$width - 0.5}] 2.0
    label node c m2
    port make

    # --------------------------------------------------------------------------
    # Switches
    # --------------------------------------------------------------------------
    apply $rect m1 0 0 $width 0.6
    label vss c m1
    port make

    foreach {bit w x} $switches {
        # guard ring's lower side under the vss strip
        set y      [expr {$w / 2.0 + 1.13}]
        set top    [expr {$y + $w / 2.0}]
        set bottom [expr {$y - $w / 2.0}]
        set offset [expr {$w < 1 ? 0.2 : 0.35}]
        getcell $fet($bit) child 0 0 parent $x $y

        # guard ring and source to vss
        foreach dx {-0.86 -0.5 0.5 0.86} {
            apply $cut mcon [expr {$x + $dx}] 0.345 y
        }
        apply $cut via1 $x [expr {$y - $offset}]
        apply $rect m2 [expr {$x - 0.13}] 0.17 [expr {$x + 0.13}] [expr {$y - $offset}]
        apply $cut via1 $x 0.30 y

        # drains
        apply $cut via1 [expr {$x - 0.48}] [expr {$y + $offset}]
        apply $cut via1 [expr {$x + 0.48}] [expr {$y + $offset}]
        apply $rect m2 [expr {$x - 0.64}] [expr {$y + $offset - 0.13}] \
                       [expr {$x + 0.64}] [expr {$y + $offset + 0.13}]
        set riser($bit) [list [expr {$x + 0.48}] [expr {$y + $offset}]]

        # gates joined round the west side
        apply $rect m1 [expr {$x - 1.04}] [expr {$bottom - 0.39}] [expr {$x - 0.095}] [expr {$bottom - 0.16}]
        apply $rect m1 [expr {$x - 1.04}] [expr {$bottom - 0.39}] [expr {$x - 0.78}]  [expr {$top + 0.39}]
        apply $rect m1 [expr {$x - 1.04}] [expr {$top + 0.16}]    [expr {$x + 0.385}] [expr {$top + 0.39}]

        # control line to the top edge
        apply $cut via1 [expr {$x - 0.91}] [expr {$top + 0.26}]
        apply $rect m2 [expr {$x - 1.06}] [expr {$top + 0.13}] [expr {$x - 0.76}] $height
        box values [expr {$x - 1.06}] [expr {$height - 1}] [expr {$x - 0.76}] $height
        label t$bit c m2
        port make
    }

    # --------------------------------------------------------------------------
    # Lower plates to drains
    # --------------------------------------------------------------------------
    # Runs keep to the gaps between plates or under their own plate, because
    # metal under another bit's plate adds to that bit's floating plate.

    # bits 0 and 1, jogged on metal1 across the control lines
    foreach {bit jog lane plate} {0 5.30 8.10 13.00  1 5.80 8.60 8.40} {
        lassign $riser($bit) x y
        apply $rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$jog + 0.13}]
        apply $cut via1 $x $jog
        apply $rect m1 [expr {$x - 0.13}] [expr {$jog - 0.13}] [expr {$lane + 0.13}] [expr {$jog + 0.13}]
        apply $cut via1 $lane $jog
        apply $rect m2 [expr {$lane - 0.13}] $jog [expr {$lane + 0.13}] [expr {$plate + 0.14}]
        apply $rect m2 [expr {$lane - 0.13}] [expr {$plate - 0.14}] 9.825 [expr {$plate + 0.14}]
        apply $cut via2 9.64 $plate
    }

    # bit 2
    lassign $riser(2) x y
    apply $rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 4.88
    apply $rect m2 [expr {$x - 0.13}] 4.60 9.825 4.88
    apply $cut via2 9.64 4.74

    # bit 3
    lassign $riser(3) x y
    apply $rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 3.46
    apply $rect m3 14.18 3.14 14.59 3.54
    apply $cut via2 14.35 3.34
    apply $rect m2 14.165 3.20 [expr {$x + 0.13}] 3.48

    # bit 4, along the gap below its plate
    lassign $riser(4) x y
    apply $rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 4.96
    apply $cut via1 $x 4.83
    apply $rect m1 16.92 4.70 [expr {$x + 0.13}] 4.96
    apply $cut via1 17.06 4.83
    apply $rect m2 16.92 4.70 17.20 5.825
    apply $cut via2 17.06 5.64 y

    # bit 5, straight up into a tab below its plate
    lassign $riser(5) x y
    apply $rect m3 [expr {$x - 0.165}] 2.995 [expr {$x + 0.165}] 3.40
    apply $rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 3.345
    apply $cut via2 $x 3.16 y
}

proc trim_bank {} {
    cellname create ring_trim
    load ring_trim
    units microns
    draw_trim_bank
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

if {![info exists ::NOMAIN]} {
    units microns
    trim_bank
    lassign [top] px py
    load ring_vco
    units microns

    # trim ports on each bank's pins, rail a's bank upright and rail b's mirrored
    set yb [expr {$Y_VSS + 0.2}]
    for {set k 0} {$k < 4} {incr k} {
        foreach s {1 -1} name [lindex $NODES $k] {
            set n [string range $name 1 end]
            for {set b 0} {$b < 6} {incr b} {
                set u $bank(t$b)
                set v [expr {$s * ($yb + $bank(ty))}]
                pink $k t${n}_$b m2 [expr {$px + $u}] [expr {$py + $v}]
            }
        }
    }

    select top cell
    writeall force
    gds write ring_vco.gds

    # flat extraction, capacitance only, for the merge of fingers that the
    # benches simulate
    flatten ring_vco_flat
    load ring_vco_flat
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ring_vco_ext.spice
    quit -noprompt
}
