package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root sim cells.tcl]
set scratch [file join $root build tests cells]
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc toml_cells {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cells {}
    foreach {- name} [regexp -all -inline -line {^name\s*=\s*"([^"]+)"} $text] { lappend cells $name }
    foreach {- include} [regexp -all -inline -line {^include\s*=\s*\[(.*)\]} $text] {
        foreach {- path} [regexp -all -inline {"([^"]+)"} $include] { lappend cells {*}[toml_cells $path] }
    }
    return [lsort $cells]
}

set core_line "pts_inv_std\tcore\tA\tY\tY=!A\n"
set seq_line "pts_latch\tseq\tD,G\tQ\tQ=D\n"
set nand_line "pts_nand2\tcore\tA,B\tY\tY=!(A&B)\n"
set ring_line "pts_ring\tmore\tEN\tTAP\tbench\tVDD VDD_DIV VSS\n"

# CELL LIST AND SIGNOFF

test cells-1.1 {stage core: cells.tsv and signoff/cells-core.toml agree} -body {
    expr {[lsort [cells::of_stage core]] eq [toml_cells signoff/cells-core.toml]}
} -result 1

test cells-1.2 {the whole run judges every cell of cells.tsv} -body {
    expr {[lsort [cells::of_stage all]] eq [toml_cells signoff/cells-all.toml]}
} -result 1

test cells-1.4 {stages seq and more: cells.tsv and their signoff cell lists agree} -body {
    list [expr {[lsort [cells::of_stage seq]] eq [toml_cells signoff/cells-seq.toml]}] \
        [expr {[lsort [cells::of_stage more]] eq [toml_cells signoff/cells-more.toml]}]
} -result {1 1}

test cells-1.3 {the cell list gives pts_inv_std's pins and function} -body {
    set info [cells::cell pts_inv_std]
    list [dict get $info stage] [dict get $info inputs] [dict get $info outputs] [dict get $info functions]
} -result {core A Y {Y !A}}

# READER

test cells-2.1 {a line of four columns fails} -body {
    cells::read_list [write four.tsv "pts_x\tcore\tA\tY\n"]
} -returnCodes error -match glob -result {*line 1: want 5 or 6 tab-separated columns, have 4}

test cells-2.12 {a line of seven columns fails} -body {
    cells::read_list [write seven.tsv "pts_ring\tmore\tEN\tTAP\tbench\tVDD VSS\tx\n"]
} -returnCodes error -match glob -result {*line 1: want 5 or 6 tab-separated columns, have 7}

test cells-2.13 {a bench cell has no functions, its own supplies, and ports in order} -body {
    set path [write ring.tsv "$core_line$ring_line"]
    set info [cells::cell pts_ring $path]
    list [dict get $info bench] [dict get $info functions] [dict get $info supplies] [cells::ports pts_ring $path] \
        [dict get [cells::cell pts_inv_std $path] bench] [dict get [cells::cell pts_inv_std $path] supplies]
} -result {1 {} {VDD VDD_DIV VSS} {EN TAP VDD VDD_DIV VSS} 0 {VDD VSS}}

test cells-2.14 {supplies without VSS fail} -body {
    cells::read_list [write novss.tsv [string map {"VDD VDD_DIV VSS" "VDD VDD_DIV"} $ring_line]]
} -returnCodes error -match glob -result {*line 1: supplies 'VDD VDD_DIV' lack VDD or VSS}

test cells-2.15 {a supply named twice, or as a pin, fails} -body {
    list [catch {cells::read_list [write twice_supply.tsv [string map {"VDD VDD_DIV VSS" "VDD VSS VDD"} $ring_line]]} one] $one \
        [catch {cells::read_list [write pin_supply.tsv [string map {"VDD VDD_DIV VSS" "VDD TAP VSS"} $ring_line]]} two] $two
} -match glob -result {1 {*supply VDD is named twice} 1 {*supply TAP is named twice}}

test cells-2.16 {of_stage splits Liberty cells from bench cells, in the file's order either way} -body {
    set first [write ring_first.tsv "$ring_line$core_line$nand_line"]
    set last [write ring_last.tsv "$core_line$ring_line$nand_line"]
    list [cells::of_stage all $first liberty] [cells::of_stage all $first bench] [cells::of_stage all $last] \
        [cells::of_stage more $last liberty] [catch {cells::of_stage all $last some} message] $message
} -result {{pts_inv_std pts_nand2} pts_ring {pts_inv_std pts_ring pts_nand2} {} 1 {cells: 'some' is not all, liberty or bench}}

test cells-2.2 {an unknown stage fails} -body {
    cells::read_list [write stage.tsv "# cells\n$core_line[string map {core fast} $nand_line]"]
} -returnCodes error -match glob -result {*line 3: stage 'fast' is not core, seq or more}

test cells-2.3 {a cell listed twice fails} -body {
    cells::read_list [write twice.tsv "$core_line$nand_line$core_line"]
} -returnCodes error -match glob -result {*line 3: pts_inv_std is listed twice}

test cells-2.4 {an output without a function fails} -body {
    cells::read_list [write function.tsv "x\tcore\tA\tY Z\tY=!A\n"]
} -returnCodes error -match glob -result {*output Z has no function}

test cells-2.5 {a two-output line whose second function has no '=' fails} -body {
    cells::read_list [write garbled.tsv "pts_inv_std_x2\tcore\tA0,A1\tY0,Y1\tY0=!A0,Y1!A1\n"]
} -returnCodes error -match glob -result {*garbled function 'Y1!A1'}

test cells-2.6 {a missing file fails} -body {
    cells::read_list [file join $scratch none.tsv]
} -returnCodes error -match glob -result {cells: cannot read *none.tsv}

test cells-2.7 {a line with two outputs gives each its function} -body {
    set info [cells::cell pts_inv_std_x2 [write two.tsv "pts_inv_std_x2\tcore\tA0,A1\tY0,Y1\tY0=!A0,Y1=!A1\n"]]
    list [dict get $info inputs] [dict get $info outputs] [dict get $info functions]
} -result {{A0 A1} {Y0 Y1} {Y0 !A0 Y1 !A1}}

test cells-2.8 {ports are the inputs, the outputs, VDD and VSS in that order} -body {
    cells::ports pts_nand2 [write ports.tsv "$core_line$seq_line$nand_line"]
} -result {A B Y VDD VSS}

test cells-2.9 {of_stage picks each stage's cells, core listed first} -body {
    set path [write core_first.tsv "$core_line$seq_line$nand_line"]
    list [cells::of_stage core $path] [cells::of_stage seq $path] [cells::of_stage all $path]
} -result {{pts_inv_std pts_nand2} pts_latch {pts_inv_std pts_latch pts_nand2}}

test cells-2.10 {of_stage picks each stage's cells, seq listed first} -body {
    set path [write seq_first.tsv "$seq_line$nand_line$core_line"]
    list [cells::of_stage core $path] [cells::of_stage seq $path] [cells::of_stage all $path]
} -result {{pts_nand2 pts_inv_std} pts_latch {pts_latch pts_nand2 pts_inv_std}}

test cells-2.11 {a cell outside the list fails} -body {
    cells::cell nocell
} -returnCodes error -match glob -result {*nocell is not in the cell list}

# COMMAND LINE

test cells-3.1 {list core prints the core cells, one a line} -body {
    exec tclsh sim/cells.tcl -file [write command.tsv "$core_line$seq_line$nand_line"] list core
} -result "pts_inv_std\npts_nand2"

test cells-3.2 {list core on cells.tsv prints its core cells, one a line, in the file's order} -body {
    expr {[exec tclsh sim/cells.tcl list core] eq [join [cells::of_stage core] \n]}
} -result 1

test cells-3.7 {liberty and bench print the two kinds of cell} -body {
    set path [write kinds.tsv "$core_line$ring_line$seq_line"]
    list [exec tclsh sim/cells.tcl -file $path liberty] [exec tclsh sim/cells.tcl -file $path bench more] [exec tclsh sim/cells.tcl -file $path bench core]
} -result [list "pts_inv_std\npts_latch" pts_ring {}]

test cells-3.3 {ports prints the port order} -body {
    exec tclsh sim/cells.tcl ports pts_inv_std_x2
} -result {A0 A1 Y0 Y1 VDD VSS}

test cells-3.4 {an unknown cell exits non-zero} -body {
    list [catch {exec tclsh sim/cells.tcl ports nocell} message] [lindex $::errorCode 0] [lindex $::errorCode 2] $message
} -result {1 CHILDSTATUS 1 {cells: nocell is not in the cell list}}

test cells-3.5 {an unknown stage exits non-zero} -body {
    list [catch {exec tclsh sim/cells.tcl list fast} message] [lindex $::errorCode 2] $message
} -result {1 1 {cells: stage 'fast' is not all, core, seq or more}}

test cells-3.6 {of_stage fails on an unknown stage rather than list nothing} -body {
    cells::of_stage fast
} -returnCodes error -result {cells: stage 'fast' is not all, core, seq or more}

cleanupTests
