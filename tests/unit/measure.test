# Unit tests of benches/measure.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches measure.tcl]

set folder [makeDirectory measure_cases]

proc write_table {name header rows} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts $handle $header
    foreach row $rows { puts $handle $row }
    close $handle
    return $path
}

# square wave with 1 ns edges: start, period, high time, count of periods, low and high levels
proc square {start period high count {low 0.0} {top 1.8}} {
    set points [list [list 0.0 $low]]
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$start + $k * $period}]
        set fall [expr {$rise + $high}]
        lappend points [list $rise $low] [list [expr {$rise + 1e-9}] $top] \
            [list $fall $top] [list [expr {$fall + 1e-9}] $low]
    }
    return $points
}

# value of a piecewise-linear list of {time value} at time
proc sample {points time} {
    set previous [lindex $points 0]
    foreach point $points {
        lassign $point t v
        if {$t >= $time} {
            lassign $previous t0 v0
            if {$t == $t0} { return $v }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# rows of several piecewise-linear signals on the union of their corner times
proc rows {signals} {
    set times {}
    foreach points $signals {
        foreach point $points { lappend times [lindex $point 0] }
    }
    set rows {}
    foreach time [lsort -real -unique $times] {
        set row [list $time]
        foreach points $signals { lappend row [sample $points $time] }
        lappend rows $row
    }
    return $rows
}

# rows up to a time, so that a table can end before 1 ms
proc until {rows end} {
    set kept {}
    foreach row $rows {
        if {[lindex $row 0] <= $end} { lappend kept $row }
    }
    return $kept
}

proc step {time {low 0.0} {top 1.8}} {
    return [list [list 0.0 $low] [list $time $low] [list [expr {$time + 1e-9}] $top] [list 1e-3 $top]]
}

proc level {value} { return [list [list 0.0 $value] [list 1e-3 $value]] }

# 4 MHz clock from 12 us with 100 ns high, READY at 12 us, EN at 1 us, FIRE at 4 us
proc wake_case {args} {
    array set option {clock_high 100e-9 fire {} en {} ready {} clock {} supply -400e-6 drain 1.353 end 1e-3 xtal {}}
    array set option $args
    if {$option(fire) eq ""} { set option(fire) [step 4e-6] }
    if {$option(en) eq ""} { set option(en) [step 1e-6] }
    if {$option(ready) eq ""} { set option(ready) [step 12e-6] }
    if {$option(clock) eq ""} { set option(clock) [square 12e-6 250e-9 $option(clock_high) 30] }
    if {$option(xtal) eq ""} { set option(xtal) [level 0.9] }
    set signals [list $option(en) $option(fire) $option(ready) $option(clock) \
        [level $option(supply)] [level $option(drain)] [level 1.350] $option(xtal)]
    return [write_table wake.txt "time en fire ready clk i_vdd d dref xtal" [until [rows $signals] $option(end)]]
}

proc figure {result name} {
    set values {}
    foreach {key value} [lindex $result 0] {
        if {$key eq $name} { lappend values $value }
    }
    return $values
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test crossings-rise "a rising ramp crosses once at the interpolated time" -body {
    set times {0 1 2}
    set values {0 1 0}
    list [measure::crossings $times $values 0.25 rise] [measure::crossings $times $values 0.25 fall]
} -result {0.25 1.75}

test crossings-sign "a falling signal has no rising crossing" -body {
    measure::crossings {0 1} {1 0} 0.5 rise
} -result {}

test wake-known "known clock, READY, current and offset" -body {
    set result [measure::wake [measure::read_table [wake_case]] 1.8]
    list [near [figure $result clk_mhz] 4.0 1e-6] [near [figure $result t_ready_us] 11.0 1e-3] \
        [near [figure $result min_pulse_ns] 100.0 0.01] [near [figure $result idd_run_ua] 400.0 1e-6] \
        [near [figure $result dref_offset_mv] 3.0 1e-6] [figure $result fire_edges] [lindex $result 1]
} -result {1 1 1 1 1 1 {}}

test wake-swapped "a clock with 150 ns high gives 100 ns from its low phase" -body {
    set result [measure::wake [measure::read_table [wake_case clock_high 150e-9]] 1.8]
    near [figure $result min_pulse_ns] 100.0 0.01
} -result 1

test wake-runt-orders "the narrowest phase is found early or late" -body {
    set early [square 12e-6 250e-9 100e-9 30]
    lappend early {20e-6 0} {20.0e-6 0} {20.001e-6 1.8} {20.021e-6 1.8} {20.022e-6 0}
    set late [concat {{0 0} {5e-6 0} {5.001e-6 1.8} {5.031e-6 1.8} {5.032e-6 0}} [lrange [square 12e-6 250e-9 100e-9 30] 1 end]]
    set a [figure [measure::wake [measure::read_table [wake_case clock $early]] 1.8] min_pulse_ns]
    set b [figure [measure::wake [measure::read_table [wake_case clock $late]] 1.8] min_pulse_ns]
    list [near $a 21.0 0.01] [near $b 31.0 0.01]
} -result {1 1}

test wake-two-enables "each enable period gives its own FIRE count and wake-up" -body {
    set en {{0 0} {1e-6 0} {1.001e-6 1.8} {18e-6 1.8} {18.001e-6 0} {20e-6 0} {20.001e-6 1.8} {1e-3 1.8}}
    set fire {{0 0} {4e-6 0} {4.001e-6 1.8} {18e-6 1.8} {18.001e-6 0} {23e-6 0} {23.001e-6 1.8} {23.1e-6 1.8} {23.101e-6 0} {23.2e-6 0} {23.201e-6 1.8} {1e-3 1.8}}
    set ready {{0 0} {12e-6 0} {12.001e-6 1.8} {18e-6 1.8} {18.001e-6 0} {31e-6 0} {31.001e-6 1.8} {1e-3 1.8}}
    set result [measure::wake [measure::read_table [wake_case en $en fire $fire ready $ready]] 1.8]
    list [figure $result fire_edges] [lmap value [figure $result t_ready_us] {format %.3f $value}]
} -result {{1 2} {11.000 11.000}}

test wake-late-ready "a READY later than a long window prints the window's length, which fails the row" -body {
    set result [measure::wake [measure::read_table [wake_case ready [level 0.0]]] 1.8]
    list [near [figure $result t_ready_us] 999.0 0.01] [figure $result clk_mhz] [llength [lindex $result 1]] \
        [llength [lindex $result 2]]
} -result {1 {} 0 2}

test wake-short-window "a window under the wake-up limit with no READY is an error, not a figure" -body {
    set en {{0 0} {1e-6 0} {1.001e-6 1.8} {20e-6 1.8} {20.001e-6 0} {1e-3 0}}
    set result [measure::wake [measure::read_table [wake_case en $en ready [level 0.0]]] 1.8]
    list [figure $result t_ready_us] [llength [lindex $result 1]]
} -result {{} 1}

test wake-clock-across-power-down "16 periods that would run past EN's fall give no frequency" -body {
    # READY at 24 us, EN falls at 26 us and rises again at 30 us; the clock runs on throughout
    set en {{0 0} {1e-6 0} {1.001e-6 1.8} {26e-6 1.8} {26.001e-6 0} {30e-6 0} {30.001e-6 1.8} {1e-3 1.8}}
    set ready {{0 0} {24e-6 0} {24.001e-6 1.8} {26e-6 1.8} {26.001e-6 0} {1e-3 0}}
    set clock [square 24e-6 250e-9 100e-9 100]
    set result [measure::wake [measure::read_table [wake_case en $en ready $ready clock $clock]] 1.8]
    list [format %.3f [lindex [figure $result t_ready_us] 0]] [figure $result clk_mhz] \
        [llength [lindex $result 1]] [llength [lindex $result 2]]
} -result {23.000 {} 0 2}

test wake-late-second "a late re-enable prints its window's length and the first wake-up still counts" -body {
    set en {{0 0} {1e-6 0} {1.001e-6 1.8} {18e-6 1.8} {18.001e-6 0} {20e-6 0} {20.001e-6 1.8} {47e-6 1.8}}
    set ready {{0 0} {12e-6 0} {12.001e-6 1.8} {18e-6 1.8} {18.001e-6 0} {47e-6 0}}
    set result [measure::wake [measure::read_table [wake_case en $en ready $ready end 47e-6]] 1.8]
    list [lmap value [figure $result t_ready_us] {format %.2f $value}] [near [figure $result clk_mhz] 4.0 1e-6]
} -result {{11.00 27.00} 1}

test wake-stopped-on-ready "a run that ends each period from READY gives both wake-ups and the clock" -body {
    # EN falls 5.03 us after READY, rises again 5 us later, and the record ends 1.1 us after READY
    set en {{0 0} {1e-6 0} {1.001e-6 1.8} {17.03e-6 1.8} {17.031e-6 0} {22.03e-6 0} {22.031e-6 1.8} {1e-3 1.8}}
    set ready {{0 0} {12e-6 0} {12.001e-6 1.8} {17.06e-6 1.8} {17.061e-6 0} {35e-6 0} {35.001e-6 1.8} {1e-3 1.8}}
    set clock [concat [square 12e-6 250e-9 100e-9 20] [lrange [square 35e-6 250e-9 100e-9 5] 1 end]]
    set result [measure::wake [measure::read_table [wake_case en $en ready $ready clock $clock end 36.2e-6]] 1.8]
    list [lmap value [figure $result t_ready_us] {format %.3f $value}] [near [figure $result clk_mhz] 4.0 1e-6] \
        [near [figure $result min_pulse_ns] 100.0 0.01] [lindex $result 1]
} -result {{11.000 12.970} 1 1 {}}

test wake-ready-glitch "a READY that falls again while EN is high gives no wake-up and no clock" -body {
    set ready {{0 0} {12e-6 0} {12.001e-6 1.8} {12.2e-6 1.8} {12.201e-6 0} {14e-6 0} {14.001e-6 1.8} {1e-3 1.8}}
    set result [measure::wake [measure::read_table [wake_case ready $ready]] 1.8]
    list [figure $result t_ready_us] [figure $result clk_mhz] [string match "*falls again*" [lindex $result 1 0]]
} -result {{} {} 1}

test wake-glitch-second "a READY glitch after the re-enable fails that period alone" -body {
    set en {{0 0} {1e-6 0} {1.001e-6 1.8} {18e-6 1.8} {18.001e-6 0} {20e-6 0} {20.001e-6 1.8} {1e-3 1.8}}
    set ready {{0 0} {12e-6 0} {12.001e-6 1.8} {18.02e-6 1.8} {18.021e-6 0} {31e-6 0} {31.001e-6 1.8} {31.3e-6 1.8} {31.301e-6 0} {1e-3 0}}
    set result [measure::wake [measure::read_table [wake_case en $en ready $ready]] 1.8]
    list [lmap value [figure $result t_ready_us] {format %.3f $value}] [llength [lindex $result 1]]
} -result {11.000 1}

test wake-record-too-short "a record that ends under 1 us after the last READY gives no wake-up for it" -body {
    set en {{0 0} {1e-6 0} {1.001e-6 1.8} {18e-6 1.8} {18.001e-6 0} {20e-6 0} {20.001e-6 1.8} {1e-3 1.8}}
    set ready {{0 0} {12e-6 0} {12.001e-6 1.8} {18.02e-6 1.8} {18.021e-6 0} {31e-6 0} {31.001e-6 1.8} {1e-3 1.8}}
    set result [measure::wake [measure::read_table [wake_case en $en ready $ready end 31.5e-6]] 1.8]
    list [lmap value [figure $result t_ready_us] {format %.3f $value}] [string match "*record ends*" [lindex $result 1 0]]
} -result {11.000 1}

test main-wake-garbled "a wake table cut off in a line fails" -body {
    set ::env(SIGNOFF_VDD) 1.8
    set path [wake_case]
    set handle [open $path a]
    puts $handle "2e-3 1.8 1.8"
    close $handle
    measure::main [list wake $folder]
} -cleanup {unset -nocomplain ::env(SIGNOFF_VDD)} -returnCodes error -match glob -result "*fields*"

# XTAL at 0.9 V after a ramp from 1.5 to 2 us, with blocks of offset (start, end, volts); EN at
# 1 us, FIRE at 6 us
proc settle_case {blocks args} {
    array set option {en {} fire {} ringing 0.0 header "time en fire xtal"}
    array set option $args
    if {$option(en) eq ""} { set option(en) [step 1e-6] }
    if {$option(fire) eq ""} { set option(fire) [step 6e-6] }
    set xtal {{0 0} {1.5e-6 0} {2e-6 0.9}}
    for {set k 1} {$k <= 400} {incr k} {
        set time [expr {2e-6 + $k * 10e-9}]
        set value [expr {0.9 + $option(ringing) * sin(2 * acos(-1) * $k / 25.0)}]
        foreach block $blocks {
            lassign $block from to offset
            if {$time > $from && $time <= $to} { set value [expr {$value + $offset}] }
        }
        lappend xtal [list $time $value]
    }
    lappend xtal {1e-3 0.9}
    set path [write_table settle.txt $option(header) [until [rows [list $option(en) $option(fire) $xtal]] 8e-6]]
    return [measure::read_table $path]
}

proc margin_us {table} { return [expr {[measure::settle_margin $table 1.8] * 1e6}] }

test settle-known "a 20 mV offset until 3 us settles one window past a quarter of its overlap" -body {
    # the last window over 5 mV starts 62.5 ns before 3 us and ends 187.5 ns after it
    near [margin_us [settle_case {{2e-6 3e-6 0.02}}]] 2.8125 0.01
} -result 1

test settle-ringing "ringing of 20 mV at the resonator's period does not count, the ramp does" -body {
    near [margin_us [settle_case {} ringing 0.02]] 3.787 0.01
} -result 1

test settle-orders "the latest offset decides, not the largest, in either order and sign" -body {
    set a [margin_us [settle_case {{2e-6 2.5e-6 0.05} {3e-6 3.5e-6 0.01}}]]
    set b [margin_us [settle_case {{2e-6 2.5e-6 0.01} {3e-6 3.5e-6 0.05}}]]
    set c [margin_us [settle_case {{2e-6 2.5e-6 -0.01} {3e-6 3.5e-6 -0.05}}]]
    list [near $a 2.375 0.01] [near $b 2.275 0.01] [near $c 2.275 0.01]
} -result {1 1 1}

test settle-fire-falls "a FIRE that falls instead of rising gives no margin" -body {
    margin_us [settle_case {} fire {{0 1.8} {6e-6 1.8} {6.001e-6 0} {1e-3 0}}]
} -returnCodes error -match glob -result "FIRE does not rise*"

test settle-no-fire "no FIRE in the first enable period fails" -body {
    margin_us [settle_case {} fire [level 0.0]]
} -returnCodes error -match glob -result "FIRE does not rise*"

test settle-en-falls "an EN that only falls fails" -body {
    margin_us [settle_case {} en {{0 1.8} {1e-6 1.8} {1.001e-6 0} {1e-3 0}}]
} -returnCodes error -match glob -result "EN never rises"

test settle-no-column "a table without XTAL fails" -body {
    measure::settle_margin [measure::read_table [write_table noxtal.txt "time en fire" \
        [until [rows [list [step 1e-6] [step 6e-6]]] 8e-6]]] 1.8
} -returnCodes error -match glob -result "*no column xtal*"

test wake-settle "the wake figures carry the settle margin of the first enable period" -body {
    set result [measure::wake [measure::read_table [wake_case]] 1.8]
    list [near [figure $result settle_margin_us] 3.0 0.01] [lindex $result 1]
} -result {1 {}}

test duty-known "40 percent high" -body {
    set path [write_table duty.txt "time ready clk" [rows [list [step 12e-6] [square 12e-6 250e-9 100e-9 30]]]]
    format %.4f [figure [measure::duty [measure::read_table $path] 1.8] duty_pct]
} -result 40.0000

test duty-inverted "60 percent high" -body {
    set path [write_table duty.txt "time ready clk" [rows [list [step 12e-6] [square 12e-6 250e-9 150e-9 30]]]]
    format %.4f [figure [measure::duty [measure::read_table $path] 1.8] duty_pct]
} -result 60.0000

test duty-ready-glitch "a READY that falls again fails the duty" -body {
    set ready {{0 0} {12e-6 0} {12.001e-6 1.8} {12.5e-6 1.8} {12.501e-6 0} {13e-6 0} {13.001e-6 1.8} {1e-3 1.8}}
    set path [write_table duty.txt "time ready clk" [rows [list $ready [square 12e-6 250e-9 100e-9 30]]]]
    measure::duty [measure::read_table $path] 1.8
} -returnCodes error -match glob -result "READY falls again*"

proc ramp_case {name ramp ready} {
    set supply [list {0 0} [list $ramp 1.62] {1e-3 1.62}]
    return [measure::read_table [write_table $name "time supply ready" [rows [list $supply [step $ready 0.0 1.62]]]]]
}

test ramp-both-orders "the difference is a magnitude either way" -body {
    set a [ramp_case r1.txt 1e-6 14e-6]
    set b [ramp_case r20.txt 20e-6 34.5e-6]
    set first [measure::ramp $a $b 1.62]
    set second [measure::ramp $b $a 1.62]
    # the supply is taken 0.1 mV below 1.62 V, a few picoseconds to a nanosecond early
    list [near [figure $first t1_us] 13.0 0.002] [near [figure $first t20_us] 14.5 0.002] \
        [near [figure $first diff_us] 1.5 0.002] [near [figure $second diff_us] 1.5 0.002]
} -result {1 1 1 1}

test ramp-late "a READY later than the ramp's window prints the window, and no difference" -body {
    set a [ramp_case r1.txt 1e-6 14e-6]
    set supply [list {0 0} {20e-6 1.62} {50e-6 1.62}]
    set b [measure::read_table [write_table late.txt "time supply ready" [until [rows [list $supply [level 0.0]]] 50e-6]]]
    set result [measure::ramp $a $b 1.62]
    list [near [figure $result t20_us] 30.0 0.002] [figure $result diff_us] [llength [lindex $result 2]]
} -result {1 {} 1}

test ramp-short "a ramp window under the wake-up limit with no READY fails" -body {
    set supply [list {0 0} {20e-6 1.62} {40e-6 1.62}]
    set b [measure::read_table [write_table short20.txt "time supply ready" [until [rows [list $supply [level 0.0]]] 40e-6]]]
    measure::ramp [ramp_case r1.txt 1e-6 14e-6] $b 1.62
} -returnCodes error -match glob -result "READY does not rise*"

test ramp-glitch "a READY that rises and falls again in the ramp's record fails, a clean one passes" -body {
    set supply [list {0 0} {1e-6 1.62} {1e-3 1.62}]
    set ready {{0 0} {14e-6 0} {14.001e-6 1.62} {14.4e-6 1.62} {14.401e-6 0} {16e-6 0} {16.001e-6 1.62} {1e-3 1.62}}
    set a [measure::read_table [write_table glitch1.txt "time supply ready" [rows [list $supply $ready]]]]
    set b [ramp_case r20.txt 20e-6 34.5e-6]
    list [catch {measure::ramp $a $b 1.62} message] [string match "READY falls*" $message] \
        [catch {measure::ramp [ramp_case r1.txt 1e-6 14e-6] $b 1.62}]
} -result {1 1 0}

test ramp-glitch-before-supply "a READY that rises and falls during the ramp fails" -body {
    set supply [list {0 0} {20e-6 1.62} {1e-3 1.62}]
    set ready {{0 0} {10e-6 0} {10.001e-6 1.62} {10.1e-6 1.62} {10.101e-6 0} {34.5e-6 0} {34.501e-6 1.62} {1e-3 1.62}}
    set b [measure::read_table [write_table glitch20.txt "time supply ready" [rows [list $supply $ready]]]]
    measure::ramp [ramp_case r1.txt 1e-6 14e-6] $b 1.62
} -returnCodes error -match glob -result "READY falls*"

test ramp-ready-stuck-high "a READY that follows the supply up, so that the run stops early, fails" -body {
    # the bench stops at READY's rise during the ramp and records 1 us more
    set supply [list {0 0} {1e-6 1.62} {1e-3 1.62}]
    set path [write_table stuck1.txt "time supply ready" [until [rows [list $supply $supply]] 1.6e-6]]
    measure::ramp [measure::read_table $path] [ramp_case r20.txt 20e-6 34.5e-6] 1.62
} -returnCodes error -match glob -result "READY does not rise*"

test ramp-record-too-short "a ramp record that ends under 1 us after READY fails" -body {
    set supply [list {0 0} {1e-6 1.62} {1e-3 1.62}]
    set a [measure::read_table [write_table cut1.txt "time supply ready" [until [rows [list $supply [step 14e-6 0.0 1.62]]] 14.6e-6]]]
    measure::ramp $a [ramp_case r20.txt 20e-6 34.5e-6] 1.62
} -returnCodes error -match glob -result "the record ends*"

test ramp-no-ready-column "a ramp table without READY fails" -body {
    set path [write_table noready.txt "time supply" {{0 0} {1e-6 1.62} {2e-6 1.62}}]
    measure::ramp [measure::read_table $path] [ramp_case r20.txt 20e-6 34.5e-6] 1.62
} -returnCodes error -match glob -result "*no column ready*"

test read-missing "a missing table fails" -body {
    measure::read_table [file join $folder none.txt]
} -returnCodes error -match glob -result "no table*"

test read-garbled "a garbled line fails" -body {
    measure::read_table [write_table bad.txt "time clk" {{0 0} {1e-9 abc} {2e-9 1.8}}]
} -returnCodes error -match glob -result "*not a number*"

test read-nan "a nan or inf from the simulator fails" -body {
    list [catch {measure::read_table [write_table nan.txt "time clk" {{0 0} {1e-9 nan} {2e-9 1.8}}]} a] \
        [catch {measure::read_table [write_table inf.txt "time clk" {{0 0} {1e-9 -inf} {2e-9 1.8}}]} b] \
        [string match "*not a number*" $a] [string match "*not a number*" $b]
} -result {1 1 1 1}

test read-short "a short line fails" -body {
    measure::read_table [write_table short.txt "time clk" {{0 0} {1e-9} {2e-9 1.8}}]
} -returnCodes error -match glob -result "*fields*"

test read-column "a missing column fails" -body {
    measure::wake [measure::read_table [write_table nocol.txt "time en" {{0 0} {1e-9 1.8} {2e-9 1.8}}]] 1.8
} -returnCodes error -match glob -result "*no column*"

test main-unknown "an unknown bench fails" -body {
    set ::env(SIGNOFF_VDD) 1.8
    measure::main [list nobench $folder]
} -cleanup {unset -nocomplain ::env(SIGNOFF_VDD)} -returnCodes error -match glob -result "unknown bench*"

test main-no-table "a run that wrote no table fails" -body {
    set ::env(SIGNOFF_VDD) 1.8
    measure::main [list wake [file join $folder empty]]
} -cleanup {unset -nocomplain ::env(SIGNOFF_VDD)} -returnCodes error -match glob -result "no table*"

cleanupTests
