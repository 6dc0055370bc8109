# iw_core layout: the four core cells in one row, wired over a channel above them
if {[catch {

drc off

# cells left to right, bottom edges on y = 0, with the gap between them
set cells {iw_bias iw_startup iw_limiter iw_amp}
set gap 6.0

# channel tracks above the row, bottom to top: net, width, and the core port it carries
set tracks {
    {VDD   4.0 VDD}
    {NB    1.5 NB}
    {ENA   1.5 ENA}
    {EN    1.5 EN}
    {IREF  1.5 IREF}
    {FIRE  1.5 FIRE}
    {IPTAT 1.5 {}}
    {G     1.5 {}}
    {D     1.5 D}
    {DREF  1.5 DREF}
    {XTAL  4.0 XTAL}
}

# cell pins on each net: cell, pin name
set pins {
    VDD   {{iw_bias VDD} {iw_startup VDD} {iw_limiter VDD} {iw_amp VDD}}
    NB    {{iw_bias NB} {iw_startup NB} {iw_limiter NB} {iw_amp NB}}
    ENA   {{iw_bias EN} {iw_startup ENA} {iw_limiter EN} {iw_amp EN}}
    EN    {{iw_startup EN}}
    IREF  {{iw_bias IREF}}
    FIRE  {{iw_startup FIRE} {iw_limiter FIRE}}
    IPTAT {{iw_startup IPTAT} {iw_limiter IPTAT}}
    G     {{iw_limiter G} {iw_amp G}}
    D     {{iw_limiter D} {iw_amp D}}
    DREF  {{iw_limiter DREF} {iw_amp DREF}}
    XTAL  {{iw_amp XTAL} {iw_startup XTAL}}
}

# the subcircuit's port order
set ports {VDD VSS XTAL IREF EN D DREF NB ENA FIRE}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via2_area {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::via2_draw
}

# internal units per micron, for reading the box back
box values 0um 0um 1um 1um
set scale [lindex [box values] 2]

proc box_um {} {
    return [lmap value [box values] {expr {double($value) / $::scale}}]
}

# each cell from its own GDS, then its size and pins from its labels
foreach cell $cells {
    gds read $cell.gds
}
array set size {}
array set pin {}
foreach cell $cells {
    load $cell
    select top cell
    lassign [box_um] x0 y0 x1 y1
    if {$x0 < -0.01 || $y0 < -0.01} { error "$cell reaches below or left of its origin" }
    set size($cell) [list $x1 $y1]
    foreach {net members} $pins {
        foreach member $members {
            lassign $member owner name
            if {$owner ne $cell} continue
            box values 0 0 0 0
            findlabel $name
            lassign [box_um] px0 py0 px1 py1
            if {$px0 == 0 && $px1 == 0 && $py0 == 0 && $py1 == 0} { error "$cell has no pin $name" }

            # the drop starts under the label, so the label must sit on the pin's metal2 at the top
            select area labels
            set layers [lmap label [lindex [what -list] 1] {lindex $label 1}]
            select clear
            if {"metal2" ni $layers || $px1 - $px0 < 0.9 || $y1 - $py1 > 1.5} {
                error "$cell pin $name is not a label on metal2, at least 0.9 um wide, at the top edge"
            }
            set pin($cell,$name) [list $px0 $py0 $px1 $py1]
        }
    }
}

load iw_core
select top cell

# the row
set x 0.0
set tallest 0.0
array set origin {}
foreach cell $cells {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um 0um
    identify x$cell
    set origin($cell) $x
    lassign $size($cell) width height
    set tallest [expr {max($tallest, $height)}]
    set x [expr {$x + $width + $gap}]
}
set core_width [expr {$x - $gap}]

# VSS rails joined across the gaps, on the cells' own metal1 rails
rect metal1 0 0 $core_width 2.0

# tracks: metal3 from the core's left edge, where the ports are, to the last pin
set y [expr {$tallest + 4.0}]
array set track {}
foreach entry $tracks {
    lassign $entry net width port
    set track($net) [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + 1.5}]
}
set core_height [expr {$y + 1.0}]

foreach entry $tracks {
    lassign $entry net width port
    lassign $track($net) bottom top
    set left [expr {$port eq "" ? $core_width : 0.0}]
    set right 0.0
    foreach member [dict get $pins $net] {
        lassign $member cell name
        lassign $pin($cell,$name) px0 py0 px1 py1
        set pin_left [expr {$origin($cell) + $px0}]
        set pin_right [expr {$origin($cell) + $px1}]
        set left [expr {min($left, $pin_left)}]
        set right [expr {max($right, $pin_right)}]

        # metal2 from the pin up to its track, with via2 where they cross
        rect metal2 $pin_left $py0 $pin_right $top
        via2_area $pin_left $bottom $pin_right $top
    }
    rect metal3 $left $bottom $right $top
}

# ports on metal, at the left edge
foreach entry $tracks {
    lassign $entry net width port
    if {$port eq ""} continue
    lassign $track($net) bottom top
    box values 0um ${bottom}um 2um ${top}um
    label $port FreeSans 0.5um 0 0 0 c metal3
}
box values 0um 0um 2um 2um
label VSS FreeSans 0.5um 0 0 0 c metal1

set index 1
foreach name $ports {
    findlabel $name
    port make $index
    if {$name in {VDD VSS}} {
        port class inout
        port use [expr {$name eq "VDD" ? "power" : "ground"}]
    } else {
        port class inout
        port use signal
    }
    incr index
}

# the drawing's size, for the datasheet
puts "iw_core: [format %.1f $core_width] x [format %.1f $core_height] um"
select top cell
gds write iw_core

} message]} {
    puts stderr "iw_core layout: $message"
    exit 1
}
quit -noprompt
