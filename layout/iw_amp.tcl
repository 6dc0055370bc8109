# iw_amp layout: sink row, M3 array, resistor array and the local sink reference

# cell size and rails
set width 216
set height 76
set vdd_low 72.5

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# via1 on a box centred at x y, with its metal1 and metal2 enclosures
proc via {x y {w 0.3} {h 0.3}} {
    set x0 [expr {$x - $w / 2.0}]
    set y0 [expr {$y - $h / 2.0}]
    box values ${x0}um ${y0}um [expr {$x0 + $w}]um [expr {$y0 + $h}]um
    sky130::via1_draw
}

proc ptap {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::subconn_draw
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::mcon_draw
}

# n-well tap: contact, local interconnect, implant, and mcon to metal1 unless told not to
proc ntap {x0 y0 x1 y1 {metal 1}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    box grow n 0.04um
    box grow s 0.04um
    paint nsd
    if {$metal} {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        sky130::mcon_draw
    }
}

proc place {name cell x y} {
    box values 0um 0um 0um 0um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc nfet {args} { return [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$args] }
proc pfet {args} { return [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 {*}$args] }

proc pin {name index x0 y0 x1 y1 class use} {
    rect metal2 $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c metal2
    port make $index
    port class $class
    port use $use
}

if {[catch {
    load iw_amp -force

    # generated devices; the strip and pad offsets used below are those of these cells
    set sink_unit [nfet w 12 l 6 nf 1 guard 0 topc 1 botc 0]
    set m3_array [nfet w 3 l 0.5 nf 50 guard 0 topc 1 botc 0]
    set m3_unit [nfet w 3 l 0.5 nf 2 guard 0 topc 1 botc 0]
    set tap_nfet [nfet w 4 l 1 nf 1 guard 0 topc 1 botc 0]
    set small_nfet [nfet w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
    set long_nfet [nfet w 0.42 l 8 nf 1 guard 0 topc 1 botc 0]
    set mirror_pfet [pfet w 16 l 4 nf 1 guard 0 topc 0 botc 1]
    set small_pfet [pfet w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1]
    set resistors [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 38 nx 12 guard 0]
    load iw_amp

    # rails and substrate taps
    rect metal1 0 0 $width 2
    ptap 1 1.5 [expr {$width - 1}] 1.8
    rect metal1 0 $vdd_low $width $height

    # sink row: dummy, 12 sinks, local diode, replica, 13 sinks, dummy; the replica sits at
    # the sinks' centroid (14.04 pitches from the left dummy)
    set pitch 7.0
    set row_y 10.5
    set units 29
    set diode 13
    set replica 14
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {9.5 + $pitch * $i}]
        place sink$i $sink_unit $x $row_y
        set left0 [expr {$x - 3.26}]
        set left1 [expr {$x - 3.03}]
        set right0 [expr {$x + 3.03}]
        set right1 [expr {$x + 3.26}]
        set strip_low [expr {$row_y - 6.155}]
        set strip_top [expr {$row_y + 5.845}]
        set pad_top [expr {$row_y + 6.235}]
        # sources down to the rail
        rect metal1 $left0 1 $left1 [expr {$strip_low + 0.1}]
        if {$i == 0 || $i == $units - 1} {
            # dummy: drain, source and gate on VSS
            rect metal1 $right0 1 $right1 [expr {$strip_low + 0.1}]
            rect metal1 $left0 [expr {$strip_top - 0.15}] [expr {$x - 2.9}] $pad_top
        } elseif {$i == $diode} {
            rect metal1 [expr {$x + 2.9}] [expr {$strip_top - 0.15}] $right1 $pad_top
        } elseif {$i == $replica} {
            via [expr {$x + 3.145}] [expr {$row_y - 5.3}]
            rect metal2 [expr {$x + 2.995}] [expr {$row_y - 5.6}] 211.3 [expr {$row_y - 5.0}]
        } else {
            via [expr {$x + 3.145}] [expr {$row_y + 4.8}]
            rect metal2 [expr {$x + 2.995}] [expr {$row_y + 4.5}] [expr {$x + 3.295}] 19.5
        }
    }
    set first [expr {9.5 + $pitch}]
    set last [expr {9.5 + $pitch * ($units - 2)}]
    set bar_low [expr {$row_y + 6.005}]
    # NBL gate bar over the active units
    rect metal1 [expr {$first - 3.0}] $bar_low [expr {$last + 3.0}] [expr {$row_y + 6.5}]

    # XTAL bus, wide because it carries the crystal current
    rect metal2 6 18.5 208 21.5

    # XR from the replica's drain to the right edge, then up to M3R in metal1
    via 210.95 [expr {$row_y - 5.3}]
    rect metal1 210.6 [expr {$row_y - 5.6}] 211.3 24.2

    # M3 array, 50 fingers, and M3R beside it
    set m3_x 184
    set m3_y 25.0
    place m3 $m3_array $m3_x $m3_y
    for {set k 0} {$k <= 50} {incr k} {
        set sx [expr {$m3_x - 19.75 + 0.79 * $k}]
        if {$k % 2 == 0} {
            # source to the XTAL bus
            rect metal1 [expr {$sx - 0.115}] 19.2 [expr {$sx + 0.115}] [expr {$m3_y - 1.5}]
            via $sx 19.9 0.3 0.5
        } else {
            via $sx [expr {$m3_y - 0.1}] 0.3 0.5
        }
    }
    set d_low [expr {$m3_y - 0.4}]
    set d_high [expr {$m3_y + 0.2}]
    rect metal2 [expr {$m3_x - 19.9}] $d_low [expr {$m3_x + 19.9}] $d_high

    set r_x 205.5
    place m3r $m3_unit $r_x $m3_y
    foreach sx [list [expr {$r_x - 0.79}] [expr {$r_x + 0.79}]] {
        via $sx [expr {$m3_y - 1.2}] 0.3 0.4
    }
    rect metal2 [expr {$r_x - 0.95}] [expr {$m3_y - 1.45}] 211.3 [expr {$m3_y - 0.95}]
    via 210.95 [expr {$m3_y - 1.2}]
    # M3R drain is DREF
    via $r_x [expr {$m3_y + 0.75}] 0.3 0.5

    # G bar over both, then to the G pin
    set g_low [expr {$m3_y + 1.505}]
    rect metal1 [expr {$m3_x - 19.6}] $g_low [expr {$r_x + 0.63}] [expr {$g_low + 0.5}]
    via [expr {$m3_x - 19.3}] [expr {$g_low + 0.25}]
    rect metal2 161.75 [expr {$g_low - 0.05}] [expr {$m3_x - 19.15}] [expr {$g_low + 0.55}]
    rect metal2 161.75 [expr {$g_low - 0.05}] 163.25 $height

    # resistor array: dummy, R2 and replica units interleaved A B B A A B B A A B, dummy
    set res_x 183
    set res_y 50
    place resistors $resistors $res_x $res_y
    proc pad_x {k} {
        global res_x
        return [expr {$res_x - 10.395 + 1.89 * $k}]
    }
    # top: VDD bar and the two jumpers of the replica chain
    set vdd_y [expr {$res_y + 20.55}]
    set jump_y [expr {$res_y + 19.55}]
    foreach k {0 1 2 4 5 8 9 11} { via [pad_x $k] $vdd_y 0.3 0.3 }
    rect metal2 [expr {[pad_x 0] - 0.2}] [expr {$vdd_y - 0.2}] [expr {[pad_x 11] + 0.2}] [expr {$vdd_y + 0.2}]
    foreach {a b} {3 6 7 10} {
        via [pad_x $a] $jump_y 0.3 0.3
        via [pad_x $b] $jump_y 0.3 0.3
        rect metal2 [expr {[pad_x $a] - 0.2}] [expr {$jump_y - 0.2}] [expr {[pad_x $b] + 0.2}] [expr {$jump_y + 0.2}]
    }
    rect metal2 [expr {$res_x - 0.4}] [expr {$vdd_y - 0.2}] [expr {$res_x + 0.4}] [expr {$vdd_low + 1.0}]
    via $res_x [expr {$vdd_low + 0.7}] 0.4 0.4
    # bottom: D bar, the two links of the chain, DREF from the last replica unit
    set bot_y [expr {$res_y - 20.0}]
    foreach k {1 4 5 8 9 10} { via [pad_x $k] $bot_y 0.3 0.3 }
    rect metal2 [expr {[pad_x 1] - 0.2}] [expr {$bot_y - 0.2}] [expr {[pad_x 9] + 0.2}] [expr {$bot_y + 0.2}]
    foreach {a b} {2 3 6 7} {
        rect metal1 [pad_x $a] [expr {$bot_y - 0.5}] [pad_x $b] [expr {$bot_y + 0.5}]
    }
    rect metal2 [expr {[pad_x 10] - 0.2}] [expr {$bot_y - 0.2}] [expr {$r_x + 0.15}] [expr {$bot_y + 0.2}]
    # DREF up from M3R's drain to the pin
    rect metal2 [expr {$r_x - 0.15}] [expr {$m3_y + 0.45}] [expr {$r_x + 0.15}] $height
    # dummies tied to VDD at both ends
    foreach {k side} {0 -1 11 1} {
        set sx [expr {[pad_x $k] + $side * 1.05}]
        rect metal1 [expr {$sx - 0.2}] [expr {$bot_y - 0.3}] [expr {$sx + 0.2}] [expr {$vdd_y + 0.3}]
        rect metal1 [expr {min($sx, [pad_x $k]) - 0.2}] [expr {$bot_y - 0.3}] [expr {max($sx, [pad_x $k]) + 0.2}] [expr {$bot_y + 0.3}]
        rect metal1 [expr {min($sx, [pad_x $k]) - 0.2}] [expr {$vdd_y - 0.3}] [expr {max($sx, [pad_x $k]) + 0.2}] [expr {$vdd_y + 0.3}]
    }
    # D from the M3 drain bus to the D bar and to its pin
    rect metal2 176.0 $d_low 176.6 [expr {$bot_y + 0.2}]
    rect metal2 168.25 $d_low 169.75 $height

    # XTAL up to its pin, 3 um wide
    rect metal2 150 18.5 153 $height

    # substrate tap row above the M3 array, tied to the rail at the right edge
    ptap 166 27.6 213.5 27.9
    rect metal1 166 27.5 213.5 28.0
    via 213.0 27.75 0.4 0.3
    rect metal2 212.5 0.7 213.5 28.0
    via 213.0 1.0 0.4 0.4

    # local sink reference and enable logic, left part
    # VSS: metal2 from the rail, past the NBL riser, onto a local bar with taps
    via 2.5 1.0 0.4 0.4
    rect metal2 2.0 0.7 3.0 24.2
    rect metal2 2.0 23.2 17.0 24.2
    rect metal1 16.0 23.2 45 24.2
    via 16.5 23.7 0.4 0.4
    ptap 17.5 23.5 44 23.9

    # NBL riser from the gate bar
    set riser0 [expr {$first - 3.0}]
    set riser1 [expr {$first - 2.4}]
    rect metal1 $riser0 $bar_low $riser1 57.3

    # MNT: NB tap into the pfet diode; drain jogs right to the PBL riser
    place mnt $tap_nfet 22 27.5
    rect metal1 21.24 24.0 21.47 25.45
    rect metal1 22.53 27.0 23.5 27.4
    rect metal1 23.2 27.0 23.5 53.975
    rect metal1 21.6 29.505 22.4 30.5
    via 22.0 30.1
    rect metal2 10.4 29.9 22.2 30.3
    rect metal2 10.4 29.9 11.1 $height

    # MNO: NBL off switch, drain over to the riser in metal2
    place mno $small_nfet 28 26.0
    rect metal1 27.665 24.0 27.895 25.7
    rect metal1 28.105 24.95 28.9 25.7
    via 28.6 25.2
    rect metal2 $riser0 25.0 28.75 25.4
    via [expr {$riser0 + 0.3}] 25.2
    rect metal1 27.8 26.215 28.2 27.85
    via 28.0 27.6

    # MI1 and MI2: enable inverter
    place mi1 $small_nfet 34 26.0
    rect metal1 33.665 24.0 33.895 25.7
    rect metal1 34.105 25.0 34.335 25.7
    rect metal1 34.105 25.0 41.0 25.35
    rect metal1 33.8 26.215 34.2 27.0
    via 34.0 26.75

    # MPD: XTAL pull-down
    place mpd $long_nfet 48 26.0
    rect metal1 43.74 24.0 43.97 25.7
    rect metal1 52.03 20.8 52.26 25.7
    via 52.145 21.0

    # ENB: metal1 riser, to MPD's gate in metal1 and to MNO's gate in metal2
    rect metal1 40.6 25.0 41.0 66.5
    rect metal1 40.6 26.215 44.5 26.6
    via 40.8 27.6
    rect metal2 27.8 27.4 41.0 27.8

    # pfets under the VDD rail, in one n-well with a tap row
    rect nwell 17.5 51.8 41.8 72.4
    ntap 19 71.4 40 71.75
    rect metal1 19 71.3 40 $vdd_low
    # second tap row at the well's foot, tied up the well's edge in local interconnect
    ntap 19 52.3 40 52.6 0
    rect li 18.6 52.2 19.1 71.85
    place mpr $mirror_pfet 24 62
    place mps $mirror_pfet 34 62
    place mpo $small_pfet 28 66
    place mi2 $small_pfet 38.5 66
    foreach x {21.74 31.74} { rect metal1 $x 69.9 [expr {$x + 0.23}] $vdd_low }
    rect metal1 28.105 66.5 28.335 $vdd_low
    rect metal1 38.165 66.5 38.395 $vdd_low

    # PBL: MPR drain to both gates and to MPO's drain
    rect metal1 25.9 53.745 26.26 54.3
    rect metal1 22.0 53.5 36.0 53.975
    rect metal1 26.03 66.2 27.895 66.5

    # NBL: MPS drain across to the riser
    via 36.145 57.0
    rect metal2 $riser0 56.7 36.3 57.3
    via [expr {$riser0 + 0.3}] 57.0

    # EN to the gates of MPO, MI2 and MI1
    foreach x {28.0 38.5} {
        rect metal1 [expr {$x - 0.2}] 64.6 [expr {$x + 0.2}] 65.555
        via $x 64.85
    }
    rect metal2 27.8 64.65 47.1 65.05
    rect metal2 33.8 26.55 47.1 26.95
    rect metal2 46.4 26.55 47.1 $height

    # ENB from MI2's drain
    rect metal1 38.605 66.1 41.0 66.5

    # VDD pin onto the rail
    via 100.75 74.75 0.6 0.6

    # ports, in the subcircuit's order; VSS is the bottom rail, VDD the top rail and a pin
    rect metal1 0 0 $width 2
    box values 0um 0um ${width}um 2um
    label VSS FreeSans 0.1um 0 0 0 c metal1
    port make 2
    port class inout
    port use ground
    box values 0um ${vdd_low}um ${width}um ${height}um
    label VDD FreeSans 0.1um 0 0 0 c metal1
    port make 1
    port class inout
    port use power

    set pin_low [expr {$height - 1.5}]
    pin XTAL 3 150 $pin_low 153 $height inout signal
    pin G 4 161.75 $pin_low 163.25 $height input signal
    pin D 5 168.25 $pin_low 169.75 $height output signal
    pin DREF 6 [expr {$r_x - 0.75}] $pin_low [expr {$r_x + 0.75}] $height output signal
    pin NB 7 10 $pin_low 11.5 $height input signal
    pin EN 8 46 $pin_low 47.5 $height input signal
    pin VDD 1 100 $pin_low 101.5 $height inout power

    select top cell
    box values 0um 0um ${width}um ${height}um
    property FIXED_BBOX [box values]
    gds write iw_amp.gds
} message]} {
    puts stderr "iw_amp layout: $message"
    exit 1
}
quit -noprompt
