package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases design_review]

namespace eval ::review {
    variable python /usr/bin/python3   ;# Debian's, with python3-docutils; the python on PATH may lack it
    variable columns {Finding {Failing case} Severity {Fix or reason for none} {Covered by}}
    variable severities {high medium low}
    variable findings {O1 O2 O3 O4 O5 L1 L2 L3 L4 L5 B1 B2 B3 B4 B5 R1 R2 R3 R4 R5 T1 T2 T3 T4 T5 K1 C1 C2 C3 C4 C5 C6 C7 C8 U1 U2 U3 U4 U5 M1}
}

# PARSER
# Warnings halt the parse, so a table docutils has to repair is a failure. Literals keep their
# backquotes in the cell text because the coverage column names tests and pending rows that way.
set ::review::parser {
import sys
import docutils.core
from docutils import nodes
from docutils.utils import SystemMessage

path = sys.argv[1]
with open(path, encoding="utf-8") as handle:
    text = handle.read()
try:
    tree = docutils.core.publish_doctree(text, source_path=path, settings_overrides={
        "halt_level": 2, "report_level": 2, "file_insertion_enabled": False, "raw_enabled": False})
except SystemMessage as error:
    sys.exit("%s does not parse: %s" % (path, error))

def cell_text(entry):
    parts = []
    def walk(node):
        if isinstance(node, nodes.literal):
            parts.append("``" + node.astext() + "``")
        elif isinstance(node, nodes.Text):
            parts.append(str(node))
        else:
            for child in node.children:
                walk(child)
            parts.append(" ")
    walk(entry)
    return " ".join("".join(parts).split())

tables = list(tree.findall(nodes.table))
if len(tables) != 1:
    sys.exit("%s holds %d tables, not one" % (path, len(tables)))
sys.stdout.reconfigure(encoding="utf-8")
for part, tag in ((nodes.thead, "head"), (nodes.tbody, "row")):
    for group in tables[0].findall(part):
        for row in group.findall(nodes.row):
            print("\t".join([tag] + [cell_text(entry) for entry in row.findall(nodes.entry)]))
}

# READING
# The table as a dict: header (its cells) and rows (a list of cell lists).
proc ::review::table {path} {
    variable python
    variable parser
    if {![file readable $path]} { error "review: cannot read $path" }
    set channel [open |[list {*}$python -c $parser $path 2>@1] r]
    fconfigure $channel -encoding utf-8
    set output [read $channel]
    if {[catch {close $channel} message]} { error "review: $path: [string trim $output] ($message)" }

    set header {}
    set rows {}
    foreach line [split [string trimright $output \n] \n] {
        set fields [split $line \t]
        switch -- [lindex $fields 0] {
            head {
                if {$header ne {}} { error "review: $path has more than one header row" }
                set header [lrange $fields 1 end]
            }
            row { lappend rows [lrange $fields 1 end] }
            default { error "review: $path: the parser printed '$line'" }
        }
    }
    if {$header eq {}} { error "review: $path has no header row" }
    return [dict create header $header rows $rows]
}

# Test ids of the suites: the first word after 'test' at the start of a line.
proc ::review::test_ids {directory} {
    set ids {}
    set suites [glob -nocomplain -directory $directory *.test]
    if {$suites eq {}} { error "review: no suites under $directory" }
    foreach suite $suites {
        set channel [open $suite r]
        set text [read $channel]
        close $channel
        foreach {- id} [regexp -all -inline -line {^\s*test\s+(\S+)} $text] { dict set ids $id 1 }
    }
    return [dict keys $ids]
}

proc ::review::pending_rows {path} {
    if {![file readable $path]} { error "review: cannot read the pending list $path" }
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend rows [lindex [regexp -inline {^\S+} $line] 0]
    }
    close $channel
    return $rows
}

# CHECK
# Returns the ids in table order, or fails with every problem found.
proc ::review::check {path tests pending} {
    variable columns
    variable severities
    variable findings
    set table [table $path]
    set known_tests [test_ids $tests]
    set known_rows [pending_rows $pending]
    set problems {}

    if {[dict get $table header] ne $columns} {
        lappend problems "the header is '[join [dict get $table header] {|}]', not '[join $columns {|}]'"
    }

    set ids {}
    foreach row [dict get $table rows] {
        if {[llength $row] != [llength $columns]} {
            lappend problems "a row has [llength $row] cells: [lindex $row 0]"
            continue
        }
        lassign $row id failing severity fix covered
        lappend ids $id
        foreach cell $row name $columns {
            if {$cell eq ""} { lappend problems "$id: no $name" }
        }
        if {$id ni $findings} { lappend problems "'$id' is no finding of the review" }
        if {$severity ni $severities} { lappend problems "$id: severity '$severity' is not high, medium or low" }

        # test ids look like suite-1.2, pending rows like brief:cell:NAME
        regsub -all {``[^`]+``} $covered {} bare
        foreach word [regexp -all -inline {\m[a-z][a-z0-9_]*-[0-9]+\.[0-9]+\M} $bare] {
            lappend problems "$id: test '$word' is not written as a literal"
        }
        foreach {- literal} [regexp -all -inline {``([^`]+)``} $covered] {
            if {[regexp {^[a-z][a-z0-9_]*-[A-Za-z0-9_.-]+$} $literal] && $literal ni $known_tests} {
                lappend problems "$id: no test '$literal' in $tests"
            }
            if {[regexp {^(pts|brief|misses):\S+$} $literal] && $literal ni $known_rows} {
                lappend problems "$id: no row '$literal' in $pending"
            }
        }
    }

    foreach id $findings {
        set count [llength [lsearch -all -exact $ids $id]]
        if {$count == 0} { lappend problems "$id is missing" }
        if {$count > 1} { lappend problems "$id appears $count times" }
    }
    if {$problems ne {}} { error "review: $path: [join $problems {; }]" }
    return $ids
}

# THE PROJECT'S TABLE

set review [file join $root doc design_review.rst]
set suites [file join $root tests]
set pending [file join $root signoff pending]

test design_review-1.1 {the review table holds every finding once, in the review's order} -body {
    ::review::check $review $suites $pending
} -result $::review::findings

test design_review-1.2 {the header has exactly the five columns} -body {
    dict get [::review::table $review] header
} -result $::review::columns

test design_review-1.3 {every severity is high, medium or low} -body {
    set bad {}
    foreach row [dict get [::review::table $review] rows] {
        if {[lindex $row 2] ni $::review::severities} { lappend bad [lindex $row 0] }
    }
    set bad
} -result {}

# CASES
# Each case is the good table with one fault, judged against its own suite and pending list.

set fixture_tests [file join $cases suites]
set fixture_pending [file join $cases pending]

test design_review-2.1 {the good case passes} -body {
    llength [::review::check [file join $cases good.rst] $fixture_tests $fixture_pending]
} -result 40

test design_review-2.2 {a table docutils cannot parse fails} -body {
    ::review::check [file join $cases garbled.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {*garbled.rst does not parse*}

test design_review-2.3 {a table missing one finding fails} -body {
    ::review::check [file join $cases missing_id.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {*K1 is missing*}

test design_review-2.4 {a finding twice fails} -body {
    ::review::check [file join $cases twice.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {*R3 appears 2 times*}

test design_review-2.5 {an id that is no finding fails} -body {
    ::review::check [file join $cases extra_id.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {*'O6' is no finding of the review*}

test design_review-2.6 {a severity outside the three fails} -body {
    ::review::check [file join $cases severity.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {*L2: severity 'critical' is not high, medium or low*}

test design_review-2.7 {a test that no suite holds fails} -body {
    ::review::check [file join $cases no_test.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {*B3: no test 'fixture-9.9' in*}

test design_review-2.8 {a pending row that the list does not hold fails} -body {
    ::review::check [file join $cases no_pending.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {*T5: no row 'brief:cell:pts_nokit' in*}

test design_review-2.9 {a header of four columns fails} -body {
    ::review::check [file join $cases four_columns.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {*the header is 'Finding|Failing case|Severity|Covered by'*}

test design_review-2.10 {an empty cell fails} -body {
    ::review::check [file join $cases empty_cell.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {*O3: no Fix or reason for none*}

test design_review-2.11 {a missing file fails} -body {
    ::review::check [file join $cases no_such.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {review: cannot read *no_such.rst}

test design_review-2.12 {a missing python fails, never skips} -setup {
    set saved $::review::python
    set ::review::python [file join $cases no_such_python3]
} -body {
    ::review::table [file join $cases good.rst]
} -cleanup {
    set ::review::python $saved
} -returnCodes error -match glob -result {*no_such_python3*}

# Without its site packages Debian's python has no docutils.
test design_review-2.13 {a python without docutils fails, never skips} -setup {
    set saved $::review::python
    set ::review::python [list {*}$saved -S]
} -body {
    ::review::table [file join $cases good.rst]
} -cleanup {
    set ::review::python $saved
} -returnCodes error -match glob -result {*No module named 'docutils'*}

test design_review-2.14 {a file without a table fails} -body {
    ::review::check [file join $cases no_table.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {*holds 0 tables, not one*}

test design_review-2.15 {a missing pending list fails} -body {
    ::review::check [file join $cases good.rst] $fixture_tests [file join $cases no_such_pending]
} -returnCodes error -match glob -result {review: cannot read the pending list *}

test design_review-2.16 {a test id outside a literal fails} -body {
    ::review::check [file join $cases bare_test.rst] $fixture_tests $fixture_pending
} -returnCodes error -match glob -result {*R1: test 'fixture-1.2' is not written as a literal*}

cleanupTests
