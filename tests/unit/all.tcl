# Runs every unit test file in this folder; exits non-zero on any failure or file error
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

# runAllTests returns 1 when a file failed to load as well as on a failed test, which the
# counts alone do not show
set broken [runAllTests]
if {$count(Total) == 0} {
    puts "unit: no test ran"
    exit 1
}
if {$broken && $count(Failed) == 0} {
    puts "unit: a test file did not load"
    puts "unit: $count(Passed) passed, 1 failed"
    exit 1
}
puts "unit: $count(Passed) passed, $count(Failed) failed"
exit [expr {$broken || $count(Failed) > 0}]
