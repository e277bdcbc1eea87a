# frontend: common-gate stage and trim DAC, drawn with the kit's device generator

drc off
units microns
snap internal
cellname create frontend
load frontend

# Geometry helpers

source layout/shapes.tcl

# Tap ring on its centre line, as the generator draws its own guard rings
proc ring {x1 y1 x2 y2 diff cont} {
    set h 0.085
    foreach side [list \
        [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]] \
        [list [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]] \
        [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]] \
        [list [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]]] {
        rect locali {*}$side
    }
    rect $cont [expr {$x1 + 0.48}] [expr {$y1 - $h}] [expr {$x2 - 0.48}] [expr {$y1 + $h}]
    rect $cont [expr {$x1 + 0.48}] [expr {$y2 - $h}] [expr {$x2 - 0.48}] [expr {$y2 + $h}]
    rect $cont [expr {$x1 - $h}] [expr {$y1 + 0.48}] [expr {$x1 + $h}] [expr {$y2 - 0.48}]
    rect $cont [expr {$x2 - $h}] [expr {$y1 + 0.48}] [expr {$x2 + $h}] [expr {$y2 - 0.48}]
    foreach side [list \
        [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + 0.48}] [expr {$y1 + $h}]] \
        [list [expr {$x2 - 0.48}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]] \
        [list [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x1 + 0.48}] [expr {$y2 + $h}]] \
        [list [expr {$x2 - 0.48}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]] \
        [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + 0.48}]] \
        [list [expr {$x1 - $h}] [expr {$y2 - 0.48}] [expr {$x1 + $h}] [expr {$y2 + $h}]] \
        [list [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + 0.48}]] \
        [list [expr {$x2 - $h}] [expr {$y2 - 0.48}] [expr {$x2 + $h}] [expr {$y2 + $h}]]] {
        rect $diff {*}$side
    }
}

# Place a generator device centred on (cx, cy), or with its ring a margin right of cx;
# returns the half size of its guard ring and its centre
proc device {type w l cx cy guard {margin ""}} {
    box values 0 0 0 0
    set cell [magic::gencell_create $type sky130 [list w $w l $l nf 1 guard $guard]]
    select cell $cell
    set extent [box values]
    set width [expr {[lindex $extent 2] - [lindex $extent 0]}]
    set height [expr {[lindex $extent 3] - [lindex $extent 1]}]
    set hw [expr {$width / 2.0 - 0.265}]
    set hh [expr {$height / 2.0 - 0.265}]
    if {$margin ne ""} {
        set cx [q [expr {$cx + $hw + $margin}]]
    }
    move to [q [expr {$cx - $width / 2.0}]] [q [expr {$cy - $height / 2.0}]]
    select clear
    return [list $hw $hh $cx]
}

# Levels. The row of switches and the pair sits at y = 0. Below it, a local level for
# the five steer nets and the channel, one metal2 bus a net. Above it, d1 alone, then
# dr, pbias and vdd for the loads, which join the channel at the right.

set rowtop 2.5
set level(d1) [expr {$rowtop - 0.2}]
set upper {dr_loads pbias_loads vdd_loads}
set index 0
foreach net $upper {
    set level($net) [expr {$rowtop + 3.2 + 0.8 * $index}]
    incr index
}
foreach k {4 3 2 1 0} {
    set level(steer$k) -1.4
}
set channel {trim4 trim3 trim2 trim1 trim0 trimn4 trimn3 trimn2 trimn1 trimn0 park park_n \
    xs xr dump vss dr srcpark src4 src3 src2 src1 src0 pbias vdd}
set y -8.8
foreach net $channel {
    if {[string match src* $net]} { set y [expr {$y - 0.4}] }
    set level($net) $y
    set y [expr {$y - 0.8}]
}
set nets [concat d1 $upper steer4 steer3 steer2 steer1 steer0 $channel]
foreach net $nets {
    set busx($net) {}
}

proc connect {net x y} {
    global level busx
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1at $x $y
    via2at $x $y
    set top $level($net)
    via2at $x $top

    # d1 drops from the loads on metal4, because on metal3 it ran 0.3 um beside the
    # dr_loads risers of the next row
    if {$net eq "d1" && $y > $top} {
        via3at $x $y
        via3at $x $top
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    } else {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    }
    lappend busx($net) $x
}

# Wire a MOS device: pins left of, above and right of its ring. An empty body net
# ties the ring to the source; a dummy shorts every terminal to the source net.
# Flipped, the drain leaves at the top of the channel and the gate below the ring.
proc wire {cx cy hw hh w l source gate drain body sx gx dx bx {dummy 0} {flip 0}} {
    set pad [expr {$l / 2.0}]
    rect metal1 [expr {$cx - $sx - 0.2}] [expr {$cy - 0.2}] [expr {$cx - $pad - 0.03}] [expr {$cy + 0.2}]
    connect $source [expr {$cx - $sx}] $cy
    if {$dummy} {
        rect metal1 [expr {$cx - $pad - 0.26}] [expr {$cy - $w / 2.0 - 0.44}] \
            [expr {$cx + $pad + 0.26}] [expr {$cy + $w / 2.0 + 0.44}]
        mconat [expr {$cx - $hw}] $cy
        return
    }
    set drainy [expr {$flip ? $cy + $w / 2.0 - 0.6 : $cy}]
    rect metal1 [expr {$cx + $pad + 0.03}] [expr {$drainy - 0.2}] [expr {$cx + $dx + 0.2}] [expr {$drainy + 0.2}]
    connect $drain [expr {$cx + $dx}] $drainy

    # a gate contact left without its pin is under the metal1 area rule
    if {$flip} {
        rect metal1 [expr {$cx - 0.2}] [expr {$cy + $w / 2.0 + 0.22}] [expr {$cx + 0.2}] [expr {$cy + $w / 2.0 + 0.38}]
        rect metal1 [expr {$cx + $gx - 0.2}] [expr {$cy - $hh - 0.65}] \
            [expr {$cx + $gx + 0.2}] [expr {$cy - $w / 2.0 - 0.22}]
        connect $gate [expr {$cx + $gx}] [expr {$cy - $hh - 0.45}]
    } else {
        rect metal1 [expr {$cx - 0.2}] [expr {$cy - $w / 2.0 - 0.38}] [expr {$cx + 0.2}] [expr {$cy - $w / 2.0 - 0.22}]
        rect metal1 [expr {$cx + $gx - 0.2}] [expr {$cy + $w / 2.0 + 0.22}] \
            [expr {$cx + $gx + 0.2}] [expr {$cy + $hh + 0.65}]
        connect $gate [expr {$cx + $gx}] [expr {$cy + $hh + 0.45}]
    }
    if {$body eq ""} {
        mconat [expr {$cx - $hw}] $cy
    } else {
        rect metal1 [expr {$cx - $bx - 0.2}] [expr {$cy - 0.8}] [expr {$cx - $hw + 0.145}] [expr {$cy - 0.4}]
        mconat [expr {$cx - $hw}] [expr {$cy - 0.6}]
        connect $body [expr {$cx - $bx}] [expr {$cy - 0.6}]
    }
}

# DAC array: one column of 57 units between dummy rows, dummy columns at both sides.
# A unit is two W=0.42 L=18 pfets that share the middle diffusion.

set pitch 1.72
set rows 59
set y0 [expr {10.0 - 29 * $pitch}]
set xl 10.0
set xlv [expr {$xl + 9.86}]
set xa [expr {$xlv + 9.76}]
set xb [expr {$xa + 18.29}]
set tracks {pbias src4 src3 src2 src1 src0 dr srcpark vdd}
set x [expr {$xb + 9.86}]
foreach net $tracks {
    set xt($net) $x
    set x [expr {$x + ([string match src* $net] ? 1.2 : 0.8)}]
}
set xr [expr {$xt(vdd) + 9.86}]

# Unit groups by offset from the centre row, each centred on it
set role(0) src0
foreach o {2} { set role($o) src1; set role(-$o) src1 }
foreach o {3 4} { set role($o) src2; set role(-$o) src2 }
foreach o {5 6 7 8} { set role($o) src3; set role(-$o) src3 }
foreach o {9 10 11 12 13 14 15 16} { set role($o) src4; set role(-$o) src4 }
foreach o {17 19 21 23 25} { set role($o) dr; set role(-$o) dr }
foreach o {18 20 22 24 26} { set role($o) srcpark; set role(-$o) srcpark }
foreach o {28 -27 -1} { set role($o) dr }
foreach o {-28 27 1} { set role($o) dummy }

foreach net $tracks {
    set low($net) 1e9
    set high($net) -1e9
}

# Tap stripes across the array, symmetric about the centre row, keep every
# p-diffusion within the 15 um latch-up distance of an n-tap
set stripes {8 22 37 51}
proc rowy {r} {
    global y0 pitch stripes
    set shift 0
    foreach b $stripes {
        if {$r >= $b} { incr shift }
    }
    return [expr {$y0 + $r * $pitch + $shift * 1.0}]
}

for {set r 0} {$r < $rows} {incr r} {
    set y [rowy $r]

    # side dummies
    foreach cx [list $xl $xr] {
        device sky130_fd_pr__pfet_01v8 0.42 18 $cx $y 0
        rect metal1 [expr {$cx - 9.26}] [expr {$y - 0.645}] [expr {$cx + 9.26}] [expr {$y + 0.645}]
    }
    rect metal1 [expr {$xl + 9.0}] [expr {$y - 0.21}] [expr {$xlv + 0.2}] [expr {$y + 0.21}]
    via1at $xlv $y
    rect metal1 [expr {$xt(vdd) - 0.2}] [expr {$y - 0.21}] [expr {$xr - 9.0}] [expr {$y + 0.21}]
    via1at $xt(vdd) $y

    # unit
    device sky130_fd_pr__pfet_01v8 0.42 18 $xa $y 0
    device sky130_fd_pr__pfet_01v8 0.42 18 $xb $y 0
    rect metal1 [expr {$xlv - 0.2}] [expr {$y - 0.21}] [expr {$xa - 9.03}] [expr {$y + 0.21}]
    set o [expr {$r - 29}]
    if {$r == 0 || $r == $rows - 1 || $role($o) eq "dummy"} {
        rect metal1 [expr {$xa - 9.26}] [expr {$y - 0.645}] [expr {$xb + 9.26}] [expr {$y + 0.645}]
        continue
    }
    set net $role($o)
    rect metal1 [expr {$xa + 8.9}] [expr {$y + 0.415}] [expr {$xb - 8.9}] [expr {$y + 0.645}]
    rect metal1 [expr {$xb + 8.9}] [expr {$y + 0.415}] [expr {$xt(pbias) + 0.2}] [expr {$y + 0.745}]
    via1at $xt(pbias) [expr {$y + 0.58}]
    rect metal1 [expr {$xb + 9.03}] [expr {$y - 0.21}] [expr {$xt($net) + 0.2}] [expr {$y + 0.21}]
    via1at $xt($net) $y
    foreach name [list pbias $net] {
        set low($name) [expr {min($low($name), $y)}]
        set high($name) [expr {max($high($name), $y + 0.58)}]
    }
}

# Well, tap ring and tracks
set rx1 [expr {$xl - 10.0}]
set rx2 [expr {$xr + 10.0}]
set ry1 [expr {$y0 - 1.4}]
set ry2 [expr {[rowy [expr {$rows - 1}]] + 1.4}]
rect nwell [expr {$rx1 - 0.265}] [expr {$ry1 - 0.265}] [expr {$rx2 + 0.265}] [expr {$ry2 + 0.265}]
ring $rx1 $ry1 $rx2 $ry2 nsubdiff nsubdiffcont
foreach b $stripes {
    set y [expr {([rowy [expr {$b - 1}]] + [rowy $b]) / 2.0}]
    rect locali $rx1 [expr {$y - 0.085}] $rx2 [expr {$y + 0.085}]
    rect nsubdiffcont [expr {$rx1 + 0.48}] [expr {$y - 0.085}] [expr {$rx2 - 0.48}] [expr {$y + 0.085}]
}
set xjoin [expr {$rx2 + 1.3}]

foreach x [list $xlv $xt(vdd)] {
    rect metal2 [expr {$x - 0.2}] [expr {$ry1 - 0.2}] [expr {$x + 0.2}] [expr {$ry2 + 0.2}]
    foreach y [list $ry1 $ry2] {
        mconat $x $y
        via1at $x $y
    }
    via2at $x $level(vdd)
}
rect metal3 [expr {$xlv - 0.2}] [expr {$level(vdd) - 0.2}] [expr {$xjoin + 0.2}] [expr {$level(vdd) + 0.2}]
via2at $xjoin $level(vdd)
lappend busx(vdd) $xjoin

foreach net [lrange $tracks 0 end-1] {
    set x $xt($net)
    set bottom [expr {min($low($net), $level($net))}]
    set top [expr {max($high($net), $level($net))}]
    rect metal2 [expr {$x - 0.2}] [expr {$bottom - 0.3}] [expr {$x + 0.2}] [expr {$top + 0.3}]
    via2at $x $level($net)
    rect metal3 [expr {$x - 0.2}] [expr {$level($net) - 0.2}] [expr {$xjoin + 0.2}] [expr {$level($net) + 0.2}]
    via2at $xjoin $level($net)
    lappend busx($net) $xjoin
}

# Row: switch drive, park, dump, then one group at a time its cascode, dump switch
# and d1 switch, the two switches turned so that the steer net spans one device, then
# the pair

set cursor [expr {$xjoin + 1.5}]
set pmos sky130_fd_pr__pfet_01v8
set nmos sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set switches {}
foreach k {4 3 2 1 0} {
    lappend switches [list $pmos 0.84 0.5 vdd trim$k trimn$k "" 0]
}
lappend switches [list $pmos 0.84 0.5 vdd park park_n "" 0]
foreach k {4 3 2 1 0} {
    lappend switches [list $nmos 0.42 0.15 vss trim$k trimn$k "" 0]
}
lappend switches [list $nmos 0.42 0.15 vss park park_n "" 0]
lappend switches [list $lvt 0.42 0.15 dump park_n srcpark vss 0]
lappend switches [list $lvt 0.42 0.15 dr park srcpark vss 0]
lappend switches [list $nmos 8 2 vss dump dump "" -3.0]
foreach k {4 3 2 1 0} width {2 1 0.5 0.42 0.42} {
    lappend switches [list $plvt $width 0.35 src$k dr steer$k vdd 0]
    lappend switches [list $lvt 0.42 0.15 steer$k trimn$k dump vss 0]
    lappend switches [list $lvt 0.42 0.15 steer$k trim$k d1 vss 0]
}

foreach item $switches {
    lassign $item type w l source gate drain body cy
    lassign [device $type $w $l $cursor $cy 1 1.35] hw hh cx
    wire $cx $cy $hw $hh $w $l $source $gate $drain $body \
        [expr {$hw + 0.45}] 0 [expr {$hw + 0.45}] [expr {$hw + 1.15}]
    set cursor [expr {$cx + $hw + 0.95}]
}

# Stage 1 pair: dummy, M1, M2, M2, M1, dummy, each finger W=8 L=2
set cursor [expr {$cursor + 1.0}]
set pairleft $cursor
foreach finger {dummy m1 m2 m2 m1 dummy} {
    lassign [device $nmos 8 2 $cursor -3.0 1 1.35] hw hh cx
    set offsets [list [expr {$hw + 0.45}] 0 [expr {$hw + 0.45}] [expr {$hw + 1.15}]]
    switch $finger {
        dummy { wire $cx -3.0 $hw $hh 8 2 vss "" "" "" {*}$offsets 1 }
        m1 { wire $cx -3.0 $hw $hh 8 2 xs dr d1 vss {*}$offsets 0 1 }
        m2 { wire $cx -3.0 $hw $hh 8 2 xr dr dr vss {*}$offsets 0 1 }
    }
    set cursor [expr {$cx + $hw + 0.95}]
}
set paircentre [expr {($pairleft + $cursor) / 2.0}]

# Loads above the pair: three ML1 and three ML2 on a 3 x 3 Latin square with three
# dummies, so every set has its centroid at the middle; rows are staggered so that
# no two risers meet
set loadpitch 15.3
set loadbase [expr {$level(vdd_loads) + 2.7}]
set square {{ml1 dummy ml2} {ml2 ml1 dummy} {dummy ml2 ml1}}
for {set r 0} {$r < 3} {incr r} {
    set cy [expr {$loadbase + 4.19 * $r}]
    for {set c 0} {$c < 3} {incr c} {
        set cx [expr {$paircentre + ($c - 1) * $loadpitch}]
        lassign [device $pmos 2 8 $cx $cy 1] hw hh
        set offsets [list [expr {$hw + 0.45 + 1.4 * $r}] [expr {0.7 * $r}] [expr {$hw + 0.45 + 0.7 * $r}] 0]
        switch [lindex $square $r $c] {
            dummy { wire $cx $cy $hw $hh 2 8 vdd_loads "" "" "" {*}$offsets 1 }
            ml1 {
                wire $cx $cy $hw $hh 2 8 vdd_loads pbias_loads d1 "" {*}$offsets
                set loadtap [list [expr {$cx + [lindex $offsets 2]}] $cy]
            }
            ml2 { wire $cx $cy $hw $hh 2 8 vdd_loads pbias_loads dr_loads "" {*}$offsets }
        }
    }
}
set loadleft [expr {$paircentre - $loadpitch - 5.0 - 3.6}]
set loadright [expr {$paircentre + $loadpitch + 5.0 + 1.9}]
rect nwell $loadleft [expr {$loadbase - 2.1}] $loadright [expr {$loadbase + 2 * 4.19 + 2.1}]

# Gain resistor above the loads: six legs lying along x, joined in series, with the
# d1 and dr ends at the right so that d1 drops straight to its bus
set legpitch 0.83
set right [expr {$loadright + 2.5}]
set cx [expr {$right - 79.55}]
set y0leg [expr {$loadbase + 2 * 4.19 + 4.0}]
set cy [expr {$y0leg + 2.5 * $legpitch}]
box values 0 0 0 0
set cell [magic::gencell_create sky130_fd_pr__res_high_po_0p35 sky130 {w 0.35 l 155 nx 6 guard 0}]
select cell $cell
rotate 90
set extent [box values]
set width [expr {[lindex $extent 2] - [lindex $extent 0]}]
set height [expr {[lindex $extent 3] - [lindex $extent 1]}]
move to [q [expr {$cx - $width / 2.0}]] [q [expr {$cy - $height / 2.0}]]
select clear
for {set j 0} {$j < 5} {incr j} {
    set bottom [expr {$y0leg + $j * $legpitch - 0.125}]
    set top [expr {$y0leg + ($j + 1) * $legpitch + 0.125}]
    if {$j % 2 == 0} {
        rect metal1 [expr {$cx - 79.55}] $bottom [expr {$cx - 77.445}] $top
    } else {
        rect metal1 [expr {$cx + 77.445}] $bottom [expr {$cx + 79.55}] $top
    }
}
foreach j {0 5} net {d1 dr_loads} reach {0.45 3.0} {
    set y [expr {$y0leg + $j * $legpitch}]
    rect metal1 [expr {$right - 0.3}] [expr {$y - 0.2}] [expr {$right + $reach + 0.2}] [expr {$y + 0.2}]
    if {$net ne "d1"} {
        connect $net [expr {$right + $reach}] $y
        continue
    }

    # d1 end onto the top ML1 drain, not down to the bus
    lassign $loadtap tapx tapy
    set x [expr {$right + $reach}]
    via1at $x $y
    via2at $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$tapy - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$tapx - 0.2}] [expr {$tapy - 0.2}] [expr {$x + 0.2}] [expr {$tapy + 0.2}]
}

# Load nets join the channel right of everything
set x [expr {$right + 4.0}]
foreach net $upper {
    set down [string map {_loads ""} $net]
    via2at $x $level($net)
    rect metal3 [expr {$x - 0.2}] [expr {$level($down) - 0.2}] [expr {$x + 0.2}] [expr {$level($net) + 0.2}]
    via2at $x $level($down)
    lappend busx($net) $x
    lappend busx($down) $x
    set x [expr {$x + 0.8}]
}

# Buses and ports
foreach net $nets {
    if {[llength $busx($net)] == 0} continue
    set left [expr {[tcl::mathfunc::min {*}$busx($net)] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$busx($net)] + 0.3}]
    set half [expr {$net eq "d1" ? 0.1 : 0.2}]
    rect metal2 $left [expr {$level($net) - $half}] $right [expr {$level($net) + $half}]
}
set ports {vdd vdd vss vss pbias pbias xs xs xr xr trim4 trim[4] trim3 trim[3] trim2 trim[2] \
    trim1 trim[1] trim0 trim[0] park park d1 d1 dr dr}

# Every port runs out to one right edge, where the macro's channel meets it
set edge -1e9
foreach {net name} $ports {
    set edge [expr {max($edge, [tcl::mathfunc::max {*}$busx($net)] + 1.0)}]
}
foreach {net name} $ports {
    set half [expr {$net eq "d1" ? 0.1 : 0.2}]
    rect metal2 [expr {[tcl::mathfunc::max {*}$busx($net)] - 0.3}] [expr {$level($net) - $half}] \
        $edge [expr {$level($net) + $half}]
    box values [q [expr {$edge - 0.3}]] [q [expr {$level($net) - 0.2}]] [q $edge] [q [expr {$level($net) + 0.2}]]
    label $name FreeSans 0.2um 0 0 0 c metal2
    port make
}

select top cell
file mkdir build/layout
gds write build/layout/frontend.gds
quit -noprompt
