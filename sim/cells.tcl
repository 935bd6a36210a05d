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
        if {[llength $fields] ni {5 6}} { error "cells: $path line $number: want 5 or 6 tab-separated columns, have [llength $fields]" }
        lassign $fields cell stage inputs outputs functions supplies
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} { error "cells: $path line $number: garbled cell name '$cell'" }
        if {$stage ni {core seq more}} { error "cells: $path line $number: stage '$stage' is not core, seq or more" }
        if {[dict exists $cells $cell]} { error "cells: $path line $number: $cell is listed twice" }
        set inputs [names $inputs]
        set outputs [names $outputs]
        if {![llength $inputs] || ![llength $outputs]} { error "cells: $path line $number: no inputs or no outputs" }
        if {[llength $fields] == 5} { set supplies "VDD VSS" }
        set supplies [names $supplies]
        if {"VDD" ni $supplies || "VSS" ni $supplies} { error "cells: $path line $number: supplies '[join $supplies { }]' lack VDD or VSS" }
        foreach supply $supplies {
            if {$supply in [concat $inputs $outputs] || [llength [lsearch -all -exact $supplies $supply]] > 1} { error "cells: $path line $number: supply $supply is named twice" }
        }
        set bench [expr {[string trim $functions] eq "bench"}]
        if {$bench} {
            dict set cells $cell [dict create stage $stage inputs $inputs outputs $outputs functions {} supplies $supplies bench 1]
            continue
        }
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
        dict set cells $cell [dict create stage $stage inputs $inputs outputs $outputs functions $table supplies $supplies bench 0]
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

proc ::cells::of_stage {stage {path ""} {which all}} {
    if {$stage ni {all core seq more}} { error "cells: stage '$stage' is not all, core, seq or more" }
    set result {}
    dict for {cell info} [read_list $path] {
        if {$stage ne "all" && [dict get $info stage] ne $stage} continue
        switch -- $which {
            all {}
            liberty { if {[dict get $info bench]} continue }
            bench { if {![dict get $info bench]} continue }
            default { error "cells: '$which' is not all, liberty or bench" }
        }
        lappend result $cell
    }
    return $result
}

# subcircuit port order: inputs, outputs, supplies
proc ::cells::ports {cell {path ""}} {
    set info [cell $cell $path]
    return [concat [dict get $info inputs] [dict get $info outputs] [dict get $info supplies]]
}

# COMMAND LINE
proc ::cells::main {arguments} {
    set path ""
    if {[lindex $arguments 0] eq "-file"} {
        set path [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    switch -- [lindex $arguments 0] {
        list - liberty - bench {
            if {[llength $arguments] > 2} { error "usage: tclsh sim/cells.tcl ?-file PATH? [lindex $arguments 0] ?STAGE?" }
            set stage [expr {[llength $arguments] == 2 ? [lindex $arguments 1] : "all"}]
            set which [dict get {list all liberty liberty bench bench} [lindex $arguments 0]]
            puts [join [of_stage $stage $path $which] \n]
        }
        ports {
            if {[llength $arguments] != 2} { error "usage: tclsh sim/cells.tcl ?-file PATH? ports CELL" }
            puts [join [ports [lindex $arguments 1] $path] " "]
        }
        default { error "usage: tclsh sim/cells.tcl ?-file PATH? list|liberty|bench ?STAGE? | ports CELL" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::cells::main $argv} message]} { puts stderr $message; exit 1 }
}
