# Unit tests of the splice in benches/refstart.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches refstart.tcl]

set unit "XMP4a IPTAT pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2"
set other "XMP1 vref1 pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2\nXMN3 pgate cgate VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=2"

test splice-one {one source: its drain moves behind the ammeter} -body {
    lassign [refstart::splice [split ".subckt ref VDD VSS IPTAT\n$other\n$unit\n.ends" \n]] lines cell
    list $cell [lsearch -all -inline -regexp $lines {iptat_meter}]
} -result {ref {{XMP4a iptat_meter pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2} {viptat_meter iptat_meter IPTAT dc 0}}}

test splice-units {sixteen units: every drain moves, one ammeter reads their sum} -body {
    set units {}
    for {set k 0} {$k < 16} {incr k} { lappend units "X$k IPTAT pgate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2" }
    lassign [refstart::splice [split ".subckt ref VDD VSS IPTAT\n$other\n[join $units \n]\n.ends" \n]] lines
    list [llength [lsearch -all -regexp $lines {^X\d+ iptat_meter }]] \
        [llength [lsearch -all -regexp $lines {^viptat_meter }]] \
        [llength [lsearch -all -regexp $lines { IPTAT pgate }]]
} -result {16 1 0}

test splice-none {no pfet on IPTAT: an error} -body {
    refstart::splice [split ".subckt ref VDD VSS IPTAT\n$other\n.ends" \n]
} -returnCodes error -match glob -result {*found none*}

test splice-two-cells {sources in two subcircuits: an error} -body {
    refstart::splice [split ".subckt a VDD IPTAT\n$unit\n.ends\n.subckt b VDD IPTAT\n$unit\n.ends" \n]
} -returnCodes error -match glob -result {*2 subcircuits*}

test splice-nfet {an nfet on IPTAT is not a source} -body {
    refstart::splice [split ".subckt ref VDD VSS IPTAT\nXMD IPTAT IPTAT VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4\n.ends" \n]
} -returnCodes error -match glob -result {*found none*}

cleanupTests
