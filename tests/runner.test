# Tests of the own-test runner tests/all.tcl on small suites under tests/cases/runner/.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cases tests/cases/runner

# Run all.tcl on the named suites with the given pending list; return {exit-code closing-line}.
proc run_on {suites pending} {
    set d build/tests/runner/[incr ::n]
    file delete -force $d
    file mkdir $d
    foreach s $suites { file copy $::cases/$s.test $d }
    set rc [catch {exec tclsh tests/all.tcl $d $pending 2>@1} out]
    set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    set last [lindex $lines end]
    return [list [expr {$rc ? 1 : 0}] $last]
}

set empty build/tests/runner/empty.pending
file mkdir [file dirname $empty]
set f [open $empty w]; puts $f "# nothing pending"; close $f

test runner-1.1 {a passing suite passes} -body {
    run_on {pass} $empty
} -result {0 {1 passed, 0 failed}}

set listed build/tests/runner/listed.pending
set f [open $listed w]; puts $f "misses:listed:listed-1   fails on purpose"; close $f

test runner-1.2 {a failing case that is listed as a miss does not fail the run} -body {
    run_on {listed} $listed
} -result {0 {0 passed, 0 failed}}

test runner-1.3 {a failing case that is not listed fails the run} -body {
    run_on {unlisted pass} $empty
} -result {1 {1 passed, 1 failed}}

test runner-1.4 {a listed miss that passes fails the run} -body {
    run_on {pass} $cases/pending
} -result {1 {1 passed, 1 failed}}

test runner-1.5 {a skipped case fails the run} -body {
    run_on {skipped} $empty
} -result {1 {0 passed, 1 failed}}

test runner-1.6 {a suite that stops before its summary fails the run} -body {
    run_on {crash pass} $empty
} -result {1 {1 passed, 1 failed}}

test runner-1.7 {no suite at all fails the run} -body {
    run_on {} $empty
} -result {1 {0 passed, 1 failed}}

test runner-1.8 {a missing pending list fails the run} -body {
    lindex [run_on {pass} build/tests/runner/none.pending] 0
} -result 1

cleanupTests
