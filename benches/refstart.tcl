#!/usr/bin/env tclsh
# Start-up time of the start-up control's reference, on the whole core as signoff simulates it.
# usage: tclsh benches/refstart.tcl   (a signoff command bench: SIGNOFF_NETLIST, _HEADER, _DIR)
#
# IPTAT runs between the start-up control and the limiter inside the core, where a deck cannot
# measure it, so an ammeter is spliced in series with the pfets that source IPTAT, in a copy of
# the simulated netlist. They are found by their connections (drain on IPTAT), since an
# extracted netlist renumbers its devices. The limiter's FIRE switch draws on IPTAT while its
# tail capacitor charges, so the reference's own output is what is timed, not the diode's share.
# benches/refstart.sp holds the runs.

source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval refstart {}

# copy with the drains of IPTAT's pfets moved behind one ammeter; a drawn source can be
# several parallel units, and the ammeter then reads their sum
proc refstart::splice {lines} {
    set found {}
    dict for {cell indices} [netlist::subcircuits $lines] {
        foreach index $indices {
            lassign [netlist::device [lindex $lines $index]] name nodes model
            if {[string match *pfet* $model] && [string equal -nocase [lindex $nodes 0] iptat]} {
                lappend found [list $cell $index [lindex $nodes 0]]
            }
        }
    }
    if {[llength $found] == 0} { error "expected a pfet driving IPTAT, found none" }
    set cells [lsort -unique [lmap item $found { lindex $item 0 }]]
    if {[llength $cells] != 1} { error "pfets driving IPTAT in [llength $cells] subcircuits: $cells" }
    set net [lindex $found 0 2]
    foreach item $found {
        lassign $item cell index
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        lset words 1 iptat_meter
        lset lines $index [join $words " "]
    }
    set last [lindex $found end 1]
    set spliced [linsert $lines [expr {$last + 1}] "viptat_meter iptat_meter $net dc 0"]
    return [list $spliced [lindex $cells 0]]
}

# Start-up time of one case: from t0, the later of enable and the supply reaching 1.62 V (its top
# when that is lower), to the last sample of IPTAT outside 5% of its settled value, the mean over
# the last 2 us. The timing ends 20 ns before FIRE first crosses half the supply after t0. FIRE's
# step charges the limiter's tail capacitor from IPTAT, a load step of normal operation a whole
# hold after the reference has started, and its driver already disturbs IPTAT by some percent in
# the few ns before FIRE moves. Returns the time in us and the settled IPTAT in uA.
proc refstart::start_time {table} {
    set times [measure::column $table time]
    set supply [measure::column $table supply]
    set iptat [measure::column $table iptat]
    set top [tcl::mathfunc::max {*}$supply]
    set level [expr {$top < 1.621 ? $top - 0.001 : 1.62}]
    if {[lindex $supply 0] >= $level} {
        set t_supply [lindex $times 0]
    } else {
        set t_supply [lindex [measure::crossings $times $supply $level rise] 0]
    }
    if {$t_supply eq ""} { error "the supply never reaches [format %.3f $level] V" }
    set half [expr {$top / 2.0}]
    set t_enable [lindex [measure::crossings $times [measure::column $table en_level] $half rise] 0]
    if {$t_enable eq ""} { error "EN never rises" }
    set t0 [expr {max($t_supply, $t_enable)}]

    set end [lindex $times end]
    if {$end - 2e-6 <= $t0} { error "the run ends within 2 us of t0" }
    set settled [measure::mean $times $iptat [expr {$end - 2e-6}] $end]
    if {$settled < 1e-6} {
        error "reference in its zero state (IPTAT [format %.3g [expr {$settled * 1e6}]] uA)"
    }

    set t_fire [measure::first_after [measure::crossings $times [measure::column $table fire_level] $half rise] $t0]
    set stop [expr {$t_fire eq "" ? $end : $t_fire - 20e-9}]
    set last ""
    foreach time $times value $iptat {
        if {$time >= $stop} break
        if {abs($value - $settled) > 0.05 * $settled} { set last $time }
    }
    set start [expr {$last eq "" ? 0.0 : max(0.0, $last - $t0)}]
    return [list [expr {$start * 1e6}] [expr {$settled * 1e6}]]
}

proc refstart::main {} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)]} { error "$name unset" }
    }
    set lines [netlist::read_netlist $::env(SIGNOFF_NETLIST)]
    lassign [splice $lines] spliced cell
    lassign [netlist::with_core $spliced] whole has_core
    set path [netlist::instance_path $whole $cell xcore iw_core]
    if {$path eq ""} { error "subcircuit $cell is not below iw_core" }

    set handle [open benches/refstart.sp]
    set template [read $handle]
    close $handle
    set folder $::env(SIGNOFF_DIR)
    set copy [file join $folder refstart_cells.spice]
    netlist::write $copy $spliced
    set deck [list ".include $::env(SIGNOFF_HEADER)" ".include $copy"]
    if {!$has_core} { lappend deck ".include [file normalize spice/iw_core.spice]" }
    set body [string map [list @IPTAT@ "i(v.$path.viptat_meter)" ".control\n" ".control\nset num_threads=1\n"] \
        [join [lrange [split $template \n] 1 end] \n]]
    netlist::write [file join $folder refstart.sp] [concat [list [lindex [split $template \n] 0]] $deck [split $body \n]]
    foreach case {ramp1 ramp100 enable} { file delete [file join $folder refstart_$case.txt] }
    netlist::run $folder refstart.sp refstart.log

    # every case must give a figure, so that none is left to the other two
    set lines {}
    foreach case {ramp1 ramp100 enable} {
        set table [measure::read_table [file join $folder refstart_$case.txt]]
        if {[catch {start_time $table} result]} { error "$case: $result" }
        lassign $result start settled
        lappend lines "t_start_us = [format %.4f $start]" "iptat_ua = [format %.4f $settled]"
    }
    puts [join $lines \n]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {refstart::main} message]} {
        puts stderr "refstart: $message"
        exit 1
    }
    exit 0
}
