# bunzcd: the four drawn leaves, a wiring channel, power rails and the macro's pins

drc off
units microns
snap internal
gds readonly true
foreach leaf {frontend gain2 blanking bias} {
    gds read build/layout/$leaf.gds
}

source layout/shapes.tcl

# Leaf ports, as on each leaf's .subckt line
set ports(frontend) {vdd vss pbias xs xr trim[4] trim[3] trim[2] trim[1] trim[0] park d1 dr}
set ports(gain2) {vdd vss pbias d1 dr hold zc}
set ports(blanking) {vdd vss en blank sw swgnd xs xr park hold}
set ports(bias) {vdd vss en pbias}

# Outline and port centres of each leaf in its own coordinates
foreach leaf {frontend gain2 blanking bias} {
    load $leaf
    select top cell
    set outline($leaf) [box values]
    foreach name $ports($leaf) {
        box values 0 0 0 0
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        set pin($leaf,$name) [list $x1 $x2 [expr {($y1 + $y2) / 2.0}]]
    }
}

cellname create bunzcd
load bunzcd

# Place a leaf with its lower-left corner at (x, y); returns its offset from its own coordinates
proc place {leaf x y} {
    global outline
    lassign $outline($leaf) x1 y1 x2 y2
    box values [q $x] [q $y] [q $x] [q $y]
    getcell $leaf
    select clear
    return [list [q [expr {$x - $x1}]] [q [expr {$y - $y1}]]]
}

# Frontend at the origin with its ports on its right edge, the channel right of it, and the
# other three leaves in a column right of the channel with their ports facing it. Stubs from the
# frontend run on metal2 and stubs from the column on metal4, so they never meet whatever their
# heights; gain2 sits level with the frontend's d1 port to keep d1 short.
lassign $outline(frontend) x1 y1 x2 y2
set offset(frontend) [place frontend 0 0]
set edge [expr {$x2 - $x1}]
set height [expr {$y2 - $y1}]

# Channel tracks from left to right: the trim bus and park beside the frontend, the sense pair
# between the supplies, the switch nodes at the far side
set tracks {trim[4] trim[3] trim[2] trim[1] trim[0] park vdd xs xr vss pbias d1 dr hold en blank zc swgnd sw}
set pitch 1.2
set x [expr {$edge + 2.0}]
foreach net $tracks {
    set track($net) $x
    set x [expr {$x + $pitch}]
}
set column [expr {$x + 3.0}]

set d1 [expr {[lindex $pin(frontend,d1) 2] + [lindex $offset(frontend) 1]}]
lassign $outline(gain2) x1 y1 x2 y2
set gain2y [expr {$d1 - ([lindex $pin(gain2,d1) 2] - $y1)}]
lassign $outline(blanking) x1 y1 x2 y2
set blankingy [expr {min(0.0, $gain2y - 4.0 - ($y2 - $y1))}]
set offset(blanking) [place blanking $column $blankingy]
set gain2y [expr {max($gain2y, $blankingy + $y2 - $y1 + 4.0)}]
set offset(gain2) [place gain2 $column $gain2y]
lassign $outline(gain2) x1 y1 x2 y2
set biasy [expr {$gain2y + $y2 - $y1 + 4.0}]
set offset(bias) [place bias $column $biasy]
lassign $outline(bias) x1 y1 x2 y2
set top [expr {max($height, $biasy + $y2 - $y1)}]
set bottom [expr {min(0.0, $blankingy)}]

# Stubs from each port to its track
foreach net $tracks {
    set reach($net) {}
}
lassign $offset(frontend) dx dy
foreach name $ports(frontend) {
    lassign $pin(frontend,$name) px1 px2 py
    set py [expr {$py + $dy}]
    rect metal2 [expr {$px2 + $dx}] [expr {$py - 0.2}] $track($name) [expr {$py + 0.2}]
    via2at $track($name) $py
    lappend reach($name) $py
}
# Neighbouring ports of a column leaf lie 0.8 um apart, closer than two via3 pads on metal3,
# so their via stacks alternate between two distances from the leaf
foreach leaf {gain2 blanking bias} {
    lassign $offset($leaf) dx dy
    set order {}
    foreach name $ports($leaf) {
        lappend order [list $name [lindex $pin($leaf,$name) 2]]
    }
    set turn 0
    foreach item [lsort -real -index 1 $order] {
        set name [lindex $item 0]
        lassign $pin($leaf,$name) px1 px2 py
        set py [expr {$py + $dy}]
        set px [expr {$px1 + $dx}]
        set vx [expr {$px - ($turn ? 1.8 : 0.8)}]
        rect metal2 [expr {$vx - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.3}] [expr {$py + 0.2}]
        via2at $vx $py
        via3at $vx $py
        rect metal4 $track($name) [expr {$py - 0.2}] $vx [expr {$py + 0.2}]
        via3at $track($name) $py
        lappend reach($name) $py
        set turn [expr {1 - $turn}]
    }
}

# Macro pins at the bottom edge, each at the foot of its track
set pins {vdd vss sw swgnd en blank trim[4] trim[3] trim[2] trim[1] trim[0] zc}
foreach name $pins {
    lappend reach($name) $bottom
}

# Tracks on metal3; the supplies are wider
foreach net $tracks {
    set half [expr {$net in {vdd vss} ? 0.4 : 0.2}]
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    rect metal3 [expr {$track($net) - $half}] [expr {$low == $bottom ? $bottom : $low - 0.2}] \
        [expr {$track($net) + $half}] [expr {$high + 0.2}]
}

set index 1
foreach name $pins {
    set half [expr {$name in {vdd vss} ? 0.4 : 0.2}]
    box values [q [expr {$track($name) - $half}]] [q $bottom] [q [expr {$track($name) + $half}]] [q [expr {$bottom + 0.4}]]
    label $name FreeSans 0.2um 0 0 0 c metal3
    port make $index
    switch $name {
        vdd { port use power; port class inout }
        vss { port use ground; port class inout }
        zc { port use signal; port class output }
        default { port use signal; port class input }
    }
    incr index
}

select top cell
file mkdir build/layout
gds write build/layout/bunzcd.gds
lef write build/layout/bunzcd.lef -hide
quit -noprompt
