# Reading and splicing the netlists that signoff simulates: the leaves as subcircuits, or a drawn
# cell extracted flat, with its devices renumbered.

namespace eval netlist {}

# netlist as logical lines, continuations joined
proc netlist::read_netlist {path} {
    if {![file readable $path]} { error "no netlist $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set lines [split $text \n]
    if {![llength [lsearch -all -regexp $lines {^\s*\.subckt\s}]]} { error "netlist $path holds no subcircuit" }
    return $lines
}

# instance line: name, nodes and model of a kit device
proc netlist::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set model [lsearch -inline -glob $words sky130_fd_pr__*]
    if {$model eq ""} { return {} }
    set index [lsearch -exact $words $model]
    return [list [lindex $words 0] [lrange $words 1 [expr {$index - 1}]] $model]
}

# subcircuit bodies: name -> list of line indices
proc netlist::subcircuits {lines} {
    set result [dict create]
    set current ""
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            dict set result $name {}
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set current ""
        } elseif {$current ne ""} {
            dict lappend result $current $index
        }
        incr index
    }
    return $result
}

# instance path of a subcircuit below the deck's top instance of top_cell
proc netlist::instance_path {lines cell top_instance top_cell} {
    if {$cell eq $top_cell} { return $top_instance }
    dict for {parent indices} [subcircuits $lines] {
        foreach index $indices {
            set words [regexp -all -inline {\S+} [lindex $lines $index]]
            if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] eq $cell} {
                set above [instance_path $lines $parent $top_instance $top_cell]
                if {$above ne ""} { return "$above.[string tolower [lindex $words 0]]" }
            }
        }
    }
    return ""
}

# the hand-written level above the leaves, when the netlist has no iw_core of its own
proc netlist::with_core {lines} {
    if {[lsearch -regexp $lines {(?i)^\s*\.subckt\s+iw_core\s}] >= 0} { return [list $lines 1] }
    set handle [open spice/iw_core.spice]
    set text [read $handle]
    close $handle
    return [list [concat $lines [split $text \n]] 0]
}

# write lines to a file
proc netlist::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Runs a deck in its folder and returns its log. ngspice's own errors fail the run, a fallback to a
# transient operating point does not; the caller checks that its tables were written.
proc netlist::run {folder deck log} {
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck -o $log}
    cd $here
    set path [file join $folder $log]
    if {![file readable $path]} { error "ngspice wrote no log $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp -nocase -line {^.*(error|transient op failed|too small).*$} $text line]} {
        error "ngspice reported '$line': see $path"
    }
    return $text
}
