# Only `make views` writes the committed views liberty/, lef/ and verilog/ (design review O1):
# otherwise signoff's [[rebuilt]] would compare a file with itself and a fault's build could
# re-characterise a faulty cell.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Lines of a recipe that name a committed view folder as a place to write.
proc view_writes {text} {
    set hits {}
    foreach line [split $text \n] {
        if {[regexp {(^|[\s>=:'"])(liberty|lef|verilog)/} $line]} { lappend hits $line }
    }
    return $hits
}

proc dry {target} {
    exec make -n -B --no-print-directory $target 2>@1
}

test views-1.1 {no target but views names a committed view folder in its recipes} -body {
    set bad {}
    foreach t {all schematics layouts extracted lib lef verilog study drawn-core char-core} {
        foreach h [view_writes [dry $t]] { lappend bad "$t: $h" }
    }
    set bad
} -result {}

test views-1.2 {views copies into all three committed folders} -body {
    set h [view_writes [dry views]]
    list [expr {[lsearch -regexp $h {cp .* liberty/$}] >= 0}] \
         [expr {[lsearch -regexp $h {cp .* lef/$}] >= 0}] \
         [expr {[lsearch -regexp $h {cp .* verilog/$}] >= 0}]
} -result {1 1 1}

test views-1.3 {the finder sees a write into a view folder (a case that must be caught)} -body {
    view_writes "tclsh char/liberty.tcl tt\ncp build/lib/pts_tt.lib liberty/\necho x > lef/a.lef\ncp a build/verilog/"
} -result {{cp build/lib/pts_tt.lib liberty/} {echo x > lef/a.lef}}

test views-1.4 {after the build, the committed views equal the commit (nothing wrote them)} -body {
    exec git status --porcelain --untracked-files=all -- liberty lef verilog
} -result {}

test views-1.5 {every cell has its committed views} -body {
    set missing {}
    set f [open cells.tsv]; set rows [split [read $f] \n]; close $f
    foreach row $rows {
        if {[regexp {^\s*(#|$)} $row]} continue
        set cell [lindex $row 0]
        foreach p [list lef/$cell.lef verilog/$cell.v] { if {![file exists $p]} { lappend missing $p } }
        foreach c {tt ss} {
            set lf [open liberty/pts_$c.lib]; set lib [read $lf]; close $lf
            if {![regexp "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $lib]} { lappend missing "liberty/pts_$c.lib: $cell" }
        }
    }
    set missing
} -result {}

cleanupTests
