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

# Place a ringless generator finger with its diffusion centred on (x, y). With a gate
# contact on one side only, the generator centres the cell and not the diffusion, so
# the measured shift of the diffusion from the cell origin is passed in.
proc finger {type w l contacts shift x y} {
    box values 0 0 0 0
    set params [list w $w l $l nf 1 guard 0 topc [expr {$contacts eq "top"}] botc [expr {$contacts eq "bottom"}]]
    set cell [magic::gencell_create $type sky130 $params]
    set def [instance list celldef $cell]
    select cell $cell
    delete
    getcell $def child 0 0 parent [q $x] [q [expr {$y - $shift}]]
    select clear
}

# A guard ring of tap (nsd or psd) whose contact centre lines run along x1, y1, x2, y2
proc ring {tap x1 y1 x2 y2} {
    set contact [expr {$tap eq "nsd" ? "nsc" : "psc"}]
    foreach layer [list $tap locali] {
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y2 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
    rect $contact [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
    rect $contact [expr {$x1 + 0.4}] [expr {$y2 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
    rect $contact [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
    rect $contact [expr {$x2 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
}

# Levels. Nets that leave the matched block run on metal2 buses, d1, dr, vdd, pbias,
# tail and norx above it and vss, zc, hold and outb below. d1 runs nearest the pair
# and a track clear of dr, because every femtofarad on it slows stage 1.

set above {d1 dr vdd pbias tail norx}
set below {vss zc hold outb}
set y 3.2
foreach net $above {
    set level($net) $y
    set y [expr {$y + ($net eq "d1" ? 1.6 : 0.8)}]
}
set lower -4.1
set y [expr {$lower - 2.1}]
foreach net $below {
    set level($net) $y
    set y [expr {$y - 0.8}]
}
set nets [concat $above $below]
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
    } else {
        via2at $x $level($net)
    }
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$level($net) + 0.2}]
    lappend busx($net) $x
    lappend risers [list $net $x [expr {min($y, $level($net))}] [expr {max($y, $level($net))}]]
}

# Wire a MOS device: source pin left of its ring, drain pin right of it (reach from
# the centre if given), gate pin above the ring, or below it when flipped, and body
# pin on the gate's side. An empty body net ties the ring to the source.
proc wire {cx cy hw hh w l source gate drain body flip {reach ""}} {
    set pad [expr {$l / 2.0}]
    set side [expr {$hw + 0.45}]
    rect metal1 [expr {$cx - $side - 0.2}] [expr {$cy - 0.2}] [expr {$cx - $pad - 0.03}] [expr {$cy + 0.2}]
    connect $source [expr {$cx - $side}] $cy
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

# Matched block. The pair's fingers (dummy A B B A dummy, Min as A and Mref as B)
# share one n-tap ring with their gate contacts on top, and the mirror's fingers
# (dummy A B B A dummy, Mdiode as A and Mout as B) share one p-tap ring below with
# their gate contacts at the bottom. Both B pairs face their drains to the centre
# line x = c, so out is a single short metal1 spine from the pair down to the mirror
# with Msense hung beside it, and the mirror net runs on metal2 well outside it.

set left 0.0
set c 10.4
set pairpitch 1.61
set mirrorpitch 2.86
set ringtop -2.55
set sensey [expr {$ringtop - 0.9}]
set mirrory [expr {$sensey - 1.55}]
set ringbottom [expr {$mirrory - 0.95}]

for {set k 0} {$k < 6} {incr k} {
    set offset [expr {$k - 2.5}]
    finger $plvt 2.7 0.75 top -0.18 [expr {$c + $offset * $pairpitch}] 0.0
    finger $nmos 0.5 2 bottom 0.155 [expr {$c + $offset * $mirrorpitch}] $mirrory
}
ring nsd [expr {$c - 5.1}] -1.75 [expr {$c + 5.1}] 2.05
rect nwell [expr {$c - 5.365}] -2.015 [expr {$c + 5.365}] 2.315
ring psd [expr {$c - 8.95}] $ringbottom [expr {$c + 8.95}] $ringtop

# Pair dummies: every terminal joined on metal1 and tied to the ring
foreach side {-1 1} {
    set x [expr {$c + $side * 2.5 * $pairpitch}]
    rect metal1 [expr {$x - 0.635}] -1.35 [expr {$x + 0.635}] 2.25
    mconat $x 2.05
    connect vdd $x 2.05
}

# Pair gates and tail
foreach side {-1 1} {
    connect d1 [expr {$c + $side * 1.5 * $pairpitch}] 1.75
    connect tail [expr {$c + $side * $pairpitch}] 1.1
}
rect metal1 [expr {$c - 1.16}] 1.555 [expr {$c + 1.16}] 1.785
connect dr $c 1.75

# Mirror dummies
foreach side {-1 1} {
    set x [expr {$c + $side * 2.5 * $mirrorpitch}]
    rect metal1 [expr {$x - 1.26}] [expr {$level(vss) - 0.2}] [expr {$x + 1.26}] [expr {$mirrory + 0.25}]
    mconat $x $ringbottom
    via1at $x $level(vss)
    lappend busx(vss) $x
}

# Mirror sources drop to the ring on local interconnect, under the gate bar
foreach side {-1 1} {
    set x [expr {$c + $side * $mirrorpitch}]
    rect locali [expr {$x - 0.24}] $ringbottom [expr {$x + 0.24}] $mirrory
}

# mirror: the diode fingers' outer drains, the four gates and the pair's outer drains
set bar [expr {1.5 * $mirrorpitch + 1.26}]
rect metal1 [expr {$c - $bar}] [expr {$mirrory - 0.64}] [expr {$c + $bar}] [expr {$mirrory - 0.41}]
foreach side {-1 1} {
    set x [expr {$c + $side * (1.5 * $mirrorpitch + 1.145)}]
    rect metal1 [expr {$x - 0.115}] [expr {$mirrory - 0.64}] [expr {$x + 0.115}] [expr {$mirrory + 0.25}]
    set x [expr {$c + $side * (1.5 * $pairpitch + 0.52)}]
    via1at $x -1.15
    via1at $x [expr {$mirrory - 0.6}]
    rect metal2 [expr {$x - 0.1}] [expr {$mirrory - 0.6}] [expr {$x + 0.1}] -1.15
}

# out: both drain pairs, the spine and Msense's gate
rect metal1 [expr {$c - 0.395}] -1.35 [expr {$c + 0.395}] -1.1
rect metal1 [expr {$c - 0.4}] $mirrory [expr {$c + 0.4}] [expr {$mirrory + 0.25}]
rect metal1 [expr {$c - 0.08}] [expr {$mirrory + 0.25}] [expr {$c + 0.08}] -1.35
set sensex [expr {$c + 0.9}]
finger $nlvt 1 0.15 bottom 0.155 $sensex $sensey
rect metal1 [expr {$c - 0.08}] [expr {$sensey - 0.89}] [expr {$sensex + 0.145}] [expr {$sensey - 0.66}]

# Msense's source reaches up to the ring; outb leaves to the right above the mirror
rect locali [expr {$sensex - 0.305}] [expr {$sensey + 0.5}] [expr {$sensex - 0.135}] $ringtop
rect metal1 [expr {$sensex + 0.105}] [expr {$sensey - 0.1}] [expr {$c + 9.9}] [expr {$sensey + 0.1}]
connect outb [expr {$c + 9.9}] $sensey

# The upper row goes on with the tail halves and the nor's series pair, the lower
# row with the load, turned so that its outb pin faces the sense inverter, and the
# nor's pull-downs

set edge [expr {$c + 8.95 + 1.6}]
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

# Risers of different nets must not overlap on metal3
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
if {[llength $collisions]} {
    error "risers collide: [join $collisions {; }]"
}

# Buses, ports and labels
set ports {vdd vss pbias d1 dr hold zc}
foreach net $nets {
    set x1 [expr {[lsearch $ports $net] >= 0 ? $left : [tcl::mathfunc::min {*}$busx($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$busx($net)] + 0.3}]
    rect metal2 $x1 [expr {$level($net) - 0.2}] $x2 [expr {$level($net) + 0.2}]
}
foreach net $ports {
    box values [q $left] [q [expr {$level($net) - 0.2}]] [q [expr {$left + 0.4}]] [q [expr {$level($net) + 0.2}]]
    label $net FreeSans 0.2um 0 0 0 c metal2
    port make
}
box values [q [expr {$c - 0.08}]] -3.0 [q [expr {$c + 0.08}]] -2.8
label out FreeSans 0.2um 0 0 0 c metal1

select top cell
file mkdir build/layout
gds write build/layout/gain2.gds
quit -noprompt
