namespace eval ::cells {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc ::cells::read_list {{path ""}} {
    variable root
    if {$path eq ""} { set path [file join $root cells.tsv] }
    if {![file readable $path]} { error "cells: cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set cells [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        set fields [split $line \t]
        if {[llength $fields] != 5} { error "cells: $path line $number: want 5 tab-separated columns, have [llength $fields]" }
        lassign $fields cell stage inputs outputs functions
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} { error "cells: $path line $number: garbled cell name '$cell'" }
        if {$stage ni {core seq more}} { error "cells: $path line $number: stage '$stage' is not core, seq or more" }
        if {[dict exists $cells $cell]} { error "cells: $path line $number: $cell is listed twice" }
        set inputs [names $inputs]
        set outputs [names $outputs]
        if {![llength $inputs] || ![llength $outputs]} { error "cells: $path line $number: no inputs or no outputs" }
        set table [dict create]
        foreach item [split $functions ";,"] {
            set item [string trim $item]
            if {$item eq ""} continue
            if {![regexp {^(\w+)\s*=\s*(.+)$} $item -> output expression]} { error "cells: $path line $number: garbled function '$item'" }
            dict set table $output [string trim $expression]
        }
        foreach output $outputs {
            if {![dict exists $table $output]} { error "cells: $path line $number: output $output has no function" }
        }
        dict set cells $cell [dict create stage $stage inputs $inputs outputs $outputs functions $table]
    }
    return $cells
}

proc ::cells::names {text} {
    set result {}
    foreach name [split $text " ,"] { if {$name ne ""} { lappend result $name } }
    return $result
}

proc ::cells::cell {cell {path ""}} {
    set cells [read_list $path]
    if {![dict exists $cells $cell]} { error "cells: $cell is not in the cell list" }
    return [dict get $cells $cell]
}

proc ::cells::of_stage {stage {path ""}} {
    if {$stage ni {all core seq more}} { error "cells: stage '$stage' is not all, core, seq or more" }
    set result {}
    dict for {cell info} [read_list $path] {
        if {$stage eq "all" || [dict get $info stage] eq $stage} { lappend result $cell }
    }
    return $result
}

# subcircuit port order: inputs, outputs, supplies
proc ::cells::ports {cell {path ""}} {
    set info [cell $cell $path]
    return [concat [dict get $info inputs] [dict get $info outputs] VDD VSS]
}

# COMMAND LINE
proc ::cells::main {arguments} {
    set path ""
    if {[lindex $arguments 0] eq "-file"} {
        set path [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    switch -- [lindex $arguments 0] {
        list {
            if {[llength $arguments] > 2} { error "usage: tclsh sim/cells.tcl ?-file PATH? list ?STAGE?" }
            set stage [expr {[llength $arguments] == 2 ? [lindex $arguments 1] : "all"}]
            puts [join [of_stage $stage $path] \n]
        }
        ports {
            if {[llength $arguments] != 2} { error "usage: tclsh sim/cells.tcl ?-file PATH? ports CELL" }
            puts [join [ports [lindex $arguments 1] $path] " "]
        }
        default { error "usage: tclsh sim/cells.tcl ?-file PATH? list ?STAGE? | ports CELL" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::cells::main $argv} message]} { puts stderr $message; exit 1 }
}
