#!/usr/bin/env tclsh
# Plots Re(Zpin) and Im(Zpin) against frequency at several corners to a small PNG with gnuplot.
# usage: tclsh doc/plot_zpin.tcl OUT.png CORNER=TABLE ?CORNER=TABLE ...?

set output [lindex $argv 0]
set curves [lrange $argv 1 end]
if {$output eq "" || [llength $curves] == 0} {
    puts stderr "usage: plot_zpin.tcl OUT.png CORNER=TABLE ..."
    exit 1
}
if {[auto_execok gnuplot] eq ""} { puts stderr "plot_zpin: gnuplot is not installed (apt-get install gnuplot-nox)"; exit 1 }

# each table: a header of names, then frequency, Re and Im in every row
set real_plots {}
set imaginary_plots {}
foreach curve $curves {
    if {![regexp {^([^=]+)=(.+)$} $curve -> corner table]} { puts stderr "plot_zpin: '$curve' is not CORNER=TABLE"; exit 1 }
    if {![file readable $table]} { puts stderr "plot_zpin: no table $table"; exit 1 }
    set handle [open $table]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set rows 0
    while {[gets $handle line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} { continue }
        if {[llength $values] != [llength $names]} { puts stderr "plot_zpin: $table has a short row"; exit 1 }
        foreach value $values {
            if {![string is double -strict $value]} { puts stderr "plot_zpin: $table: '$value' is not a number"; exit 1 }
        }
        incr rows
    }
    close $handle
    if {$rows < 2} { puts stderr "plot_zpin: $table has no curve"; exit 1 }
    foreach name {frequency re_ohm im_ohm} {
        set index [lsearch -exact $names $name]
        if {$index < 0} { puts stderr "plot_zpin: $table has no column $name"; exit 1 }
        set column($name) [expr {$index + 1}]
    }
    set using "using (\$$column(frequency)/1e6)"
    lappend real_plots "\"$table\" every ::1 $using:$column(re_ohm) with lines lw 2 title \"$corner\""
    lappend imaginary_plots "\"$table\" every ::1 $using:$column(im_ohm) with lines lw 2 title \"$corner\""
}

set script [string map [list @OUT@ $output @REAL@ [join $real_plots ", "] \
    @IMAGINARY@ [join $imaginary_plots ", "]] {
set terminal pngcairo size 640,500 font ",9"
set output "@OUT@"
set multiplot layout 2,1
set grid
set xrange [1:10]
set key right bottom
set arrow from 4,graph 0 to 4,graph 1 nohead dashtype 2
set xlabel "frequency (MHz)"
set ylabel "Re(Zpin) (ohm)"
plot @REAL@, -300 with lines dashtype 3 lc rgb "black" title "-300 ohm"
set key right top
set ylabel "Im(Zpin) (ohm)"
plot @IMAGINARY@
unset multiplot
}]
set pipe [open "| gnuplot" w]
puts $pipe $script
close $pipe
