package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cases tests/cases/runner
set count 0

# exit code and closing line of all.tcl on the named suites
proc run_on {suites pending} {
    set dir build/tests/runner/[incr ::count]
    file delete -force $dir
    file mkdir $dir
    foreach suite $suites { file copy $::cases/$suite.test $dir }
    set code [catch {exec tclsh tests/all.tcl $dir $::cases/$pending 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    set ::lines $lines
    set ::problems [lsearch -all -inline -glob $lines "problem: *"]
    return [list [expr {$code ? 1 : 0}] [lindex $lines end]]
}

# OUTCOMES

test runner-1.1 {a passing suite passes} -body {
    run_on {pass} empty.pending
} -result {0 {1 passed, 0 failed}}

test runner-1.2 {a failing case that is listed as a miss does not fail the run} -body {
    run_on {listed} listed.pending
} -result {0 {0 passed, 0 failed}}

test runner-1.3 {a failing case that is not listed fails the run} -body {
    run_on {unlisted pass} empty.pending
} -result {1 {1 passed, 1 failed}}

test runner-1.4 {a listed miss that passes fails the run} -body {
    run_on {listed pass} passing.pending
} -result {1 {1 passed, 1 failed}}

test runner-1.5 {a skipped case fails the run} -body {
    run_on {skipped} empty.pending
} -result {1 {0 passed, 1 failed}}

test runner-1.6 {a suite that stops before its summary fails the run} -body {
    run_on {crash pass} empty.pending
} -result {1 {1 passed, 1 failed}}

test runner-1.7 {no suite at all fails the run} -body {
    run_on {} empty.pending
} -result {1 {0 passed, 1 failed}}

test runner-1.8 {a missing pending list fails the run} -body {
    lindex [run_on {pass} none.pending] 0
} -result 1

test runner-1.9 {suites are reported in their order, though late.test ends after pass.test} -body {
    list {*}[run_on {late pass crash} empty.pending] [lsearch -all -inline -regexp $lines {^(late|pass|--- crash)}]
} -match glob -result {1 {2 passed, 1 failed} {{--- crash: no tcltest summary*} {late * 1 passed*} {pass * 1 passed*}}}

# PENDING ROWS

test runner-2.1 {a row that names no suite fails the run} -body {
    list {*}[run_on {pass} ghost.pending] $problems
} -match glob -result {1 {1 passed, 1 failed} {{problem: row misses:ghost:ghost-1 names no suite ghost under *}}}

test runner-2.2 {a row that names no case of its suite fails the run} -body {
    list {*}[run_on {pass} unknown_case.pending] $problems
} -result {1 {1 passed, 1 failed} {{problem: pass: row misses:pass:pass-9 names no case of the suite}}}

test runner-2.3 {a row without its reason fails the run, and its case is not excused} -body {
    list {*}[run_on {listed} garbled.pending] [llength $problems]
} -result {1 {0 passed, 2 failed} 2}

cleanupTests
