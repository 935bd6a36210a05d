package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# recipe lines that write into a committed view folder
proc view_writes {text} {
    set hits {}
    foreach line [split $text \n] {
        if {[regexp {(^|[\s>=:'"])(liberty|lef|verilog)/} $line]} { lappend hits $line }
    }
    return $hits
}

proc dry_run {target} {
    exec make -n -B --no-print-directory $target 2>@1
}

# WRITERS OF THE COMMITTED VIEWS

# Only `make views` may write liberty/, lef/ and verilog/. A build that wrote them would leave
# signoff's [[rebuilt]] comparing a file with itself, and a fault's build could re-characterise
# the faulty cell.
test views-1.1 {no target but views names a committed view folder in its recipes} -body {
    set bad {}
    foreach target {all schematics layouts extracted lib lef verilog study drawn-core char-core} {
        foreach hit [view_writes [dry_run $target]] { lappend bad "$target: $hit" }
    }
    set bad
} -result {}

test views-1.2 {views copies into all three committed folders} -body {
    set hits [view_writes [dry_run views]]
    list [expr {[lsearch -regexp $hits {cp .* liberty/$}] >= 0}] \
         [expr {[lsearch -regexp $hits {cp .* lef/$}] >= 0}] \
         [expr {[lsearch -regexp $hits {cp .* verilog/$}] >= 0}]
} -result {1 1 1}

test views-1.3 {the finder sees a write into a view folder (a case that must be caught)} -body {
    view_writes "tclsh char/liberty.tcl tt\ncp build/lib/pts_tt.lib liberty/\necho x > lef/a.lef\ncp a build/verilog/"
} -result {{cp build/lib/pts_tt.lib liberty/} {echo x > lef/a.lef}}

cleanupTests
