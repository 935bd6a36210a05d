# Runs every tcltest suite DIR/*.test in its own tclsh and closes with 'N passed, N failed'.
# A failing case listed in the pending list as misses:SUITE:CASE stays in and does not fail the run;
# a listed miss that passes fails the run, so that its row is removed. A skipped case fails the run:
# nothing but the pending list may be skipped. A suite that does not reach its summary fails.
# Usage: tclsh tests/all.tcl ?DIR? ?PENDING?   (defaults: tests, signoff/pending)
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set dir [expr {$argc > 0 ? [lindex $argv 0] : "tests"}]
set pending [expr {$argc > 1 ? [lindex $argv 1] : "signoff/pending"}]

proc listed_misses {path} {
    if {![file readable $path]} { error "all.tcl: cannot read the pending list $path" }
    set misses {}
    set f [open $path r]
    foreach line [split [read $f] \n] {
        if {[regexp {^misses:([^:\s]+):(\S+)\s} $line -> suite case]} { lappend misses [list $suite $case] }
    }
    close $f
    return $misses
}

set misses [listed_misses $pending]
set suites [lsort [glob -nocomplain -directory $dir *.test]]
set passed 0
set failed 0
set missed 0
set problems {}
if {[llength $suites] == 0} { incr failed; lappend problems "no test suites under $dir" }
foreach path $suites {
    set suite [file rootname [file tail $path]]
    catch {exec tclsh $path 2>@1} out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        puts "--- $suite: no tcltest summary (the suite did not run to its end)"
        puts $out
        incr failed
        lappend problems "$suite: did not run to its end"
        continue
    }
    set failing {}
    foreach {- n} [regexp -all -inline -line {^==== (\S+) FAILED} $out] { lappend failing $n }
    set listed {}
    foreach m $misses { if {[lindex $m 0] eq $suite} { lappend listed [lindex $m 1] } }
    set unlisted 0
    foreach n $failing {
        if {$n in $listed} { incr missed } else { incr failed; incr unlisted; lappend problems "$suite: $n failed" }
    }
    foreach n $listed {
        if {$n ni $failing} { incr failed; lappend problems "$suite: $n is listed as a miss but did not fail (remove its row)" }
    }
    if {$s > 0} { incr failed $s; lappend problems "$suite: $s skipped" }
    incr passed $p
    puts [format "%-14s %3d passed %3d failed %3d skipped" $suite $p $fl $s]
    if {$unlisted > 0 || $s > 0} { puts $out }
}
foreach p $problems { puts "problem: $p" }
puts "listed misses (failing cases that stay in, rows in $pending): $missed"
puts "$passed passed, $failed failed"
file mkdir build
set f [open build/tests-summary.txt w]; puts $f "$passed passed, $failed failed"; close $f
exit [expr {$failed > 0}]
