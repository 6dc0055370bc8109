# Unit tests of the measurements in benches/model/model.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches model model.tcl]

set pi 3.14159265358979

proc table {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# reading
test table-read {a header line, then rows of numbers} -body {
    model::read_table [table [makeFile {} t1.txt] " time a\n 0 1\n 1e-6 2.5\n"] 2
} -result {{0 1} {1e-6 2.5}}

test table-missing {a missing table fails} -body {
    model::read_table /nonexistent/pin.txt 5
} -returnCodes error -match glob -result {no table*}

test table-garbled {a word that is no number fails} -body {
    model::read_table [table [makeFile {} t2.txt] " time a\n 0 1\n 1e-6 nan(ind)\n"] 2
} -returnCodes error -match glob -result {*not a number}

test table-short {a row with a column missing fails} -body {
    model::read_table [table [makeFile {} t3.txt] " time a b\n 0 1 2\n 1e-6 2\n"] 3
} -returnCodes error -match glob -result {*expected 3 columns*}

# crossings
set times {0 1 2 3 4 5}
set wave {0 1 2 1 0 -1}
test crossing-rise {rising crossing, interpolated} -body {
    model::crossing $times $wave 1.5 rise
} -result 1.5
test crossing-fall {falling crossing of the same level comes later} -body {
    model::crossing $times $wave 1.5 fall
} -result 2.5
test crossing-none {no crossing: an error} -body {
    model::crossing $times $wave 3 rise
} -returnCodes error -match glob -result {no rise crossing*}

# oscillation: a motional 199 uH and 7.96 pF on a pin of -600 ohm in series with 10 uH, so
# the loop resonates at 1 / (2 pi sqrt(209 uH 7.96 pF)) with an effective inductance of 209 uH
proc pin_rows {re_of_f lx d} {
    set rows {}
    for {set f 3.0e6} {$f <= 5.0e6} {set f [expr {$f + 1e4}]} {
        set omega [expr {2 * $::pi * $f}]
        lappend rows [list $f [expr $re_of_f] [expr {$omega * $lx}] $d [expr {-$d}] -800.0]
    }
    return $rows
}
test oscillation-known {frequency, effective inductance, Re Zpin, D per ampere and the limiter's share} -body {
    set result [model::oscillation [pin_rows {-600.0} 10e-6 1000.0] 199e-6 7.96e-12]
    set expected [expr {1 / (2 * $pi * sqrt(209e-6 * 7.96e-12))}]
    list [expr {abs([dict get $result freq] / $expected - 1) < 1e-4}] \
        [expr {abs([dict get $result l_eff] / 209e-6 - 1) < 0.005}] \
        [format %.1f [dict get $result re_zpin]] [format %.1f [dict get $result d_per_a]] \
        [format %.1f [dict get $result re_limiter]]
} -result {1 1 -600.0 1414.2 -800.0}
test oscillation-re-at-frequency {Re Zpin is read at the oscillation, not at the sweep's ends} -body {
    set result [model::oscillation [pin_rows {-500.0 - 100.0 * ($f - 3e6) / 1e6} 0 1.0] 199e-6 7.96e-12]
    format %.1f [dict get $result re_zpin]
} -result -599.9
test oscillation-none {a loop that never resonates in the sweep fails} -body {
    model::oscillation [pin_rows {-600.0} 0 1.0] 199e-6 1e-12
} -returnCodes error -match glob -result {*crosses zero nowhere*}

# limiter: G = 1.2 - 0.04 tanh(vd / 0.05), so a limit of 40 mV, a gain of 0.8 and a knee of 50 mV
# (the gain is read over +/-4 mV, where the curve has already bent by 0.2%)
test limiter-known {limit, gain and knee of a tanh transfer} -body {
    set rows {}
    for {set i -150} {$i <= 150} {incr i} {
        set vd [expr {$i * 0.002}]
        lappend rows [list $vd [expr {1.2 - 0.04 * tanh($vd / 0.05)}]]
    }
    set result [model::limiter $rows]
    list [format %.4f [dict get $result limit]] [format %.3f [dict get $result gain]] [format %.4f [dict get $result knee]]
} -result {0.0400 0.798 0.0501}
test limiter-flat {no gain at zero input fails} -body {
    model::limiter {{-0.01 1.0} {0 1.0} {0.01 1.0}}
} -returnCodes error -match glob -result {*no gain*}

# kick: a 0.28 V step in 1 ns leaves 0.28 / (omega L) in a 199 uH loop at 4 MHz, 56.0 uA; a
# ramp over exactly one period leaves nothing
proc ramp {start duration height} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {$height * min(max(($t - $start) / $duration, 0.0), 1.0)}]
    }
    return [list $times $values]
}
test kick-step {a fast step} -body {
    lassign [ramp 1e-6 1e-9 0.28] times values
    format %.1f [expr {[model::kick $times $values 4e6 199e-6 0.5e-6 3e-6] * 1e6}]
} -result 56.0
test kick-period-ramp {a ramp of one period} -body {
    lassign [ramp 1e-6 250e-9 0.28] times values
    expr {[model::kick $times $values 4e6 199e-6 0.5e-6 3e-6] < 0.01e-6}
} -result 1
test kick-window {a step outside the window is left out} -body {
    lassign [ramp 3.5e-6 1e-9 0.28] times values
    expr {[model::kick $times $values 4e6 199e-6 0.5e-6 3e-6] < 1e-9}
} -result 1
test kick-empty {a window without samples fails} -body {
    lassign [ramp 1e-6 1e-9 0.28] times values
    model::kick $times $values 4e6 199e-6 5e-6 6e-6
} -returnCodes error -match glob -result {only 0 samples*}

# squarer thresholds: the output rises at +20 mV on the way up and falls at -10 mV on the way down
# (sampled every 0.2 mV, so each edge lies half a step inside)
test thresholds-known {rising and falling thresholds, in that order} -body {
    set times {}
    set drive {}
    set output {}
    set state 0
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i * 1e-8}]
        set v [expr {$i <= 600 ? -0.06 + 0.0002 * $i : 0.06 - 0.0002 * ($i - 600)}]
        if {$v > 0.02} { set state 1 }
        if {$v < -0.01} { set state 0 }
        lappend times $t
        lappend drive $v
        lappend output [expr {$state * 1.8}]
    }
    lmap value [model::thresholds $times $drive $output 1.8 0] { format %.4f $value }
} -result {0.0199 -0.0099}

# supply trip: good from 1.55 V on the way up until 1.45 V on the way down
test trip-known {rising then falling trip} -body {
    set times {}
    set supply {}
    set ok_b {}
    set good 0
    for {set i 0} {$i <= 1000} {incr i} {
        set v [expr {$i <= 500 ? 1.3 + 0.0012 * $i : 1.9 - 0.0012 * ($i - 500)}]
        if {$v >= 1.55} { set good 1 }
        if {$v <= 1.45} { set good 0 }
        lappend times [expr {$i * 1e-7}]
        lappend supply $v
        lappend ok_b [expr {$good ? 0.0 : $v}]
    }
    lmap value [model::trip $times $supply $ok_b 0] { format %.2f $value }
} -result {1.55 1.45}

test trip-start {ok_b low while the supply comes up from zero is not a trip} -body {
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6}
    set supply {0 0.2 1.3 1.3 1.5 1.6 1.5 1.4 1.3}
    set ok_b {0 0 1.3 1.3 1.5 0 0 1.4 1.3}
    lmap value [model::trip $times $supply $ok_b 2.5e-6] { format %.2f $value }
} -result {1.55 1.45}

test trip-never {no supply good after from: an error} -body {
    model::trip {0 1e-6 2e-6} {1.3 1.4 1.5} {1.3 1.4 1.5} 0
} -returnCodes error -match glob -result {no fall crossing*}

cleanupTests
