# Unit tests of benches/icarus.tcl: the figure it reads, and the reset bench on known cases
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches icarus.tcl]

test figure-one {the one figure line is read and taken out of the output} -body {
    icarus::figure "before reset: CLK = x\nunknowns = 17\nend" unknowns
} -result {17 {before reset: CLK = x
end}}

test figure-other-name {a figure of another name is not taken} -body {
    icarus::figure "failures = 0\nunknowns = 3" unknowns
} -result {3 {failures = 0}}

test figure-missing {no figure line: an error} -body {
    icarus::figure "before reset: CLK = x\n" unknowns
} -returnCodes error -match glob -result {no 'unknowns = N' line*}

test figure-twice {two figure lines: an error} -body {
    icarus::figure "unknowns = 0\nunknowns = 0" unknowns
} -returnCodes error -match glob -result {2 'unknowns' lines*}

test figure-garbled {a figure that is no whole number: an error} -body {
    icarus::figure "failures = x" failures
} -returnCodes error -match glob -result {unreadable figure line*}

test figure-fraction {a fraction: an error} -body {
    icarus::figure "failures = 0.5" failures
} -returnCodes error -match glob -result {unreadable figure line*}

test figure-negative {a negative count: an error} -body {
    icarus::figure "unknowns = -1" unknowns
} -returnCodes error -match glob -result {unreadable figure line*}

test unknown-bench {an unknown bench: an error} -body {
    icarus::run nobench
} -returnCodes error -match glob -result {unknown bench*}

# The reset bench on the real RTL, renamed, behind a wrapper that spoils an output in a known
# window. Outputs are sampled every 10 ns from 25 ns on (at ...5 ns) and on every change, so a
# 100 ns window counts 10 samples and one change, and a 50 ns window 5 and one.
proc reset_case {name} {
    set folder [makeDirectory reset_$name]
    set handle [open [file join $::root rtl iw_qualifier.sv]]
    set text [read $handle]
    close $handle
    set inner [file join $folder iw_qualifier_inner.sv]
    set handle [open $inner w]
    puts -nonewline $handle [string map {"module iw_qualifier " "module iw_qualifier_inner "} $text]
    close $handle
    set wrapper [file join $::root tests cases reset $name.sv]
    set here [pwd]
    cd $::root
    try {
        lassign [icarus::run reset -rtl [list $inner $wrapper] -out $folder] figure value
    } finally {
        cd $here
    }
    return "$figure = $value"
}

test reset-clean {the qualifier as it is: no unknown} -body {
    reset_case clean
} -result {unknowns = 0}

test reset-ready-floats {READY floating for 100 ns: 11 unknowns} -body {
    reset_case ready_floats
} -result {unknowns = 11}

test reset-both {READY floating for 100 ns and CLK unknown for 50 ns: 17 unknowns} -body {
    reset_case both_unknown
} -result {unknowns = 17}

test reset-missing-rtl {a missing source: an error} -body {
    set here [pwd]
    cd $root
    try {
        icarus::run reset -rtl [list nofolder/iw_qualifier.sv] -out [makeDirectory reset_missing]
    } finally {
        cd $here
    }
} -returnCodes error -match glob -result {missing source*}

test reset-broken-source {a source that does not compile: an error} -body {
    set folder [makeDirectory reset_broken]
    set broken [makeFile "module iw_qualifier (input logic clkraw;\nendmodule" broken.sv $folder]
    set here [pwd]
    cd $root
    try {
        icarus::run reset -rtl [list $broken] -out $folder
    } finally {
        cd $here
    }
} -returnCodes error -match glob -result {iverilog failed*}

# The logic bench on a copy of the RTL that releases one edge late: every wake-up fails.
test logic-late-release {a release one CLKRAW edge late is counted} -body {
    set folder [makeDirectory logic_late]
    set handle [open [file join $root rtl iw_qualifier.sv]]
    set text [read $handle]
    close $handle
    set late [string map [list "(count == WIDTH'(EDGES))" "(count == WIDTH'(EDGES + 1))"] $text]
    if {$late eq $text} { error "the count comparison was not found" }
    set copy [makeFile $late iw_qualifier.sv $folder]
    set here [pwd]
    cd $root
    try {
        lassign [icarus::run logic -rtl [list $copy] -out $folder] figure value rest
    } finally {
        cd $here
    }
    list $figure [expr {$value > 0}] [regexp {CLK still held on CLKRAW rise 35 after EN and FIRE} $rest]
} -result {failures 1 1}

cleanupTests
