# Runs every unit test file in this folder; exits non-zero on any failure
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
array set count {Total 0 Passed 0 Failed 0 Skipped 0}
# the last call is the summary of all files
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Total Passed Failed Skipped} {
        set ::count($key) $numTests($key)
    }
}
runAllTests
if {$count(Total) == 0} {
    puts "unit: no test ran"
    exit 1
}
puts "unit: $count(Passed) passed, $count(Failed) failed"
exit [expr {$count(Failed) > 0}]
