# gain2: stage-2 comparator and zc gate, drawn with the kit's device generator

drc off
units microns
snap internal
cellname create gain2
load gain2

# Geometry helpers

source layout/shapes.tcl

# Place a generator device centred on (x, cy), or with its ring a margin right of x;
# returns the half size of its guard ring and its centre
proc device {type w l x cy {margin ""}} {
    box values 0 0 0 0
    set cell [magic::gencell_create $type sky130 [list w $w l $l nf 1 guard 1]]
    select cell $cell
    set extent [box values]
    set width [expr {[lindex $extent 2] - [lindex $extent 0]}]
    set height [expr {[lindex $extent 3] - [lindex $extent 1]}]
    set hw [expr {$width / 2.0 - 0.265}]
    set hh [expr {$height / 2.0 - 0.265}]
    set cx [q [expr {$margin eq "" ? $x : $x + $hw + $margin}]]
    move to [q [expr {$cx - $width / 2.0}]] [q [expr {$cy - $height / 2.0}]]
    select clear
    return [list $hw $hh $cx]
}

# Levels. The PMOS row is centred on y = 0 and the NMOS row sits close below it,
# with only the out and mirror tracks between them, so that the pair's drains reach
# the mirror's on short risers. The other nets of the upper row run above it and the
# rest below the lower row. d1 runs nearest the pair and a track clear of dr, because
# every femtofarad on it slows stage 1.

set above {d1 dr vdd pbias tail norx}
set below {vss hold zc outb}
set y 3.2
foreach net $above {
    set level($net) $y
    set y [expr {$y + ($net eq "d1" ? 1.6 : 0.8)}]
}

# out runs on metal3, where no riser crosses it, because each femtofarad on out
# adds about 2 ns to the stage's delay
set level(out) -0.8
set level(mirror) -2.0
set lower -4.1
set y [expr {$lower - 2.1}]
foreach net $below {
    set level($net) $y
    set y [expr {$y - 0.8}]
}
set nets [concat $above out mirror $below]
foreach net $nets {
    set busx($net) {}
}
set risers {}

proc connect {net x y} {
    global level busx risers
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1at $x $y
    via2at $x $y

    # a riser landing beside one of its own net joins it on metal3, because two via2
    # closer than 0.2 um apart break the via spacing rule
    set beside ""
    foreach riser $risers {
        lassign $riser other otherx
        if {$other eq $net && abs($otherx - $x) < 0.7} { set beside $otherx }
    }
    if {$beside ne ""} {
        rect metal3 $beside [expr {$level($net) - 0.2}] $x [expr {$level($net) + 0.2}]
    } elseif {$net ne "out"} {
        via2at $x $level($net)
    }
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$level($net) + 0.2}]
    lappend busx($net) $x
    lappend risers [list $net $x [expr {min($y, $level($net))}] [expr {max($y, $level($net))}]]
}

# Wire a MOS device: source pin left of its ring, drain pin right of it (reach from
# the centre if given), gate pin above the ring, or below it when flipped, and body
# pin on the gate's side. An empty body net ties the ring to the source; a dummy
# shorts every terminal to the source.
proc wire {cx cy hw hh w l source gate drain body flip {reach ""}} {
    set pad [expr {$l / 2.0}]
    set side [expr {$hw + 0.45}]
    rect metal1 [expr {$cx - $side - 0.2}] [expr {$cy - 0.2}] [expr {$cx - $pad - 0.03}] [expr {$cy + 0.2}]
    connect $source [expr {$cx - $side}] $cy
    if {$gate eq ""} {
        rect metal1 [expr {$cx - $pad - 0.26}] [expr {$cy - $w / 2.0 - 0.44}] \
            [expr {$cx + $pad + 0.26}] [expr {$cy + $w / 2.0 + 0.44}]
        mconat [expr {$cx - $hw}] $cy
        return
    }
    if {$reach eq ""} {
        set reach $side
    }
    rect metal1 [expr {$cx + $pad + 0.03}] [expr {$cy - 0.2}] [expr {$cx + $reach + 0.2}] [expr {$cy + 0.2}]
    connect $drain [expr {$cx + $reach}] $cy

    # a gate contact left without its pin is under the metal1 area rule
    set sign [expr {$flip ? -1 : 1}]
    set inner [expr {$cy - $sign * ($w / 2.0 + 0.22)}]
    rect metal1 [expr {$cx - 0.2}] $inner [expr {$cx + 0.2}] [expr {$inner - $sign * 0.16}]
    set pin [expr {$cy + $sign * ($hh + 0.45)}]
    rect metal1 [expr {$cx - 0.2}] [expr {$cy + $sign * ($w / 2.0 + 0.22)}] \
        [expr {$cx + 0.2}] [expr {$pin + $sign * 0.2}]
    connect $gate $cx $pin

    if {$body eq ""} {
        mconat [expr {$cx - $hw}] $cy
    } else {
        set x [expr {$cx - $hw - 1.15}]
        set y [expr {$cy + $sign * 0.6}]
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$cx - $hw + 0.145}] [expr {$y + 0.2}]
        mconat [expr {$cx - $hw}] $y
        connect $body $x $y
    }
}

# A row of devices {type w l source gate drain body flip}, each ring 2.3 um from the
# last; returns the x where the next may start
proc row {items x cy} {
    foreach item $items {
        lassign $item type w l source gate drain body flip
        lassign [device $type $w $l $x $cy 1.35] hw hh cx
        wire $cx $cy $hw $hh $w $l $source $gate $drain $body $flip
        set x [expr {$cx + $hw + 0.95}]
    }
    return $x
}

set pmos sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set phvt sky130_fd_pr__pfet_01v8_hvt
set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt

# Pair over mirror: seven columns, dummy A B dummy B A dummy for the pair in 2.7 um
# fingers and A B S B A for the mirror in 0.5 um fingers, with the sense inverter S
# in the middle so that out stays within three columns. The mirror's 3.43 um ring
# sets the pitch, and both rows drop their drains at the mirror's pin x, so that a
# column's two drains share one riser.

set pitch 5.73
set reach 2.165
set left 0.0
set first [expr {$left + 1.35 + 1.715}]
set pair {{"" "" ""} {d1 mirror vdd} {dr out vdd} {"" "" ""} {dr out vdd} {d1 mirror vdd} {"" "" ""}}
set mirror {{"" ""} {mirror mirror} {mirror out} {} {mirror out} {mirror mirror} {"" ""}}
for {set k 0} {$k < 7} {incr k} {
    set x [expr {$first + $k * $pitch}]
    lassign [device $plvt 2.7 0.75 $x 0.0] hw hh cx
    lassign [lindex $pair $k] gate drain body
    wire $cx 0.0 $hw $hh 2.7 0.75 [expr {$gate eq "" ? "vdd" : "tail"}] $gate $drain $body 0 $reach
    if {$k == 3} {
        # Msense is wider than the mirror fingers, so it sits lower by the difference,
        # which keeps its gate pin clear of the mirror bus
        set sensey [expr {$lower - 0.29}]
        lassign [device $nlvt 1 0.15 $x $sensey] hw hh cx
        wire $cx $sensey $hw $hh 1 0.15 vss out outb "" 0
        continue
    }
    lassign [device $nmos 0.5 2 $x $lower] hw hh cx
    lassign [lindex $mirror $k] gate drain
    wire $cx $lower $hw $hh 0.5 2 vss $gate $drain "" 0 $reach
}
set edge [expr {$first + 6 * $pitch + 1.715 + 0.95}]

# The upper row goes on with the tail halves and the nor's series pair, the lower
# row with the load, turned so that its outb pin faces the sense inverter, and the
# nor's pull-downs
row [list \
    [list $pmos 2 8 vdd pbias tail "" 0] \
    [list $pmos 2 8 vdd pbias tail "" 0] \
    [list $pmos 2 8 vdd pbias tail "" 0] \
    [list $phvt 1 0.15 norx hold zc vdd 1] \
    [list $pmos 1 0.15 vdd outb norx "" 1]] $edge 0.0
set x [row [list [list $pmos 0.42 16 outb pbias vdd vdd 0]] $edge $lower]
row [list \
    [list $nmos 0.5 0.15 vss outb zc "" 1] \
    [list $nmos 0.5 0.15 vss hold zc "" 1]] $x $lower

# The load's well lies closer than 1.27 um to the tails' wells, so one well joins them
rect nwell [expr {$edge + 1.085}] $lower [expr {$x - 0.685}] 0.0

# Risers of different nets must not overlap on metal3, nor cross the out track
set collisions {}
foreach a $risers {
    foreach b $risers {
        lassign $a na xa la ha
        lassign $b nb xb lb hb
        if {$na < $nb && abs($xa - $xb) < 0.69 && $la < $hb + 0.7 && $lb < $ha + 0.7} {
            lappend collisions "$a / $b"
        }
    }
}
set low [expr {[tcl::mathfunc::min {*}$busx(out)] - 0.7}]
set high [expr {[tcl::mathfunc::max {*}$busx(out)] + 0.7}]
foreach riser $risers {
    lassign $riser net x bottom top
    if {$net ne "out" && $x > $low && $x < $high && $bottom < $level(out) + 0.5 && $top > $level(out) - 0.5} {
        lappend collisions "$riser / out track"
    }
}
if {[llength $collisions]} {
    error "risers collide: [join $collisions {; }]"
}

# Buses, ports and labels
set ports {vdd vss pbias d1 dr hold zc}
foreach net $nets {
    set x1 [expr {[lsearch $ports $net] >= 0 ? $left : [tcl::mathfunc::min {*}$busx($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$busx($net)] + 0.3}]
    rect [expr {$net eq "out" ? "metal3" : "metal2"}] $x1 [expr {$level($net) - 0.2}] $x2 [expr {$level($net) + 0.2}]
}
foreach net $ports {
    box values [q $left] [q [expr {$level($net) - 0.2}]] [q [expr {$left + 0.4}]] [q [expr {$level($net) + 0.2}]]
    label $net FreeSans 0.2um 0 0 0 c metal2
    port make
}
set x [tcl::mathfunc::min {*}$busx(out)]
box values [q [expr {$x - 0.2}]] [q [expr {$level(out) - 0.2}]] [q [expr {$x + 0.2}]] [q [expr {$level(out) + 0.2}]]
label out FreeSans 0.2um 0 0 0 c metal3

select top cell
file mkdir build/layout
gds write build/layout/gain2.gds
quit -noprompt
