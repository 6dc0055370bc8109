# Unit tests of the splice and the start-up timing in benches/refstart.tcl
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

# start-up timing: tables sampled every 10 ns, built from a command for each column

proc table {stop supply en fire iptat} {
    set columns [dict create time {} supply {} en_level {} fire_level {} iptat {}]
    for {set step 0} {$step * 10e-9 <= $stop + 1e-12} {incr step} {
        set t [expr {$step * 10e-9}]
        dict lappend columns time $t
        foreach name {supply en_level fire_level iptat} command [list $supply $en $fire $iptat] {
            dict lappend columns $name [apply [list t $command] $t]
        }
    }
    return $columns
}

set flat {expr {1.8}}
set enable {expr {$t < 1e-6 ? 0.0 : 1.8}}
set fire {expr {$t < 6e-6 ? 0.0 : 1.8}}
# IPTAT settles at 2.5 us, its driver blips 8% just before FIRE, and FIRE's step loads it
set current {expr {$t < 2.5e-6 ? 0.0 : ($t > 5.975e-6 && $t < 5.985e-6 ? 10.8e-6 : ($t >= 6e-6 && $t < 6.5e-6 ? 15e-6 : 10e-6))}}

test start-known {enable on a flat supply: EN crosses half at 0.995 us and the last sample outside 5% is at 2.49 us} -body {
    lassign [refstart::start_time [table 17e-6 $flat $enable $fire $current]] start settled
    list [format %.3f $start] [format %.3f $settled]
} -result {1.495 10.000}

test start-late {a reference 20% low until 5.9 us gives 4.895 us} -body {
    set late {expr {$t < 5.9e-6 ? 8e-6 : ($t >= 6e-6 && $t < 6.5e-6 ? 15e-6 : 10e-6)}}
    format %.3f [lindex [refstart::start_time [table 17e-6 $flat $enable $fire $late]] 0]
} -result 4.895

test start-fire-in-ramp {FIRE high for a moment during a 1 us supply ramp does not end the timing} -body {
    set ramp {expr {$t < 0.2e-6 ? 0.0 : ($t < 1.2e-6 ? 1.8 * ($t - 0.2e-6) / 1e-6 : 1.8)}}
    set follow {expr {$t < 0.2e-6 ? 0.0 : ($t < 1.2e-6 ? 1.8 * ($t - 0.2e-6) / 1e-6 : 1.8)}}
    set early {expr {($t > 0.8e-6 && $t < 1.0e-6) || $t >= 6e-6 ? 1.8 : 0.0}}
    set settles {expr {$t < 3e-6 ? 2e-6 : 10e-6}}
    # t0 is the supply at 1.62 V, 1.1 us; the last sample outside is at 2.99 us
    format %.3f [lindex [refstart::start_time [table 17e-6 $ramp $follow $early $settles]] 0]
} -result 1.890

test start-settled-early {a reference settled before t0 gives 0} -body {
    set always {expr {$t >= 6e-6 && $t < 6.5e-6 ? 15e-6 : 10e-6}}
    lindex [refstart::start_time [table 17e-6 $flat $enable $fire $always]] 0
} -result 0.0

test start-zero-state {a reference in its zero state: an error} -body {
    refstart::start_time [table 17e-6 $flat $enable $fire {expr {1e-7}}]
} -returnCodes error -match glob -result {*zero state*}

test start-no-enable {EN never rises: an error} -body {
    refstart::start_time [table 17e-6 $flat {expr {0.0}} $fire $current]
} -returnCodes error -match glob -result {EN never rises}

test start-short-run {a run ending within 2 us of t0: an error} -body {
    refstart::start_time [table 2.5e-6 $flat $enable $fire $current]
} -returnCodes error -match glob -result {*within 2 us*}

test start-missing-column {a table without IPTAT: an error} -body {
    set columns [table 17e-6 $flat $enable $fire $current]
    refstart::start_time [dict remove $columns iptat]
} -returnCodes error -match glob -result {*no column iptat*}

cleanupTests
