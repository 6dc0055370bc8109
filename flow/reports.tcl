# Readers of the flow's reports and final netlist, for flow/flow.tcl

namespace eval flowreport {}

proc flowreport::read_file {name} {
    if {![file readable $name]} { error "missing report $name" }
    set handle [open $name]
    set text [read $handle]
    close $handle
    return $text
}

# every value of a counted log line, in order; a line with the tag that does not read fails
proc flowreport::counts {text tag pattern what} {
    set values {}
    foreach line [split $text \n] {
        if {[string first $tag $line] < 0} { continue }
        if {![regexp $pattern $line -> value]} { error "unreadable $what line '[string trim $line]'" }
        lappend values $value
    }
    if {[llength $values] == 0} { error "no $what line ($tag)" }
    return $values
}

# The detailed router prints a count after each of its passes, and the antenna check runs again
# after the router's own diode repair, so the last line of each is the final one.
proc flowreport::route_violations {text} {
    lindex [counts $text {DRT-0199} {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.\s*$} "routing violation"] end
}

proc flowreport::antenna_violations {text} {
    lindex [counts $text {ANT-0002} {\[INFO ANT-0002\] Found ([0-9]+) net violations\.\s*$} "antenna violation"] end
}

# 6_drc_count.rpt holds the one number that the flow counted in the KLayout report database
proc flowreport::drc_count {text} {
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] != 1 || ![regexp {^\s*([0-9]+)\s*$} [lindex $lines 0] -> value]} {
        error "unreadable DRC count '[string trim $text]'"
    }
    return $value
}

# a KLayout report database that was written to its end, and its count of violations
proc flowreport::drc_database {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "the DRC report database is incomplete"
    }
    return [regexp -all {<value>} $text]
}

# Slack lines from flow/slack.tcl: exactly one for each corner and check
proc flowreport::slacks {text} {
    set slacks {}
    foreach line [split $text \n] {
        if {![string match "slack *" $line]} { continue }
        if {![regexp {^slack (slow|fast|slow_cold|fast_hot) (setup|hold) (\S+)$} $line -> corner check value]
                || ![string is double -strict $value] || abs($value) > 1e6} {
            error "unreadable slack line '$line'"
        }
        if {[dict exists $slacks $corner,$check]} { error "two $check slacks at $corner" }
        dict set slacks $corner,$check $value
    }
    foreach key {slow,setup slow,hold fast,setup fast,hold slow_cold,setup slow_cold,hold fast_hot,setup fast_hot,hold} {
        if {![dict exists $slacks $key]} { error "no [lindex [split $key ,] 1] slack at [lindex [split $key ,] 0]" }
    }
    return $slacks
}

# Design-rule lines from flow/slack.tcl (slew, capacitance), summed
proc flowreport::design_rules {text} {
    set found {}
    set total 0
    foreach line [split $text \n] {
        if {![string match "limits *" $line]} { continue }
        if {![regexp {^limits (slew|capacitance) ([0-9]+)$} $line -> rule count]} {
            error "unreadable limits line '$line'"
        }
        if {$rule in $found} { error "two $rule lines" }
        lappend found $rule
        incr total $count
    }
    if {[llength $found] != 2} { error "limits lines for [llength $found] of 2 rules" }
    return $total
}

# cells in a Liberty file that hold state in a latch, clock gates among them
proc flowreport::latch_cells {text} {
    set cells {}
    set starts [regexp -all -indices -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text]
    if {[llength $starts] == 0} { error "no cell in the Liberty file" }
    set count [expr {[llength $starts] / 2}]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $starts [expr {2 * $k}]] from
        lassign [lindex $starts [expr {2 * $k + 1}]] name_from name_to
        set to [expr {$k + 1 < $count ? [lindex $starts [expr {2 * $k + 2}] 0] - 1 : [string length $text]}]
        set body [string range $text $from $to]
        if {[regexp {\mlatch\s*\(|clock_gating_integrated_cell|\mstatetable\s*\(} $body]} {
            lappend cells [string range $text $name_from $name_to]
        }
    }
    return $cells
}

# instances in a flat gate-level netlist, as master and instance name
proc flowreport::instances {text} {
    set found {}
    foreach {all master name} [regexp -all -inline -line {^\s*(sky130_[A-Za-z0-9_]+)\s+(\S+)\s*\(} $text] {
        lappend found [list $master $name]
    }
    if {[llength $found] == 0} { error "no kit cell in the netlist" }
    return $found
}

# the one latch of the design must be the kit's clock gate
proc flowreport::check_gate {instances latches gate} {
    set held {}
    foreach item $instances {
        if {[lindex $item 0] in $latches} { lappend held $item }
    }
    if {[llength $held] != 1 || [lindex $held 0 0] ne $gate} {
        error "expected one latch, $gate, found [llength $held]: [join $held {, }]"
    }
    return [lindex $held 0 1]
}
