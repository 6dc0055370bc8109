#!/usr/bin/env tclsh
# Plots the model's envelope of D - DREF against the transistors' from one run of the model bench.
# usage: tclsh doc/plot_model.tcl MODEL_RUN_FOLDER OUT.png

lassign $argv folder output
if {$folder eq "" || $output eq ""} { puts stderr "usage: plot_model.tcl MODEL_RUN_FOLDER OUT.png"; exit 1 }
set wake [file join $folder wake.txt]
set model [file join $folder model_bench_30p model_envelope.txt]
foreach path [list $wake $model] {
    if {![file readable $path]} { puts stderr "plot_model: no table $path"; exit 1 }
}
if {[auto_execok gnuplot] eq ""} { puts stderr "plot_model: gnuplot is not installed"; exit 1 }

# transistors: half the peak-to-peak swing of D - DREF in each 250 ns window
set handle [open $wake]
gets $handle
set windows [dict create]
while {[gets $handle line] >= 0} {
    lassign [regexp -all -inline {\S+} $line] time en fire ready swing
    set slot [expr {int($time / 250e-9)}]
    if {![dict exists $windows $slot]} { dict set windows $slot [list $swing $swing] }
    lassign [dict get $windows $slot] low high
    dict set windows $slot [list [expr {min($low, $swing)}] [expr {max($high, $swing)}]]
}
close $handle
set envelope [file join [file dirname $output] .model_envelope_transistors.txt]
set handle [open $envelope w]
dict for {slot range} $windows {
    lassign $range low high
    puts $handle "[expr {($slot + 0.5) * 0.25}] [expr {($high - $low) / 2 * 1e3}]"
}
close $handle

set script [string map [list @OUT@ $output @MODEL@ $model @TRANSISTORS@ $envelope] {
set terminal pngcairo size 800,360 font ",9"
set output "@OUT@"
set xlabel "time (us), EN rises at 1 us"
set ylabel "D - DREF amplitude (mV)"
set grid
set key top left
plot "@TRANSISTORS@" using 1:2 with lines lw 2 title "transistors (extracted core)", \
     "@MODEL@" using 1:($3*1e3) with lines lw 2 dt 2 title "real-number model"
}]
set pipe [open "| gnuplot" w]
puts $pipe $script
close $pipe
file delete $envelope
