# iw_bias layout: enable gates and switches in columns, NB and PB mirror row with dummies
if {[catch {

set width 28.5
set height 26.0

drc off
load iw_bias -force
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

set n_short [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1]
set p_short [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 1]
set n_switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 1]
set p_switch [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 8 l 0.15 nf 1 guard 1]
set p_unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 8 l 1 nf 1 guard 1]
set n_unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0]
load iw_bias

set y_n 6.0
set y_p 18.6

# rails
rect metal1 0 0 $width 2
rect metal1 0 [expr {$height - 2}] $width $height

# ---------------------------------------------------------------- enable inverter
place $n_short XMI1 3.0 $y_n
rect metal1 1.8 5.79 2.895 6.21
rect metal1 1.8 2 2.35 6.21
mcon 2.21 5.005
rect metal1 3.105 5.79 4.35 6.21
via1 4.2 $y_n
rect metal1 2.855 6.37 3.145 6.9
via1 3.0 6.63
rect metal1 2.855 5.3 3.145 5.63

place $p_short XMI2 3.0 $y_p
rect metal1 1.8 18.3 2.895 18.9
rect metal1 1.8 18.3 2.35 $height
mcon 2.21 19.85
rect metal1 3.105 18.3 4.35 18.9
via1 4.2 $y_p
rect metal1 2.855 17.5 3.145 17.975
via1 3.0 17.8
rect metal1 2.855 19.225 3.145 19.55

rect metal2 2.85 6.5 3.15 $height
rect metal2 4.05 5.87 4.35 18.73

# ---------------------------------------------------------------- off-state devices
place $n_short XMNO 7.0 $y_n
rect metal1 5.9 5.79 6.895 6.21
rect metal1 5.9 2 6.45 6.21
mcon 6.21 5.005
rect metal1 7.105 5.79 13.695 6.21
rect metal1 6.855 6.37 7.145 6.9
via1 7.0 6.63
rect metal2 6.85 6.5 7.15 12.75
via1 7.0 12.6
rect metal1 6.855 5.3 7.145 5.63

place $p_short XMPO 7.0 $y_p
rect metal1 5.9 18.3 6.895 18.9
rect metal1 5.9 18.3 6.45 $height
mcon 6.21 19.85
rect metal1 7.105 18.3 8.15 18.9
via1 8.0 $y_p
rect metal1 6.855 19.225 7.145 19.55
# EN on the bottom gate pads of XMI2 and XMPO
rect metal1 2.855 17.5 7.145 17.975

# ---------------------------------------------------------------- IREF series switch
set x_sw 13.8
place $n_switch XMS $x_sw $y_n
via1 12.5 $y_n
rect metal1 13.905 5.79 17.15 6.21
via1 17.0 $y_n
rect metal1 13.655 8.16 13.945 9.8
rect metal1 13.655 3.5 13.945 3.84
mcon 13.05 3.215
rect metal1 12.75 2 13.25 3.4

place $p_switch XMSP $x_sw $y_p
rect metal1 12.35 18.3 13.695 18.9
via1 12.5 $y_p
rect metal1 13.905 18.3 17.15 18.9
via1 17.0 $y_p
rect metal1 13.655 12.4 13.945 14.395
rect metal1 13.655 22.805 13.945 23.2
mcon 13.05 23.43
rect metal1 12.75 23.25 13.25 $height

# ---------------------------------------------------------------- pfet line diode
set x_mp 20.0
place $p_unit XMP $x_mp $y_p
rect metal1 18.6 18.3 19.47 18.9
rect metal1 18.6 18.3 19.0 $height
mcon 18.785 22.0
rect metal1 20.4 14.165 20.76 14.7
rect metal1 20.4 11.4 20.76 14.7

# ---------------------------------------------------------------- NB diode and PB sink, with dummies
set unit_x {19.8 22.0 24.2 26.4}
set unit_roles {dummy diode sink dummy}
foreach x $unit_x role $unit_roles {
    if {$role eq "diode"} {
        place $n_unit XMN $x $y_n
    } elseif {$role eq "sink"} {
        place $n_unit XMNP $x $y_n
    } else {
        place $n_unit XND[lsearch $unit_x $x] $x $y_n
    }
    via1 [expr {$x - 0.645}] $y_n
    switch $role {
        diode {
            via1 [expr {$x + 0.645}] [expr {$y_n + 1.2}]
            rect metal1 [expr {$x - 0.48}] [expr {$y_n + 2.16}] [expr {$x + 0.48}] [expr {$y_n + 2.65}]
            via1 $x [expr {$y_n + 2.42}]
        }
        sink {
            via1 [expr {$x + 0.645}] [expr {$y_n - 1.2}]
            rect metal1 [expr {$x - 0.48}] [expr {$y_n + 2.16}] [expr {$x + 0.48}] [expr {$y_n + 2.65}]
            via1 $x [expr {$y_n + 2.42}]
        }
        dummy {
            via1 [expr {$x + 0.645}] $y_n
            rect metal1 [expr {$x - 0.76}] [expr {$y_n - 2.39}] [expr {$x - 0.40}] [expr {$y_n - 1.9}]
        }
    }
}
rect metal2 17.87 5.7 27.2 6.3
rect metal2 18.45 6.9 22.8 7.5
rect metal2 18.45 8.24 24.35 8.6
rect metal2 18.45 6.9 18.75 10.75
via1 18.6 10.6
rect metal2 22.7 4.5 27.75 5.1
rect metal2 27.45 4.5 27.75 11.75
via1 27.6 11.6
via1 18.0 $y_n
rect metal1 17.8 2 18.2 9.3
tap 19.0 2.8 27.2 3.2
tap 19.0 8.9 27.2 9.3
mcon 19.1 3.0
mcon 19.1 9.1
rect metal1 17.8 2.8 19.3 3.2
rect metal1 17.8 8.9 19.3 9.3

# ---------------------------------------------------------------- lines between the rows
# EN, NB, PB and ENB from bottom to top
rect metal1 2.85 9.4 13.945 9.8
via1 3.0 9.6
rect metal1 12.35 10.4 18.75 10.8
via1 12.5 10.6
rect metal1 7.85 11.4 27.75 11.8
via1 8.0 11.6
rect metal1 4.05 12.4 13.945 12.8
via1 4.2 12.6

# NB, PB and IREF verticals
rect metal2 12.35 5.87 12.65 $height
rect metal2 7.85 11.45 8.15 $height
rect metal2 16.85 5.87 17.15 $height

# ---------------------------------------------------------------- pins
set pin_top [expr {$height - 1.5}]
set pins {
    VDD 1 21.5 bidirectional power
    IREF 3 17.0 input analog
    EN 4 3.0 input signal
    NB 5 12.5 output analog
    PB 6 8.0 output analog
}
foreach {name index x class use} $pins {
    rect metal2 [expr {$x - 0.75}] $pin_top [expr {$x + 0.75}] $height
}
via1 21.5 [expr {$height - 0.8}]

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
netlabel ENB metal2 4.05 10.0 4.35 10.5

select top cell
gds write iw_bias.gds

} message]} {
    puts stderr "iw_bias.tcl: $message"
    exit 1
}
quit -noprompt
