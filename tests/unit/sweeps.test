# Unit tests of benches/sweeps/measure_sweeps.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches sweeps measure_sweeps.tcl]

set folder [makeDirectory sweeps_cases]

# piecewise-linear signals as lists of {time value}, 1 ns edges
proc edge {time from to} {
    return [list [list $time $from] [list [expr {$time + 1e-9}] $to]]
}

proc levels {start args} {
    set points [list [list 0.0 $start]]
    set value $start
    foreach time $args {
        set next [expr {$value == 0.0 ? 1.8 : 0.0}]
        lappend points {*}[edge $time $value $next]
        set value $next
    }
    return $points
}

# clock of the given period and high time from start until end
proc pulse_train {start period high end} {
    set points [list [list 0.0 0.0]]
    for {set rise $start} {$rise + $period <= $end} {set rise [expr {$rise + $period}]} {
        lappend points {*}[edge $rise 0.0 1.8] {*}[edge [expr {$rise + $high}] 1.8 0.0]
    }
    return $points
}

# the clock's pulses that start in from..to, low elsewhere (bounds away from the edges, whose
# times carry rounding)
proc gated {points from to} {
    set kept [list [list 0.0 0.0]]
    foreach {rise top fall bottom} [lrange $points 1 end] {
        if {[lindex $rise 0] >= $from && [lindex $rise 0] < $to} { lappend kept $rise $top $fall $bottom }
    }
    return $kept
}

# the value of each signal at each corner time of any, walking all of them once
proc write_table {name header signals end} {
    set times {}
    foreach points $signals {
        foreach point $points {
            if {[lindex $point 0] <= $end} { lappend times [lindex $point 0] }
        }
    }
    lappend times $end
    set count [llength $signals]
    for {set k 0} {$k < $count} {incr k} { set index($k) 0 }
    set path [file join $::folder $name]
    set handle [open $path w]
    puts $handle $header
    foreach time [lsort -real -unique $times] {
        set row [list $time]
        for {set k 0} {$k < $count} {incr k} {
            set points [lindex $signals $k]
            while {$index($k) < [llength $points] - 1 && [lindex $points $index($k)+1 0] <= $time} { incr index($k) }
            lassign [lindex $points $index($k)] t0 v0
            if {$index($k) == [llength $points] - 1} {
                lappend row $v0
            } else {
                lassign [lindex $points $index($k)+1] t1 v1
                lappend row [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            }
        }
        puts $handle $row
    }
    close $handle
    return $path
}

proc figure {result name} {
    set values {}
    foreach {key value} [lindex $result 0] {
        if {$key eq $name} { lappend values $value }
    }
    return $values
}

proc near {value expected tolerance} {
    if {[llength $value] != 1} { return 0 }
    return [expr {abs($value - $expected) <= $tolerance}]
}

# CLKRAW at 4 MHz with 100 ns high from 5 us. EN rises at 1 us, falls at 20.03 us in a high
# phase and rises again after 1 us; FIRE rises at 4 us and 3 us after the re-enable; READY
# rises 1 ns after the CLKRAW edge at 13 us, falls with CLKRAW at 20.1 us, and returns 1 ns after
# the edge at 33 us.
proc gap_case {args} {
    array set option {
        en {} fire {} ready {} clk {} raw {} end 47e-6
    }
    array set option $args
    set raw $option(raw)
    if {$raw eq ""} { set raw [pulse_train 5e-6 250e-9 100e-9 $option(end)] }
    if {$option(en) eq ""} { set option(en) [levels 0.0 1e-6 20.03e-6 21.03e-6] }
    if {$option(fire) eq ""} { set option(fire) [levels 0.0 4e-6 20.031e-6 24.03e-6] }
    if {$option(ready) eq ""} { set option(ready) [levels 0.0 13.001e-6 20.1e-6 33.001e-6] }
    if {$option(clk) eq ""} {
        set option(clk) [concat [gated $raw 12.95e-6 20.05e-6] [lrange [gated $raw 32.95e-6 1] 1 end]]
    }
    set signals [list $option(en) $option(fire) $option(ready) $option(clk) $raw]
    return [measure::read_table [write_table gap.txt "time en fire ready clk clkraw" $signals $option(end)]]
}

test gap-known "known gap, wake-ups, READY's fall, recount and narrowest phase" -body {
    set result [sweeps::gap [gap_case] 1.8]
    list [near [figure $result gap_ns] 1000.0 0.01] [figure $result fire_edges] \
        [lmap value [figure $result t_ready_us] {format %.3f $value}] \
        [near [figure $result ready_fall_ns] 70.0 0.01] [near [figure $result ready_fall_periods] 0.28 1e-4] \
        [figure $result clk_off_faults] [figure $result recount_edges] [near [figure $result refire_us] 3.0 1e-6] \
        [near [figure $result min_pulse_ns] 100.0 0.01] [lindex $result 1] [lindex $result 2]
} -result {1 {1 1} {12.001 11.971} 1 1 0 36 1 1 {} {}}

test gap-half-clock "a 2 MHz CLKRAW doubles the period, halves READY's fall in periods and the recount" -body {
    set raw [pulse_train 5e-6 500e-9 200e-9 47e-6]
    set clk [concat [gated $raw 12.95e-6 20.1e-6] [lrange [gated $raw 32.95e-6 1] 1 end]]
    set result [sweeps::gap [gap_case raw $raw clk $clk ready [levels 0.0 13.001e-6 20.2e-6 33.001e-6]] 1.8]
    list [near [figure $result ready_fall_periods] 0.34 1e-4] [figure $result recount_edges] \
        [near [figure $result min_pulse_ns] 200.0 0.01]
} -result {1 18 1}

test gap-short-recount "READY back ten edges after the second FIRE is counted as ten" -body {
    set raw [pulse_train 5e-6 250e-9 100e-9 47e-6]
    set clk [concat [gated $raw 12.95e-6 20.05e-6] [lrange [gated $raw 26.45e-6 1] 1 end]]
    set result [sweeps::gap [gap_case clk $clk ready [levels 0.0 13.001e-6 20.1e-6 26.501e-6]] 1.8]
    list [figure $result recount_edges] [format %.3f [lindex [figure $result t_ready_us] 1]]
} -result {10 5.471}

test gap-clock-after-disable "a CLK pulse after READY's fall is a fault" -body {
    set raw [pulse_train 5e-6 250e-9 100e-9 47e-6]
    set clk [concat [gated $raw 12.95e-6 20.55e-6] [lrange [gated $raw 32.95e-6 1] 1 end]]
    figure [sweeps::gap [gap_case clk $clk] 1.8] clk_off_faults
} -result 2

test gap-clock-left-high "CLK still high after READY falls is a fault" -body {
    set raw [pulse_train 5e-6 250e-9 100e-9 47e-6]
    set clk [concat [gated $raw 12.95e-6 19.9e-6] [edge 20.0e-6 0.0 1.8] [edge 20.5e-6 1.8 0.0] \
        [lrange [gated $raw 32.95e-6 1] 1 end]]
    figure [sweeps::gap [gap_case clk $clk] 1.8] clk_off_faults
} -result 1

test gap-fire-twice "two FIRE edges in the re-enable are counted" -body {
    set fire [levels 0.0 4e-6 20.031e-6 24.03e-6 24.5e-6 24.6e-6]
    figure [sweeps::gap [gap_case fire $fire] 1.8] fire_edges
} -result {1 2}

# a 30 ns runt at the disable and a 40 ns one at the release, then the other way round
proc runt_clock {disable release} {
    set raw [pulse_train 5e-6 250e-9 100e-9 47e-6]
    set clk [concat [gated $raw 12.95e-6 19.9e-6] [edge 20.0e-6 0.0 1.8] [edge [expr {20.0e-6 + $disable}] 1.8 0.0] \
        [edge 32.9e-6 0.0 1.8] [edge [expr {32.9e-6 + $release}] 1.8 0.0] [lrange [gated $raw 32.95e-6 1] 1 end]]
    return [figure [sweeps::gap [gap_case clk $clk] 1.8] min_pulse_ns]
}

test gap-runt-orders "the narrowest phase is found at the disable or at the release" -body {
    list [near [runt_clock 30e-9 40e-9] 30.0 0.01] [near [runt_clock 40e-9 30e-9] 30.0 0.01]
} -result {1 1}

test gap-no-refire "no FIRE after the re-enable is an error" -body {
    set result [sweeps::gap [gap_case fire [levels 0.0 4e-6 20.031e-6]] 1.8]
    list [figure $result fire_edges] [figure $result recount_edges] [llength [lindex $result 1]]
} -result {{1 0} {} 1}

test gap-no-ready-fall "READY that never falls after the disable is an error" -body {
    set result [sweeps::gap [gap_case ready [levels 0.0 13.001e-6]] 1.8]
    list [figure $result ready_fall_ns] [lindex $result 1 0]
} -match glob -result {{} {READY does not fall*}}

test gap-one-enable "a run with no re-enable fails" -body {
    sweeps::gap [gap_case en [levels 0.0 1e-6 20.03e-6]] 1.8
} -returnCodes error -match glob -result "EN rises 1 and falls 1 times*"

test gap-no-column "a table without CLKRAW fails" -body {
    set path [write_table nocol.txt "time en fire ready clk" [list [levels 0.0 1e-6 10e-6 12e-6] [levels 0.0 4e-6] \
        [levels 0.0 13e-6] [levels 0.0 13e-6]] 20e-6]
    sweeps::gap [measure::read_table $path] 1.8
} -returnCodes error -match glob -result "*no column*"

# READY at 12.9 us, so the lock's edge is the 16th CLKRAW rise after the one at 13 us
test lock-known "the locked edge and the period before it" -body {
    set path [write_table lock.txt "time en ready clkraw" [list [levels 0.0 1e-6] [levels 0.0 12.9e-6] \
        [pulse_train 5e-6 250e-9 100e-9 22e-6]] 22e-6]
    set figures [lindex [sweeps::lock [measure::read_table $path] 1.8] 0]
    list [near [dict get $figures edge_us] 17.0005 1e-6] [near [dict get $figures period_ns] 250.0 1e-6]
} -result {1 1}

test lock-short "a table that ends before 16 periods after READY fails" -body {
    set path [write_table lock.txt "time en ready clkraw" [list [levels 0.0 1e-6] [levels 0.0 12.9e-6] \
        [pulse_train 5e-6 250e-9 100e-9 16e-6]] 16e-6]
    sweeps::lock [measure::read_table $path] 1.8
} -returnCodes error -match glob -result "only * clock edges*"

test points-known "16 equal steps over one period from the edge" -body {
    set points [sweeps::points 17.0 256.0]
    list [llength $points] [lindex $points 0] [lindex $points 1] [lindex $points end]
} -result {16 17000.000n 17016.000n 17240.000n}

test points-garbled "a garbled edge or a period of zero fails" -body {
    list [catch {sweeps::points abc 256.0}] [catch {sweeps::points 17.0 0}]
} -result {1 1}

# EN falls at a fraction of a period after the CLKRAW edge at 17 us; READY falls with CLKRAW's
# next fall, or 5 ns after EN in a low phase
proc phase_case {fraction {clk {}}} {
    set raw [pulse_train 5e-6 250e-9 100e-9 23e-6]
    set disable [expr {17e-6 + $fraction * 250e-9}]
    set ready_fall [expr {$fraction < 0.4 ? 17.1e-6 : $disable + 5e-9}]
    if {$clk eq ""} { set clk [gated $raw 12.95e-6 $ready_fall] }
    set signals [list [levels 0.0 1e-6 $disable] [levels 0.0 1e-6 [expr {$disable + 2e-6}]] \
        [levels 0.0 13e-6 $ready_fall] $clk $raw]
    return [measure::read_table [write_table phase.txt "time en ena ready clk clkraw" $signals 23e-6]]
}

test phase-known "a fall three sixteenths into a high phase waits for CLKRAW's fall" -body {
    set result [sweeps::phase [phase_case 0.1875] 1.8]
    list [near [figure $result phase_16ths] 3.0 1e-3] [near [figure $result ready_fall_ns] 53.125 0.01] \
        [figure $result clk_off_faults] [near [figure $result min_pulse_ns] 100.0 0.01]
} -result {1 1 0 1}

test phase-low "a fall eleven sixteenths in, in a low phase, drops READY at once" -body {
    set result [sweeps::phase [phase_case 0.6875] 1.8]
    list [near [figure $result phase_16ths] 11.0 1e-3] [near [figure $result ready_fall_ns] 5.0 0.01] \
        [near [figure $result ready_fall_periods] 0.02 1e-4]
} -result {1 1 1}

test phase-runt "a CLK pulse cut short at the disable is the narrowest phase" -body {
    set raw [pulse_train 5e-6 250e-9 100e-9 23e-6]
    set clk [concat [gated $raw 12.95e-6 16.9e-6] [edge 17e-6 0.0 1.8] [edge 17.05e-6 1.8 0.0]]
    set result [sweeps::phase [phase_case 0.1875 $clk] 1.8]
    near [figure $result min_pulse_ns] 50.0 0.01
} -result 1

test phase-before-ready "an EN fall before READY fails" -body {
    set raw [pulse_train 5e-6 250e-9 100e-9 23e-6]
    set path [write_table early.txt "time en ena ready clk clkraw" [list [levels 0.0 1e-6 10e-6] \
        [levels 0.0 1e-6] [levels 0.0 13e-6] [gated $raw 13e-6 1] $raw] 23e-6]
    sweeps::phase [measure::read_table $path] 1.8
} -returnCodes error -match glob -result "READY does not rise before EN falls"

# A 150 mV dip from 1.62 V at 20 us, 0.1 us edges, back at 22.2 us. FIRE rises at 4 us; READY at
# 13 us. When it drops them, FIRE falls at 20.5 us and rises at 26.2 us, READY falls at 20.6 us and
# returns at 35.2 us, and CLK stops between. The signals switch between 0 and 1.8 V, so with a
# 1.62 V supply a 100 ns phase reads 100.1 ns at half the supply.
proc dip_case {args} {
    array set option {drop 1 supply {} ready {} clk {} header {time supply fire ready clk}}
    array set option $args
    if {$option(supply) eq ""} {
        set option(supply) {{0.0 1.62} {20e-6 1.62} {20.1e-6 1.47} {22.1e-6 1.47} {22.2e-6 1.62}}
    }
    set raw [pulse_train 5e-6 250e-9 100e-9 47e-6]
    if {$option(drop)} {
        set fire [levels 0.0 4e-6 20.5e-6 26.2e-6]
        if {$option(ready) eq ""} { set option(ready) [levels 0.0 13e-6 20.6e-6 35.2e-6] }
        if {$option(clk) eq ""} { set option(clk) [concat [gated $raw 12.95e-6 20.55e-6] [lrange [gated $raw 35.15e-6 1] 1 end]] }
    } else {
        set fire [levels 0.0 4e-6]
        if {$option(ready) eq ""} { set option(ready) [levels 0.0 13e-6] }
        if {$option(clk) eq ""} { set option(clk) [gated $raw 12.95e-6 1] }
    }
    set signals [list $option(supply) $fire $option(ready) $option(clk)]
    return [measure::read_table [write_table dip.txt $option(header) [lrange $signals 0 [expr {[llength $option(header)] - 2}]] 47e-6]]
}

test dip-dropped "a dip that drops FIRE and READY: depth, counts, refire, READY's return, narrowest phase" -body {
    set result [sweeps::dip [dip_case] 1.62]
    list [near [figure $result dip_mv] 150.0 1e-6] [figure $result fire_falls] [figure $result ready_falls] \
        [near [figure $result refire_us] 4.007 0.01] [near [figure $result ready_again_us] 13.007 0.01] \
        [near [figure $result min_pulse_ns] 100.0 0.2] [lindex $result 1]
} -result {1 1 1 1 1 1 {}}

test dip-held "a dip that READY rides through: no falls, no refire" -body {
    set result [sweeps::dip [dip_case drop 0] 1.62]
    list [figure $result fire_falls] [figure $result ready_falls] [figure $result refire_us] \
        [figure $result ready_again_us] [near [figure $result min_pulse_ns] 100.0 0.2]
} -result {0 0 {} {} 1}

test dip-depth-doubled "a 300 mV dip reads 300 mV" -body {
    set supply {{0.0 1.8} {20e-6 1.8} {20.1e-6 1.5} {22.1e-6 1.5} {22.2e-6 1.8}}
    near [figure [sweeps::dip [dip_case drop 0 supply $supply] 1.8] dip_mv] 300.0 1e-6
} -result 1

test dip-runt "a short CLK phase at the dip is the narrowest" -body {
    set raw [pulse_train 5e-6 250e-9 100e-9 47e-6]
    set clk [concat [gated $raw 12.95e-6 20.4e-6] [edge 20.5e-6 0.0 1.62] [edge 20.53e-6 1.62 0.0] \
        [lrange [gated $raw 35.15e-6 1] 1 end]]
    near [figure [sweeps::dip [dip_case clk $clk] 1.62] min_pulse_ns] 30.0 0.01
} -result 1

test dip-no-return "READY that does not return after the dip is an error" -body {
    set result [sweeps::dip [dip_case ready [levels 0.0 13e-6 20.6e-6]] 1.62]
    list [figure $result ready_again_us] [lindex $result 1]
} -result {{} {{READY does not return after the dip}}}

test dip-none "a table whose supply does not dip fails" -body {
    sweeps::dip [dip_case drop 0 supply {{0.0 1.62} {47e-6 1.62}}] 1.62
} -returnCodes error -result "the supply does not dip"

test dip-late-ready "READY first rising after the dip fails" -body {
    sweeps::dip [dip_case drop 0 ready [levels 0.0 30e-6]] 1.62
} -returnCodes error -result "READY does not rise before the dip"

test dip-no-column "a table without CLK fails" -body {
    sweeps::dip [dip_case header {time supply fire ready}] 1.62
} -returnCodes error -match glob -result "*no column clk*"

test main-unknown "an unknown bench fails" -body {
    set ::env(SIGNOFF_VDD) 1.8
    sweeps::main [list nobench $folder]
} -cleanup {unset -nocomplain ::env(SIGNOFF_VDD)} -returnCodes error -match glob -result "unknown bench*"

test main-no-table "a run that wrote no table fails" -body {
    set ::env(SIGNOFF_VDD) 1.8
    sweeps::main [list gap [file join $folder empty]]
} -cleanup {unset -nocomplain ::env(SIGNOFF_VDD)} -returnCodes error -match glob -result "no table*"

test main-garbled "a run whose table holds a garbled value fails" -body {
    set ::env(SIGNOFF_VDD) 1.8
    set bad [file join $folder garbled]
    file mkdir $bad
    set handle [open [file join $bad phase.txt] w]
    puts $handle "time en ena ready clk clkraw"
    puts $handle "0 0 0 0 0 0"
    puts $handle "1e-9 1.8 1.8 nan 0 0"
    puts $handle "2e-9 0 1.8 0 0 0"
    close $handle
    sweeps::main [list phase $bad]
} -cleanup {unset -nocomplain ::env(SIGNOFF_VDD)} -returnCodes error -match glob -result "*not a number*"

test main-points-missing "points from a lock run that wrote no table fail" -body {
    sweeps::main [list points [file join $folder none.txt] 1.8]
} -returnCodes error -match glob -result "no table*"

cleanupTests
