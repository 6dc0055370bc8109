# iw_limiter layout: pair, tail mirror, R1 pair and MIM arrays over the devices
if {[catch {

set width 175.5
set height 73.0

drc off
load iw_limiter -force
select top cell

# drawing helpers, coordinates in um
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}
proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}
proc via3 {x y} {
    box values [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}
proc mcon {x y} {
    box values [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
}
proc tap {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::subconn_draw
}
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}
proc netlabel {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# device cells
set pair_half [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 9 guard 0]
set pair_dummy [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 0]
set tail_unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0]
set fire_switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 2 guard 1]
set n_long [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 4 nf 1 guard 1]
set n_pull [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 4 nf 1 guard 1]
set n_short [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1]
set p_switch [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 4 guard 1]
set p_small [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 1]
set r1_array [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l 7.5 nx 4 guard 1]
set rls_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 12 nx 1 guard 1]
set cc_array [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 26 l 26 nx 2 ny 2]
set cnt_array [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 24.9 l 24.9 nx 2 ny 2]
set cpg_array [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 19.9 l 19.9 nx 2 ny 2]
load iw_limiter

# rails
rect metal1 0 0 $width 2
rect metal1 0 [expr {$height - 2}] $width $height

# ---------------------------------------------------------------- pfet row
set y_small 68.5

# enable inverter pfet
place $p_small XMI2 6 $y_small
rect metal1 4.9 68.2 5.895 68.8
rect metal1 4.9 68.2 5.45 $height
mcon 5.21 69.75
rect metal1 5.855 69.125 6.145 69.56
via1 6 69.33
rect metal1 5.855 67.55 6.145 67.875
rect metal1 6.105 68.2 7.9 68.8
via1 7.6 68.5

# PG hold-off pfet
place $p_small XMPG 12 $y_small
rect metal1 10.7 68.2 11.895 68.8
rect metal1 10.7 68.2 11.45 $height
mcon 11.21 69.75
rect metal1 11.855 69.125 12.145 69.56
via1 12 69.33
rect metal1 11.855 67.55 12.145 67.875
rect metal1 12.105 68.2 13.9 68.8
via1 13.6 68.5

# EN across both gates
rect metal2 5.8 69.15 12.2 69.51

# RLS top switch, gate strips joined on its right side
set x_mt 22.0
set y_mt 67.0
place $p_switch XMT $x_mt $y_mt
rect metal1 [expr {$x_mt - 0.385}] [expr {$y_mt + 2.705}] [expr {$x_mt + 1.6}] [expr {$y_mt + 2.935}]
rect metal1 [expr {$x_mt - 0.865}] [expr {$y_mt - 2.935}] [expr {$x_mt + 1.6}] [expr {$y_mt - 2.705}]
rect metal1 [expr {$x_mt + 1.3}] [expr {$y_mt - 2.935}] [expr {$x_mt + 1.6}] [expr {$y_mt + 2.935}]
foreach column {-0.96 0 0.96} {
    via1 [expr {$x_mt + $column}] [expr {$y_mt + 1.2}]
}
foreach column {-0.48 0.48} {
    via1 [expr {$x_mt + $column}] [expr {$y_mt - 1.2}]
}
rect metal2 18.9 [expr {$y_mt + 0.9}] [expr {$x_mt + 1.1}] [expr {$y_mt + 1.5}]
via1 19.2 [expr {$y_mt + 1.2}]
rect metal1 18.9 [expr {$y_mt + 0.9}] 19.5 $height
mcon 20.6 [expr {$y_mt + 3.33}]
rect metal1 20.45 [expr {$y_mt + 3.2}] 20.8 $height
rect metal2 [expr {$x_mt - 0.6}] [expr {$y_mt - 1.5}] 27.15 [expr {$y_mt - 0.9}]
via1 [expr {$x_mt + 1.45}] 64.2
rect metal2 13.45 64.05 [expr {$x_mt + 1.58}] 64.35

# ---------------------------------------------------------------- bottom row, left
set y_low 4.6

# enable inverter nfet
place $n_short XMI1 6 $y_low
rect metal1 4.6 4.39 5.895 4.81
rect metal1 4.6 2 5.3 4.81
mcon 5.215 3.605
rect metal1 6.105 4.39 7.9 4.81
via1 7.6 $y_low
rect metal1 5.855 4.97 6.145 5.9
rect metal1 5.855 5.6 9.5 5.9
via1 9.2 5.75
rect metal1 5.855 3.9 6.145 4.23

# EN, ENB, PG and NB verticals
rect metal2 9.05 5.62 9.35 $height
rect metal2 7.45 4.47 7.75 68.63
rect metal2 13.45 12.75 13.75 68.63
rect metal2 2.85 7.3 3.15 $height
via1 3.0 7.5
via1 7.6 8.4

# bias lines across the cell
rect metal1 2.85 7.3 99.4 7.7
rect metal1 7.45 8.2 92.65 8.6

# PG pull-down: two long units in series above the bias lines; the gates and VSS cross the ENB
# line on metal2 to reach NB and the rail. The unit is L = 4, so its drains sit 2.145 um from its
# centre and its guard ring 2.63 um.
set y_ps 13.0
set x_ps 17.5
set x_ps2 24.5
place $n_pull XMPS $x_ps $y_ps
place $n_pull XMPS2 $x_ps2 $y_ps
rect metal1 13.4 [expr {$y_ps - 0.2}] [expr {$x_ps - 2.03}] [expr {$y_ps + 0.2}]
via1 13.6 $y_ps
rect metal1 [expr {$x_ps + 2.03}] [expr {$y_ps - 0.2}] [expr {$x_ps2 - 2.03}] [expr {$y_ps + 0.2}]
rect metal1 [expr {$x_ps2 + 2.03}] [expr {$y_ps - 0.2}] [expr {$x_ps2 + 3.4}] [expr {$y_ps + 0.2}]
mcon [expr {$x_ps2 + 2.63}] $y_ps
via1 [expr {$x_ps2 + 3.15}] $y_ps
rect metal2 [expr {$x_ps2 + 3.0}] 1.1 [expr {$x_ps2 + 3.3}] [expr {$y_ps + 0.3}]
via1 [expr {$x_ps2 + 3.15}] 1.3
rect li [expr {$x_ps + 2.5}] [expr {$y_ps + 2.4}] [expr {$x_ps2 - 2.5}] [expr {$y_ps + 2.7}]
foreach x_gate [list $x_ps $x_ps2] {
    rect metal1 [expr {$x_gate - 0.48}] [expr {$y_ps - 2.7}] [expr {$x_gate + 0.48}] [expr {$y_ps - 2.16}]
    via1 $x_gate [expr {$y_ps - 2.5}]
    rect metal2 [expr {$x_gate - 0.15}] 7.3 [expr {$x_gate + 0.15}] [expr {$y_ps - 2.2}]
    via1 $x_gate 7.5
}

# ---------------------------------------------------------------- RLS and R1
set x_rls 27.0
set y_rls 52.0
place $rls_cell XRLS $x_rls $y_rls
via1 $x_rls [expr {$y_rls + 7.0}]
rect metal2 26.85 [expr {$y_rls + 7.0}] 27.15 [expr {$y_mt - 0.9}]
via1 $x_rls 45.2
mcon 28.27 44.0
rect metal1 28.1 43.85 31.65 44.15
via1 31.5 44.0

set x_r1 41.0
set y_r1 40.5
place $r1_array XR1 $x_r1 $y_r1
# T on the tops of R1B and R1A, from the bottom of RLS
rect metal1 [expr {$x_r1 - 3.07}] [expr {$y_r1 + 3.725}] [expr {$x_r1 + 3.07}] [expr {$y_r1 + 5.77}]
via1 39.5 45.2
rect metal2 26.85 45.0 39.65 45.4
# dummies tied to the guard ring on li
foreach side {-1 1} {
    set inner [expr {$x_r1 + $side * 6.42}]
    set ring [expr {$x_r1 + $side * 6.9}]
    foreach head {-1 1} {
        set y0 [expr {$y_r1 + $head * 3.67}]
        set y1 [expr {$y_r1 + $head * 5.83}]
        rect li [expr {min($inner, $ring)}] [expr {min($y0, $y1)}] [expr {max($inner, $ring)}] [expr {max($y0, $y1)}]
    }
}
mcon 34.015 $y_r1
rect metal1 31.35 [expr {$y_r1 - 0.15}] 34.15 [expr {$y_r1 + 0.15}]
via1 31.5 $y_r1
rect metal2 31.35 0.3 31.65 44.15
via1 31.5 1.0
# R1A bottom to G, R1B bottom to GB
via1 43.0 35.75
rect metal2 42.85 35.55 50.15 35.95
rect metal1 39.0 31.3 39.6 34.9

# ---------------------------------------------------------------- pair
set y_pair 33.0
set pair_x {52.365 56.435 62.445 68.455 74.465 78.535}
lassign $pair_x x_d0 x_a1 x_b1 x_b2 x_a2 x_d1
place $pair_dummy XPD0 $x_d0 $y_pair
place $pair_half XMA1 $x_a1 $y_pair
place $pair_half XMB1 $x_b1 $y_pair
place $pair_half XMB2 $x_b2 $y_pair
place $pair_half XMA2 $x_a2 $y_pair
place $pair_dummy XPD1 $x_d1 $y_pair

# gate strips, top and bottom, joined at the side
set top0 [expr {$y_pair + 2.66}]
set top1 [expr {$y_pair + 3.0}]
set bot0 [expr {$y_pair - 3.0}]
set bot1 [expr {$y_pair - 2.66}]
rect metal1 53.28 $top0 [expr {$x_a1 + 1.585}] $top1
rect metal1 53.28 $bot0 [expr {$x_a1 + 2.065}] $bot1
rect metal1 53.28 $bot0 53.58 $top1
rect metal1 [expr {$x_b1 - 1.585}] $top0 [expr {$x_b2 + 1.585}] $top1
rect metal1 [expr {$x_b1 - 2.065}] $bot0 [expr {$x_b2 + 2.065}] $bot1
rect metal1 65.3 $bot0 65.6 $top1
rect metal1 [expr {$x_a2 - 1.585}] $top0 77.62 $top1
rect metal1 [expr {$x_a2 - 2.065}] $bot0 77.62 $bot1
rect metal1 77.32 $bot0 77.62 $top1

# D across the tops of XMA, DREF across the bottoms of XMB
foreach x [list $x_a1 $x_a2] {
    via1 [expr {$x - 0.48}] [expr {$y_pair + 2.83}]
    via1 [expr {$x + 0.48}] [expr {$y_pair + 2.83}]
}
rect metal2 [expr {$x_a1 - 0.7}] [expr {$y_pair + 2.6}] [expr {$x_a2 + 0.7}] [expr {$y_pair + 3.06}]
foreach x [list $x_b1 $x_b2] {
    via1 [expr {$x - 0.96}] [expr {$y_pair - 2.83}]
    via1 [expr {$x + 0.96}] [expr {$y_pair - 2.83}]
}
rect metal2 [expr {$x_b1 - 1.2}] [expr {$y_pair - 3.06}] 82.85 [expr {$y_pair - 2.6}]

# sources on S, drains on G and GB; the right half is drawn as the mirror of the left
set g_bus [expr {$y_pair + 1.5}]
set gb_bus [expr {$y_pair - 1.5}]
for {set k 0} {$k < 10} {incr k} {
    set offset [expr {-2.16 + 0.48 * $k}]
    if {$k % 2 == 0} {
        via1 [expr {$x_a1 + $offset}] $y_pair
        via1 [expr {$x_b1 + $offset}] $y_pair
        via1 [expr {$x_b2 + $offset}] $gb_bus
        via1 [expr {$x_a2 + $offset}] $g_bus
    } else {
        via1 [expr {$x_a1 + $offset}] $g_bus
        via1 [expr {$x_b1 + $offset}] $gb_bus
        via1 [expr {$x_b2 + $offset}] $y_pair
        via1 [expr {$x_a2 + $offset}] $y_pair
    }
}
rect metal2 49.85 [expr {$g_bus - 0.3}] [expr {$x_a2 + 2.3}] [expr {$g_bus + 0.3}]
rect metal2 51.15 [expr {$gb_bus - 0.3}] [expr {$x_b2 + 2.3}] [expr {$gb_bus + 0.3}]
rect metal2 [expr {$x_a1 - 2.3}] [expr {$y_pair - 0.3}] 81.6 [expr {$y_pair + 0.3}]
via1 51.3 $gb_bus
rect metal1 39.0 [expr {$gb_bus - 0.2}] 51.45 [expr {$gb_bus + 0.2}]

# dummies: every terminal on VSS through the shared tap
foreach x [list $x_d0 $x_d1] {
    rect metal1 [expr {$x - 0.335}] [expr {$y_pair - 2.89}] [expr {$x + 0.335}] [expr {$y_pair + 2.89}]
    rect metal1 [expr {$x - 0.175}] 28.2 [expr {$x + 0.175}] [expr {$y_pair - 2.8}]
    mcon $x 28.4
}

# ---------------------------------------------------------------- tail mirror
# Every unit gets its own diffusion, because the IPTAT diode in the middle of the row must not
# share a drain strip with a tail unit.
set y_tail 24.5
set tail_roles {dummy tail tail tail tail tail diode tail tail tail tail tail dummy}
set vss_bus $y_tail
set s_bus [expr {$y_tail + 1.2}]
set iptat_bus [expr {$y_tail - 1.2}]
set nt_line [expr {$y_tail + 2.87}]
for {set i 0} {$i < 13} {incr i} {
    set x [expr {52.29 + 2.2 * $i}]
    set role [lindex $tail_roles $i]
    if {$role eq "diode"} {
        place $tail_unit XMD $x $y_tail
    } elseif {$role eq "tail"} {
        place $tail_unit XMT2_$i $x $y_tail
    } else {
        place $tail_unit XTD$i $x $y_tail
    }
    via1 [expr {$x - 0.645}] $vss_bus
    switch $role {
        tail {
            via1 [expr {$x + 0.645}] $s_bus
            rect metal1 [expr {$x - 0.48}] [expr {$y_tail + 2.16}] [expr {$x + 0.48}] [expr {$y_tail + 3.05}]
            via1 $x $nt_line
        }
        diode {
            via1 [expr {$x + 0.645}] $iptat_bus
            rect metal1 [expr {$x + 0.40}] [expr {$y_tail - 2.39}] [expr {$x + 0.76}] [expr {$y_tail - 1.9}]
        }
        dummy {
            via1 [expr {$x + 0.645}] $vss_bus
            rect metal1 [expr {$x - 0.76}] [expr {$y_tail - 2.39}] [expr {$x - 0.40}] [expr {$y_tail - 1.9}]
        }
    }
}
rect metal2 50.75 [expr {$vss_bus - 0.3}] 79.6 [expr {$vss_bus + 0.3}]
rect metal2 51.3 [expr {$s_bus - 0.3}] 81.6 [expr {$s_bus + 0.3}]
rect metal2 64.9 [expr {$iptat_bus - 0.3}] 92.13 [expr {$iptat_bus + 0.3}]
rect metal2 53.6 [expr {$nt_line - 0.18}] 95.15 [expr {$nt_line + 0.18}]

# S from the pair down to the tail
via1 81.3 $y_pair
rect metal1 81.0 [expr {$s_bus - 0.2}] 81.6 [expr {$y_pair + 0.2}]
via1 81.3 $s_bus

# taps between and below the rows, tied to the VSS drop left of the tail
tap 51.5 28.2 79.5 28.6
tap 51.5 21.3 79.5 21.7
rect li 79.5 21.4 85.5 21.8
mcon 51.6 28.4
mcon 51.6 21.5
rect metal1 50.72 28.2 51.85 28.6
rect metal1 50.72 21.3 51.85 21.7
via1 50.9 28.4
via1 50.9 21.5
rect metal2 50.75 0.3 51.05 28.55
via1 50.9 1.0

# ---------------------------------------------------------------- FIRE switch
set x_mf 86.3
place $fire_switch XMF $x_mf $y_tail
rect metal1 [expr {$x_mf + 0.095}] [expr {$y_tail + 2.16}] [expr {$x_mf + 1.15}] [expr {$y_tail + 2.39}]
rect metal1 [expr {$x_mf - 0.385}] [expr {$y_tail - 2.39}] [expr {$x_mf + 1.15}] [expr {$y_tail - 2.16}]
rect metal1 [expr {$x_mf + 0.85}] [expr {$y_tail - 2.39}] [expr {$x_mf + 1.15}] 28.2
via1 [expr {$x_mf + 1.0}] 28.0
via1 [expr {$x_mf - 0.48}] $iptat_bus
via1 [expr {$x_mf + 0.48}] $iptat_bus
via1 $x_mf 25.8
rect metal2 [expr {$x_mf - 0.15}] 25.8 [expr {$x_mf + 0.15}] $nt_line

# IPTAT and NT leave the tail region
via1 92.0 $iptat_bus
rect metal1 91.82 $iptat_bus 92.18 28.0
via1 92.0 28.0
rect metal2 91.85 28.0 92.15 $height
rect metal2 [expr {$x_mf + 0.85}] 28.0 [expr {$x_mf + 1.15}] $height
rect metal2 82.55 [expr {$y_pair - 2.83}] 82.85 $height
rect metal2 94.85 4.47 95.15 58.95

# ---------------------------------------------------------------- bottom row, right
# G pull-down
place $n_long XMGD 46.0 $y_low
rect metal1 42.7 4.39 43.97 4.81
rect metal1 42.7 2 43.45 4.81
mcon 43.285 3.605
rect metal1 48.03 4.39 50.3 4.81
via1 50.0 $y_low
rect metal1 44.85 4.97 45.15 5.5
via1 45.0 5.3
rect metal2 44.85 5.17 45.15 8.53
via1 45.0 8.4
rect metal2 49.85 4.47 50.15 $height

# tail-off switch and slow ramp-down
place $n_short XMNO 92.5 $y_low
place $n_long XMNS 100.0 $y_low
rect metal1 91.1 4.39 92.395 4.81
rect metal1 91.1 2 91.8 4.81
mcon 91.715 3.605
rect metal1 92.605 4.39 97.97 4.81
via1 95.0 $y_low
rect metal1 92.355 4.97 92.645 5.5
via1 92.5 5.3
rect metal2 92.35 5.17 92.65 8.53
via1 92.5 8.4
rect metal1 92.355 3.9 92.645 4.23
rect metal1 102.03 4.39 103.4 4.81
rect metal1 102.65 2 103.4 4.81
mcon 102.715 3.605
rect metal1 99.0 4.97 99.4 7.7

# ---------------------------------------------------------------- MIM arrays
# each array: bottom plates dropped to the VSS rail, top plates joined by metal4 and brought
# down to metal2 through a metal3 pad kept clear of the bottom plates
proc mim {cell name x_left size y_bottom x_pad drops} {
    set half_w [expr {$size + 2.46}]
    set half_h [expr {$size + 1.6}]
    set x [expr {$x_left + $half_w}]
    set y [expr {$y_bottom + $half_h}]
    place $cell $name $x $y
    set top [expr {$y + $half_h}]
    set jumpers [list [expr {$x - 2.26 - $size / 2.0}] [expr {$x + 0.8 + $size / 2.0}]]
    foreach xj $jumpers {
        rect metal4 [expr {$xj - 0.26}] $top [expr {$xj + 0.26}] [expr {$top + 0.9}]
    }
    set x0 [expr {min($x_pad, [lindex $jumpers 0]) - 0.6}]
    set x1 [expr {max($x_pad, [lindex $jumpers 1]) + 0.6}]
    rect metal4 $x0 [expr {$top + 0.4}] $x1 [expr {$top + 1.0}]
    rect metal4 [expr {$x_pad - 0.6}] [expr {$top + 0.4}] [expr {$x_pad + 0.6}] [expr {$top + 1.5}]
    rect metal3 [expr {$x_pad - 0.6}] [expr {$top + 0.7}] [expr {$x_pad + 0.6}] [expr {$top + 2.1}]
    via3 $x_pad [expr {$top + 1.06}]
    via2 $x_pad [expr {$top + 1.74}]
    foreach xd $drops {
        rect metal3 [expr {$xd - 1.0}] 0.3 [expr {$xd + 1.0}] [expr {$y_bottom + 0.8}]
        via2 $xd 0.6
        rect metal2 [expr {$xd - 0.4}] 0.3 [expr {$xd + 0.4}] 1.7
        via1 $xd 1.3
    }
}
mim $cpg_array XCPG 2.5 19.9 4.0 13.6 {20.0 40.0}
mim $cc_array XCC 50.0 26 4.0 50.0 {70.0 100.0}
mim $cnt_array XCNT 118.0 24.9 4.0 119.4 {125.0 165.0}
rect metal2 94.85 58.65 119.55 58.95

# ---------------------------------------------------------------- pins
set pin_top [expr {$height - 1.5}]
set pins {
    VDD 1 16.0 bidirectional power
    D 3 65.5 input analog
    DREF 4 82.7 input analog
    G 5 50.0 output analog
    FIRE 6 87.3 input signal
    IPTAT 7 92.0 input analog
    EN 8 9.2 input signal
    NB 9 3.0 input analog
}
foreach {name index x class use} $pins {
    rect metal2 [expr {$x - 0.75}] $pin_top [expr {$x + 0.75}] $height
}
via1 16.0 72.2
rect metal2 65.35 35.6 65.65 $height

netlabel VSS metal1 0 0 $width 2
port make 2
port class bidirectional
port use ground
netlabel VDD metal1 0 [expr {$height - 2}] $width $height
port make 1
port class bidirectional
port use power
foreach {name index x class use} $pins {
    netlabel $name metal2 [expr {$x - 0.75}] $pin_top [expr {$x + 0.75}] $height
    port make $index
    port class $class
    port use $use
}

# inner nets named as in the schematic
netlabel T0 metal2 26.85 62.0 27.15 62.5
netlabel T metal2 33.0 45.0 33.5 45.4
netlabel GB metal2 51.5 [expr {$gb_bus - 0.3}] 52.0 [expr {$gb_bus + 0.3}]
netlabel S metal2 80.0 [expr {$y_pair - 0.3}] 80.5 [expr {$y_pair + 0.3}]
netlabel NT metal2 94.85 40.0 95.15 40.5
netlabel PG metal2 13.45 30.0 13.75 30.5
netlabel ENB metal2 7.45 30.0 7.75 30.5

select top cell
gds write iw_limiter.gds

} message]} {
    puts stderr "iw_limiter.tcl: $message"
    exit 1
}
quit -noprompt
