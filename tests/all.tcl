set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set dir [expr {$argc > 0 ? [lindex $argv 0] : "tests"}]
set pending [expr {$argc > 1 ? [lindex $argv 1] : "signoff/pending"}]

set passed 0
set failed 0
set missed 0
set problems {}

proc problem {text {count 1}} {
    incr ::failed $count
    lappend ::problems $text
}

# PENDING LIST

# A row that does not parse would drop its case from the run unseen, so it fails.
proc listed_misses {path} {
    if {![file readable $path]} { error "all.tcl: cannot read the pending list $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set misses {}
    foreach line [split $text \n] {
        if {![string match misses:* $line]} continue
        if {[regexp {^misses:([^:\s]+):(\S+)\s+\S} $line -> suite case]} {
            lappend misses [list $suite $case]
        } else {
            problem "garbled row in $path: $line"
        }
    }
    return $misses
}

set misses [listed_misses $pending]

# SUITES

set suites [lsort [glob -nocomplain -directory $dir *.test]]
if {[llength $suites] == 0} { problem "no test suites under $dir" }
set names [lmap path $suites { file rootname [file tail $path] }]

foreach miss $misses {
    lassign $miss suite case
    if {$suite ni $names} { problem "row misses:$suite:$case names no suite $suite under $dir" }
}

# RUN

# Suites run side by side, one per core, each with its own scratch folder under build/tests. nproc
# reports OMP_NUM_THREADS when it is set, and every ngspice run here sets it to 1.
if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
    set cores 1
}
set queue $suites
set outputs [dict create]
set done [dict create]
set running 0
set finished 0

proc start_suites {} {
    while {$::running < $::cores && [llength $::queue]} {
        set ::queue [lassign $::queue path]
        dict set ::outputs $path ""
        if {[catch {open |[list tclsh $path -verbose bps 2>@1] r} channel]} {
            dict set ::outputs $path $channel
            dict set ::done $path 1
            continue
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $path]
        incr ::running
    }
}

proc collect {channel path} {
    dict append ::outputs $path [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    catch {close $channel}
    dict set ::done $path 1
    incr ::running -1
    incr ::finished
    start_suites
}

# VERDICTS

proc judge {path output} {
    set suite [file rootname [file tail $path]]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> - suite_passed skipped suite_failed]} {
        puts "--- $suite: no tcltest summary (the suite did not run to its end)"
        puts $output
        problem "$suite: did not run to its end"
        return
    }

    # cases by outcome
    set failing {}
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] { lappend failing $name }
    set cases $failing
    foreach {- name} [regexp -all -inline -line {^\+\+\+\+ (\S+) (?:PASSED|SKIPPED)} $output] { lappend cases $name }
    set before $::failed
    if {[llength $cases] != $suite_passed + $skipped + $suite_failed} {
        problem "$suite: the summary counts [expr {$suite_passed + $skipped + $suite_failed}] cases, the report names [llength $cases]"
    }

    # failures against the listed misses
    set listed {}
    foreach miss $::misses {
        if {[lindex $miss 0] eq $suite} { lappend listed [lindex $miss 1] }
    }
    foreach name $failing {
        if {$name in $listed} { incr ::missed } else { problem "$suite: $name failed" }
    }
    foreach name $listed {
        if {$name ni $cases} {
            problem "$suite: row misses:$suite:$name names no case of the suite"
        } elseif {$name ni $failing} {
            problem "$suite: $name is listed as a miss but did not fail (remove its row)"
        }
    }
    if {$skipped > 0} { problem "$suite: $skipped skipped" $skipped }

    incr ::passed $suite_passed
    puts [format "%-14s %3d passed %3d failed %3d skipped" $suite $suite_passed $suite_failed $skipped]
    if {$::failed > $before} { puts [join [lsearch -all -inline -not -regexp [split $output \n] {^\+\+\+\+ \S+ PASSED}] \n] }
}

# Each suite is judged in the order of the list once it has finished, so the output does not
# depend on which suite ends first.
start_suites
foreach path $suites {
    while {![dict exists $done $path]} { vwait finished }
    judge $path [dict get $outputs $path]
}

# SUMMARY

foreach text $problems { puts "problem: $text" }
puts "listed misses (failing cases that stay in, rows in $pending): $missed"
puts "$passed passed, $failed failed"
file mkdir build
set handle [open build/tests-summary.txt w]
puts $handle "$passed passed, $failed failed"
close $handle
exit [expr {$failed > 0}]
