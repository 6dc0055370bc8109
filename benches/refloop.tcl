#!/usr/bin/env tclsh
# Phase margin of the start-up control's delta-Vbe reference loop.
# usage: tclsh benches/refloop.tcl   (a signoff command bench: SIGNOFF_NETLIST, _HEADER, _DIR, _VDD)
#
# The loop is broken at the gate of the nfet that sinks the pfet mirror's master diode, a node
# that sees only that gate and the amplifier's output with its compensation. A signoff deck cannot
# reach inside the cell, so the break is spliced into a copy of the simulated netlist. Extracted
# netlists renumber their devices, so the nfet is found by its connections, not by its name.
# Middlebrook's double injection keeps the gate's own loading in the loop:
#   T = (Tv Ti - 1) / (Tv + Ti + 2)

source [file join [file dirname [info script]] netlist.tcl]

namespace eval refloop {}

# The break: the nfet that sinks the mirror's master, the diode-connected pfet whose gate drives
# the most pfets. Exactly one such nfet must exist.
proc refloop::find_break {lines} {
    set best {}
    set best_fanout 0
    dict for {cell indices} [netlist::subcircuits $lines] {
        set diodes {}
        set fanout [dict create]
        foreach index $indices {
            lassign [netlist::device [lindex $lines $index]] name nodes model
            if {![string match *pfet* $model]} continue
            lassign $nodes drain gate
            dict incr fanout $gate
            if {$drain eq $gate} { lappend diodes $drain }
        }
        # a master drawn as parallel units is still one diode
        foreach diode [lsort -unique $diodes] {
            set count [dict get $fanout $diode]
            if {$count > $best_fanout} {
                set best_fanout $count
                set best [list $cell $diode]
            } elseif {$count == $best_fanout} {
                lappend best $cell $diode
            }
        }
    }
    if {[llength $best] != 2} { error "no single mirror master among the pfet diodes" }
    lassign $best cell master
    set found {}
    foreach index [dict get [netlist::subcircuits $lines] $cell] {
        lassign [netlist::device [lindex $lines $index]] name nodes model
        if {![string match *nfet* $model]} continue
        lassign $nodes drain gate
        if {$drain eq $master && $gate ne $drain} { lappend found [list $cell $index $gate] }
    }
    if {[llength $found] != 1} {
        error "expected one loop break (nfet into the mirror master $master), found [llength $found]"
    }
    return [lindex $found 0]
}

# copy with the break device's gate moved to loop_load, and the probe between
proc refloop::splice {lines} {
    lassign [find_break $lines] cell index gate
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    lset words 2 loop_load
    set spliced [lreplace $lines $index $index [join $words " "] \
        "vloop_probe loop_load $gate dc 0 ac 0" \
        "iloop_probe 0 $gate dc 0 ac 0"]
    return [list $spliced $cell $gate]
}

# complex numbers as {re im}
proc refloop::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc refloop::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {double($br) * $br + double($bi) * $bi}]
    if {$scale == 0} { error "division by zero in the loop gain" }
    return [list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]]
}

proc refloop::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# Middlebrook: Tv = -v(return)/v(load) with voltage injection, Ti = i(return)/i(load) with
# current injection
proc refloop::loop_gain {tv ti} {
    set numerator [cadd [cmul $tv $ti] {-1 0}]
    set denominator [cadd [cadd $tv $ti] {2 0}]
    return [cdiv $numerator $denominator]
}

# phase margin at the first fall of |T| through 1; the phase is unwrapped from the lowest
# frequency, where a negative feedback loop has T near +|T0|
proc refloop::phase_margin {freqs gains} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $gains]} { error "no loop gain sweep" }
    set pi [expr {acos(-1)}]
    lassign [lindex $gains 0] re im
    if {hypot($re, $im) <= 1} { error "the loop gain is under one at [lindex $freqs 0] Hz" }
    if {$re <= 0} { error "the loop is not negative feedback at [lindex $freqs 0] Hz" }
    set previous_phase [expr {atan2($im, $re)}]
    set previous_magnitude [expr {hypot($re, $im)}]
    set previous_frequency [lindex $freqs 0]
    foreach frequency [lrange $freqs 1 end] gain [lrange $gains 1 end] {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re)}]
        while {$phase - $previous_phase > $pi} { set phase [expr {$phase - 2 * $pi}] }
        while {$phase - $previous_phase < -$pi} { set phase [expr {$phase + 2 * $pi}] }
        if {$magnitude <= 1} {
            # interpolate in log magnitude
            set fraction [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
            set crossing [expr {$previous_phase + $fraction * ($phase - $previous_phase)}]
            return [expr {180.0 + $crossing * 180.0 / $pi}]
        }
        set previous_phase $phase
        set previous_magnitude $magnitude
        set previous_frequency $frequency
    }
    error "the loop gain stays above one up to $previous_frequency Hz"
}

# Tv and Ti from the two runs' node voltages and probe currents
proc refloop::sweep_gains {voltage_run current_run} {
    lassign $voltage_run freqs voltage
    lassign $current_run other current
    if {$freqs ne $other} { error "the two injections were not swept alike" }
    set gains {}
    foreach load_re [dict get $voltage load_re] load_im [dict get $voltage load_im] \
            return_re [dict get $voltage return_re] return_im [dict get $voltage return_im] \
            probe_re [dict get $current probe_re] probe_im [dict get $current probe_im] {
        set tv [cdiv [list [expr {-$return_re}] [expr {-$return_im}]] [list $load_re $load_im]]
        # the injected unit current splits: into the load through the probe, the rest returns
        set returned [list [expr {1 - $probe_re}] [expr {-$probe_im}]]
        set ti [cdiv $returned [list $probe_re $probe_im]]
        lappend gains [loop_gain $tv $ti]
    }
    return [list $freqs $gains]
}

# element and node names of the probe below an instance path ("" at the top level)
proc refloop::probe_name {kind path} {
    if {$path eq ""} { return "${kind}loop_probe" }
    return "$kind.$path.${kind}loop_probe"
}

proc refloop::node {path name} {
    if {$path eq ""} { return $name }
    return "$path.$name"
}

# two AC runs, voltage then current injection, each written to its own table
proc refloop::probe_control {path gate} {
    set source [probe_name v $path]
    set current [probe_name i $path]
    set load [node $path loop_load]
    set back [node $path $gate]
    return [list \
        "alter @$source\[acmag\] = 1" \
        "ac dec 20 10 1e9" \
        "let load_v = v($load)" \
        "let return_v = v($back)" \
        "wrdata voltage.txt real(load_v) imag(load_v) real(return_v) imag(return_v)" \
        "alter @$source\[acmag\] = 0" \
        "alter @$current\[acmag\] = 1" \
        "ac dec 20 10 1e9" \
        "let probe_i = -i($source)" \
        "wrdata current.txt real(probe_i) imag(probe_i)"]
}

# the core from a settled supply, enabled, IREF with its compliance at VDD, 30 pF on the pin
proc refloop::deck {netlist header vdd cell_path gate has_core} {
    set lines [list "* start-up control reference loop, broken at $cell_path.$gate" \
        ".include $header" ".include $netlist"]
    if {!$has_core} { lappend lines ".include [file normalize spice/iw_core.spice]" }
    lappend lines \
        "VDD vdd 0 $vdd" \
        "VIO vio 0 $vdd" \
        "BIREF vio iref I=10u*(1-exp(-max(v(vio)-v(iref),0)/0.05))" \
        "VEN en_drive 0 $vdd" \
        "REN en_drive en 1k" \
        "Xcore vdd 0 xtal iref en d dref nb ena fire iw_core" \
        "CSH xtal 0 30p" \
        "CD d 0 20f" \
        "CDREF dref 0 20f" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "op" \
        "let fired = v(fire) / v(vdd)" \
        "echo \"refloop_fire = \$&fired\""
    lappend lines {*}[probe_control $cell_path $gate] ".endc" ".end"
    return [join $lines \n]
}

proc refloop::main {} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { error "$name unset" }
    }
    set lines [netlist::read_netlist $::env(SIGNOFF_NETLIST)]
    lassign [splice $lines] spliced cell gate
    lassign [netlist::with_core $spliced] whole has_core
    set path [netlist::instance_path $whole $cell xcore iw_core]
    if {$path eq ""} { error "subcircuit $cell is not below iw_core" }

    set folder $::env(SIGNOFF_DIR)
    set copy [file join $folder refloop_cells.spice]
    netlist::write $copy $spliced
    netlist::write [file join $folder refloop.sp] \
        [list [deck $copy $::env(SIGNOFF_HEADER) $::env(SIGNOFF_VDD) $path $gate $has_core]]
    set text [netlist::run $folder refloop.sp refloop.log]
    if {![regexp {refloop_fire = (\S+)} $text -> fired] || ![string is double -strict $fired]} {
        error "no operating point: see [file join $folder refloop.log]"
    }
    # the reference's zero state leaves FIRE low, and its loop has no gain
    if {$fired < 0.7} { error "FIRE is low at the operating point, so the reference has not started" }

    set voltage [read_pairs [file join $folder voltage.txt] {load return}]
    set current [read_pairs [file join $folder current.txt] {probe}]
    lassign [sweep_gains $voltage $current] freqs gains
    puts [format "pm_deg = %.4g" [phase_margin $freqs $gains]]
    return 0
}

# wrdata with wr_singlescale: frequency, then real and imaginary columns of each name
proc refloop::read_pairs {path names} {
    if {![file readable $path]} { error "no sweep $path" }
    set handle [open $path]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set width [expr {1 + 2 * [llength $names]}]
    set freqs {}
    set data [dict create]
    set number 0
    foreach row $rows {
        incr number
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != $width} { error "sweep $path line $number: [llength $values] fields for $width" }
        foreach value $values {
            if {![string is double -strict $value]} { error "sweep $path line $number: '$value' is not a number" }
        }
        lappend freqs [lindex $values 0]
        set position 1
        foreach name $names {
            dict lappend data ${name}_re [lindex $values $position]
            dict lappend data ${name}_im [lindex $values [expr {$position + 1}]]
            incr position 2
        }
    }
    if {[llength $freqs] < 2} { error "sweep $path has no data" }
    return [list $freqs $data]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {refloop::main} message]} {
        puts stderr "refloop: $message"
        exit 1
    }
    exit 0
}
