# The cell list cells.tsv and signoff's per-stage cell lists name the same cells.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

source char/char.tcl

# The cells of one stage ("all" for every stage), read by the characteriser's own cell-list reader.
proc tsv_cells {path stage} {
    set cells {}
    dict for {cell info} [::char::cells $path] {
        if {$stage eq "all" || [dict get $info stage] eq $stage} { lappend cells $cell }
    }
    return [lsort $cells]
}

proc toml_cells {path} {
    set f [open $path]; set text [read $f]; close $f
    set cells {}
    foreach {- name} [regexp -all -inline -line {^name\s*=\s*"([^"]+)"} $text] { lappend cells $name }
    foreach {- inc} [regexp -all -inline -line {^include\s*=\s*\[(.*)\]} $text] {
        foreach {- p} [regexp -all -inline {"([^"]+)"} $inc] { lappend cells {*}[toml_cells $p] }
    }
    return [lsort $cells]
}

test cells-1.1 {stage core: cells.tsv and signoff/cells-core.toml agree} -body {
    expr {[tsv_cells cells.tsv core] eq [toml_cells signoff/cells-core.toml]}
} -result 1

test cells-1.2 {the whole run judges every cell of cells.tsv} -body {
    expr {[tsv_cells cells.tsv all] eq [toml_cells signoff/cells-all.toml]}
} -result 1

test cells-1.3 {a row with a missing column fails} -body {
    set p build/tests/cells_bad.tsv
    file mkdir [file dirname $p]
    set f [open $p w]; puts $f "pts_x\tcore\tA\tY"; close $f
    tsv_cells $p all
} -returnCodes error -match glob -result {*want 5 tab-separated columns*}

cleanupTests
