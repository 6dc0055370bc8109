# Copies of the cell netlists with mismatch switched on for one device group at a time
#
#   tclsh benches/blocks/mismatch_groups.tcl FROM TO CELL NAME=REGEXP ...
#
# Every subcircuit in FROM/*.spice is written to TO. Inside CELL, each device goes to the first
# group whose regular expression matches its instance name, or to "rest". The kit's models
# read MC_MM_SWITCH where the device sits, so a local .param in a wrapper subcircuit switches
# mismatch for the devices inside it. A deck sets mm_only: 0 keeps every group on, and K keeps
# only group K on. The numbering is printed.

proc switch_param {index} {
    return ".param MC_MM_SWITCH={mm_only == 0 ? 1 : (mm_only == $index ? 1 : 0)}"
}

proc device_nets {line} {
    set words [lrange $line 1 end]
    if {[string match -nocase c* [lindex $line 0]]} { return [lrange $words 0 1] }
    set nets {}
    foreach word $words {
        if {[string first = $word] >= 0} break
        lappend nets $word
    }
    # the last word before the parameters is the model
    return [lrange $nets 0 end-1]
}

lassign $argv from to cell
set groups {}
foreach pair [lrange $argv 3 end] {
    if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $pair -> name pattern]} {
        error "group '$pair' is not NAME=REGEXP"
    }
    lappend groups $name $pattern
}
lappend groups rest .*
if {$cell eq ""} { error "usage: mismatch_groups.tcl FROM TO CELL NAME=REGEXP ..." }

set numbers {}
set index 0
foreach {name pattern} $groups { dict set numbers $name [incr index] }

file mkdir $to
set found 0
foreach path [lsort [glob -directory $from *.spice]] {
    set in [open $path]
    set text [read $in]
    close $in
    regsub -all {\n\+} $text { } text
    set out [open [file join $to [file tail $path]] w]
    set inside ""
    set body {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside $name
            set header $line
            set body {}
            continue
        }
        if {$inside eq ""} { puts $out $line; continue }
        if {![string match -nocase .ends* $line]} { lappend body $line; continue }

        if {$inside ne $cell} {
            puts $out $header
            puts $out [switch_param [incr index]]
            puts "$index $inside"
            foreach line $body { puts $out $line }
            puts $out .ends
            set inside ""
            continue
        }

        # the cell itself: one wrapper for each run of devices of one group
        set found 1
        set ports [lrange $header 2 end]
        set nets $ports
        set runs {}
        set current ""
        foreach line $body {
            if {![regexp {^[XxCcMmRr]} $line]} continue
            set device [lindex $line 0]
            foreach {name pattern} $groups {
                if {[regexp -nocase $pattern $device]} break
            }
            if {$name ne $current} { lappend runs $name {}; set current $name }
            lset runs end [concat [lindex $runs end] [list $line]]
            foreach net [device_nets $line] {
                if {$net ni $nets} { lappend nets $net }
            }
        }
        puts $out $header
        set wrapper 0
        foreach {name lines} $runs {
            puts $out "xgroup$wrapper $nets ${cell}_group$wrapper"
            incr wrapper
        }
        puts $out .ends
        set wrapper 0
        foreach {name lines} $runs {
            puts $out ".subckt ${cell}_group$wrapper $nets"
            puts $out [switch_param [dict get $numbers $name]]
            foreach line $lines { puts $out $line }
            puts $out .ends
            incr wrapper
        }
        set inside ""
    }
    close $out
}
if {!$found} { error "no subcircuit $cell in $from" }
dict for {name number} $numbers { puts "$number $name" }
