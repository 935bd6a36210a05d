namespace eval ::rings {
    variable table_root [file normalize [file join [file dirname [info script]] .. ..]]
    variable ring_figures {period_us frequency_khz ring_energy_fj divider_energy_fj tap_period_us divide_ratio tap_swing_pct stopped_swing_mv}
    variable table_columns [concat ring corner $ring_figures netlist commit]
}

source [file join $::rings::table_root sim sim.tcl]

# A plain decimal number: Tcl's string is double also takes nan, inf and hexadecimal.
proc ::rings::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Rows of a tab-separated table keyed by ring and corner, as {line fields}, after its header of the
# given columns; errors begin with prefix.
proc ::rings::table_rows {path columns prefix} {
    set rows {}
    set seen [dict create]
    set header 0
    set number 0
    foreach line [split [sim::read_text $path] \n] {
        incr number
        if {$line eq "" || [string match #* $line]} continue
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} { error "$prefix: $path line $number: columns '[join $fields { }]', not '[join $columns { }]'" }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} { error "$prefix: $path line $number: [llength $fields] fields, not [llength $columns]" }
        lassign $fields ring corner
        if {[dict exists $seen $ring $corner]} { error "$prefix: $path line $number: $ring at $corner twice" }
        dict set seen $ring $corner 1
        lappend rows [list $number $fields]
    }
    if {!$header} { error "$prefix: $path has no header line" }
    return $rows
}

# {ring {corner {column value ...}}} of results/rings.tsv, each figure a number
proc ::rings::read_table {path} {
    variable ring_figures
    variable table_columns
    set table [dict create]
    foreach entry [table_rows $path $table_columns rings] {
        lassign $entry number fields
        lassign $fields ring corner
        set row [dict create]
        foreach column [lrange $table_columns 2 end] value [lrange $fields 2 end] {
            if {$column in $ring_figures && ![is_number $value]} {
                error "rings: $path line $number: $column '$value' is not a number"
            }
            if {$value eq ""} { error "rings: $path line $number: no $column" }
            dict set row $column $value
        }
        dict set table $ring $corner $row
    }
    return $table
}
