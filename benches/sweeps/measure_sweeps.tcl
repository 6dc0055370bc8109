#!/usr/bin/env tclsh
# Figures of the enable-gap, disable-phase and supply-dip sweeps from ngspice wrdata tables.
# usage: tclsh benches/sweeps/measure_sweeps.tcl gap|lock|phase|dip ?folder?
#        tclsh benches/sweeps/measure_sweeps.tcl points LOCK_TABLE VDD

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

namespace eval sweeps {}

# CLK is read this long after READY's fall, when the gate and both output buffers have settled
set sweeps::settle 20e-9

# rising CLKRAW edges from READY's rise that the lock counts, and the periods that it averages
set sweeps::lock_edges 16

# phases of one clock period that the disable sweep visits
set sweeps::steps 16

proc sweeps::last_before {times before} {
    set found ""
    foreach time $times {
        if {$time < $before} { set found $time }
    }
    return $found
}

proc sweeps::value_at {times values at} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} { return $value }
            return [expr {$previous + ($value - $previous) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    error "no sample at [format %.4g $at] s, the table ends at [format %.4g [lindex $times end]] s"
}

# mean CLKRAW period over the count periods that end at edge
proc sweeps::period_before {rises edge count} {
    set earlier {}
    foreach time $rises {
        if {$time <= $edge} { lappend earlier $time }
    }
    if {[llength $earlier] < $count + 1} {
        error "only [llength $earlier] CLKRAW edges up to [format %.4g $edge] s, $count periods needed"
    }
    set edges [lrange $earlier end-$count end]
    return [expr {([lindex $edges end] - [lindex $edges 0]) / double($count)}]
}

# READY's fall after the disable, in time and in CLKRAW periods, and CLK's behaviour after it.
# Every CLK rise until READY returns is a fault, and so is CLK still high once the gate has
# closed. The released edge itself comes some picoseconds ahead of READY and is not counted.
proc sweeps::disable {time table disable period vdd} {
    set level [measure::half $vdd]
    set ready [measure::column $table ready]
    set clock [measure::column $table clk]
    set ready_fall [measure::first_after [measure::crossings $time $ready $level fall] $disable]
    if {$ready_fall eq ""} { error "READY does not fall after EN falls at [format %.4g $disable] s" }
    set ready_return [measure::first_after [measure::crossings $time $ready $level rise] $ready_fall]
    if {$ready_return eq ""} { set ready_return [lindex $time end] }
    set faults [measure::count_between [measure::crossings $time $clock $level rise] $ready_fall \
        [expr {$ready_return - $::sweeps::settle}]]
    if {[value_at $time $clock [expr {$ready_fall + $::sweeps::settle}]] >= $level} { incr faults }
    set delay [expr {$ready_fall - $disable}]
    return [list ready_fall_ns [expr {$delay * 1e9}] ready_fall_periods [expr {$delay / $period}] \
        clk_off_faults $faults]
}

# an enable, a disable after READY, and a re-enable after the gap
proc sweeps::gap {table vdd} {
    set time [measure::column $table time]
    set level [measure::half $vdd]
    set en_rises [measure::crossings $time [measure::column $table en] $level rise]
    set en_falls [measure::crossings $time [measure::column $table en] $level fall]
    if {[llength $en_rises] != 2 || [llength $en_falls] != 1} {
        error "EN rises [llength $en_rises] and falls [llength $en_falls] times, an enable, a disable and a re-enable expected"
    }
    lassign $en_rises enable reenable
    set disable [lindex $en_falls 0]
    if {!($enable < $disable && $disable < $reenable)} { error "EN's edges are out of order" }
    set fire_rises [measure::crossings $time [measure::column $table fire] $level rise]
    set ready_rises [measure::crossings $time [measure::column $table ready] $level rise]
    set raw_rises [measure::crossings $time [measure::column $table clkraw] $level rise]
    set clock_rises [measure::crossings $time [measure::column $table clk] $level rise]
    set clock_falls [measure::crossings $time [measure::column $table clk] $level fall]
    set figures [list gap_ns [expr {($reenable - $disable) * 1e9}]]
    set errors {}
    set notes {}

    # FIRE and READY in each enable period
    foreach start [list $enable $reenable] end [list $disable [lindex $time end]] \
        next [list $reenable [lindex $time end]] what {"the enable" "the re-enable"} {
        lappend figures fire_edges [measure::count_between $fire_rises $start $next]
        if {[catch {measure::ready_time $ready_rises $start $end $what} answer]} {
            lappend errors $answer
            continue
        }
        lassign $answer wake late
        lappend figures t_ready_us [expr {$wake * 1e6}]
        if {$late} { lappend notes "READY is later than the window after $what, whose length stands as the figure" }
    }

    # the disable, timed in CLKRAW periods from those before it
    if {[catch {
        set period [period_before $raw_rises $disable 8]
        lappend figures {*}[disable $time $table $disable $period $vdd]
    } message]} {
        lappend errors $message
    }

    # a full count after the re-enable's FIRE
    set fire [measure::first_after $fire_rises $reenable]
    set back [measure::first_after $ready_rises $reenable]
    if {$fire ne ""} { lappend figures refire_us [expr {($fire - $reenable) * 1e6}] }
    if {$fire eq ""} {
        lappend errors "FIRE does not rise after the re-enable, so there is no count to check"
    } elseif {$back eq ""} {
        lappend notes "READY does not return after the re-enable, so there is no count to check"
    } elseif {$back < $fire} {
        lappend errors "READY returns before the re-enable's FIRE"
    } else {
        lappend figures recount_edges [measure::count_between $raw_rises $fire $back]
    }

    if {[catch {measure::narrowest_phase $clock_rises $clock_falls} narrowest]} {
        lappend errors "CLK: $narrowest"
    } else {
        lappend figures min_pulse_ns [expr {$narrowest * 1e9}]
    }
    return [list $figures $errors $notes]
}

# the CLKRAW edge that the disable-phase sweep is locked to, and the period before it
proc sweeps::lock {table vdd} {
    set time [measure::column $table time]
    set level [measure::half $vdd]
    set ready [measure::first_after [measure::crossings $time [measure::column $table ready] $level rise] 0]
    if {$ready eq ""} { error "READY never rises" }
    set raw_rises [measure::crossings $time [measure::column $table clkraw] $level rise]
    set edges [measure::periods_after $raw_rises $ready $::sweeps::lock_edges]
    set edge [lindex $edges end]
    set period [expr {($edge - [lindex $edges 0]) / double($::sweeps::lock_edges)}]
    return [list [list edge_us [expr {$edge * 1e6}] period_ns [expr {$period * 1e9}]] {} {}]
}

# EN fall times in equal steps over one period from the locked edge, as ngspice values in ns
proc sweeps::points {edge_us period_ns} {
    foreach value [list $edge_us $period_ns] {
        if {![string is double -strict $value]} { error "'$value' is not a number" }
    }
    if {$period_ns <= 0} { error "a period of $period_ns ns" }
    set points {}
    for {set k 0} {$k < $::sweeps::steps} {incr k} {
        lappend points [format %.3fn [expr {$edge_us * 1e3 + $k * $period_ns / $::sweeps::steps}]]
    }
    return $points
}

# one EN fall after READY: its measured phase, READY's fall and CLK afterwards
proc sweeps::phase {table vdd} {
    set time [measure::column $table time]
    set level [measure::half $vdd]
    set en_falls [measure::crossings $time [measure::column $table en] $level fall]
    if {[llength $en_falls] != 1} { error "EN falls [llength $en_falls] times, one disable expected" }
    set disable [lindex $en_falls 0]
    set ready [measure::first_after [measure::crossings $time [measure::column $table ready] $level rise] 0]
    if {$ready eq "" || $ready > $disable} { error "READY does not rise before EN falls" }
    set raw_rises [measure::crossings $time [measure::column $table clkraw] $level rise]
    set edge [last_before $raw_rises $disable]
    if {$edge eq ""} { error "no CLKRAW edge before EN falls" }
    set period [period_before $raw_rises $edge $::sweeps::lock_edges]
    set figures [list phase_16ths [expr {($disable - $edge) / $period * $::sweeps::steps}]]
    lappend figures {*}[disable $time $table $disable $period $vdd]
    set clock [measure::column $table clk]
    set narrowest [measure::narrowest_phase [measure::crossings $time $clock $level rise] \
        [measure::crossings $time $clock $level fall]]
    lappend figures min_pulse_ns [expr {$narrowest * 1e9}]
    return [list $figures {} {}]
}

# A supply dip while running: its depth, what FIRE and READY do, and CLK over the whole run. The
# dip is where the supply lies more than 10 mV below its starting value.
proc sweeps::dip {table vdd} {
    set time [measure::column $table time]
    set supply [measure::column $table supply]
    set level [measure::half $vdd]
    set edge [expr {[lindex $supply 0] - 0.01}]
    set start [lindex [measure::crossings $time $supply $edge fall] 0]
    if {$start eq ""} { error "the supply does not dip" }
    set back [measure::first_after [measure::crossings $time $supply $edge rise] $start]
    if {$back eq ""} { error "the supply does not return from its dip" }
    set bottom [tcl::mathfunc::min {*}$supply]
    set fire [measure::column $table fire]
    set ready [measure::column $table ready]
    set ready_rises [measure::crossings $time $ready $level rise]
    set first [lindex $ready_rises 0]
    if {$first eq "" || $first > $start} { error "READY does not rise before the dip" }
    set fire_falls [measure::crossings $time $fire $level fall]
    set ready_falls [measure::crossings $time $ready $level fall]
    set figures [list dip_mv [expr {([lindex $supply 0] - $bottom) * 1e3}] \
        fire_falls [llength $fire_falls] ready_falls [llength $ready_falls]]
    set errors {}

    # a dropped FIRE must rise again, and READY return after a full count
    if {[llength $fire_falls] > 0} {
        set refire [measure::first_after [measure::crossings $time $fire $level rise] [lindex $fire_falls 0]]
        if {$refire eq ""} {
            lappend errors "FIRE does not rise again after the dip"
        } else {
            lappend figures refire_us [expr {($refire - $back) * 1e6}]
        }
    }
    if {[llength $ready_falls] > 0} {
        set again [measure::first_after $ready_rises [lindex $ready_falls 0]]
        if {$again eq ""} {
            lappend errors "READY does not return after the dip"
        } else {
            lappend figures ready_again_us [expr {($again - $back) * 1e6}]
        }
    }

    set clock [measure::column $table clk]
    if {[catch {measure::narrowest_phase [measure::crossings $time $clock $level rise] \
            [measure::crossings $time $clock $level fall]} narrowest]} {
        lappend errors "CLK: $narrowest"
    } else {
        lappend figures min_pulse_ns [expr {$narrowest * 1e9}]
    }
    return [list $figures $errors {}]
}

proc sweeps::main {argv} {
    lassign $argv bench folder supply
    if {$bench eq "points"} {
        set figures [lindex [lock [measure::read_table $folder] $supply] 0]
        return [join [points [dict get $figures edge_us] [dict get $figures period_ns]] ,]
    }
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "no folder given and SIGNOFF_DIR unset" }
        set folder $::env(SIGNOFF_DIR)
    }
    if {![info exists ::env(SIGNOFF_VDD)]} { error "SIGNOFF_VDD unset" }
    set vdd $::env(SIGNOFF_VDD)
    if {$bench ni {gap lock phase dip}} { error "unknown bench '$bench'" }
    set result [$bench [measure::read_table [file join $folder $bench.txt]] $vdd]
    return [measure::report $result]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweeps::main $argv} status]} {
        puts stderr "measure_sweeps: $status"
        exit 1
    }
    if {[lindex $argv 0] eq "points"} {
        puts $status
        exit 0
    }
    exit $status
}
