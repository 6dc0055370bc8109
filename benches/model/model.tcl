#!/usr/bin/env tclsh
# Real-number model against the transistors, at the corner that signoff runs.
# usage: tclsh benches/model/model.tcl ?-shunts {5p 30p}? ?-projection?
#   (a signoff command bench: SIGNOFF_NETLIST, _HEADER, _DIR, _VDD)
#
# Block runs of the core and squarer give the model its parameters, the model wakes up in Icarus
# with the qualifier RTL, and the whole circuit wakes up once more in ngspice. The agreement is
# at 30 pF; the real-crystal projection is at every shunt listed. -projection leaves out the
# whole circuit's run and the agreement.

source [file join [file dirname [info script]] .. netlist.tcl]

namespace eval model {
    variable pi 3.14159265358979
    variable bench_crystal {l 199e-6 c 7.96e-12 rs 100.0}
    variable real_crystal {l 0.199 c 7.96e-15 rs 100.0}
    # settled swing: the window after FIRE, in seconds
    variable settled_window {10e-6 14e-6}
    variable rtl {model/iw_xo.sv rtl/iw_qualifier.sv benches/model/model_tb.sv}
    # the kit's functional view of its clock-gating cell
    variable cells {primitives.v sky130_fd_sc_hd.v}
}

# whitespace table of numbers after a header line; every row must hold exactly columns numbers
proc model::read_table {path columns} {
    if {![file readable $path]} { error "no table $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set rows {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} { error "$path: expected $columns columns in '$line'" }
        foreach word $words {
            if {![string is double -strict $word]} { error "$path: '$word' is not a number" }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} { error "$path holds no data" }
    return $rows
}

proc model::column {rows index} {
    return [lmap row $rows { lindex $row $index }]
}

# first crossing of level in direction rise or fall after time from, interpolated
proc model::crossing {times values level direction {from -1e99}} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $from} continue
        set v0 [expr {[lindex $values [expr {$i - 1}]] - $level}]
        set v1 [expr {[lindex $values $i] - $level}]
        if {($direction eq "rise" && $v0 < 0 && $v1 >= 0) || ($direction eq "fall" && $v0 > 0 && $v1 <= 0)} {
            set t0 [lindex $times [expr {$i - 1}]]
            return [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
    }
    error "no $direction crossing of $level after $from"
}

# value of a sampled curve at x, interpolated
proc model::value_at {xs ys x} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {($x0 <= $x && $x <= $x1) || ($x1 <= $x && $x <= $x0)} {
            if {$x1 == $x0} { return [lindex $ys $i] }
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "$x lies outside the curve"
}

# Oscillation of a crystal (motional l, c) on the pin: the frequency at which the loop's
# reactance, 2 pi f l - 1 / (2 pi f c) + Im Zpin, crosses zero going up. Returns the frequency,
# Re Zpin and |D - DREF| per pin ampere there, and the effective inductance, half the slope of
# the loop reactance in omega. Rows: frequency, Re Zpin, Im Zpin, Re and Im of D - DREF.
proc model::oscillation {rows l c} {
    variable pi
    set previous {}
    foreach row $rows {
        lassign $row f z_re z_im d_re d_im g_re
        set omega [expr {2 * $pi * $f}]
        set x [expr {$omega * $l - 1 / ($omega * $c) + $z_im}]
        if {$previous ne "" && [lindex $previous 1] < 0 && $x >= 0} {
            lassign $previous omega0 x0 row0
            set share [expr {-$x0 / ($x - $x0)}]
            set result [dict create]
            dict set result freq [expr {($omega0 + $share * ($omega - $omega0)) / (2 * $pi)}]
            set near [dict create re_zpin [lindex $row0 1] re_limiter [lindex $row0 5] \
                d_per_a [expr {hypot([lindex $row0 3], [lindex $row0 4])}]]
            set far [dict create re_zpin $z_re re_limiter $g_re d_per_a [expr {hypot($d_re, $d_im)}]]
            foreach name {re_zpin re_limiter d_per_a} {
                set value [dict get $near $name]
                dict set result $name [expr {$value + $share * ([dict get $far $name] - $value)}]
            }
            dict set result l_eff [expr {($x - $x0) / ($omega - $omega0) / 2}]
            return $result
        }
        set previous [list $omega $x $row]
    }
    error "the loop reactance of l=$l c=$c crosses zero nowhere in [lindex $rows 0 0] to [lindex $rows end 0] Hz"
}

# Limiter transfer, rows of D - DREF and G: the limit amplitude (half the swing at G), the
# small-signal gain at zero input and the input amplitude at the edge of the linear range
proc model::limiter {rows} {
    set inputs [column $rows 0]
    set outputs [column $rows 1]
    set low [value_at $inputs $outputs -0.004]
    set high [value_at $inputs $outputs 0.004]
    set gain [expr {abs($high - $low) / 0.008}]
    if {$gain == 0} { error "the limiter has no gain at zero input" }
    set sorted [lsort -real $outputs]
    set limit [expr {([lindex $sorted end] - [lindex $sorted 0]) / 2}]
    return [dict create limit $limit gain $gain knee [expr {$limit / $gain}]]
}

# Motional current that a pin voltage waveform leaves ringing in a series loop of effective
# inductance l_eff at freq: |sum of dv exp(-j omega t)| / (omega l_eff), over from to to
proc model::kick {times values freq l_eff from to} {
    variable pi
    set omega [expr {2 * $pi * $freq}]
    set real_part 0.0
    set imag_part 0.0
    set used 0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t0 < $from || $t1 > $to} continue
        set step [expr {[lindex $values $i] - [lindex $values [expr {$i - 1}]]}]
        set middle [expr {($t0 + $t1) / 2}]
        set real_part [expr {$real_part + $step * cos($omega * $middle)}]
        set imag_part [expr {$imag_part - $step * sin($omega * $middle)}]
        incr used
    }
    if {$used < 10} { error "only $used samples between $from and $to" }
    return [expr {hypot($real_part, $imag_part) / ($omega * $l_eff)}]
}

# Kick of the bench resonator from its motional current in a run with the core: the fundamental
# over the period that starts half a period after the kick's time, taken back to that time at
# the small-signal growth rate
proc model::ring_kick {times current period kick_time rate} {
    set from [expr {$kick_time + $period / 2}]
    lassign [envelope $times $current $period $from [expr {$from + $period}]] centre amplitude
    return [expr {$amplitude * exp(-$rate * ($centre - $kick_time))}]
}

# squarer thresholds: drive at the output's first rising and then falling edge after from
proc model::thresholds {times drive output vdd from} {
    set up [crossing $times $output [expr {$vdd / 2}] rise $from]
    set down [crossing $times $output [expr {$vdd / 2}] fall $up]
    return [list [value_at $times $drive $up] [value_at $times $drive $down]]
}

# time of a step: where values first cross halfway between their values at from and at to
proc model::step_time {times values from to} {
    set before [value_at $times $values $from]
    set after [value_at $times $values $to]
    if {$after == $before} { error "no step between $from and $to" }
    set direction [expr {$after > $before ? "rise" : "fall"}]
    return [crossing $times $values [expr {($before + $after) / 2}] $direction $from]
}

# period of an oscillation: mean spacing of its rising crossings of its own mean, from to to
proc model::period {times values from to} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} { error "no samples between $from and $to" }
    set mean [expr {$sum / $count}]
    set rises {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $from || $t1 > $to} continue
        set v0 [expr {[lindex $values [expr {$i - 1}]] - $mean}]
        set v1 [expr {[lindex $values $i] - $mean}]
        if {$v0 < 0 && $v1 >= 0} {
            set t0 [lindex $times [expr {$i - 1}]]
            lappend rises [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
    }
    if {[llength $rises] < 8} { error "only [llength $rises] periods between $from and $to" }
    return [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
}

# Fundamentals in consecutive windows of one period from from to to, each window's mean taken
# out: for each window its centre and, for each signal, the real and imaginary part of its
# phasor. Trapezoids between samples; those that straddle a window's edge are left out.
proc model::phasors {times signals period from to} {
    variable pi
    set omega [expr {2 * $pi / $period}]
    set count [llength $signals]
    set sums [dict create]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t0 < $from || $t1 > $to} continue
        set window [expr {int(floor(($t0 - $from) / $period))}]
        if {$window != int(floor(($t1 - $from) / $period))} continue
        set dt [expr {$t1 - $t0}]
        set middle [expr {($t0 + $t1) / 2}]
        set cosine [expr {cos($omega * $middle) * $dt}]
        set sine [expr {sin($omega * $middle) * $dt}]
        if {![dict exists $sums $window]} {
            dict set sums $window [list 0.0 0.0 0.0 [lrepeat $count {0.0 0.0 0.0}]]
        }
        lassign [dict get $sums $window] span cc ss parts
        set updated {}
        foreach signal $signals part $parts {
            lassign $part total vc vs
            set v [expr {([lindex $signal [expr {$i - 1}]] + [lindex $signal $i]) / 2}]
            lappend updated [list [expr {$total + $v * $dt}] [expr {$vc + $v * $cosine}] [expr {$vs + $v * $sine}]]
        }
        dict set sums $window [list [expr {$span + $dt}] [expr {$cc + $cosine}] [expr {$ss + $sine}] $updated]
    }
    set result {}
    foreach window [lsort -integer [dict keys $sums]] {
        lassign [dict get $sums $window] span cc ss parts
        # windows cut short by the edges of the range
        if {$span < 0.9 * $period} continue
        set row [list [expr {$from + ($window + 0.5) * $period}]]
        foreach part $parts {
            lassign $part total vc vs
            set mean [expr {$total / $span}]
            lappend row [list [expr {2 * ($vc - $mean * $cc) / $span}] [expr {-2 * ($vs - $mean * $ss) / $span}]]
        }
        lappend result $row
    }
    if {[llength $result] == 0} { error "no whole period between $from and $to" }
    return $result
}

# amplitude of the fundamental in each period from from to to: window centre and amplitude pairs
proc model::envelope {times values period from to} {
    set result {}
    foreach row [phasors $times [list $values] $period $from $to] {
        lassign $row t phasor
        lappend result $t [expr {hypot([lindex $phasor 0], [lindex $phasor 1])}]
    }
    return $result
}

# Running amplitude from the pin's large-signal run: the fundamental of D - DREF where the real
# part of the pin's fundamental impedance rises through -rs. Each period of the drive current
# gives one point; the period is the drive's.
proc model::running_swing {times current pin swing period rs from to} {
    set previous {}
    foreach row [phasors $times [list $current $pin $swing] $period $from $to] {
        lassign $row t i v d
        lassign $i i_re i_im
        lassign $v v_re v_im
        set magnitude [expr {$i_re * $i_re + $i_im * $i_im}]
        if {$magnitude == 0} continue
        set re_z [expr {($v_re * $i_re + $v_im * $i_im) / $magnitude}]
        set amplitude [expr {hypot([lindex $d 0], [lindex $d 1])}]
        if {$previous ne ""} {
            lassign $previous z0 a0
            if {$z0 < -$rs && $re_z >= -$rs} {
                return [expr {$a0 + ($amplitude - $a0) * (-$rs - $z0) / ($re_z - $z0)}]
            }
        }
        set previous [list $re_z $amplitude]
    }
    error "the pin's resistance does not rise through -$rs ohm between $from and $to"
}

# Describing function of a tanh transfer as a fraction of its small-signal gain, at an input
# amplitude of ratio times its scale; the same sum as the model's
proc model::tanh_describing {ratio} {
    variable pi
    if {$ratio == 0} { return 1.0 }
    set steps 64
    set sum 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set x [expr {($i + 0.5) * $pi / 2 / $steps}]
        set sum [expr {$sum + tanh($ratio * sin($x)) * sin($x)}]
    }
    return [expr {4 / ($pi * $ratio) * $sum * $pi / 2 / $steps}]
}

# the ratio at which the tanh describing function equals gain, by bisection
proc model::tanh_ratio {gain} {
    if {$gain <= 0 || $gain >= 1} { error "no ratio gives a describing function of $gain" }
    set low 0.0
    set high 1000.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[tanh_describing $middle] > $gain} { set low $middle } else { set high $middle }
    }
    return [expr {($low + $high) / 2}]
}

# settled swing: mean of an envelope (time, amplitude pairs) over from to to
proc model::settled {envelope from to} {
    set sum 0.0
    set count 0
    foreach {t amplitude} $envelope {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $amplitude}]
            incr count
        }
    }
    if {$count == 0} { error "no envelope between $from and $to" }
    return [expr {$sum / $count}]
}

# Growth time: the last rising crossing of level by an envelope between from and to, so that a
# short excursion at the start (the pin's step at FIRE) is not taken for the growth.
proc model::rise {envelope level from to} {
    set found {}
    set previous {}
    foreach {t amplitude} $envelope {
        if {$t < $from || $t > $to} continue
        if {$previous ne ""} {
            lassign $previous t0 a0
            if {$a0 < $level && $amplitude >= $level} {
                set found [expr {$t0 + ($t - $t0) * ($level - $a0) / ($amplitude - $a0)}]
            }
        }
        set previous [list $t $amplitude]
    }
    if {$found eq ""} { error "the envelope does not rise through $level between $from and $to" }
    return $found
}

# magnitude of the model's error against the transistors, in percent
proc model::error_pct {model transistors} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $number $model] || ![regexp $number $transistors]} {
        error "no number in '$model' or '$transistors'"
    }
    if {$transistors <= 0} { error "the transistors' figure $transistors is not positive" }
    return [expr {abs($model - $transistors) / $transistors * 100}]
}

# supply trip: the supply where supply good (ok_b low) comes after from, and where it goes again
proc model::trip {times supply ok_b from} {
    set half [lmap value $supply { expr {$value / 2} }]
    set margin [lmap o $ok_b h $half { expr {$o - $h} }]
    set good [crossing $times $margin 0 fall $from]
    # The comparator can chatter for some nanoseconds as it crosses a trip (seen at fast), so the
    # falling trip is read only once the sweep has turned down from its top.
    set top [tcl::mathfunc::max {*}$supply]
    set turn $good
    foreach time $times value $supply {
        if {$value >= $top - 1e-6 && $time > $turn} { set turn $time }
    }
    set bad [crossing $times $margin 0 rise $turn]
    return [list [value_at $times $supply $good] [value_at $times $supply $bad]]
}

# a deck from its template with the netlist, header and probe prefix filled in
proc model::deck {template folder name fills} {
    set handle [open $template]
    set text [read $handle]
    close $handle
    set text [string map $fills $text]
    if {[regexp {@[A-Z]+@} $text token]} { error "$template: $token left unfilled" }
    netlist::write [file join $folder $name] [split $text \n]
}

# the model's wake-up in Icarus with the given tb parameters; returns what the testbench printed
proc model::run_model {folder parameters} {
    variable rtl
    variable cells
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT unset" }
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set options {-DFUNCTIONAL -DUNIT_DELAY=}
    dict for {name value} $parameters { lappend options -Pmodel_tb.$name=$value }
    set image [file join $folder model_tb.vvp]
    exec iverilog -g2012 -o $image {*}$options {*}[lmap path $rtl { file normalize $path }] \
        {*}[lmap name $cells { file join $library $name }]
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n $image} output]
    cd $here
    if {$status} { error "vvp failed: $output" }
    set printed [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set printed $name $value }
    }
    if {[regexp -line {^no READY within (\S+) us of EN$} $output -> length]} {
        dict set printed no_ready_us $length
    } elseif {![dict exists $printed t_ready_us]} {
        error "the model gave neither READY nor its stop: $output"
    }
    return $printed
}

# a model run's parameters, one name and value a line
proc model::write_parameters {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters { puts $handle "$name $value" }
    close $handle
}

proc model::main {arguments} {
    variable bench_crystal
    variable real_crystal
    variable settled_window
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { error "$name unset" }
    }
    set vdd $::env(SIGNOFF_VDD)
    set folder $::env(SIGNOFF_DIR)
    set shunts {5p 30p}
    set agreement 1
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -shunts { set arguments [lassign $arguments shunts] }
            -projection { set agreement 0 }
            default { error "unknown option '$option'" }
        }
    }
    if {$agreement && "30p" ni $shunts} { error "the agreement needs the 30p shunt" }

    # the simulated cells, and the hand-written core level over schematic leaves
    set lines [netlist::read_netlist $::env(SIGNOFF_NETLIST)]
    lassign [netlist::with_core $lines] whole has_core
    set core_include ""
    if {!$has_core} { set core_include ".include [file normalize spice/iw_core.spice]" }
    set startup [expr {[lsearch -regexp $lines {(?i)^\s*\.subckt\s+iw_startup\s}] >= 0 ? "xcore.xstartup." : "xcore.xstartup_"}]
    set root [pwd]
    set fills [list @HEADER@ $::env(SIGNOFF_HEADER) @CELLS@ $::env(SIGNOFF_NETLIST) @CORE@ $core_include \
        @STARTUP@ $startup @ROOT@ $root]

    # supply trip
    deck benches/model/trip.sp $folder trip.sp [concat $fills {@CSHUNT@ 30p}]
    netlist::run $folder trip.sp trip.log
    set rows [read_table [file join $folder trip.txt] 3]
    lassign [trip [column $rows 0] [column $rows 1] [column $rows 2] 4e-6] trip_rise trip_fall

    # limiter transfer
    deck benches/model/limiter.sp $folder limiter.sp [concat $fills {@CSHUNT@ 30p}]
    set log [netlist::run $folder limiter.sp limiter.log]
    if {![regexp -line {^fired = 1} $log]} { error "FIRE is low in the limiter run" }
    set rows [read_table [file join $folder limiter.txt] 3]
    set rows [lmap row $rows { if {[lindex $row 0] < 1e-6} continue; lrange $row 1 2 }]
    set limiter [limiter $rows]

    # pin and sequence at each shunt
    set blocks [dict create]
    foreach shunt $shunts {
        deck benches/model/pin.sp $folder pin_$shunt.sp [concat $fills [list @CSHUNT@ $shunt]]
        set log [netlist::run $folder pin_$shunt.sp pin_$shunt.log]
        if {![regexp -line {^fired = 1} $log]} { error "FIRE is low in the pin run at $shunt" }
        file rename -force [file join $folder pin.txt] [file join $folder pin_$shunt.txt]
        dict set blocks $shunt pin [read_table [file join $folder pin_$shunt.txt] 6]

        deck benches/model/sequence.sp $folder sequence_$shunt.sp [concat $fills [list @CSHUNT@ $shunt]]
        netlist::run $folder sequence_$shunt.sp sequence_$shunt.log
        file rename -force [file join $folder sequence.txt] [file join $folder sequence_$shunt.txt]
        set rows [read_table [file join $folder sequence_$shunt.txt] 9]
        set times [column $rows 0]
        set half [expr {$vdd / 2}]
        set t_en [crossing $times [column $rows 1] $half rise]
        set t_good [crossing $times [column $rows 3] $half fall $t_en]
        set t_fire [crossing $times [column $rows 2] $half rise $t_en]
        set xtal [column $rows 4]
        dict set blocks $shunt sequence [dict create times $times xtal $xtal t_fire $t_fire \
            start_us [expr {($t_good - $t_en) * 1e6}] hold_us [expr {($t_fire - $t_good) * 1e6}] \
            kick_us [expr {([step_time $times $xtal $t_fire [expr {$t_fire + 2e-6}]] - $t_fire) * 1e6}] \
            wide [thresholds $times [column $rows 5] [column $rows 6] $vdd 3e-6] \
            narrow [thresholds $times [column $rows 5] [column $rows 7] $vdd 3e-6]]
    }

    # The knee: the tanh scale that puts the model's running point where the pin's large-signal
    # run puts it, with the bench crystal at 30 pF. The pin is driven at the running amplitude
    # that the limiter run's knee predicts, from half to one and a half times it. The projection
    # alone keeps the limiter run's knee, because READY comes there long before any limiting.
    set knee [dict get $limiter knee]
    if {$agreement} {
        set oscillation [oscillation [dict get $blocks 30p pin] [dict get $bench_crystal l] [dict get $bench_crystal c]]
        set running_gain [expr {1 - ([dict get $oscillation re_zpin] + [dict get $bench_crystal rs]) / [dict get $oscillation re_limiter]}]
        set running_ratio [tanh_ratio $running_gain]
        set estimate [expr {$running_ratio * [dict get $limiter knee] / [dict get $oscillation d_per_a]}]
        deck benches/model/swing.sp $folder swing.sp [concat $fills [list @CSHUNT@ 30p \
            @FREQ@ [dict get $oscillation freq] @CURRENT@ $estimate]]
        set log [netlist::run $folder swing.sp swing.log]
        if {![regexp -line {^fired = 1} $log]} { error "FIRE is low in the swing run" }
        set rows [read_table [file join $folder swing.txt] 4]
        set running [running_swing [column $rows 0] [column $rows 1] [column $rows 2] [column $rows 3] \
            [expr {1 / [dict get $oscillation freq]}] [dict get $bench_crystal rs] 1e-6 13e-6]
        set knee [expr {$running / $running_ratio}]

        # The bench resonator's kick, from its own motional current in a run of the core at
        # 30 pF. It came out a fifth (fast) to over a third (slow) below the open-circuit
        # estimate from the sequence run, so that estimate is kept for the real crystal alone.
        deck benches/model/ring.sp $folder ring.sp [concat $fills [list @CSHUNT@ 30p \
            @L@ [dict get $bench_crystal l] @C@ [dict get $bench_crystal c] @RS@ [dict get $bench_crystal rs]]]
        netlist::run $folder ring.sp ring.log
        set rows [read_table [file join $folder ring.txt] 4]
        set times [column $rows 0]
        set half [expr {$vdd / 2}]
        set ring_fire [crossing $times [column $rows 2] $half rise [crossing $times [column $rows 1] $half rise]]
        set rate [expr {-([dict get $oscillation re_zpin] + [dict get $bench_crystal rs]) / (2 * [dict get $oscillation l_eff])}]
        set bench_kick [ring_kick $times [column $rows 3] [expr {1 / [dict get $oscillation freq]}] \
            [expr {$ring_fire + [dict get $blocks 30p sequence kick_us] * 1e-6}] $rate]
    }

    # the bench crystal at 30 pF, and the real one at each shunt
    set results [dict create]
    foreach shunt $shunts {
        set sequence [dict get $blocks $shunt sequence]
        foreach crystal {bench real} {
            if {$crystal eq "bench" && (!$agreement || $shunt ne "30p")} continue
            set values [expr {$crystal eq "bench" ? $bench_crystal : $real_crystal}]
            set oscillation [oscillation [dict get $blocks $shunt pin] [dict get $values l] [dict get $values c]]
            set parameters [dict create VDD $vdd RS_OHM [dict get $values rs] \
                L_EFF_H [dict get $oscillation l_eff] FREQ_HZ [dict get $oscillation freq] \
                RE_ZPIN_OHM [dict get $oscillation re_zpin] RE_LIMITER_OHM [dict get $oscillation re_limiter] \
                D_PER_A_OHM [dict get $oscillation d_per_a] KNEE_V $knee \
                START_US [dict get $sequence start_us] HOLD_US [dict get $sequence hold_us] \
                TRIP_RISE_V $trip_rise TRIP_FALL_V $trip_fall KICK_US [dict get $sequence kick_us] \
                KICK_A [kick [dict get $sequence times] [dict get $sequence xtal] [dict get $oscillation freq] \
                    [dict get $oscillation l_eff] [expr {[dict get $sequence t_fire] - 0.25e-6}] \
                    [expr {[dict get $sequence t_fire] + 2e-6}]] \
                WIDE_RISE_V [lindex [dict get $sequence wide] 0] WIDE_FALL_V [lindex [dict get $sequence wide] 1] \
                NARROW_RISE_V [lindex [dict get $sequence narrow] 0] NARROW_FALL_V [lindex [dict get $sequence narrow] 1]]
            set sub [file join $folder model_${crystal}_$shunt]
            file mkdir $sub
            if {$crystal eq "bench"} {
                set open_kick [dict get $parameters KICK_A]
                dict set parameters KICK_A $bench_kick
                write_parameters [file join $sub parameters.txt] $parameters
                set length [dict create STOP_US 40.0 SETTLE_US 20.0]
            } else {
                set length [dict create STOP_US 30000.0 LOG_NS 2000.0 SETTLE_US 5000.0]
            }
            dict set results $crystal $shunt [list $parameters [run_model $sub [dict merge $parameters $length]]]
        }
    }

    # the real-crystal projection
    dict for {shunt pair} [dict get $results real] {
        lassign $pair parameters printed
        set tag [string map {p pf} $shunt]
        if {![dict exists $printed t_ready_us]} {
            puts "model: no READY with the real crystal at $shunt within the model's run; its length is printed as the start-up"
            puts "real_${tag}_start_us = [format %.1f [dict get $printed no_ready_us]]"
            puts "real_${tag}_re_zpin_ohm = [format %.2f [dict get $parameters RE_ZPIN_OHM]]"
            puts "real_${tag}_kick_na = [format %.3f [expr {[dict get $parameters KICK_A] * 1e9}]]"
            continue
        }
        set current [expr {[dict get $printed amplitude_ua] * 1e-6}]
        puts "real_${tag}_start_us = [format %.1f [dict get $printed t_ready_us]]"
        puts "real_${tag}_margin_wide = [format %.3f [expr {[dict get $printed swing_at_ready_mv] / 1e3 / [dict get $parameters WIDE_RISE_V]}]]"
        puts "real_${tag}_margin_narrow = [format %.3f [expr {[dict get $printed swing_at_ready_mv] / 1e3 / [dict get $parameters NARROW_RISE_V]}]]"
        puts "real_${tag}_drive_uw = [format %.4f [expr {$current * $current * [dict get $parameters RS_OHM] / 2 * 1e6}]]"
        puts "real_${tag}_re_zpin_ohm = [format %.2f [dict get $parameters RE_ZPIN_OHM]]"
        puts "real_${tag}_kick_na = [format %.3f [expr {[dict get $parameters KICK_A] * 1e9}]]"
    }
    if {!$agreement} return

    # the transistors' wake-up, with the qualifier's d_cosim library from this tree
    set handle [open spice/iw_qualifier.spice]
    set qualifier [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    netlist::write [file join $folder qualifier.spice] [split $qualifier \n]
    set handle [open benches/macro_fixture.spice]
    set fixture [lsearch -all -inline -not -regexp [split [read $handle] \n] {(?i)^\s*\.include}]
    close $handle
    netlist::write [file join $folder fixture.spice] $fixture
    set includes [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    if {$core_include ne ""} { lappend includes $core_include }
    foreach path [list $root/spice/iriwake.spice [file join $folder qualifier.spice] \
            $root/spice/iw_resonator.spice [file join $folder fixture.spice]] {
        lappend includes ".include $path"
    }
    deck benches/model/wake.sp $folder wake.sp [list @INCLUDES@ [join $includes \n]]
    netlist::run $folder wake.sp wake.log
    set rows [read_table [file join $folder wake.txt] 6]
    set times [column $rows 0]
    set half [expr {$vdd / 2}]
    set t_en [crossing $times [column $rows 1] $half rise]
    if {[catch {crossing $times [column $rows 3] $half rise $t_en} t_ready]} {
        error "the transistors gave no READY within [format %.1f [expr {([lindex $times end] - $t_en) * 1e6}]] us of EN"
    }
    set transistor_us [expr {($t_ready - $t_en) * 1e6}]

    # the transistors' growth and settled swing, windows counted from FIRE
    set t_fire [crossing $times [column $rows 2] $half rise $t_en]
    lassign [lmap offset $settled_window { expr {$t_fire + $offset} }] settle_from settle_to
    if {[lindex $times end] < $settle_to} { error "the whole circuit's run ends before the settled window" }
    set swing [column $rows 4]
    set period [period $times $swing $settle_from $settle_to]
    set wave [envelope $times $swing $period $t_fire $settle_to]
    set transistor_swing [settled $wave $settle_from $settle_to]
    set transistor_rise [expr {[rise $wave [expr {0.9 * $transistor_swing}] $t_fire $settle_from] - $t_fire}]

    # the same for the model, from its envelope log
    if {![dict exists $results bench 30p]} { error "no model run at 30p" }
    lassign [dict get $results bench 30p] parameters printed
    set log [read_table [file join $folder model_bench_30p model_envelope.txt] 5]
    set log_times [lmap value [column $log 0] { expr {$value * 1e-6} }]
    set model_fire [crossing $log_times [column $log 3] 0.5 rise]
    set model_wave {}
    foreach t $log_times value [column $log 2] { lappend model_wave $t $value }
    set model_swing [settled $model_wave [expr {$model_fire + [lindex $settled_window 0]}] \
        [expr {$model_fire + [lindex $settled_window 1]}]]
    set model_rise [expr {[rise $model_wave [expr {0.9 * $model_swing}] $model_fire \
        [expr {$model_fire + [lindex $settled_window 0]}]] - $model_fire}]

    # agreement at 30 pF, then what the model was given
    if {![dict exists $printed t_ready_us]} { error "the model gave no READY with the bench crystal" }
    set model_us [dict get $printed t_ready_us]
    puts "err_pct = [format %.3f [error_pct $model_us $transistor_us]]"
    puts "model_us = [format %.4f $model_us]"
    puts "transistor_us = [format %.4f $transistor_us]"
    puts "rise_err_pct = [format %.3f [error_pct $model_rise $transistor_rise]]"
    puts "model_rise_us = [format %.4f [expr {$model_rise * 1e6}]]"
    puts "transistor_rise_us = [format %.4f [expr {$transistor_rise * 1e6}]]"
    puts "swing_err_pct = [format %.3f [error_pct $model_swing $transistor_swing]]"
    puts "model_swing_mv = [format %.2f [expr {$model_swing * 1e3}]]"
    puts "transistor_swing_mv = [format %.2f [expr {$transistor_swing * 1e3}]]"
    puts "transistor_mhz = [format %.4f [expr {1e-6 / $period}]]"
    puts "re_zpin_ohm = [format %.2f [dict get $parameters RE_ZPIN_OHM]]"
    puts "re_limiter_ohm = [format %.2f [dict get $parameters RE_LIMITER_OHM]]"
    puts "freq_mhz = [format %.4f [expr {[dict get $parameters FREQ_HZ] / 1e6}]]"
    puts "l_eff_uh = [format %.2f [expr {[dict get $parameters L_EFF_H] * 1e6}]]"
    puts "d_per_a_ohm = [format %.2f [dict get $parameters D_PER_A_OHM]]"
    puts "limit_mv = [format %.2f [expr {[dict get $limiter limit] * 1e3}]]"
    puts "limiter_gain = [format %.3f [dict get $limiter gain]]"
    puts "limiter_knee_mv = [format %.3f [expr {[dict get $limiter knee] * 1e3}]]"
    puts "running_swing_mv = [format %.2f [expr {$running * 1e3}]]"
    puts "knee_mv = [format %.3f [expr {$knee * 1e3}]]"
    puts "trip_rise_v = [format %.4f $trip_rise]"
    puts "trip_fall_v = [format %.4f $trip_fall]"
    puts "start_us = [format %.3f [dict get $parameters START_US]]"
    puts "hold_us = [format %.3f [dict get $parameters HOLD_US]]"
    puts "kick_us = [format %.3f [dict get $parameters KICK_US]]"
    puts "kick_ua = [format %.3f [expr {[dict get $parameters KICK_A] * 1e6}]]"
    puts "open_kick_ua = [format %.3f [expr {$open_kick * 1e6}]]"
    foreach name {WIDE_RISE_V WIDE_FALL_V NARROW_RISE_V NARROW_FALL_V} {
        puts "[string tolower [string range $name 0 end-2]]_mv = [format %.3f [expr {[dict get $parameters $name] * 1e3}]]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
