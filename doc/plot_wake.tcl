#!/usr/bin/env tclsh
# Plots XTAL, D, CLK and READY of a wake run to a small PNG with gnuplot.
# usage: tclsh doc/plot_wake.tcl WAKE_TABLE OUT.png

lassign $argv table output
if {$table eq "" || $output eq ""} { puts stderr "usage: plot_wake.tcl WAKE_TABLE OUT.png"; exit 1 }
if {![file readable $table]} { puts stderr "plot_wake: no table $table"; exit 1 }
if {[auto_execok gnuplot] eq ""} { puts stderr "plot_wake: gnuplot is not installed (apt-get install gnuplot-nox)"; exit 1 }

# column numbers from the header
set handle [open $table]
set names [regexp -all -inline {\S+} [gets $handle]]
close $handle
foreach name {time xtal d clk ready} {
    set index [lsearch -exact $names $name]
    if {$index < 0} { puts stderr "plot_wake: no column $name"; exit 1 }
    set column($name) [expr {$index + 1}]
}

set script [string map [list @OUT@ $output @TABLE@ $table @T@ $column(time) \
    @XTAL@ $column(xtal) @D@ $column(d) @CLK@ $column(clk) @READY@ $column(ready)] {
set terminal pngcairo size 800,680 font ",9"
set output "@OUT@"
set multiplot layout 4,1
set xlabel "time (us)"
set xrange [0:*]
set grid
set ylabel "XTAL (V)"
plot "@TABLE@" every ::1 using ($@T@*1e6):@XTAL@ with lines lw 1 notitle
set ylabel "D (V)"
plot "@TABLE@" every ::1 using ($@T@*1e6):@D@ with lines lw 1 notitle
set ylabel "CLK (V)"
plot "@TABLE@" every ::1 using ($@T@*1e6):@CLK@ with lines lw 1 notitle
set ylabel "READY (V)"
set yrange [-0.2:2.2]
plot "@TABLE@" every ::1 using ($@T@*1e6):@READY@ with lines lw 1 notitle
unset multiplot
}]
set pipe [open "| gnuplot" w]
puts $pipe $script
close $pipe
