package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char liberty.tcl]
set scratch [file join $root build tests review]

set clock_select CLK_SEL ;# chain input that picks the external clock
set external_clock CLK_EXT ;# chain input for the external clock

# READERS

# [[bench]] tables of a configuration and of the files it includes, as name -> keys; the
# stage variable is read as "all", the whole run
proc benches {root path} {
    set file [file join $root $path]
    if {![file readable $file]} { error "$path: missing" }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set result [dict create]
    set tables {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*(.*)$} $line -> list]} {
            foreach {- included} [regexp -all -inline {"([^"]+)"} $list] {
                set result [dict merge $result [benches $root [string map {$stage all} $included]]]
            }
        } elseif {[regexp {^\[} $line]} {
            lappend tables $line {}
        } elseif {[llength $tables] && [regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
            lset tables end [dict replace [lindex $tables end] $key $value]
        }
    }
    foreach {table keys} $tables {
        if {$table ne "\[\[bench\]\]"} continue
        if {![dict exists $keys name]} { error "$path: a \[\[bench\]\] without a name" }
        dict set result [dict get $keys name] $keys
    }
    return $result
}

proc bench_gaps {root names} {
    if {[catch {benches $root signoff/pts.toml} found]} { return [list $found] }
    set gaps {}
    foreach name $names {
        if {![dict exists $found $name]} {
            lappend gaps "signoff/pts.toml: no \[\[bench\]\] named $name"
            continue
        }
        set bench [dict get $found $name]
        if {[dict exists $bench deck]} {
            if {![file exists [file join $root [dict get $bench deck]]]} {
                lappend gaps "[dict get $bench deck]: missing (deck of bench $name)"
            }
        } elseif {![dict exists $bench command]} {
            lappend gaps "bench $name has neither deck nor command"
        }
    }
    return $gaps
}

# listed cells and the inputs each must have
proc cell_gaps {root wanted} {
    set path [file join $root cells.tsv]
    if {![file exists $path]} { return {{cells.tsv: missing}} }
    set cells [::cells::read_list $path]
    set gaps {}
    dict for {cell inputs} $wanted {
        if {![dict exists $cells $cell]} {
            lappend gaps "cells.tsv: no $cell"
            continue
        }
        foreach input $inputs {
            if {$input ni [dict get $cells $cell inputs]} { lappend gaps "cells.tsv: $cell has no input $input" }
        }
    }
    return $gaps
}

# PARTS OF THE PLAN'S SECOND REVIEW

proc chain_gaps {root} {
    set inputs [list $::clock_select $::external_clock]
    concat [cell_gaps $root [dict create pts_chain_std $inputs pts_chain_opt $inputs]] \
        [bench_gaps $root {chain_fmax_std chain_fmax_opt}]
}

# Setup and hold come from clock-to-Q growth, so a table made by capture alone does not count
# without the own check beside it.
proc constraint_gaps {root} {
    set gaps {}
    if {![file exists [file join $root checks det_constraint.tcl]]} { lappend gaps "checks/det_constraint.tcl: missing" }
    set suite [file join $root tests det_constraint.test]
    if {![file exists $suite]} {
        lappend gaps "tests/det_constraint.test: missing"
    } else {
        set handle [open $suite r]
        set text [read $handle]
        close $handle
        if {![regexp -line {^\s*test\s+\S+} $text]} { lappend gaps "tests/det_constraint.test: no test case" }
    }

    foreach corner {tt ss} {
        set path liberty/pts_$corner.lib
        if {![file exists [file join $root $path]]} {
            lappend gaps "$path: missing"
            continue
        }
        set handle [open [file join $root $path] r]
        set library [liberty::parse [read $handle]]
        close $handle
        foreach cell {pts_dff_det_std pts_dff_det_opt} {
            set group [lindex [liberty::children $library cell $cell] 0]
            if {$group eq ""} {
                lappend gaps "$path: no $cell"
                continue
            }
            set flop [lindex [liberty::children $group ff] 0]
            if {$flop eq "" || [catch {liberty::attr $flop clocked_on_also}]} {
                lappend gaps "$path: $cell has no ff group with clocked_on_also"
            }
            set types {}
            foreach pin [liberty::children $group pin] {
                foreach timing [liberty::children $pin timing] {
                    if {![catch {liberty::attr $timing timing_type} type]} { lappend types $type }
                }
            }
            foreach type {setup_rising hold_rising setup_falling hold_falling} {
                if {$type ni $types} { lappend gaps "$path: $cell has no $type arc" }
            }
        }
    }
    return $gaps
}

proc offdie_gaps {root} {
    set gaps [concat [cell_gaps $root {pts_lshift {} pts_top {}}] [bench_gaps $root {lshift top}]]
    set schematic [file join $root xschem pts_top.sch]
    if {![file exists $schematic]} {
        lappend gaps "xschem/pts_top.sch: missing"
    } else {
        set handle [open $schematic r]
        set text [read $handle]
        close $handle
        if {![regexp {pts_lshift\.sym} $text]} { lappend gaps "xschem/pts_top.sch: no pts_lshift instance" }
    }
    return $gaps
}

# PARTS OF THE PLAN'S FOURTH REVIEW

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# char/ and study/ stand on one floor, so neither sources the other.
proc floor_gaps {root} {
    set gaps {}
    foreach {folder other} {char study study char} {
        foreach path [lsort [glob -nocomplain -directory [file join $root $folder] -- *.tcl */*.tcl]] {
            foreach line [split [read_file $path] \n] {
                if {[regexp {^\s*source\s} $line] && [regexp "\\m$other\\M" $line]} {
                    lappend gaps "[string range $path [string length $root/] end]: sources $other/"
                }
            }
        }
    }
    return $gaps
}

# Each stage's cell list is generated from the records and compared by [[rebuilt]].
proc list_gaps {root} {
    set gaps {}
    foreach path [lsort [glob -nocomplain -directory [file join $root signoff] cells-*.toml]] {
        if {![regexp {^# Generated by } [read_file $path]]} { lappend gaps "signoff/[file tail $path]: no generator header" }
    }
    set config [file join $root signoff pts.toml]
    if {![file exists $config]} {
        lappend gaps "signoff/pts.toml: missing"
    } elseif {![regexp {\[\[rebuilt\]\]\s*committed\s*=\s*"signoff/cells-\*\.toml"} [read_file $config]]} {
        lappend gaps "signoff/pts.toml: no \[\[rebuilt\]\] of signoff/cells-*.toml"
    }
    return $gaps
}

# THE PROJECT

test chain_times_clock_ring {each chain has an external clock and a bench of its highest error-free frequency} -body {
    chain_gaps $root
} -result {}

test det_setup_by_capture {the dual-edge flops carry setup and hold on both edges with the own constraint check} -body {
    constraint_gaps $root
} -result {}

test top_no_offdie_output {the top ends in pts_lshift with its bench} -body {
    offdie_gaps $root
} -result {}

test one_record_per_cell {char/ and study/ do not load each other} -body {
    floor_gaps $root
} -result {}

test generated_cell_lists {the stage cell lists are generated and compared with the committed ones} -body {
    list_gaps $root
} -result {}

# A MADE-UP TREE WITH EVERY PART

proc write {path text} {
    set path [file join $::scratch $path]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc dual_edge_cell {cell} {
    set arcs ""
    foreach type {setup_rising hold_rising setup_falling hold_falling} {
        append arcs "      timing () { related_pin : \"CLK\"; timing_type : $type; }\n"
    }
    return "  cell ($cell) {\n    ff (IQ, IQN) { clocked_on : \"CLK\"; clocked_on_also : \"!CLK\"; next_state : \"D\"; }\n    pin (D) {\n      direction : input;\n$arcs    }\n  }\n"
}

proc complete_tree {} {
    file delete -force $::scratch
    set row "\tmore\tEN,CLK_SEL,CLK_EXT\tTAP\tTAP=EN\n"
    write cells.tsv "pts_chain_std${row}pts_chain_opt${row}pts_lshift\tmore\tA\tY\tY=A\npts_top\tmore\tS0,S1\tOUT\tOUT=S0\n"
    set benches ""
    foreach name {chain_fmax_std chain_fmax_opt lshift top} {
        append benches "\[\[bench\]\]\nname = \"$name\"\ndeck = \"benches/$name.sp\"\n\n"
        write benches/$name.sp "* $name\n.end\n"
    }
    write signoff/benches-all.toml $benches
    write checks/det_constraint.tcl "proc check {} {}\n"
    write tests/det_constraint.test "test det-1.1 {x} -body {} -result {}\n"
    foreach corner {tt ss} {
        write liberty/pts_$corner.lib "library (pts_$corner) {\n[dual_edge_cell pts_dff_det_std][dual_edge_cell pts_dff_det_opt]}\n"
    }
    write xschem/pts_top.sch "C {pts_lshift.sym} 0 0 0 0 {name=x1}\n"
    write char/verilog.tcl "source \[file join \$root sim cells.tcl\]\n"
    write study/rings/report.tcl "source \[file join \$root sim sim.tcl\]\n"
    write signoff/cells-core.toml "# Generated by tclsh sim/cells.tcl\n"
    write signoff/pts.toml "include = \[\"signoff/benches-\$stage.toml\"\]\n\[spice\]\noptions = \"gmin=1e-15\"\n\[\[rebuilt\]\]\ncommitted = \"signoff/cells-*.toml\"\nbuilt = \"build/signoff/cells-*.toml\"\n"
}

test review-1.1 {every part present: no gaps} -setup complete_tree -body {
    list [chain_gaps $scratch] [constraint_gaps $scratch] [offdie_gaps $scratch] [floor_gaps $scratch] [list_gaps $scratch]
} -result {{} {} {} {} {}}

test review-1.2 {a chain without its external clock input and a missing bench deck are named} -setup complete_tree -body {
    write cells.tsv "pts_chain_std\tmore\tEN,CLK_SEL\tTAP\tTAP=EN\npts_chain_opt\tmore\tEN,CLK_SEL,CLK_EXT\tTAP\tTAP=EN\n"
    file delete [file join $scratch benches chain_fmax_opt.sp]
    chain_gaps $scratch
} -result {{cells.tsv: pts_chain_std has no input CLK_EXT} {benches/chain_fmax_opt.sp: missing (deck of bench chain_fmax_opt)}}

test review-1.3 {a falling-edge hold arc missing at ss and a missing check are named} -setup complete_tree -body {
    write liberty/pts_ss.lib "library (pts_ss) {\n[string map {"timing_type : hold_falling;" ""} [dual_edge_cell pts_dff_det_std]][dual_edge_cell pts_dff_det_opt]}\n"
    file delete [file join $scratch checks det_constraint.tcl]
    constraint_gaps $scratch
} -result {{checks/det_constraint.tcl: missing} {liberty/pts_ss.lib: pts_dff_det_std has no hold_falling arc}}

test review-1.4 {a top without the level shifter and a missing configuration are named} -setup complete_tree -body {
    write xschem/pts_top.sch "C {pts_mux4_tg.sym} 0 0 0 0 {name=x1}\n"
    file delete [file join $scratch signoff pts.toml]
    offdie_gaps $scratch
} -result {{signoff/pts.toml: missing} {xschem/pts_top.sch: no pts_lshift instance}}

test review-1.5 {a missing cell list is named} -setup complete_tree -body {
    file delete [file join $scratch cells.tsv]
    lindex [chain_gaps $scratch] 0
} -result {cells.tsv: missing}

test review-1.6 {char/ sourcing study/ and study/ sourcing char/ are both named} -setup complete_tree -body {
    write char/verilog.tcl "source \[file join \$root study rings table.tcl\]\n"
    write study/rings/sta.tcl "  source \[file join \$root char liberty.tcl\]\n"
    floor_gaps $scratch
} -result {{char/verilog.tcl: sources study/} {study/rings/sta.tcl: sources char/}}

test review-1.7 {a hand-written cell list and a configuration without its rebuilt entry are named} -setup complete_tree -body {
    write signoff/cells-seq.toml "\[\[cell\]\]\nname = \"pts_tff\"\n"
    write signoff/pts.toml "include = \[\]\n"
    list_gaps $scratch
} -result {{signoff/cells-seq.toml: no generator header} {signoff/pts.toml: no [[rebuilt]] of signoff/cells-*.toml}}

cleanupTests
