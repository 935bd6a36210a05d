package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source study/results.tcl
source tests/needs.tcl
needs "study build/study/split.md" {build/study/coc.md build/study/coc_tt.csv build/study/coc_ss.csv build/study/decisions.tsv build/study/split.md}
set cases tests/cases/results
set scratch build/tests/results
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set report [sim::read_text $cases/report.md]

# the case report with one string replaced
proc changed {from to} {
    if {[string first $from $::report] < 0} { error "no '$from' in the case report" }
    write changed.md [string map [list $from $to] $::report]
}

# copies of the committed reports in FOLDER, each header naming the run RUN
proc copies {folder run} {
    file delete -force [file join $::scratch $folder]
    file mkdir [file join $::scratch $folder]
    foreach name $::results::reports {
        set text [sim::read_text [file join results $name]]
        set text [regsub {at commit [0-9a-f]+( with uncommitted changes)?} $text "at commit $run"]
        set text [regsub {\(run named in [^)]*\)} $text {(run named in coc.md beside it)}]
        write [file join $folder $name] $text
    }
    return [file join $::scratch $folder]
}

# a copied report with one string replaced
proc edit {path from to} {
    set text [sim::read_text $path]
    if {[string first $from $text] < 0} { error "no '$from' in $path" }
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
}

# A copied report with the first match of PATTERN changed by regsub. The edits find their figure
# by pattern, so they still apply after the committed reports are made again.
proc edit_match {path pattern replacement} {
    set text [sim::read_text $path]
    if {![regsub -line $pattern $text $replacement text]} { error "no match of $pattern in $path" }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the expected delay at tt of the split's run table, times FACTOR
proc scale_run_delay {path factor} {
    set pattern {^(\| tt \| \d+ \| )([0-9.]+)( \|)}
    if {![regexp -line $pattern [sim::read_text $path] -> - delay]} { error "no run row at tt in $path" }
    set scaled [format %.6g [expr {$delay * $factor}]]
    edit_match $path $pattern "\\1$scaled\\3"
    return [list $scaled $delay]
}

# FIGURES AND TEXT

test results-1.1 {a figure inside a name is text, and a signed, exponent or zero-led figure is read as decimal} -body {
    results::tokens "pts_inv_std M1 of nfet_01v8 at -24.00 and +1e-15, 6.423e+05, 08, 2 x 0.52 um"
} -result {{pts_inv_std M1 of nfet_01v8 at # and #, #, #, # x # um} {-24.00 +1e-15 6.423e+05 08 2 0.52}}

test results-1.2 {the same report gives no difference} -body {
    results::compare_file $cases/report.md $cases/report.md
} -result {}

test results-1.3 {another commit, wall time column and wall time line give no difference} -body {
    set text [string map {0123abc 4567def "| 12.3 |" "| 99.9 |" "24.3 s" "31.0 s"} $report]
    results::compare_file [write runs.md $text] $cases/report.md
} -result {}

test results-1.4 {a figure just over 0.5% above the committed one fails} -body {
    results::compare_file [changed "| 1.000 |" "| 1.0051 |"] $cases/report.md
} -result {{report.md: line 9 has 1.0051 where the committed line 9 has 1.000}}

test results-1.5 {a figure just over 0.5% below the committed one fails} -body {
    results::compare_file [changed "| 1.000 |" "| 0.9949 |"] $cases/report.md
} -result {{report.md: line 9 has 0.9949 where the committed line 9 has 1.000}}

test results-1.6 {figures just inside 0.5% on either side pass, negative and exponent ones too} -body {
    list [results::compare_file [changed "| 1.000 |" "| 1.0049 |"] $cases/report.md] \
        [results::compare_file [changed "| 1.000 |" "| 0.9951 |"] $cases/report.md] \
        [results::compare_file [changed "| -24.00 |" "| -24.119 |"] $cases/report.md] \
        [results::compare_file [changed "6.423e+05" "6.391e+05"] $cases/report.md]
} -result {{} {} {} {}}

test results-1.7 {a negative or exponent figure just past 0.5% fails} -body {
    list [llength [results::compare_file [changed "| -24.00 |" "| -24.121 |"] $cases/report.md]] \
        [llength [results::compare_file [changed "6.423e+05" "6.390e+05"] $cases/report.md]] \
        [llength [results::compare_file [changed "| -24.00 |" "| +24.00 |"] $cases/report.md]]
} -result {1 1 1}

test results-1.8 {changed text fails} -body {
    results::compare_file [changed "| M1 | 1.000 | unsplit |" "| M1 | 1.000 | split |"] $cases/report.md
} -result {{report.md: line 9 reads '| pts_inv_std | M1 | # | split | - |', the committed line 9 '| pts_inv_std | M1 | # | unsplit | - |'}}

test results-1.9 {a garbled figure fails} -body {
    llength [results::compare_file [changed "| 1.000 |" "| 1.0.00 |"] $cases/report.md]
} -result 1

test results-1.10 {a line missing from the build's report or added to it fails} -body {
    set shorter [changed "| pts_inv_ppts | M2 | 6.423e+05 | split | 0.8 |\n" ""]
    list [results::compare_file $shorter $cases/report.md] [results::compare_file $cases/report.md $shorter]
} -result {{{report.md: line 11 reads '', the committed line 11 '| pts_inv_ppts | M2 | # | split | - |'} {report.md: line 14 of the committed report is missing from the build's}} {{changed.md: line 11 reads '| pts_inv_ppts | M2 | # | split | - |', the committed line 11 ''} {changed.md: line 14 of the build's report is not in the committed one}}}

test results-1.11 {a table row with a cell fewer than its header fails} -body {
    results::compare_file [changed "| pts_inv_std | M2 |" "| pts_inv_std |"] $cases/report.md
} -returnCodes error -match glob -result {*changed.md line 10 has 4 cells, its table 5*}

test results-1.12 {a missing build report fails} -body {
    results::compare_file [file join $scratch never.md] $cases/report.md
} -returnCodes error -match glob -result {*cannot read*never.md*}

# THE STUDY'S REPORTS

test results-2.1 {copies of the committed reports compare equal to them} -body {
    results::compare [copies same 0123abc] results
} -result {}

test results-2.2 {a missing build report fails} -body {
    set folder [copies missing 0123abc]
    file delete [file join $folder decisions.tsv]
    results::compare $folder results
} -returnCodes error -match glob -result {*cannot read *missing/decisions.tsv}

test results-2.3 {a table line with a field dropped fails} -body {
    set folder [copies garbled 0123abc]
    edit_match [file join $folder coc_tt.csv] {^(nfet_01v8,[^,]+,)[^,]+,} {\1}
    results::compare $folder results
} -returnCodes error -match glob -result {*coc_tt.csv line * has 6 fields, the header 7*}

test results-2.4 {a figure of the split report just past 0.5% on either side fails} -body {
    set out {}
    foreach factor {1.0051 0.9949} {
        set folder [copies delay 0123abc]
        lassign [scale_run_delay [file join $folder split.md] $factor] scaled delay
        set differences [regsub -all {line \d+} [results::compare $folder results] {line N}]
        lappend out [expr {$differences eq [list "split.md: line N has $scaled where the committed line N has $delay"]}]
    }
    set out
} -result {1 1}

test results-2.5 {a garbled split row fails} -body {
    set folder [copies split_row 0123abc]
    edit_match [file join $folder split.md] {^(\| pts_inv_std \| M1 \| \w+ \| \d+)\.} {\1..}
    results::compare $folder results
} -returnCodes error -match glob -result {*split.md*garbled*}

# PUBLISHING

test results-3.1 {each report names its run, and a table the run of coc.md beside it} -body {
    set folder [copies runs 0123abc]
    edit [file join $folder split.md] "at commit 0123abc" "at commit 0123abc with uncommitted changes"
    lmap name $results::reports { results::run_of [file join $folder $name] }
} -result {0123abc 0123abc 0123abc 0123abc {0123abc with uncommitted changes}}

test results-3.2 {reports of the clean commit are copied whole} -body {
    set from [copies from_good 0123abc]
    set to [file join $scratch to_good]
    file mkdir $to
    file copy -force results/decisions.tsv $to
    results::publish $from $to 0123abc
    lmap name $results::reports { expr {[sim::read_text [file join $from $name]] eq [sim::read_text [file join $to $name]]} }
} -result {1 1 1 1 1}

# Each bad case must leave the committed decisions as they were and add no file.
proc publish_fails {from} {
    set to [file join $::scratch to_[file tail $from]]
    file delete -force $to
    file mkdir $to
    file copy -force results/decisions.tsv $to
    set code [catch {results::publish $from $to 0123abc} message]
    list $code $message [lsort [glob -tails -directory $to *]] \
        [expr {[sim::read_text [file join $to decisions.tsv]] eq [sim::read_text results/decisions.tsv]}]
}

test results-3.3 {a report of another commit is not published} -body {
    set from [copies other 0123abc]
    edit [file join $from split.md] "at commit 0123abc" "at commit 4567def"
    publish_fails $from
} -match glob -result {1 {*split.md names the run at commit 4567def, not 0123abc*} decisions.tsv 1}

test results-3.4 {a report of a tree with uncommitted changes is not published} -body {
    set from [copies dirty 0123abc]
    edit [file join $from coc.md] "at commit 0123abc" "at commit 0123abc with uncommitted changes"
    publish_fails $from
} -match glob -result {1 {*coc.md names the run at commit 0123abc with uncommitted changes, not 0123abc*} decisions.tsv 1}

test results-3.5 {nothing is published from a tree with uncommitted changes} -body {
    set from [copies tree 0123abc]
    list [catch {results::publish $from [file join $scratch to_tree] "0123abc with uncommitted changes"} message] $message \
        [file exists [file join $scratch to_tree]]
} -match glob -result {1 {*uncommitted changes*} 0}

test results-3.6 {a table that does not point at its run is not published} -body {
    set from [copies table 0123abc]
    edit [file join $from coc_ss.csv] "(run named in coc.md beside it)" "(run named elsewhere)"
    publish_fails $from
} -match glob -result {1 {*coc_ss.csv does not say that coc.md beside it names its run*} decisions.tsv 1}

test results-3.7 {a missing or garbled report is not published} -body {
    set from [copies absent 0123abc]
    file delete [file join $from split.md]
    set missing [publish_fails $from]
    set from [copies bad 0123abc]
    edit [file join $from decisions.tsv] "\tkeep\t" "\tkept\t"
    list $missing [publish_fails $from]
} -match glob -result {{1 {*cannot read*absent/split.md} decisions.tsv 1} {1 {*neither split nor keep*} decisions.tsv 1}}

# BUILD AGAINST COMMITTED

# One case per report, so that a report that moved is named by its case.
set built build/study

test results-4.1 {every report of the build reads, the split against the committed decisions} -body {
    results::check_files $built [split::read_decisions results/decisions.tsv]
} -result {}

set number 1
foreach name $results::reports {
    test results-4.[incr number] "the build's $name is within 0.5% of the committed one" -body {
        results::compare_file [file join $built $name] [file join results $name]
    } -result {}
}

# RECIPES

# recipe lines that name a path under results/
proc results_writes {text} {
    lsearch -all -inline -regexp [split $text \n] {(^|[\s>=:'"])results/}
}

test results-5.1 {the build, the study and the test run's ring report name no path under results/ in their recipes} -body {
    set bad {}
    foreach target {all study split plots views {rings-report RINGS_OUT=build/rings}} {
        set text [exec make -n -B --no-print-directory {*}$target 2>@1]
        foreach hit [results_writes $text] { lappend bad "$target: $hit" }
    }
    set bad
} -result {}

test results-5.2 {the finder sees a path under results/ (a case that must be caught)} -body {
    results_writes "tclsh study/split/split.tcl\ncp build/study/coc.md results/\ntclsh a.tcl -out results/x.md\necho build/results/x"
} -result {{cp build/study/coc.md results/} {tclsh a.tcl -out results/x.md}}

cleanupTests
