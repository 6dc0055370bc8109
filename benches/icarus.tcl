#!/usr/bin/env tclsh
# The qualifier's Icarus benches (reset, logic), as signoff command benches.
# usage: tclsh benches/icarus.tcl BENCH ?-rtl FILES? ?-out FOLDER?
#
# Each testbench prints its description lines and one figure. The figure is passed on only when
# the build and the run both succeeded and the figure came exactly once as a whole number, so a
# run that cannot finish leaves the row without a figure.

namespace eval icarus {
    variable benches {
        reset {testbench benches/logic/iw_qualifier_reset.sv sources {rtl/iw_qualifier.sv} figure unknowns}
        logic {testbench benches/logic/iw_qualifier_logic.sv sources {model/iw_xo.sv rtl/iw_qualifier.sv} figure failures
            includes {benches/logic/model_typical.svh}}
    }
}

# the kit's functional view of the clock gate
proc icarus::cell_sources {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set folder [file join $root $pdk libs.ref sky130_fd_sc_hd verilog]
    return [list [file join $folder primitives.v] [file join $folder sky130_fd_sc_hd.v]]
}

# the one line NAME = INTEGER in a run's output, and the output without it
proc icarus::figure {text name} {
    set found {}
    set rest {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=" $line]} {
            if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} { error "unreadable figure line '$line'" }
            lappend found $value
        } else {
            lappend rest $line
        }
    }
    if {[llength $found] == 0} { error "no '$name = N' line in the output" }
    if {[llength $found] > 1} { error "[llength $found] '$name' lines in the output" }
    return [list [lindex $found 0] [join $rest \n]]
}

proc icarus::run {bench args} {
    variable benches
    if {![dict exists $benches $bench]} { error "unknown bench '$bench'" }
    set setup [dict get $benches $bench]
    set sources [dict get $setup sources]
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/logic/$bench"}]
    foreach {option value} $args {
        switch -- $option {
            -rtl { set sources [concat [lrange $sources 0 end-1] $value] }
            -out { set folder $value }
            default { error "unknown option '$option'" }
        }
    }
    set files [concat $sources [list [dict get $setup testbench]] [cell_sources]]
    set includes [expr {[dict exists $setup includes] ? [dict get $setup includes] : {}}]
    foreach name [concat $files $includes] {
        if {![file readable $name]} { error "missing source $name" }
    }
    set folders [lsort -unique [lmap name $includes { file dirname $name }]]

    file mkdir $folder
    set image [file join $folder $bench.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY= {*}[lmap folder $folders { string cat -I $folder }] -o $image {*}$files 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} text]} {
        puts $text
        error "vvp failed"
    }
    lassign [figure $text [dict get $setup figure]] value rest
    return [list [dict get $setup figure] $value $rest]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign [icarus::run {*}$argv] name value rest
        puts $rest
        puts "$name = $value"
    } message]} {
        puts stderr "icarus: $message"
        exit 1
    }
    exit 0
}
