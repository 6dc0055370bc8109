#!/usr/bin/env tclsh
# Figures of the whole-circuit benches from ngspice wrdata tables.
# usage: tclsh benches/measure.tcl wake|ramp|duty ?folder?

namespace eval measure {}

# table written with wr_singlescale and wr_vecnames: a header of names, then rows
proc measure::read_table {path} {
    if {![file readable $path]} { error "no table $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} { error "table $path has no data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} { error "table $path has no header" }
    }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "table $path line $number has [llength $values] fields for [llength $names] names"
        }
        foreach name $names value $values {
            # Tcl takes nan and inf as doubles, and a comparison with nan is quietly false
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                error "table $path line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} { error "table has no column $name" }
    return [dict get $table $name]
}

# interpolated times where values cross level, rising or falling
proc measure::crossings {times values level direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous >= $level && $value < $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

proc measure::first_after {times after} {
    foreach time $times {
        if {$time > $after} { return $time }
    }
    return ""
}

proc measure::count_between {times from to} {
    set count 0
    foreach time $times {
        if {$time >= $from && $time < $to} { incr count }
    }
    return $count
}

# narrowest phase between successive edges, rises and falls merged
proc measure::narrowest_phase {rises falls} {
    set edges [lsort -real [concat $rises $falls]]
    if {[llength $edges] < 2} { error "fewer than two edges, no phase to measure" }
    set narrowest ""
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        set width [expr {$second - $first}]
        if {$narrowest eq "" || $width < $narrowest} { set narrowest $width }
    }
    return $narrowest
}

# trapezoidal mean of values over from..to
proc measure::mean {times values from to} {
    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            set slope [expr {($value - $previous) / ($time - $previous_time)}]
            set left_value [expr {$previous + $slope * ($left - $previous_time)}]
            set right_value [expr {$previous + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($left_value + $right_value) * ($right - $left)}]
        }
        set previous_time $time
        set previous $value
    }
    if {$to <= $from} { error "empty interval for a mean" }
    return [expr {$area / ($to - $from)}]
}

# rising edges of clock after start, periods whole periods from the first
proc measure::periods_after {rises start periods} {
    set edges {}
    foreach time $rises {
        if {$time > $start} { lappend edges $time }
    }
    if {[llength $edges] < $periods + 1} {
        error "only [llength $edges] clock edges after [format %.3g $start] s, $periods periods needed"
    }
    return [lrange $edges 0 $periods]
}

proc measure::half {vdd} { return [expr {$vdd / 2.0}] }

# Wake-up limit of the specification. A window that ends before READY rises gives its own length
# as the wake-up time, which fails the row, provided it is at least this long.
set measure::wake_limit 25e-6

# The benches stop on READY and record this long after it, so that a READY that falls again shows
set measure::ready_hold 1e-6

# READY's first rise in start..end, or the window's length when it is late
proc measure::ready_time {ready_rises start end what} {
    set ready [first_after $ready_rises $start]
    if {$ready ne "" && $ready < $end} { return [list [expr {$ready - $start}] 0] }
    set window [expr {$end - $start}]
    if {$window < $::measure::wake_limit} {
        error "READY does not rise within the [format %.3g [expr {$window * 1e6}]] us after $what, a window shorter than the wake-up limit"
    }
    return [list $window 1]
}

# as ready_time, for a bench that stops on READY: a READY that falls again before end, or a
# record that ends too soon after it to tell, gives no wake-up at all
proc measure::held_ready_time {ready_rises ready_falls start end what} {
    set ready [first_after $ready_rises $start]
    if {$ready ne "" && $ready < $end} {
        set fall [first_after $ready_falls $ready]
        if {$fall ne "" && $fall < $end} {
            error "READY rises [format %.4g [expr {($ready - $start) * 1e6}]] us after $what and falls again [format %.4g [expr {($fall - $ready) * 1e9}]] ns later"
        }
        if {$end - $ready < $::measure::ready_hold} {
            error "the record ends [format %.4g [expr {($end - $ready) * 1e9}]] ns after READY rises, under the [format %.3g [expr {$::measure::ready_hold * 1e6}]] us that show it holds"
        }
    }
    return [ready_time $ready_rises $start $end $what]
}

# wake: first enable, disable, re-enable
proc measure::wake {table vdd} {
    set time [column $table time]
    set level [half $vdd]
    set en [column $table en]
    set en_rises [crossings $time $en $level rise]
    set en_falls [crossings $time $en $level fall]
    if {[llength $en_rises] == 0} { error "EN never rises" }
    set fire_rises [crossings $time [column $table fire] $level rise]
    set ready_rises [crossings $time [column $table ready] $level rise]
    set ready_falls [crossings $time [column $table ready] $level fall]
    set clock [column $table clk]
    set clock_rises [crossings $time $clock $level rise]
    set clock_falls [crossings $time $clock $level fall]
    set figures {}
    set errors {}
    set notes {}
    if {[catch {settle_margin $table $vdd} margin]} { lappend errors "settle margin: $margin"
    } else { lappend figures settle_margin_us [expr {$margin * 1e6}] }

    # each enable period runs to the next EN rise, its window for READY and the clock to EN's fall
    set next_starts [concat [lrange $en_rises 1 end] [lindex $time end]]
    set windows {}
    set readies {}
    foreach start $en_rises next $next_starts {
        lappend figures fire_edges [count_between $fire_rises $start $next]
        set end [first_after $en_falls $start]
        if {$end eq "" || $end > $next} { set end [lindex $time end] }
        lappend windows [list $start $end]
        set what "the enable at [format %.3g $start] s"
        if {[catch {held_ready_time $ready_rises $ready_falls $start $end $what} answer]} {
            lappend errors $answer
            lappend readies ""
            continue
        }
        lassign $answer wake late
        lappend figures t_ready_us [expr {$wake * 1e6}]
        if {$late} {
            lappend notes "READY is later than the window after $what, whose length stands as the figure"
            lappend readies ""
        } else {
            lappend readies [expr {$start + $wake}]
        }
    }

    if {[catch {narrowest_phase $clock_rises $clock_falls} narrowest]} {
        lappend errors "CLK: $narrowest"
    } else {
        lappend figures min_pulse_ns [expr {$narrowest * 1e9}]
    }

    # the running clock: 16 whole periods after READY, before the first EN fall
    lassign [lindex $windows 0] start end
    set ready [lindex $readies 0]
    set running {}
    foreach edge $clock_rises {
        if {$ready ne "" && $edge > $ready && $edge < $end} { lappend running $edge }
    }
    if {$ready eq ""} {
        lappend notes "no READY that holds in the first enable period, so no running clock to measure"
    } elseif {[llength $running] < 17} {
        lappend notes "only [llength $running] clock edges between READY and EN's fall, 17 needed"
    } else {
        set edges [lrange $running 0 16]
        set from [lindex $edges 0]
        set to [lindex $edges end]
        lappend figures clk_mhz [expr {16.0 / ($to - $from) / 1e6}]
        set supply [mean $time [column $table i_vdd] $from $to]
        lappend figures idd_run_ua [expr {-$supply * 1e6}]
        set offset [expr {[mean $time [column $table d] $from $to] - [mean $time [column $table dref] $from $to]}]
        lappend figures dref_offset_mv [expr {$offset * 1e3}]
    }
    return [list $figures $errors $notes]
}

# Margin from XTAL settling to FIRE's rise in the first enable period. XTAL's level is its mean
# over the last resonator period before FIRE; XTAL is settled from the end of the last window of
# one period whose mean lies more than tolerance from that level. A mean over one period removes
# the bench resonator's ringing from the enable ramp, which is tens of mV after the ramp and
# is not a shift of the level.
proc measure::settle_margin {table vdd {period 0.25e-6} {tolerance 5e-3}} {
    set time [column $table time]
    set xtal [column $table xtal]
    set level [half $vdd]
    set en [column $table en]
    set start [lindex [crossings $time $en $level rise] 0]
    if {$start eq ""} { error "EN never rises" }
    set end [first_after [crossings $time $en $level fall] $start]
    if {$end eq ""} { set end [lindex $time end] }
    set fire [first_after [crossings $time [column $table fire] $level rise] $start]
    if {$fire eq "" || $fire > $end} { error "FIRE does not rise in the first enable period" }
    if {$fire - $period < $start} { error "FIRE rises less than one resonator period after EN" }

    # running integral of XTAL from EN's rise, for window means
    set times {}
    set areas {}
    set area 0.0
    set previous_time ""
    foreach t $time value $xtal {
        if {$t < $start} { set previous_time $t; set previous $value; continue }
        if {$previous_time ne "" && [llength $times] > 0} {
            set area [expr {$area + 0.5 * ($value + $previous) * ($t - $previous_time)}]
        }
        lappend times $t
        lappend areas $area
        lappend values $value
        set previous_time $t
        set previous $value
        if {$t > $fire} break
    }

    # integral from the first kept sample to t, linear between samples
    set integral_at {{times areas values t} {
        set low 0
        set high [expr {[llength $times] - 1}]
        if {$t <= [lindex $times 0]} { return 0.0 }
        if {$t >= [lindex $times $high]} { return [lindex $areas $high] }
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
        }
        set t0 [lindex $times $low]
        set v0 [lindex $values $low]
        set v1 [lindex $values $high]
        set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ([lindex $times $high] - $t0)}]
        return [expr {[lindex $areas $low] + 0.5 * ($v0 + $value) * ($t - $t0)}]
    }}
    set before [apply $integral_at $times $areas $values [expr {$fire - $period}]]
    set final [expr {([apply $integral_at $times $areas $values $fire] - $before) / $period}]

    set settled $start
    set step [expr {$period / 50.0}]
    for {set k 0} {1} {incr k} {
        set from [expr {[lindex $times 0] + $k * $step}]
        set to [expr {$from + $period}]
        if {$to > $fire} break
        set area [expr {[apply $integral_at $times $areas $values $to] - [apply $integral_at $times $areas $values $from]}]
        if {abs($area / $period - $final) > $tolerance} { set settled $to }
    }
    return [expr {$fire - $settled}]
}

# time from the supply reaching 1.62 V to READY, and whether READY was later than the table
proc measure::ramp_time {table vdd} {
    set time [column $table time]
    # 0.1 mV below 1.62 V, so that a ramp ending exactly at 1.62 V still crosses
    set supply [crossings $time [column $table supply] 1.6199 rise]
    if {[llength $supply] == 0} { error "the supply never reaches 1.62 V" }
    set ready [column $table ready]
    set ready_rises [crossings $time $ready [half $vdd] rise]
    set ready_falls [crossings $time $ready [half $vdd] fall]
    # EN stays high, so READY has no reason to fall anywhere in the record
    if {[llength $ready_falls] > 0} {
        error "READY falls at [format %.4g [expr {[lindex $ready_falls 0] * 1e6}]] us, with EN high throughout"
    }
    return [held_ready_time $ready_rises $ready_falls [lindex $supply 0] [lindex $time end] "the supply reaches 1.62 V"]
}

proc measure::ramp {fast slow vdd} {
    lassign [ramp_time $fast $vdd] t1 late1
    lassign [ramp_time $slow $vdd] t20 late20
    set figures [list t1_us [expr {$t1 * 1e6}] t20_us [expr {$t20 * 1e6}]]
    if {$late1 || $late20} {
        return [list $figures {} [list "READY is later than a ramp's window, so there is no difference to give"]]
    }
    lappend figures diff_us [expr {abs($t1 - $t20) * 1e6}]
    return [list $figures {} {}]
}

# duty of CLK over 16 whole periods after READY
proc measure::duty {table vdd} {
    set time [column $table time]
    set level [half $vdd]
    set ready [lindex [crossings $time [column $table ready] $level rise] 0]
    if {$ready eq ""} { error "READY never rises" }
    set fall [first_after [crossings $time [column $table ready] $level fall] $ready]
    if {$fall ne ""} { error "READY falls again [format %.4g [expr {($fall - $ready) * 1e9}]] ns after it rises" }
    set clock [column $table clk]
    set edges [periods_after [crossings $time $clock $level rise] $ready 16]
    set falls [crossings $time $clock $level fall]
    set high 0.0
    foreach rise [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set fall [first_after $falls $rise]
        if {$fall eq "" || $fall > $next} { error "CLK has no fall between rises" }
        set high [expr {$high + $fall - $rise}]
    }
    set total [expr {[lindex $edges end] - [lindex $edges 0]}]
    return [list [list duty_pct [expr {100.0 * $high / $total}]] {} {}]
}

proc measure::report {result} {
    lassign $result figures errors notes
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    foreach message $notes {
        puts stderr "measure: note: $message"
    }
    foreach message $errors {
        puts stderr "measure: $message"
    }
    return [expr {[llength $errors] > 0}]
}

proc measure::main {argv} {
    lassign $argv bench folder
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "no folder given and SIGNOFF_DIR unset" }
        set folder $::env(SIGNOFF_DIR)
    }
    if {![info exists ::env(SIGNOFF_VDD)]} { error "SIGNOFF_VDD unset" }
    set vdd $::env(SIGNOFF_VDD)
    switch -- $bench {
        wake { set result [wake [read_table [file join $folder wake.txt]] $vdd] }
        ramp {
            set result [ramp [read_table [file join $folder ramp1.txt]] \
                [read_table [file join $folder ramp20.txt]] $vdd]
        }
        duty { set result [duty [read_table [file join $folder duty.txt]] $vdd] }
        default { error "unknown bench '$bench'" }
    }
    return [report $result]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} status]} {
        puts stderr "measure: $status"
        exit 1
    }
    exit $status
}
