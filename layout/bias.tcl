# bias: beta-multiplier reference, start-up and pbias drive, drawn with the kit's device generator

drc off
units microns
snap internal
cellname create bias
load bias

# Geometry helpers

source layout/shapes.tcl

# Place a generator device with its ring a margin right of x. Side 0 centres it on y,
# side 1 puts its ring's bottom on y, side -1 its gate pin's top on y. Returns the
# half size of its guard ring and its centre.
proc device {type w l x y side {margin 1.35}} {
    box values 0 0 0 0
    set cell [magic::gencell_create $type sky130 [list w $w l $l nf 1 guard 1]]
    select cell $cell
    set extent [box values]
    set width [expr {[lindex $extent 2] - [lindex $extent 0]}]
    set height [expr {[lindex $extent 3] - [lindex $extent 1]}]
    set hw [expr {$width / 2.0 - 0.265}]
    set hh [expr {$height / 2.0 - 0.265}]
    set cx [q [expr {$x + $hw + $margin}]]
    set cy [q [expr {$y + ($side > 0 ? $hh : ($side < 0 ? -$hh - 0.65 : 0))}]]
    move to [q [expr {$cx - $width / 2.0}]] [q [expr {$cy - $height / 2.0}]]
    select clear
    return [list $hw $hh $cx $cy]
}

# Channel of metal2 buses 0.8 um apart. The upper row's nets get buses of their own
# above the rest, joined to the lower ones right of everything, because the upper
# row's risers come down where the lower band's go up and would otherwise meet.
# pgate runs beside vdd and pbias, away from ngate and vss: coupled to them it lags the
# supply on a slow ramp, and the start-up's detector then holds MS2 off.

set upperchannel {wu wy kick startup disable vss ngate en pbias pgate vdd}
set lowerchannel {vdd pgate pbias en vss ngate disable nsource wy wk wu wf}
set channel {}
foreach net $upperchannel {
    lappend channel up.$net
}
set channel [concat $channel $lowerchannel]
set y 0.0
foreach net $channel {
    set level($net) $y
    set busx($net) {}
    set y [expr {$y - 0.8}]
}
set channelbottom [expr {$y + 0.8}]

proc connect {net x y} {
    global level busx
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1at $x $y
    via2at $x $y
    set top $level($net)
    via2at $x $top
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    lappend busx($net) $x
}

# Wire a MOS device: pins left of, above and right of its ring. An empty body net
# ties the ring to the source; a dummy shorts every terminal to the source net.
proc wire {cx cy hw hh w l source gate drain body sx gx dx bx {dummy 0}} {
    set pad [expr {$l / 2.0}]
    rect metal1 [expr {$cx - $sx - 0.2}] [expr {$cy - 0.2}] [expr {$cx - $pad - 0.03}] [expr {$cy + 0.2}]
    connect $source [expr {$cx - $sx}] $cy
    if {$dummy} {
        rect metal1 [expr {$cx - $pad - 0.26}] [expr {$cy - $w / 2.0 - 0.44}] \
            [expr {$cx + $pad + 0.26}] [expr {$cy + $w / 2.0 + 0.44}]
        mconat [expr {$cx - $hw}] $cy
        return
    }
    rect metal1 [expr {$cx + $pad + 0.03}] [expr {$cy - 0.2}] [expr {$cx + $dx + 0.2}] [expr {$cy + 0.2}]
    connect $drain [expr {$cx + $dx}] $cy

    # a gate contact left without its pin is under the metal1 area rule
    rect metal1 [expr {$cx - 0.2}] [expr {$cy - $w / 2.0 - 0.38}] [expr {$cx + 0.2}] [expr {$cy - $w / 2.0 - 0.22}]
    rect metal1 [expr {$cx + $gx - 0.2}] [expr {$cy + $w / 2.0 + 0.22}] \
        [expr {$cx + $gx + 0.2}] [expr {$cy + $hh + 0.65}]
    connect $gate [expr {$cx + $gx}] [expr {$cy + $hh + 0.45}]
    if {$body eq ""} {
        mconat [expr {$cx - $hw}] $cy
    } else {
        rect metal1 [expr {$cx - $bx - 0.2}] [expr {$cy - 0.8}] [expr {$cx - $hw + 0.145}] [expr {$cy - 0.4}]
        mconat [expr {$cx - $hw}] [expr {$cy - 0.6}]
        connect $body [expr {$cx - $bx}] [expr {$cy - 0.6}]
    }
}

# Place and wire one device of a row; returns the next cursor
proc rowdevice {item cursor base side} {
    lassign $item name type w l source gate drain body
    if {$side > 0} {
        foreach terminal {source gate drain body} {
            if {[set $terminal] ne ""} { set $terminal up.[set $terminal] }
        }
    }
    lassign [device $type $w $l $cursor $base $side] hw hh cx cy
    set dummy [expr {$name eq "dummy"}]
    wire $cx $cy $hw $hh $w $l $source $gate $drain $body \
        [expr {$hw + 0.45}] 0 [expr {$hw + 0.45}] [expr {$hw + 1.15}] $dummy
    return [expr {$cx + $hw + 0.95}]
}

set pmos sky130_fd_pr__pfet_01v8
set nmos sky130_fd_pr__nfet_01v8
set xstart 2.0
set above 1.6
set below [expr {$channelbottom - 0.7}]

# Upper row: enable and the holds it drives, start-up, mirror pair

set upper [list \
    [list MI1 $pmos 0.42 0.15 vdd en disable ""] \
    [list MI2 $nmos 0.42 0.15 vss en disable ""] \
    [list MK1 $nmos 0.42 0.5 vss disable ngate ""] \
    [list MK2 $pmos 0.42 0.5 vdd en pgate ""] \
    [list MK3 $pmos 0.42 0.5 vdd en pbias ""] \
    [list MPWY $pmos 0.42 0.5 vdd en wy ""] \
    [list MNWU $nmos 0.42 0.5 vss disable wu ""] \
    [list MS1 $pmos 1 0.5 vdd disable startup ""] \
    [list MS2 $pmos 2 0.5 startup kick ngate vdd] \
    [list MD2 $pmos 1 8 vdd pgate kick ""] \
    [list MD1 $nmos 0.42 4 ngate pgate kick vss]]

# MP1 and MP2 are split into two W=1 fingers each, as dummy A B B A dummy, so that
# the pair shares one centroid and a gradient along the row cancels; LVS merges
# the fingers back into the schematic's W=2 devices
foreach finger {dummy MP1 MP2 MP2 MP1 dummy} {
    switch $finger {
        dummy { lappend upper [list dummy $pmos 1 4 vdd "" "" ""] }
        MP1 { lappend upper [list MP1 $pmos 1 4 vdd pgate pgate ""] }
        MP2 { lappend upper [list MP2 $pmos 1 4 vdd pgate ngate ""] }
    }
}

set cursor $xstart
foreach item $upper {
    set cursor [rowdevice $item $cursor $above 1]
}
set upperright $cursor

# Multiplier below the channel: MN1 in the middle of a 3 x 3 grid of its eight MN2
# units, the 0.94, 1 and 1.06 copies of MN1 in a fourth row. Each net has its own
# riser track beside a column, so a column's devices share tracks net by net.

set grid {{MN2 MN2 MN2} {MN2 MN1 MN2} {MN2 MN2 MN2} {MNY MN3 MNU}}
set role(MN2) {10 nsource 1.15 pgate 0.45 vss}
set role(MN1) {10 vss 0.45 ngate 1.15 ""}
set role(MN3) {10 vss 0.45 pbias 1.85 ""}
set role(MNY) {9.4 vss 0.45 wy 1.85 ""}
set role(MNU) {10.6 vss 0.45 wu 1.85 ""}
set columnpitch 7.4
set rowpitch 13.0
set firstrow [expr {$below - 6.5}]
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 3} {incr c} {
        lassign $role([lindex $grid $r $c]) w source sourcetrack drain draintrack body
        lassign [device $nmos $w 2 [expr {$xstart + $c * $columnpitch}] \
            [expr {$firstrow - $r * $rowpitch}] 0] hw hh cx cy
        wire $cx $cy $hw $hh $w 2 $source ngate $drain $body \
            [expr {$hw + $sourcetrack}] 0 [expr {$hw + $draintrack}] [expr {$hw + 0.45}]
    }
}
set gridright [expr {$cx + $hw + 2.05}]

# R1: ten legs in series, a dummy leg tied to vss at each side, legs standing
# under the channel with both ends of the chain at the top

set leg 30.2
set legs 10

# the generator's legs stand 1.17 um apart, each contact head centred 1.08 um in from its end
set legpitch 1.17
set head 1.08
box values 0 0 0 0
set cell [magic::gencell_create sky130_fd_pr__res_high_po_0p69 sky130 \
    [list w 0.69 l $leg nx [expr {$legs + 2}] guard 0]]
select cell $cell
set extent [box values]
set height [expr {[lindex $extent 3] - [lindex $extent 1]}]
set resleft [q [expr {$gridright + 1.5}]]
set restop [q [expr {$below - 0.5}]]
move to $resleft [q [expr {$restop - $height}]]
select clear
set headtop [expr {$restop - $head}]
set headbottom [expr {$restop - $height + $head}]
proc legx {k} {
    global resleft legpitch
    return [expr {$resleft + $k * $legpitch + 0.345}]
}
for {set k 1} {$k < $legs} {incr k} {
    set y [expr {$k % 2 ? $headbottom : $headtop}]
    rect metal1 [expr {[legx $k] - 0.295}] [expr {$y - 1.0}] [expr {[legx [expr {$k + 1}]] + 0.295}] [expr {$y + 1.0}]
}
connect nsource [legx 1] $headtop
connect vss [legx $legs] $headtop
foreach k [list 0 [expr {$legs + 1}]] {
    connect vss [legx $k] $headtop
    connect vss [legx $k] $headbottom
}
set resright [expr {$resleft + ($legs + 1) * $legpitch + 0.69}]

# Lower row right of R1: MP3 between the drive's two copies of it, then the drive,
# down and up

set lower [list \
    [list MPY $pmos 2 8 vdd pbias wy ""] \
    [list MP3 $pmos 2 8 vdd pbias pbias ""] \
    [list MPU $pmos 2 8 vdd pbias wu ""] \
    [list MPD $pmos 1 1 vdd wy wy ""] \
    [list MPM $pmos 10 1 vdd wy wk ""] \
    [list MND $nmos 1 1 vss wk wk ""] \
    [list MNK $nmos 10 1 vss wk pbias ""] \
    [list MNE $nmos 1 1 vss wu wu ""] \
    [list MNF $nmos 5 1 vss wu wf ""] \
    [list MPG $pmos 1 1 vdd wf wf ""] \
    [list MPH $pmos 6 1 vdd wf pbias ""]]

set cursor [expr {$resright + 1.5}]
foreach item $lower {
    set cursor [rowdevice $item $cursor $below -1]
}
set lowerright $cursor

# Upper buses join their lower ones

set x [expr {max($upperright, $lowerright) + 1.0}]
foreach net $upperchannel {
    if {$net ni $lowerchannel} continue
    via2at $x $level(up.$net)
    via2at $x $level($net)
    rect metal3 [expr {$x - 0.2}] [expr {$level($net) - 0.2}] [expr {$x + 0.2}] [expr {$level(up.$net) + 0.2}]
    lappend busx(up.$net) $x
    lappend busx($net) $x
    set x [expr {$x + 0.8}]
}

# Buses; the four ports run out to the cell's left edge at x = 0

set ports {vdd vss en pbias}
foreach net $channel {
    if {[llength $busx($net)] == 0} continue
    set left [expr {[tcl::mathfunc::min {*}$busx($net)] - 0.3}]
    if {$net in $ports} {
        set left 0
    }
    set right [expr {[tcl::mathfunc::max {*}$busx($net)] + 0.3}]
    rect metal2 $left [expr {$level($net) - 0.2}] $right [expr {$level($net) + 0.2}]
}
foreach net $ports {
    box values 0 [q [expr {$level($net) - 0.2}]] 0.4 [q [expr {$level($net) + 0.2}]]
    label $net FreeSans 0.2um 0 0 0 c metal2
    port make
}

# Inner nets that benches probe keep their names through extraction
foreach net {ngate pgate} {
    set x [expr {[tcl::mathfunc::min {*}$busx($net)] - 0.1}]
    box values [q [expr {$x - 0.2}]] [q [expr {$level($net) - 0.2}]] [q [expr {$x + 0.2}]] [q [expr {$level($net) + 0.2}]]
    label $net FreeSans 0.2um 0 0 0 c metal2
}

select top cell
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
