#!/usr/bin/env tclsh
# Plots the model's D - DREF envelope with the real crystal, at each corner and shunt of one
# projection run (make projection).
# usage: tclsh doc/plot_real_crystal.tcl PROJECTION_FOLDER OUT.png

lassign $argv folder output
if {$folder eq "" || $output eq ""} { puts stderr "usage: plot_real_crystal.tcl PROJECTION_FOLDER OUT.png"; exit 1 }
if {[auto_execok gnuplot] eq ""} { puts stderr "plot_real_crystal: gnuplot is not installed"; exit 1 }

# every corner and shunt must be there
set curves {}
set marks {}
foreach corner {typical slow fast} {
    set log [file join $folder spec model $corner command.log]
    if {![file readable $log]} { puts stderr "plot_real_crystal: no log $log"; exit 1 }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^wide_rise_mv = (\S+)$} $text -> wide]} {
        puts stderr "plot_real_crystal: no wide threshold in $log"; exit 1
    }
    foreach shunt {5p 30p} {
        set table [file join $folder spec model $corner model_real_$shunt model_envelope.txt]
        if {![file readable $table]} { puts stderr "plot_real_crystal: no table $table"; exit 1 }
        lappend curves [list $table "$corner, [string map {p { pF}} $shunt]"]
    }
    lappend marks [list $corner $wide]
}

# one line for each curve, and the wide rising threshold of each corner
set plots {}
set colours {typical "#1f77b4" slow "#d62728" fast "#2ca02c"}
foreach curve $curves {
    lassign $curve table title
    set corner [lindex $title 0]
    set corner [string trimright $corner ,]
    set dash [expr {[string match "*30 pF" $title] ? 1 : 2}]
    lappend plots "\"$table\" using (\$1/1e3):(\$3>0 ? \$3*1e3 : 1/0) with lines lw 2 dt $dash\
        lc rgb \"[dict get $colours $corner]\" title \"$title\""
}
foreach mark $marks {
    lassign $mark corner wide
    lappend plots "$wide with lines lw 1 dt 3 lc rgb \"[dict get $colours $corner]\"\
        title \"wide rising threshold, $corner\""
}

set pipe [open "| gnuplot" w]
puts $pipe "set terminal pngcairo size 800,400 font \",9\""
puts $pipe "set output \"$output\""
puts $pipe "set xlabel \"time (ms), EN rises at 1 us\""
puts $pipe "set ylabel \"D - DREF amplitude (mV)\""
puts $pipe "set logscale y"
puts $pipe "set yrange \[1e-3:1e3\]"
puts $pipe "set grid"
puts $pipe "set key bottom right"
puts $pipe "plot [join $plots {, }]"
close $pipe
