# iw_startup layout: kit devices in rows, one metal2 track per net in the channel above each row
if {[catch {

# drawing helpers, all coordinates in microns on the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc R {layer x0 y0 x1 y1} {
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}
proc V1 {x y} {
    R metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    R metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values [g [expr {$x - 0.13}]]um [g [expr {$y - 0.13}]]um [g [expr {$x + 0.13}]]um [g [expr {$y + 0.13}]]um
    sky130::via1_draw
}
proc V2 {x y} {
    R metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    R metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    box values [g [expr {$x - 0.14}]]um [g [expr {$y - 0.14}]]um [g [expr {$x + 0.14}]]um [g [expr {$y + 0.14}]]um
    sky130::via2_draw
}
proc V3 {x y} {
    R metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    R metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box values [g [expr {$x - 0.16}]]um [g [expr {$y - 0.16}]]um [g [expr {$x + 0.16}]]um [g [expr {$y + 0.16}]]um
    sky130::via3_draw
}

# place a generated or fixed cell with its origin at (x, y)
set ninst 0
proc place {cell x y} {
    global ninst
    incr ninst
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    identify I$ninst
}

# kit devices, one generated cell per size
array set made {}
proc mos {type w l} {
    global made
    set key $type/$w/$l
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf 1 topc 1 botc 0 viagb 100]
        load iw_startup
    }
    return $made($key)
}

# net bookkeeping: risers land on tracks of the channel above their row
array set conn {}
proc connect {chan net x y} {
    global conn
    lappend conn($chan,$net) [list $x $y]
}

# one transistor: source and drain strips either strap down to the ring (row supply)
# or jog outward and rise; the gate rises from its top contact
proc transistor {type w l x ybot s gnet d chan bus} {
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    if {[string match pfet* $type]} {
        set ring [expr {$hw + 0.74}]
        set off -0.18
        set padlo [expr {$hw + 0.025}]
    } else {
        set ring [expr {$hw + 0.715}]
        set off -0.155
        set padlo [expr {$hw + 0.005}]
    }
    set yc [expr {$ybot + $ring}]
    place [mos $type $w $l] $x $yc
    set ytop [expr {$yc + $ring}]
    foreach net [list $s $d] side {-1 1} {
        set xin [expr {$x + $side * ($hl + 0.145)}]
        set stop [expr {$yc + $hw + $off}]
        set sbot [expr {$yc - $hw + $off}]
        if {$net eq $bus} {
            # strap to the ring's bottom metal, which carries the row supply
            R metal1 [expr {$xin - 0.115}] [expr {$yc - $ring + 0.1}] [expr {$xin + 0.115}] $sbot
        } else {
            set xr [expr {$x + $side * ($hl + 0.52)}]
            R metal1 [expr {min($xin, $xr) - 0.115}] [expr {$stop - 0.25}] \
                [expr {max($xin, $xr) + 0.08}] $stop
            R metal1 [expr {$xr - 0.08}] [expr {$stop - 0.25}] [expr {$xr + 0.08}] [expr {$ytop + 0.3}]
            connect $chan $net $xr [expr {$ytop + 0.3}]
        }
    }
    R metal1 [expr {$x - 0.08}] [expr {$yc + $padlo}] [expr {$x + 0.08}] [expr {$ytop + 0.3}]
    connect $chan $gnet $x [expr {$ytop + 0.3}]
    return [list [expr {$x - $hl - 0.8}] [expr {$x + $hl + 0.8}] $ytop [expr {$yc - $ring}]]
}

# a row of transistors left to right; each entry is {type w l source gate drain}
proc row {chan x0 ybot bus devices} {
    set x $x0
    set top $ybot
    foreach dev $devices {
        lassign $dev type w l s gnet d
        set hl [expr {$l / 2.0}]
        set x [expr {$x + $hl + 0.8}]
        lassign [transistor $type $w $l $x $ybot $s $gnet $d $chan $bus] left right ytop
        set top [expr {max($top, $ytop)}]
        V1 $x [expr {$ybot - 0.18}]
        connect bus$chan $bus $x [expr {$ybot - 0.18}]
        set x [expr {$x + $hl + 0.8 + 0.4}]
    }
    return [list $x0 $x $top]
}

load iw_startup

# devices by row, bottom row first after the passive row; each row's supply strap is its bus
set pu {pfet_01v8 2 2 VDD pgate}
set mirror {}
foreach d {IPTAT IPTAT IPTAT IPTAT kick IPTAT IPTAT IPTAT IPTAT
           vref1 pgate vref vref1 pgate vref vref pgate vref1 vref pgate vref1
           IPTAT IPTAT IPTAT IPTAT kick IPTAT IPTAT IPTAT IPTAT alive lvl_tail lvl_tail} {
    lappend mirror [concat $pu $d]
}
set logicp {
    {pfet_01v8 1 0.5 VDD ENA pgate}
    {pfet_01v8 1 0.5 VDD ENA kick}
    {pfet_01v8 0.42 1 VDD kick cgate}
    {pfet_01v8 2 0.5 VDD ok_b tap_top}
    {pfet_01v8 2 0.5 VDD comp_out comp_b}
    {pfet_01v8 2 0.5 VDD kick comp_b}
    {pfet_01v8 2 0.5 VDD comp_b comp}
    {pfet_01v8 2 0.5 VDD comp ok_b}
    {pfet_01v8 2 0.5 VDD alive ok_b}
    {pfet_01v8 4 0.5 VDD en_b run_mid}
    {pfet_01v8 4 0.5 run_mid ok_b run}
    {pfet_01v8 4 0.5 VDD armed hold}
    {pfet_01v8 4 0.5 VDD armed hold}
    {pfet_01v8 4 0.5 VDD armed hold}
    {pfet_01v8 4 0.5 VDD armed hold}
    {pfet_01v8 2 0.5 VDD hold hold_high}
    {pfet_01v8 2 0.5 hold_high hold done}
    {pfet_01v8 2 0.5 VSS done hold_high}
    {pfet_01v8 2 0.5 VDD armed fire_b}
    {pfet_01v8 2 0.5 VDD done fire_b}
    {pfet_01v8 2 0.5 VDD fire_b FIRE}
    {pfet_01v8 2 0.5 VDD EN en_b}
    {pfet_01v8 1 0.5 VDD en_b timer}
    {pfet_01v8 4 0.5 VDD EN ena_mid}
    {pfet_01v8 4 0.5 ena_mid timer ena_b}
    {pfet_01v8 4 0.5 VDD ena_b ENA}
    {pfet_01v8 1 0.5 VDD lvl_out level_b}
    {pfet_01v8 2 0.5 VDD level_b lvl}
    {pfet_01v8 2 0.5 VDD run armed_b}
    {pfet_01v8 2 0.5 VDD lvl latch_mid}
    {pfet_01v8 2 0.5 latch_mid armed armed_b}
    {pfet_01v8 4 0.5 VDD armed_b armed}
}
set lvt {
    {pfet_01v8_lvt 4 8 VDD amp_diode amp_diode}
    {pfet_01v8_lvt 4 8 VDD amp_diode cgate}
    {pfet_01v8_lvt 4 8 VDD amp_diode unbal}
    {pfet_01v8_lvt 4 8 VDD amp_diode unbal}
    {pfet_01v8_lvt 4 8 VDD comp_diode comp_diode}
    {pfet_01v8_lvt 4 8 VDD comp_diode comp_out}
    {pfet_01v8_lvt 4 8 VDD comp_ref comp_ref}
    {pfet_01v8_lvt 4 8 VDD comp_ref comp_fold}
    {pfet_01v8_lvt 4 2 lvl_tail xrep lvl_out}
    {pfet_01v8_lvt 4 2 lvl_tail xrep lvl_out}
    {pfet_01v8_lvt 4 2 lvl_tail XTAL lvl_diode}
    {pfet_01v8_lvt 4 2 lvl_tail xrep lvl_out}
    {pfet_01v8_lvt 4 2 lvl_tail xrep lvl_out}
}
set m1 {nfet_01v8 8 4 amp_tail emit1 amp_diode}
set m2 {nfet_01v8 8 4 amp_tail rtop cgate}
set analog [list $m1 $m2 $m2 $m1 $m2 $m1 $m1 $m2 \
    {nfet_01v8 2 4 VSS cgate pgate} \
    {nfet_01v8 4 2 comp_tail tap comp_diode} \
    {nfet_01v8 4 2 comp_tail vref comp_ref} \
    {nfet_01v8 1 4 VSS NB comp_tail} \
    {nfet_01v8 2 4 VSS comp_fold comp_fold} \
    {nfet_01v8 2 4 VSS comp_fold comp_out} \
    {nfet_01v8 1 8 VSS NB kick} \
    {nfet_01v8 1 20 VSS NB alive} \
    {nfet_01v8 2 4 VSS lvl_diode lvl_diode} \
    {nfet_01v8 2 4 VSS lvl_diode lvl_out} \
    {nfet_01v8 3 0.5 xrep VDD VDD}]
set sinks {}
foreach d {amp_tail unbal amp_tail unbal amp_tail unbal amp_tail unbal unbal} {
    lappend sinks [list nfet_01v8 1 8 VSS NB $d]
}
set stack {sink stack1 stack2 stack3 stack4 stack5 stack6 stack7 VSS}
for {set i 0} {$i < 8} {incr i} {
    lappend sinks [list nfet_01v8 4 1 [lindex $stack [expr {$i + 1}]] NB [lindex $stack $i]]
}
lappend sinks {nfet_01v8 2 1 VSS NB xrep}
set logicn {
    {nfet_01v8 1 0.5 VSS ena_b cgate}
    {nfet_01v8 1 0.5 VSS ena_b emit1}
    {nfet_01v8 1 0.5 VSS ena_b rtop}
    {nfet_01v8 1 0.5 VSS ena_b vref}
    {nfet_01v8 1 0.5 VSS ena_b vref1}
    {nfet_01v8 1 0.5 VSS ena_b unbal}
    {nfet_01v8 1 0.5 VSS unbal alive}
    {nfet_01v8 1 0.5 VSS ena_b alive}
    {nfet_01v8 1 0.5 VSS ENA div_bottom}
    {nfet_01v8 1 0.5 VSS ena_b comp_out}
    {nfet_01v8 1 0.5 comp_nand comp_out comp_b}
    {nfet_01v8 1 0.5 VSS kick comp_nand}
    {nfet_01v8 1 0.5 VSS comp_b comp}
    {nfet_01v8 1 0.5 ok_mid comp ok_b}
    {nfet_01v8 1 0.5 VSS alive ok_mid}
    {nfet_01v8 1 0.5 VSS en_b run}
    {nfet_01v8 1 0.5 VSS ok_b run}
    {nfet_01v8 1 0.5 sink armed hold}
    {nfet_01v8 1 0.5 VSS hold hold_low}
    {nfet_01v8 1 0.5 hold_low hold done}
    {nfet_01v8 1 0.5 VDD done hold_low}
    {nfet_01v8 1 0.5 fire_mid armed fire_b}
    {nfet_01v8 1 0.5 VSS done fire_mid}
    {nfet_01v8 1 0.5 VSS fire_b FIRE}
    {nfet_01v8 1 0.5 VSS EN en_b}
    {nfet_01v8 1 0.5 sink en_b timer}
    {nfet_01v8 1 0.5 VSS ena_b timer}
    {nfet_01v8 1 0.5 VSS EN ena_b}
    {nfet_01v8 1 0.5 VSS timer ena_b}
    {nfet_01v8 2 0.5 VSS ena_b ENA}
    {nfet_01v8 1 0.5 VSS armed lvl_out}
    {nfet_01v8 1 0.5 VSS ena_b lvl_out}
    {nfet_01v8 1 0.5 VSS lvl_out level_b}
    {nfet_01v8 1 0.5 VSS level_b lvl}
    {nfet_01v8 1 0.5 latch_low run armed_b}
    {nfet_01v8 1 0.5 VSS lvl latch_low}
    {nfet_01v8 1 0.5 VSS armed latch_low}
    {nfet_01v8 2 0.5 VSS armed_b armed}
}

# passive row: pnp centroid, core resistors, RZ, divider and the MIMs, just above the VSS rail
set yr 4.0
set xr 30.0

# pnp 3 x 3, unit Q1 in the centre; bases tied to the shared collector ring in li
# the kit's fixed pnp cell, placed by its lower-left corner at the generator's 6.44 um pitch
set qcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set qstep 6.44
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set qx [expr {$xr + $i * $qstep}]
        set qy [expr {$yr + $j * $qstep}]
        place $qcell $qx $qy
        R locali [expr {$qx + 0.5}] [expr {$qy + 3.2}] [expr {$qx + 1.05}] [expr {$qy + 3.5}]
    }
}
foreach i {0 1 2} {
    set qx [expr {$xr + $i * $qstep + 2.0}]
    box values [g $qx]um [g [expr {$yr + 0.2}]]um [g [expr {$qx + 2.7}]]um [g [expr {$yr + 0.55}]]um
    sky130::mcon_draw
    R metal1 $qx [expr {$yr + 0.15}] [expr {$qx + 2.7}] [expr {$yr + 0.6}]
    R metal1 [expr {$qx + 1.1}] 1.5 [expr {$qx + 1.6}] [expr {$yr + 0.6}]
}
# emit8: the eight outer emitters joined in metal2, rising from the top centre one
set emits {}
foreach {i j} {0 0 1 0 2 0 2 1 2 2 1 2 0 2 0 1} {
    set ex [expr {$xr + $i * $qstep + 3.35}]
    set ey [expr {$yr + $j * $qstep + 3.35}]
    V1 $ex $ey
    lappend emits [list $ex $ey]
}
set e0 [lindex $emits 0]
set e4 [lindex $emits 4]
R metal2 [expr {[lindex $e0 0] - 0.15}] [expr {[lindex $e0 1] - 0.15}] [expr {[lindex $e4 0] + 0.15}] [expr {[lindex $e0 1] + 0.15}]
R metal2 [expr {[lindex $e0 0] - 0.15}] [expr {[lindex $e4 1] - 0.15}] [expr {[lindex $e4 0] + 0.15}] [expr {[lindex $e4 1] + 0.15}]
R metal2 [expr {[lindex $e0 0] - 0.15}] [expr {[lindex $e0 1] - 0.15}] [expr {[lindex $e0 0] + 0.15}] [expr {[lindex $e4 1] + 0.15}]
R metal2 [expr {[lindex $e4 0] - 0.15}] [expr {[lindex $e0 1] - 0.15}] [expr {[lindex $e4 0] + 0.15}] [expr {[lindex $e4 1] + 0.15}]
set ex [expr {$xr + $qstep + 3.35}]
set etop [expr {$yr + 2 * $qstep + 4.8}]
R metal1 [expr {$ex - 0.08}] $etop [expr {$ex + 0.08}] [expr {$yr + 3 * $qstep + 1.0}]
connect reg emit8 $ex [expr {$yr + 3 * $qstep + 1.0}]
# emit1 leaves the centre emitter through the gap above it and rises beside the array
set cx [expr {$xr + $qstep + 3.35}]
set gy [expr {$yr + $qstep + 6.45}]
set ox [expr {$xr + 3 * $qstep + 1.0}]
R metal1 [expr {$cx - 0.3}] [expr {$yr + $qstep + 4.8}] [expr {$cx + 0.3}] [expr {$gy + 0.2}]
R metal1 [expr {$cx - 0.3}] [expr {$gy - 0.2}] [expr {$ox + 0.08}] [expr {$gy + 0.2}]
R metal1 [expr {$ox - 0.08}] [expr {$gy - 0.2}] [expr {$ox + 0.08}] [expr {$yr + 3 * $qstep + 1.0}]
connect reg emit1 $ox [expr {$yr + 3 * $qstep + 1.0}]
set xr [expr {$ox + 2.5}]

# resistor units in one guard ring; a snake of units with metal1 jumpers at their ends
proc resarray {dev w l nx x0 ybase gl gr} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$dev l $l nx $nx viagl $gl viagr $gr]
    load iw_startup
    if {$w > 0.5} { set pitch 1.17; set edge 0.995 } else { set pitch 0.83; set edge 0.825 }
    set half [expr {$l / 2.0 + 2.73}]
    set xc [expr {$x0 + $edge + ($nx - 1) * $pitch / 2.0}]
    set yc [expr {$ybase + $half}]
    place $cell $xc $yc
    set xs {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend xs [expr {$xc + ($i - ($nx - 1) / 2.0) * $pitch}]
    }
    # guard ring sides carry VSS down to the rail
    if {$gl} { R metal1 [expr {[lindex $xs 0] - $edge - 0.03}] 1.5 [expr {[lindex $xs 0] - $edge + 0.2}] [expr {$yc - $half + 1.0}] }
    if {$gr} { R metal1 [expr {[lindex $xs end] + $edge - 0.2}] 1.5 [expr {[lindex $xs end] + $edge + 0.03}] [expr {$yc - $half + 1.0}] }
    return [list $xs [expr {$yc + $l / 2.0 + 1.0}] [expr {$yc - $l / 2.0 - 1.0}] [expr {$yc + $half}] $pitch]
}
proc jumper {x1 x2 y pw} {
    R metal1 [expr {min($x1, $x2) - $pw}] [expr {$y - 0.3}] [expr {max($x1, $x2) + $pw}] [expr {$y + 0.3}]
}
# riser from a pad (top end) or from the gap beside it (bottom end)
proc padrise {chan net x ypad ytop} {
    R metal1 [expr {$x - 0.08}] $ypad [expr {$x + 0.08}] $ytop
    connect $chan $net $x $ytop
}
proc gaprise {chan net xpad xg y ytop pw} {
    R metal1 [expr {min($xpad, $xg) - $pw}] [expr {$y - 0.3}] [expr {max($xpad, $xg) + 0.08}] [expr {$y + 0.3}]
    R metal1 [expr {$xg - 0.08}] [expr {$y - 0.3}] [expr {$xg + 0.08}] $ytop
    connect $chan $net $xg $ytop
}

# core resistors: RY (vref1 to emit1), RX (vref to rtop), RP (rtop to emit8), all 21.8 kohm units
lassign [resarray res_high_po_0p69 0.69 46.2 19 $xr $yr 100 100] xs ytp ybp yrt
set top [expr {$yrt + 1.0}]
for {set k 1} {$k < 9} {incr k} {
    set y [expr {$k % 2 ? $ybp : $ytp}]
    jumper [lindex $xs [expr {$k - 1}]] [lindex $xs $k] $y 0.295
    jumper [lindex $xs [expr {$k + 8}]] [lindex $xs [expr {$k + 9}]] $y 0.295
}
jumper [lindex $xs 17] [lindex $xs 18] $ybp 0.295
padrise reg vref1 [lindex $xs 0] $ytp $top
gaprise reg emit1 [lindex $xs 8] [expr {[lindex $xs 8] + 0.585}] $ybp $top 0.295
padrise reg vref [lindex $xs 9] $ytp $top
gaprise reg rtop [lindex $xs 17] [expr {[lindex $xs 17] + 0.585}] $ybp $top 0.295
padrise reg emit8 [lindex $xs 18] $ytp $top
set xr [expr {[lindex $xs end] + 2.5}]

# RZ as four 50 um units, cgate to czero
lassign [resarray res_high_po_0p69 0.69 50 4 $xr $yr 100 100] xs ytp ybp yrt
set top [expr {max($top, $yrt + 1.0)}]
jumper [lindex $xs 0] [lindex $xs 1] $ybp 0.295
jumper [lindex $xs 1] [lindex $xs 2] $ytp 0.295
jumper [lindex $xs 2] [lindex $xs 3] $ybp 0.295
set rz [list [lindex $xs 0] [lindex $xs 3] $ytp]
set xr [expr {[lindex $xs end] + 2.5}]

# divider segments side by side: RA1, RA2 and RA3 in halves, RB1 to RB10 in halves
lassign [resarray res_high_po_0p35 0.35 66 1 $xr $yr 100 0] d1 t1 b1 h1
set xr2 [expr {[lindex $d1 0] + 2.05 - 0.825}]
lassign [resarray res_high_po_0p35 0.35 69.3 4 $xr2 $yr 0 0] d2 t2 b2 h2
set xr3 [expr {[lindex $d2 end] + 2.05 - 0.825}]
lassign [resarray res_high_po_0p35 0.35 57.5 20 $xr3 $yr 0 100] d3 t3 b3 h3
# the three guard rings are 0.4 um apart and joined in li
foreach {a b} [list [lindex $d1 0] [lindex $d2 0] [lindex $d2 end] [lindex $d3 0]] {
    foreach dy {12.0 36.0} {
        R locali [expr {$a + 0.7}] [expr {$yr + $dy}] [expr {$b - 0.7}] [expr {$yr + $dy + 0.3}]
    }
}
set units [concat $d1 $d2 $d3]
set tops [list $t1 $t2 $t2 $t2 $t2]
for {set i 0} {$i < 20} {incr i} { lappend tops $t3 }
set dtop [expr {max($h1, $h2, $h3) + 1.0}]
set top [expr {max($top, $dtop)}]
for {set k 1} {$k < 25} {incr k} {
    if {$k % 2} {
        jumper [lindex $units [expr {$k - 1}]] [lindex $units $k] $b1 0.125
    } else {
        jumper [lindex $units [expr {$k - 1}]] [lindex $units $k] [lindex $tops $k] 0.125
    }
}
set div [list $units $b1 [lindex $tops 0]]
set xr [expr {[lindex $units end] + 2.5}]

# MIMs: top plate up through its own met3 island, bottom plate down to the rail or up for VDD
proc mim {s x0 ybase topnet botnet} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $s l $s nx 1 ny 1]
    load iw_startup
    puts "mim $s $cell" 
    set xc [expr {$x0 + $s / 2.0 + 1.0}]
    set yc [expr {$ybase + $s / 2.0 + 3.0}]
    place $cell $xc $yc
    set h [expr {$s / 2.0}]
    set tx [expr {$xc - 0.73}]
    R metal4 [expr {$tx - 0.4}] [expr {$yc + $h - 0.6}] [expr {$tx + 0.4}] [expr {$yc + $h + 2.4}]
    V3 $tx [expr {$yc + $h + 2.0}]
    R metal3 [expr {$tx - 0.3}] [expr {$yc + $h + 1.7}] [expr {$tx + 0.3}] [expr {$yc + $h + 3.0}]
    V2 $tx [expr {$yc + $h + 2.75}]
    R metal2 [expr {$tx - 0.25}] [expr {$yc + $h + 2.5}] [expr {$tx + 0.25}] [expr {$yc + $h + 3.55}]
    V1 $tx [expr {$yc + $h + 3.35}]
    set ytop [expr {$yc + $h + 3.35}]
    connect reg $topnet $tx $ytop
    if {$botnet eq "VSS"} {
        R metal3 [expr {$xc - 0.5}] [expr {$yc - $h - 1.9}] [expr {$xc + 0.5}] [expr {$yc - $h}]
        V2 $xc [expr {$yc - $h - 1.1}]
        R metal2 [expr {$xc - 0.25}] [expr {$yc - $h - 2.1}] [expr {$xc + 0.25}] [expr {$yc - $h - 0.85}]
        V1 $xc [expr {$yc - $h - 1.85}]
        R metal1 [expr {$xc - 0.2}] 1.5 [expr {$xc + 0.2}] [expr {$yc - $h - 1.85}]
    } else {
        set bx [expr {$xc + $h}]
        R metal3 [expr {$bx - 0.5}] [expr {$yc + $h}] [expr {$bx + 0.5}] [expr {$yc + $h + 3.0}]
        V2 $bx [expr {$yc + $h + 2.75}]
        R metal2 [expr {$bx - 0.25}] [expr {$yc + $h + 2.5}] [expr {$bx + 0.25}] [expr {$yc + $h + 3.55}]
        V1 $bx [expr {$yc + $h + 3.35}]
        connect reg $botnet $bx $ytop
    }
    return [list [expr {$xc + $h + 2.0}] $ytop]
}
lassign [mim 3 $xr $yr alive VSS] xr t
set top [expr {max($top, $t)}]
lassign [mim 20 [expr {$xr + 0.5}] $yr czero VSS] xr t
set top [expr {max($top, $t)}]
lassign [mim 35 [expr {$xr + 0.5}] $yr timer VSS] xr t
set top [expr {max($top, $t)}]
lassign [mim 37 [expr {$xr + 0.5}] $yr hold VDD] xr t
set top [expr {max($top, $t)}]
set width [expr {$xr + 2.5}]

# pending risers of the passive row
lassign $rz z0 z3 zt
padrise reg cgate $z0 $zt $top
padrise reg czero $z3 $zt $top
lassign $div units db dt
padrise reg VDD [lindex $units 0] $dt $top
gaprise reg tap_top [lindex $units 0] [expr {[lindex $units 0] + 1.025}] $db $top 0.125
gaprise reg tap [lindex $units 4] [expr {[lindex $units 4] + 1.025}] $db $top 0.125
gaprise reg div_bottom [lindex $units end] [expr {[lindex $units end] + 0.375}] $db $top 0.125

# channels and rows from the bottom up
set pitch 0.7
array set trk {}
proc field {chan ybot} {
    global conn trk pitch
    set nets {}
    foreach key [array names conn $chan,*] {
        set net [lindex [split $key ,] 1]
        set sum 0.0
        foreach p $conn($key) { set sum [expr {$sum + [lindex $p 0]}] }
        lappend nets [list $net [expr {$sum / [llength $conn($key)]}]]
    }
    set k 0
    foreach item [lsort -real -index 1 $nets] {
        set trk($chan,[lindex $item 0]) [expr {$ybot + 0.5 + $k * $pitch}]
        incr k
    }
    return [expr {$ybot + 0.5 + $k * $pitch + 0.3}]
}
proc pwells {x0 x1 y0 y1} { R nwell $x0 $y0 $x1 $y1 }

set x0 40.0
set y [field reg [expr {$top + 0.4}]]

set ybot [expr {$y + 1.0}]
lassign [row n5 $x0 $ybot VSS $logicn] a xend ytop
set trk(busn5,VSS) [expr {$ybot - 0.18}]
set right $xend
set y [field n5 [expr {$ytop + 0.4}]]

set ybot [expr {$y + 1.0}]
lassign [row n4 $x0 $ybot VSS $sinks] a xend ytop
set trk(busn4,VSS) [expr {$ybot - 0.18}]
set right [expr {max($right, $xend)}]
set y [field n4 [expr {$ytop + 0.4}]]

set ybot [expr {$y + 1.0}]
lassign [row n3 $x0 $ybot VSS $analog] a xend ytop
set trk(busn3,VSS) [expr {$ybot - 0.18}]
set right [expr {max($right, $xend)}]
set y [field n3 [expr {$ytop + 0.4}]]

# standard and low-Vt pfets share a row, each group in its own well
set ybot [expr {$y + 1.4}]
lassign [row p2 $x0 $ybot VDD $logicp] a xmid ytop1
R nwell [expr {$x0 - 0.2}] [expr {$ybot - 0.2}] [expr {$xmid - 0.2}] [expr {$ytop1 + 0.2}]
set xl [expr {$xmid + 2.0}]
lassign [row p2 $xl $ybot VDD $lvt] a xend ytop2
R nwell [expr {$xl - 0.2}] [expr {$ybot - 0.2}] [expr {$xend - 0.2}] [expr {$ytop2 + 0.2}]
set trk(busp2,VDD) [expr {$ybot - 0.18}]
set right [expr {max($right, $xend)}]
set y [field p2 [expr {max($ytop1, $ytop2) + 0.4}]]

set ybot [expr {$y + 1.4}]
lassign [row p1 $x0 $ybot VDD $mirror] a xend ytop
R nwell [expr {$x0 - 0.2}] [expr {$ybot - 0.2}] [expr {$xend - 0.2}] [expr {$ytop + 0.2}]
set trk(busp1,VDD) [expr {$ybot - 0.18}]
set right [expr {max($right, $xend)}]
set y [field p1 [expr {$ytop + 0.4}]]

set W [g [expr {max($width, $right + 2.0)}]]
set H [g [expr {$y + 4.0}]]

# spines: metal1 verticals in the left margin for nets on more than one track, and for the pins
array set chans {}
foreach key [array names trk] {
    lassign [split $key ,] chan net
    lappend chans($net) $chan
}
set pinx {EN 6.0 NB 10.5 FIRE 15.0 IPTAT 19.5 ENA 24.0 XTAL 28.5}
array set spine {VDD 0.8 VSS 1.5}
array set spine $pinx
set slot 2.2
foreach net [lsort [array names chans]] {
    if {[info exists spine($net)] || [llength $chans($net)] < 2} { continue }
    while {1} {
        set clash 0
        foreach {p px} $pinx { if {abs($slot - $px) < 0.75} { set clash 1 } }
        if {!$clash} { break }
        set slot [expr {$slot + $pitch}]
    }
    set spine($net) $slot
    set slot [expr {$slot + $pitch}]
}
if {$slot > $x0 - 1.0} { error "spines reach the devices: $slot" }

# trunks with their vias, and every riser extended to its trunk
foreach key [array names trk] {
    lassign [split $key ,] chan net
    set yt $trk($key)
    set xs {}
    if {[info exists conn($key)]} {
        foreach p $conn($key) {
            lassign $p px py
            lappend xs $px
            if {![string match bus* $chan]} {
                R metal1 [expr {$px - 0.08}] $py [expr {$px + 0.08}] $yt
                V1 $px $yt
            }
        }
    }
    if {[info exists spine($net)]} { lappend xs $spine($net) }
    if {[llength $xs] == 0} { continue }
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    R metal2 [expr {$lo - 0.15}] [expr {$yt - 0.15}] [expr {$hi + 0.15}] [expr {$yt + 0.15}]
    if {[info exists spine($net)]} { V1 $spine($net) $yt }
}
foreach net [array names spine] {
    set ys {}
    foreach key [array names trk *,$net] { lappend ys $trk($key) }
    if {$net eq "VDD"} { lappend ys [expr {$H - 1.0}] }
    if {$net eq "VSS"} { lappend ys 1.0 }
    if {[lsearch -exact {EN NB FIRE IPTAT ENA XTAL} $net] >= 0} { lappend ys [expr {$H - 2.9}] }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    R metal1 [expr {$spine($net) - 0.08}] $lo [expr {$spine($net) + 0.08}] $hi
}

# rails, pins and ports
R metal1 0 0 $W 2.0
R metal1 0 [expr {$H - 2.0}] $W $H
foreach {net px} $pinx {
    R metal2 [expr {$px - 0.75}] [expr {$H - 3.2}] [expr {$px + 0.75}] $H
    V1 $px [expr {$H - 2.9}]
}
set vddx 31.0
R metal2 [expr {$vddx - 0.75}] [expr {$H - 1.6}] [expr {$vddx + 0.75}] $H
V1 [expr {$vddx - 0.3}] [expr {$H - 1.0}]
V1 [expr {$vddx + 0.3}] [expr {$H - 1.0}]

proc port_label {net layer x0 y0 x1 y1 index class use} {
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    label $net FreeSans 0.5um 0 0 0 c $layer
    port make $index
    port class $class
    port use $use
}
port_label VDD metal1 2 [expr {$H - 1.5}] 3 [expr {$H - 0.5}] 1 inout power
port_label VSS metal1 2 0.5 3 1.5 2 inout ground
set index 3
foreach {net px} $pinx {
    switch $net {
        EN { set class input } NB { set class input } XTAL { set class input }
        default { set class output }
    }
    port_label $net metal2 [expr {$px - 0.5}] [expr {$H - 1.3}] [expr {$px + 0.5}] [expr {$H - 0.3}] $index $class signal
    incr index
}
box values [g [expr {$vddx - 0.5}]]um [g [expr {$H - 1.3}]]um [g [expr {$vddx + 0.5}]]um [g [expr {$H - 0.3}]]um
label VDD FreeSans 0.5um 0 0 0 c metal2
port make 1
port class inout
port use power

puts "iw_startup: W $W H $H"
foreach {net px} $pinx { puts "pin $net x $px" }
puts "pin VDD x $vddx"
select top cell
gds write iw_startup.gds
} err]} {
    puts "layout error: $err"
    exit 1
}
quit -noprompt
