# Unit tests of benches/blocks/mismatch_groups.tcl
package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. .. benches blocks mismatch_groups.tcl]]
set folder [makeDirectory mismatch_groups_cases]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a cell of three resistor "devices" whose value shows the switch, and one other cell
proc write_cells {from} {
    write_file [file join $from cell.spice] {* test cell
.subckt cell top bottom
XRA top mid unit
XRB1 mid low unit
+ extra=1
XRB2 mid low unit
XRC low bottom unit
CW mid bottom 1f
.ends
}
    write_file [file join $from other.spice] {* another cell
.subckt other a b
XRO a b unit
.ends
}
}

test groups-1.0 {devices go to their groups, in order, and other cells are numbered after them} -body {
    set from [file join $::folder netlists]
    set to [file join $::folder grouped]
    write_cells $from
    set numbering [exec tclsh $::script $from $to cell a=^xra$ b=^xrb]
    set text [read_file [file join $to cell.spice]]
    list [string trim $numbering] \
        [regexp {subckt cell_group0 top bottom mid low\n[^\n]*mm_only == 1 [^\n]*\nXRA } $text] \
        [regexp {subckt cell_group1 [^\n]*\n[^\n]*mm_only == 2 [^\n]*\nXRB1 mid low unit\s+extra=1\nXRB2 } $text] \
        [regexp {subckt cell_group2 [^\n]*\n[^\n]*mm_only == 3 [^\n]*\nXRC low bottom unit\nCW } $text] \
        [regexp {subckt other a b\n[^\n]*mm_only == 4 } [read_file [file join $to other.spice]]]
} -result [list "4 other\n1 a\n2 b\n3 rest" 1 1 1 1]

test groups-1.1 {ngspice sees only the chosen group's switch} -body {
    set to [file join $::folder grouped]
    # each unit is 1 ohm, plus 1 ohm while its switch is on: A, then B1 and B2 in parallel, then C
    set values {}
    foreach only {0 1 2 3} {
        set deck [file join $::folder deck$only.sp]
        write_file $deck "switch test
.param MC_MM_SWITCH=1 mm_only=$only
.subckt unit a b extra=0
R1 a b \{1 + MC_MM_SWITCH\}
.ends
.include [file join $to cell.spice]
.include [file join $to other.spice]
V1 top 0 1
X1 top 0 cell
.control
op
let ohms = -1 / i(v1)
echo \"ohms = \$&ohms\"
.endc
.end
"
        set log [exec ngspice -b $deck 2>@1]
        if {![regexp {ohms = (\S+)} $log -> ohms]} { error "no resistance in the ngspice log" }
        lappend values [format %.3f $ohms]
    }
    set values
} -result {5.000 3.500 3.000 3.500}

test groups-2.0 {a group without a regular expression fails} -body {
    exec tclsh $::script [file join $::folder netlists] [file join $::folder bad] cell a
} -returnCodes error -match glob -result {*is not NAME=REGEXP*}

test groups-2.1 {a cell that is not in the netlists fails} -body {
    exec tclsh $::script [file join $::folder netlists] [file join $::folder bad] missing a=^x
} -returnCodes error -match glob -result {*no subcircuit missing*}

cleanupTests
