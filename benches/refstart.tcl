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
    set text [netlist::run $folder refstart.sp refstart.log]

    # three cases, each a figure or a line saying that the reference stayed in its zero state
    set figures [regexp -all -inline -line {^t_start_us = \S+$} $text]
    set dead [regexp -all -inline -line {^.*zero state.*$} $text]
    if {[llength $figures] + [llength $dead] != 3} { error "the runs gave [llength $figures] figures, 3 cases expected" }
    foreach line [concat $figures [regexp -all -inline -line {^iptat_ua = \S+$} $text]] {
        if {![string is double -strict [lindex $line 2]]} { error "unreadable figure '$line'" }
        puts $line
    }
    # a case without a figure must fail the row, not leave it to the other two
    if {[llength $dead] > 0} { error "no figure for [llength $dead] case(s): [join $dead {; }]" }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {refstart::main} message]} {
        puts stderr "refstart: $message"
        exit 1
    }
    exit 0
}
