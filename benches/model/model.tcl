#!/usr/bin/env tclsh
# Real-number model against the transistors, at the corner that signoff runs.
# usage: tclsh benches/model/model.tcl   (a signoff command bench: SIGNOFF_NETLIST, _HEADER, _DIR, _VDD)
#
# Block runs of the core and squarer give the model its parameters, the model wakes up in Icarus
# with the qualifier RTL, and the whole circuit wakes up once more in ngspice. MODEL_SHUNTS
# (default 30p) lists the shunts for the real-crystal projection; the agreement is at 30 pF.

source [file join [file dirname [info script]] .. netlist.tcl]

namespace eval model {
    variable pi 3.14159265358979
    variable bench_crystal {l 199e-6 c 7.96e-12 rs 100.0}
    variable real_crystal {l 0.199 c 7.96e-15 rs 100.0}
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

# squarer thresholds: drive at the output's first rising and then falling edge after from
proc model::thresholds {times drive output vdd from} {
    set up [crossing $times $output [expr {$vdd / 2}] rise $from]
    set down [crossing $times $output [expr {$vdd / 2}] fall $up]
    return [list [value_at $times $drive $up] [value_at $times $drive $down]]
}

# supply trip: the supply where supply good (ok_b low) comes after from, and where it goes again
proc model::trip {times supply ok_b from} {
    set half [lmap value $supply { expr {$value / 2} }]
    set margin [lmap o $ok_b h $half { expr {$o - $h} }]
    set good [crossing $times $margin 0 fall $from]
    set bad [crossing $times $margin 0 rise $good]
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
    if {![dict exists $printed t_ready_us]} { error "the model gave no READY: $output" }
    return $printed
}

proc model::main {} {
    variable bench_crystal
    variable real_crystal
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { error "$name unset" }
    }
    set vdd $::env(SIGNOFF_VDD)
    set folder $::env(SIGNOFF_DIR)
    set shunts {30p}
    if {[info exists ::env(MODEL_SHUNTS)]} { set shunts $::env(MODEL_SHUNTS) }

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

    # the bench crystal and the real one, at each shunt
    set results [dict create]
    foreach shunt $shunts {
        deck benches/model/pin.sp $folder pin_$shunt.sp [concat $fills [list @CSHUNT@ $shunt]]
        set log [netlist::run $folder pin_$shunt.sp pin_$shunt.log]
        if {![regexp -line {^fired = 1} $log]} { error "FIRE is low in the pin run at $shunt" }
        file rename -force [file join $folder pin.txt] [file join $folder pin_$shunt.txt]
        set pin [read_table [file join $folder pin_$shunt.txt] 6]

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
        set wide [thresholds $times [column $rows 5] [column $rows 6] $vdd 3e-6]
        set narrow [thresholds $times [column $rows 5] [column $rows 7] $vdd 3e-6]

        foreach crystal {bench real} {
            set values [expr {$crystal eq "bench" ? $bench_crystal : $real_crystal}]
            set oscillation [oscillation $pin [dict get $values l] [dict get $values c]]
            set parameters [dict create VDD $vdd RS_OHM [dict get $values rs] \
                L_EFF_H [dict get $oscillation l_eff] FREQ_HZ [dict get $oscillation freq] \
                RE_ZPIN_OHM [dict get $oscillation re_zpin] RE_LIMITER_OHM [dict get $oscillation re_limiter] \
                D_PER_A_OHM [dict get $oscillation d_per_a] \
                KNEE_V [dict get $limiter knee] \
                START_US [expr {($t_good - $t_en) * 1e6}] HOLD_US [expr {($t_fire - $t_good) * 1e6}] \
                TRIP_RISE_V $trip_rise TRIP_FALL_V $trip_fall \
                KICK_A [kick $times $xtal [dict get $oscillation freq] [dict get $oscillation l_eff] \
                    [expr {$t_fire - 0.25e-6}] [expr {$t_fire + 2e-6}]] \
                WIDE_RISE_V [lindex $wide 0] WIDE_FALL_V [lindex $wide 1] \
                NARROW_RISE_V [lindex $narrow 0] NARROW_FALL_V [lindex $narrow 1]]
            if {$crystal eq "real"} {
                dict set parameters STOP_US 30000.0
                dict set parameters LOG_NS 2000.0
                dict set parameters SETTLE_US 5000.0
            }
            set sub [file join $folder model_${crystal}_$shunt]
            file mkdir $sub
            dict set results $crystal $shunt [list $parameters [run_model $sub $parameters]]
        }
    }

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
    set t_en [crossing $times [column $rows 1] [expr {$vdd / 2}] rise]
    if {[catch {crossing $times [column $rows 3] [expr {$vdd / 2}] rise $t_en} t_ready]} {
        error "the transistors gave no READY within [format %.1f [expr {([lindex $times end] - $t_en) * 1e6}]] us of EN"
    }
    set transistor_us [expr {($t_ready - $t_en) * 1e6}]

    # agreement at 30 pF, then what the model was given and the real-crystal projection
    if {![dict exists $results bench 30p]} { error "no model run at 30p" }
    lassign [dict get $results bench 30p] parameters printed
    set model_us [dict get $printed t_ready_us]
    puts "err_pct = [format %.3f [expr {abs($model_us - $transistor_us) / $transistor_us * 100}]]"
    puts "model_us = [format %.4f $model_us]"
    puts "transistor_us = [format %.4f $transistor_us]"
    puts "re_zpin_ohm = [format %.2f [dict get $parameters RE_ZPIN_OHM]]"
    puts "re_limiter_ohm = [format %.2f [dict get $parameters RE_LIMITER_OHM]]"
    puts "freq_mhz = [format %.4f [expr {[dict get $parameters FREQ_HZ] / 1e6}]]"
    puts "l_eff_uh = [format %.2f [expr {[dict get $parameters L_EFF_H] * 1e6}]]"
    puts "d_per_a_ohm = [format %.2f [dict get $parameters D_PER_A_OHM]]"
    puts "limit_mv = [format %.2f [expr {[dict get $limiter limit] * 1e3}]]"
    puts "limiter_gain = [format %.3f [dict get $limiter gain]]"
    puts "knee_mv = [format %.3f [expr {[dict get $limiter knee] * 1e3}]]"
    puts "trip_rise_v = [format %.4f $trip_rise]"
    puts "trip_fall_v = [format %.4f $trip_fall]"
    puts "start_us = [format %.3f [dict get $parameters START_US]]"
    puts "hold_us = [format %.3f [dict get $parameters HOLD_US]]"
    puts "kick_ua = [format %.3f [expr {[dict get $parameters KICK_A] * 1e6}]]"
    foreach name {WIDE_RISE_V WIDE_FALL_V NARROW_RISE_V NARROW_FALL_V} {
        puts "[string tolower [string range $name 0 end-2]]_mv = [format %.3f [expr {[dict get $parameters $name] * 1e3}]]"
    }
    dict for {shunt pair} [dict get $results real] {
        lassign $pair parameters printed
        set tag [string map {p pf} $shunt]
        set current [expr {[dict get $printed amplitude_ua] * 1e-6}]
        puts "real_${tag}_start_us = [format %.1f [dict get $printed t_ready_us]]"
        puts "real_${tag}_margin_wide = [format %.3f [expr {[dict get $printed swing_at_ready_mv] / 1e3 / [dict get $parameters WIDE_RISE_V]}]]"
        puts "real_${tag}_margin_narrow = [format %.3f [expr {[dict get $printed swing_at_ready_mv] / 1e3 / [dict get $parameters NARROW_RISE_V]}]]"
        puts "real_${tag}_drive_uw = [format %.4f [expr {$current * $current * [dict get $parameters RS_OHM] / 2 * 1e6}]]"
        puts "real_${tag}_re_zpin_ohm = [format %.2f [dict get $parameters RE_ZPIN_OHM]]"
        puts "real_${tag}_kick_na = [format %.3f [expr {[dict get $parameters KICK_A] * 1e9}]]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
