# Unit tests of the runner itself, on small test folders of its own
package require tcltest
namespace import ::tcltest::*

set runner [file join [file dirname [file normalize [info script]]] all.tcl]
set folder [makeDirectory runner_cases]

# the runner on one test file of the given text; returns its exit status and last line
proc run_on {name text} {
    set cases [file join $::folder $name]
    file delete -force $cases
    file mkdir $cases
    set handle [open [file join $cases case.test] w]
    puts $handle "package require tcltest\nnamespace import ::tcltest::*\n$text\ncleanupTests"
    close $handle
    set status [catch {exec tclsh $::runner -testdir $cases 2>@1} output]
    # exec adds its own line after the output of a child that exits non-zero
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

test runner-passing {a passing file: exit 0 and its count} -body {
    run_on passing {test one {} -body {expr {1 + 1}} -result 2}
} -result {0 {unit: 1 passed, 0 failed}}

test runner-failing {a failing test: non-zero exit} -body {
    run_on failing {test one {} -body {expr {1 + 1}} -result 3}
} -result {1 {unit: 0 passed, 1 failed}}

test runner-broken-file {a file that stops with an error after a passing test: non-zero exit} -body {
    run_on broken {test one {} -body {expr {1 + 1}} -result 2
source no_such_file.tcl}
} -result {1 {unit: 1 passed, 1 failed}}

test runner-empty {a folder whose file holds no test: non-zero exit} -body {
    run_on empty {set nothing 0}
} -result {1 {unit: no test ran}}

removeDirectory runner_cases
cleanupTests
