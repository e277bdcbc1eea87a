# blanking: input switches, replica path, blank logic and mid divider, drawn with the kit's device generator

drc off
units microns
snap internal
cellname create blanking
load blanking

# Geometry helpers

source layout/shapes.tcl

# Generator device at the origin; returns the instance, the half size of its guard
# ring to the ring's centre line and the full extent
proc device {type w l} {
    box values 0 0 0 0
    set cell [magic::gencell_create $type sky130 [list w $w l $l nf 1 guard 1]]
    select cell $cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    return [list $cell [expr {$width / 2.0 - 0.265}] [expr {$height / 2.0 - 0.265}] $width $height]
}

proc put {cell width height cx cy} {
    select cell $cell
    move to [q [expr {$cx - $width / 2.0}]] [q [expr {$cy - $height / 2.0}]]
    select clear
}

# Channel. The inner nets of the two paths share a track, one each side of the axis,
# so that their risers are equally long.

set tracks {{pass rpass} {tee tr} sw swgnd xs xr vss vdd mid off on onx enb en blank late park hold}
set y 0.0
set nets {}
foreach track $tracks {
    set width [expr {[lindex $track 0] in {vdd vss} ? 0.8 : 0.4}]
    foreach net $track {
        set half($net) [expr {$width / 2.0}]
        set level($net) [expr {$y - $half($net)}]
        set busx($net) {}
        lappend nets $net
    }
    set y [expr {$y - $width - 0.4}]
}
set channelbottom [expr {$y + 0.4}]
set risers {}

# Pin to its bus through a via stack and a metal3 riser; a pin on metal3 needs no stack
proc connect {net x y {stack 1}} {
    global level busx risers
    if {$stack} {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via1at $x $y
        via2at $x $y
    }
    set top $level($net)
    via2at $x $top
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    lappend busx($net) $x
    lappend risers [list $net $x [expr {min($y, $top)}] [expr {max($y, $top)}]]
}

# Whether a riser at x would meet another net's riser, or one of its own that it
# neither overlaps exactly nor clears
proc taken {net x low high} {
    global level risers
    set low [expr {min($low, $level($net))}]
    set high [expr {max($high, $level($net))}]
    foreach riser $risers {
        lassign $riser other at bottom top
        set apart [expr {abs($at - $x)}]
        if {$apart < 0.695 && ($other ne $net || $apart > 0.001) && $low < $top + 0.7 && $bottom < $high + 0.7} {
            return 1
        }
    }
    return 0
}

proc freex {net x low high} {
    while {[taken $net $x $low $high]} {
        set x [expr {$x + 0.05}]
    }
    return $x
}

# Pin to its net's metal1 rail where there is one, otherwise to its bus
proc attach {net x y} {
    global rail railends
    if {[info exists rail($net)]} {
        lappend railends($net) $x $y
    } else {
        connect $net $x $y
    }
}

# Wire a MOS device. Side 1 puts the outer terminal left, -1 right; ox, ix and bx are
# the offsets of the outer, inner and body pins from the centre, and an empty body
# ties the ring to the outer terminal. The gate pin is above the ring when up is 1.
proc wire {cx cy hw hh w l outer gate inner body side ox ix bx up} {
    set pad [expr {$l / 2.0 + 0.03}]
    set xo [expr {$cx - $side * $ox}]
    set xi [expr {$cx + $side * $ix}]
    rect metal1 $xo [expr {$cy - 0.2}] [expr {$cx - $side * $pad}] [expr {$cy + 0.2}]
    attach $outer $xo $cy
    rect metal1 $xi [expr {$cy - 0.2}] [expr {$cx + $side * $pad}] [expr {$cy + 0.2}]
    attach $inner $xi $cy

    # a gate contact left without its pin is under the metal1 area rule
    set near [expr {$w / 2.0 + 0.22}]
    set far [expr {$w / 2.0 + 0.38}]
    set s [expr {$up ? 1 : -1}]
    rect metal1 [expr {$cx - 0.2}] [expr {$cy - $s * $near}] [expr {$cx + 0.2}] [expr {$cy - $s * $far}]
    rect metal1 [expr {$cx - 0.2}] [expr {$cy + $s * $near}] [expr {$cx + 0.2}] [expr {$cy + $s * ($hh + 0.65)}]
    connect $gate $cx [expr {$cy + $s * ($hh + 0.45)}]

    if {$body eq ""} {
        mconat [expr {$cx - $side * $hw}] $cy
    } else {
        set xb [expr {$cx - $side * $bx}]
        rect metal1 $xb [expr {$cy - 0.8}] [expr {$cx - $side * ($hw - 0.145)}] [expr {$cy - 0.4}]
        mconat [expr {$cx - $side * $hw}] [expr {$cy - 0.6}]
        attach $body $xb [expr {$cy - 0.6}]
    }
}

set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set hvt sky130_fd_pr__pfet_01v8_hvt

# Switch row: sense path left of the axis, replica mirrored right of it, shunt and
# clamp at the two ends. Outer terminals and body pins face away from the axis.

set rowbottom 1.3
set sense [list \
    [list $nmos 12 swgnd off tee] \
    [list $pmos 1 xs off tee] \
    [list $nmos 3 xs on tee] \
    [list $nmos 4 tee on pass] \
    [list $lvt 12 pass mid sw]]
set replica [list \
    [list $nmos 1 xs off xr] \
    [list $pmos 1 xr vss tr] \
    [list $nmos 3 xr vdd tr] \
    [list $nmos 4 tr vdd rpass] \
    [list $lvt 12 rpass mid swgnd]]

set cx 3.0
foreach item $sense {
    lappend position $cx
    lassign $item type w outer gate inner
    lassign [device $type $w 0.15] cell hw hh width height
    set cy [expr {$rowbottom + $hh}]
    put $cell $width $height $cx $cy
    set body [expr {$type eq $pmos ? "vdd" : "vss"}]
    wire $cx $cy $hw $hh $w 0.15 $outer $gate $inner $body 1 [expr {$hw + 0.45}] [expr {$hw + 0.45}] [expr {$hw + 1.15}] 0
    set cx [expr {$cx + 2 * $hw + 2.4}]
}
set axis [expr {$cx - $hw - 1.2}]

foreach item $replica mirror $position {
    lassign $item type w outer gate inner
    lassign [device $type $w 0.15] cell hw hh width height
    set cx [expr {2 * $axis - $mirror}]
    set cy [expr {$rowbottom + $hh}]
    put $cell $width $height $cx $cy
    set body [expr {$type eq $pmos ? "vdd" : "vss"}]
    wire $cx $cy $hw $hh $w 0.15 $outer $gate $inner $body -1 [expr {$hw + 0.45}] [expr {$hw + 0.45}] [expr {$hw + 1.15}] 0
}
set rowright [expr {2 * $axis - [lindex $position 0] + $hw + 1.15}]

# Mid divider: four diodes in their own wells, every other one turned so that midup
# and middown join at the right. The ties use the generator's strip and bar edges.

set chain {{vdd midup} {midup mid} {mid middown} {middown vss}}
for {set k 0} {$k < 4} {incr k} {
    lassign [device $pmos 0.42 16] cell hw hh width height
    if {$k == 0} {
        set dcx [expr {$rowright + 0.8 + 2.05 + $hw}]
        set leftx [list [expr {$dcx - $hw - 2.05}] [expr {$dcx - $hw - 1.25}] [expr {$dcx - $hw - 1.25}] [expr {$dcx - $hw - 0.45}]]
        set rightx [expr {$dcx + $hw + 0.45}]
    }
    set cy [expr {$rowbottom + $hh + (3 - $k) * 4.0}]
    set ycentre($k) $cy
    put $cell $width $height $dcx $cy
    set side [expr {$k % 2 ? -1 : 1}]
    rect metal1 [lindex $leftx $k] [expr {$cy - 0.2}] [expr {$dcx - 8.03}] [expr {$cy + 0.2}]
    rect metal1 [expr {$dcx + 8.03}] [expr {$cy - 0.2}] $rightx [expr {$cy + 0.2}]
    mconat [expr {$dcx - $side * $hw}] $cy
    rect metal1 [expr {$dcx + $side * 7.9}] [expr {$cy - 0.21}] [expr {$dcx + $side * 8.26}] [expr {$cy + 0.645}]
}
set midx [lindex $leftx 1]
rect metal1 [expr {$rightx - 0.2}] [expr {$ycentre(1) - 0.2}] [expr {$rightx + 0.2}] [expr {$ycentre(0) + 0.2}]
rect metal1 [expr {$rightx - 0.2}] [expr {$ycentre(3) - 0.2}] [expr {$rightx + 0.2}] [expr {$ycentre(2) + 0.2}]
rect metal1 [expr {$midx - 0.2}] [expr {$ycentre(2) - 0.2}] [expr {$midx + 0.2}] [expr {$ycentre(1) + 0.2}]
connect vdd [lindex $leftx 0] $ycentre(0)
connect mid $midx $ycentre(2)
connect vss [lindex $leftx 3] $ycentre(3)
foreach k {0 2} net {midup middown} {
    box values [q [expr {$rightx - 0.2}]] [q [expr {$ycentre($k) - 2.2}]] [q [expr {$rightx + 0.2}]] [q [expr {$ycentre($k) - 1.8}]]
    label $net FreeSans 0.2um 0 0 0 c metal1
}

# Logic: one column a gate, pfet over nfet, the gates meeting between them on one
# riser. Sources drop to a vdd rail above and a vss rail below, each rising once at
# the left; the vss rail is placed once the lowest nfet is known.

set columns [list \
    [list $pmos 0.42 0.15 vdd en enb "" $nmos 0.42 vss enb] \
    [list $pmos 2 0.15 vdd blank onx "" $nmos 0.5 vss on] \
    [list $hvt 2 0.15 onx enb on vdd $nmos 0.5 vss on] \
    [list $pmos 1 0.15 vdd on off "" $nmos 0.5 vss off] \
    [list $pmos 0.42 1 vdd off late "" $nmos 1 vss late] \
    [list $pmos 1 0.15 vdd late park "" $nmos 0.5 vss park] \
    [list $pmos 1 0.15 vdd late hold "" $nmos 0.5 vss hold]]
set ringtop [expr {$channelbottom - 1.0}]
set rail(vdd) [expr {$ringtop + 0.45}]
set rail(vss) {}
set railx(vdd) 1.76
set railx(vss) 1.06
set right 1.8
set low 0.0
foreach column $columns {
    lassign $column ptype pw pl psource gate pdrain pbody ntype nw nsource ndrain
    lassign [device $ptype $pw $pl] pcell phw phh pwidth pheight
    lassign [device $ntype $nw 0.15] ncell nhw nhh nwidth nheight
    set hw [expr {max($phw, $nhw)}]
    set left [expr {$pbody eq "" ? 0.45 : 1.15}]
    set drainx [expr {$pdrain eq $ndrain ? 0.45 : 1.15}]
    set pcy [expr {$ringtop - $phh}]
    set ncy [expr {$pcy - $phh - 0.9 - $nhh}]
    set cx [expr {$right + 0.8 + $hw + $left}]
    while {[taken $gate $cx [expr {$pcy - $phh - 0.45}] $pcy] || [taken $pdrain [expr {$cx + $hw + 0.45}] $pcy $pcy]
           || [taken $ndrain [expr {$cx + $hw + $drainx}] $ncy $ncy]
           || ($psource ne "vdd" && [taken $psource [expr {$cx - $hw - 0.45}] $pcy $pcy])} {
        set cx [expr {$cx + 0.05}]
    }
    put $pcell $pwidth $pheight $cx $pcy
    put $ncell $nwidth $nheight $cx $ncy
    wire $cx $pcy $phw $phh $pw $pl $psource $gate $pdrain $pbody 1 [expr {$hw + 0.45}] [expr {$hw + 0.45}] [expr {$hw + 1.15}] 0
    wire $cx $ncy $nhw $nhh $nw 0.15 $nsource $gate $ndrain "" 1 [expr {$hw + 0.45}] [expr {$hw + $drainx}] 0 1
    set right [expr {$cx + $hw + $drainx}]
    set low [expr {min($low, $ncy - $nhh)}]

    # neighbouring pfet wells, all on vdd, would stand closer than the well spacing
    if {[info exists wellright]} {
        rect nwell $wellright [expr {max($wellbottom, $pcy - $phh) - 0.265}] \
            [expr {$cx - $phw - 0.265}] [expr {$ringtop + 0.265}]
    }
    set wellright [expr {$cx + $phw + 0.265}]
    set wellbottom [expr {$pcy - $phh}]
}
set rail(vss) [expr {$low - 0.5}]

foreach net {vdd vss} {
    set ends {}
    foreach {x y} $railends($net) {
        rect metal1 [expr {$x - 0.2}] [expr {min($y, $rail($net)) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $rail($net)) + 0.2}]
        lappend ends $x
    }
    set x $railx($net)
    rect metal1 [expr {$x - 0.2}] [expr {$rail($net) - 0.2}] [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] [expr {$rail($net) + 0.2}]
    connect $net $x $rail($net)
}

# MIM capacitors. All metal3 under a top plate is its bottom plate, so the top plate
# leaves through a metal4 tab to a via3 above the bottom plate, 1.34 um clear of the
# capm (capm.11).

set mimtop [expr {$channelbottom - 2.1}]
set x [expr {$right + 1.6}]
foreach {size top bottom} {8 late vss 11 mid vdd 10 mid vss} {
    box values 0 0 0 0
    set cell [magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [list w $size l $size]]
    select cell $cell
    lassign [box values] x1 y1 x2 y2
    move to [q $x] [q [expr {$mimtop - ($y2 - $y1)}]]
    select clear
    set pady [expr {$mimtop + 1.45}]
    set tabx [freex $top [expr {$x + 1.0}] $pady $level($top)]
    rect metal4 [expr {$tabx - 0.2}] [expr {$mimtop - 0.6}] [expr {$tabx + 0.2}] $pady
    via3at $tabx $pady
    connect $top $tabx $pady 0
    set platex [freex $bottom [expr {$tabx + 2.0}] $mimtop $level($bottom)]
    rect metal3 [expr {$platex - 0.2}] [expr {$mimtop - 0.5}] [expr {$platex + 0.2}] $mimtop
    connect $bottom $platex [expr {$mimtop + 0.2}] 0
    set x [expr {$x + ($x2 - $x1) + 1.5}]
}

# Riser check
foreach riser $risers {
    lassign $riser net x low high
    foreach other $risers {
        lassign $other name at bottom top
        set apart [expr {abs($at - $x)}]
        if {$apart < 0.695 && ($name ne $net || $apart > 0.001) && $low < $top + 0.7 && $bottom < $high + 0.7} {
            error "risers of $net and $name meet at x = $x"
        }
    }
}

# Buses, probe labels and ports, the ports' buses running to the left boundary at x = 0

set ports {vdd vss en blank sw swgnd xs xr park hold}
foreach net $nets {
    set left [expr {$net in $ports ? 0.0 : [tcl::mathfunc::min {*}$busx($net)] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$busx($net)] + 0.3}]
    rect metal2 $left [expr {$level($net) - $half($net)}] $right [expr {$level($net) + $half($net)}]
    if {$net ni $ports} {
        set x [lindex $busx($net) 0]
        box values [q [expr {$x - 0.2}]] [q [expr {$level($net) - 0.2}]] [q [expr {$x + 0.2}]] [q [expr {$level($net) + 0.2}]]
        label $net FreeSans 0.2um 0 0 0 c metal2
    }
}
foreach net $ports {
    box values 0 [q [expr {$level($net) - $half($net)}]] 0.4 [q [expr {$level($net) + $half($net)}]]
    label $net FreeSans 0.2um 0 0 0 c metal2
    port make
}

select top cell
file mkdir build/layout
gds write build/layout/blanking.gds
quit -noprompt
