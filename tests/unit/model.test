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

test trip-chatter {ok_b chattering just after the rising trip does not read as the falling trip} -body {
    set times {}
    set supply {}
    set ok_b {}
    set good 0
    for {set i 0} {$i <= 1000} {incr i} {
        set v [expr {$i <= 500 ? 1.3 + 0.0012 * $i : 1.9 - 0.0012 * ($i - 500)}]
        if {$v >= 1.55} { set good 1 }
        if {$v <= 1.45} { set good 0 }
        # one sample back high two steps after the trip
        set glitch [expr {$i == 214}]
        lappend times [expr {$i * 1e-7}]
        lappend supply $v
        lappend ok_b [expr {$good && !$glitch ? 0.0 : $v}]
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

# step time: XTAL falls from 0.94 to 0.64 V over 100 ns starting 0.3 us after from, so its
# midpoint comes 0.35 us after from; the same step upwards gives the same time
proc step {rise} {
    set times {}
    set values {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 1e-9}]
        set share [expr {min(max(($t - 1.3e-6) / 100e-9, 0.0), 1.0)}]
        lappend times $t
        lappend values [expr {$rise ? 0.64 + 0.3 * $share : 0.94 - 0.3 * $share}]
    }
    return [list $times $values]
}
test step-fall {a falling step, timed at its midpoint} -body {
    lassign [step 0] times values
    format %.3f [expr {([model::step_time $times $values 1e-6 3e-6] - 1e-6) * 1e6}]
} -result 0.350
test step-rise {a rising step, timed at its midpoint} -body {
    lassign [step 1] times values
    format %.3f [expr {([model::step_time $times $values 1e-6 3e-6] - 1e-6) * 1e6}]
} -result 0.350
test step-none {no step: an error} -body {
    model::step_time {0 1e-6 2e-6 3e-6} {0.9 0.9 0.9 0.9} 0 3e-6
} -returnCodes error -match glob -result {no step*}

# oscillation: D - DREF = offset + amplitude(t) sin(2 pi 4 MHz t + phase), 1 ns samples
proc wave {duration amplitude {offset 0.05} {phase 0.7}} {
    set times {}
    set values {}
    for {set i 0} {$i <= int($duration / 1e-9)} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {$offset + [expr $amplitude] * sin(2 * $::pi * 4e6 * $t + $phase)}]
    }
    return [list $times $values]
}
test period-known {the period of a 4 MHz wave with an offset} -body {
    lassign [wave 5e-6 {0.2}] times values
    format %.2f [expr {[model::period $times $values 1e-6 5e-6] * 1e9}]
} -result 250.00
test period-short {fewer than 8 periods fail} -body {
    lassign [wave 1e-6 {0.2}] times values
    model::period $times $values 0 1e-6
} -returnCodes error -match glob -result {only * periods*}

test envelope-known {fundamental amplitude of each whole period, the offset taken out} -body {
    lassign [wave 3e-6 {0.2}] times values
    set result [model::envelope $times $values 250e-9 0.5e-6 3e-6]
    list [llength $result] [format %.2f [expr {[lindex $result 0] * 1e9}]] \
        {*}[lsort -unique [lmap {t amplitude} $result { format %.3f $amplitude }]]
} -result {20 625.00 0.200}

# a growth of 0.1 V/us reads near the amplitude at each window's centre, within the 2 mV that
# the growth adds to the fundamental over one period
test envelope-growing {a linear growth reads at each window's centre} -body {
    lassign [wave 3e-6 {0.1 * $t / 1e-6} 0.3] times values
    set result [model::envelope $times $values 250e-9 1e-6 2e-6]
    lmap {t amplitude} $result { expr {abs($amplitude - 0.1 * $t / 1e-6) < 0.0025} }
} -result {1 1 1 1}
test envelope-empty {a range shorter than a period fails} -body {
    lassign [wave 3e-6 {0.2}] times values
    model::envelope $times $values 250e-9 1e-6 1.1e-6
} -returnCodes error -match glob -result {no whole period*}

test settled-known {mean over the window only} -body {
    model::settled {1e-6 0.1 2e-6 0.2 3e-6 0.4 4e-6 0.9} 1.5e-6 3.5e-6
} -result 0.30000000000000004
test settled-empty {no envelope in the window fails} -body {
    model::settled {1e-6 0.1 2e-6 0.2} 5e-6 6e-6
} -returnCodes error -match glob -result {no envelope*}

# growth: a short excursion above the level at the start, a dip, then growth through the level
set growth {1e-6 0.05 2e-6 0.25 3e-6 0.08 4e-6 0.12 5e-6 0.20 6e-6 0.24 7e-6 0.15 8e-6 0.30}
test rise-last {the last rising crossing, interpolated, not the excursion nor the fall} -body {
    format %.3f [expr {[model::rise $growth 0.18 0 7.5e-6] * 1e6}]
} -result 4.750
test rise-window {a later crossing within the window is the one taken} -body {
    format %.3f [expr {[model::rise $growth 0.18 0 9e-6] * 1e6}]
} -result 7.200
test rise-none {an envelope that never rises through the level fails} -body {
    model::rise $growth 0.5 0 9e-6
} -returnCodes error -match glob -result {*does not rise*}

test error-high {a model 15% high} -body {
    format %.3f [model::error_pct 0.230 0.200]
} -result 15.000
test error-low {a model 15% low reads as the same magnitude} -body {
    format %.3f [model::error_pct 0.170 0.200]
} -result 15.000
test error-order {the transistors' figure is the reference} -body {
    format %.3f [model::error_pct 0.200 0.230]
} -result 13.043
test error-zero {a transistors' figure of zero fails} -body {
    model::error_pct 0.2 0.0
} -returnCodes error -match glob -result {*not positive}
test error-garbled {a figure that is no number fails} -body {
    model::error_pct 0.2 nan
} -returnCodes error -match glob -result {no number*}

# phasors: two 4 MHz signals, 0.3 V at phase 0.7 and 0.1 V at phase -0.5, with offsets
test phasors-known {amplitude and phase of each signal in each window} -body {
    set times {}
    set first {}
    set second {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend first [expr {0.9 + 0.3 * cos(2 * $pi * 4e6 * $t + 0.7)}]
        lappend second [expr {-0.2 + 0.1 * cos(2 * $pi * 4e6 * $t - 0.5)}]
    }
    set rows [model::phasors $times [list $first $second] 250e-9 0 1e-6]
    lsort -unique [lmap row $rows {
        lassign $row t a b
        format {%.3f %.2f %.3f %.2f} [expr {hypot([lindex $a 0], [lindex $a 1])}] \
            [expr {atan2([lindex $a 1], [lindex $a 0])}] [expr {hypot([lindex $b 0], [lindex $b 1])}] \
            [expr {atan2([lindex $b 1], [lindex $b 0])}]
    }]
} -result {{0.300 0.70 0.100 -0.50}}

# Large-signal pin: a drive current of 50 to 150 uA at 4 MHz over 12 us, a pin whose resistance
# rises as -400 ohm + 4 ohm/uA above 50 uA with 300 ohm of reactance, and D - DREF of 2000 ohm
# per ampere. The resistance crosses -100 ohm at 125 uA, where the swing is 0.25 V.
proc pin_sweep {slope} {
    set times {}
    set current {}
    set pin {}
    set swing {}
    for {set i 0} {$i <= 13000} {incr i} {
        set t [expr {$i * 1e-9}]
        set amplitude [expr {50e-6 + 100e-6 * max($t - 1e-6, 0) / 12e-6}]
        set re [expr {-400.0 + $slope * ($amplitude - 50e-6) / 1e-6}]
        set phase [expr {2 * $::pi * 4e6 * $t}]
        lappend times $t
        lappend current [expr {$amplitude * sin($phase)}]
        lappend pin [expr {0.6 + $amplitude * ($re * sin($phase) + 300.0 * cos($phase))}]
        lappend swing [expr {2000.0 * $amplitude * sin($phase + 0.3)}]
    }
    return [list $times $current $pin $swing]
}
test running-known {the swing where the resistance rises through -Rs} -body {
    lassign [pin_sweep 4.0] times current pin swing
    format %.2f [model::running_swing $times $current $pin $swing 250e-9 100.0 1e-6 13e-6]
} -result 0.25
test running-rs {twice the series resistance moves the point} -body {
    lassign [pin_sweep 4.0] times current pin swing
    format %.2f [model::running_swing $times $current $pin $swing 250e-9 200.0 1e-6 13e-6]
} -result 0.20
test running-falling {a resistance that falls through -Rs has no running point} -body {
    lassign [pin_sweep -4.0] times current pin swing
    model::running_swing $times $current $pin $swing 250e-9 100.0 1e-6 13e-6
} -returnCodes error -match glob -result {*does not rise through*}

# tanh describing function: 1 at zero, 0.559 at twice the scale, 4 / (pi ratio) far out
test tanh-known {known points of the describing function} -body {
    lmap ratio {0 2.0 100.0} { format %.4f [model::tanh_describing $ratio] }
} -result {1.0000 0.5590 0.0127}
test tanh-ratio {the inverse, at a gain of one half} -body {
    format %.4f [model::tanh_ratio 0.5]
} -result 2.3163
test tanh-ratio-none {a gain of one or more has no ratio} -body {
    model::tanh_ratio 1.0
} -returnCodes error -match glob -result {no ratio*}

# ring kick: a motional current of 25 uA at 2 us that grows at 1e6/s afterwards; the period
# after the first half is read and taken back to 2 us
proc ring {rate} {
    set times {}
    set current {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend current [expr {$t < 2e-6 ? 0.0 : 25e-6 * exp($rate * ($t - 2e-6)) * sin(2 * $::pi * 4e6 * $t)}]
    }
    return [list $times $current]
}
test ring-kick-known {the kick, growth taken out} -body {
    lassign [ring 1e6] times current
    format %.0f [expr {[model::ring_kick $times $current 250e-9 2e-6 1e6] * 1e6}]
} -result 25
test ring-kick-rate {a growth left in reads high} -body {
    lassign [ring 1e6] times current
    format %.0f [expr {[model::ring_kick $times $current 250e-9 2e-6 0] * 1e6}]
} -result 32
test ring-kick-late {a kick time past the run fails} -body {
    lassign [ring 1e6] times current
    model::ring_kick $times $current 250e-9 4e-6 1e6
} -returnCodes error -match glob -result {no whole period*}

cleanupTests
