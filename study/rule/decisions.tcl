source [file join [file dirname [info script]] rule.tcl]

namespace eval ::decisions {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable command "tclsh study/rule/decisions.tcl"
    variable pair {nfet_01v8_lvt pfet_01v8}   ;# the device choice of results/coc.md
    # schematic instance names of the inverter's devices
    variable names {n M1 p M2}
    # sides each inverter sizing splits (opt: as the rule decides)
    variable sizings {
        pts_inv_std   {}
        pts_inv_ppts  {p}
        pts_inv_npts  {n}
        pts_inv_pnpts {n p}
        pts_inv_opt   rule
    }
    variable columns {cell device type w_opt_um coc_opt_per_s coc_inwe_per_s rule k finger_um
        built built_um ss_flips notes}
}

proc ::decisions::git_state {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} { error "decisions: not a git work tree: $head" }
    set dirty [expr {[string trim [exec git -C $root status --porcelain]] ne ""}]
    return [expr {$dirty ? "$head with uncommitted changes" : $head}]
}

proc ::decisions::width {w} {
    return [format %.6g $w]
}

# a path relative to the work tree where it lies inside it
proc ::decisions::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

# ROWS

# One dict per transistor of every sizing, in the order of the columns. Every sizing must keep
# each device's standard total width, or the comparison between sizings no longer holds.
proc ::decisions::rows {tt ss} {
    variable pair
    variable names
    variable sizings
    lassign $pair ndevice pdevice
    set size [::rule::standard_size $tt $ndevice $pdevice]
    set sides [dict create \
        n [dict create type $ndevice w [dict get $size W_n] k [dict get $size K_n] finger [dict get $size wf_n]] \
        p [dict create type $pdevice w [dict get $size W_p] k [dict get $size K_p] finger [dict get $size wf_p]]]
    dict for {side device} $sides {
        dict set sides $side rule [::rule::decide [dict get $device type] [dict get $device w] $tt $ss]
    }

    set rows {}
    dict for {cell splits} $sizings {
        foreach side {n p} {
            set device [dict get $sides $side]
            set rule [dict get $device rule]
            set decision [dict get $rule decision]
            set notes [dict get $rule notes]
            set w_opt [dict get $rule w_opt]

            # built form
            if {$splits eq "rule"} {
                set split [expr {$decision eq "split"}]
                set k [dict get $rule K]
                set finger [dict get $rule finger_width]
            } else {
                set split [expr {$side in $splits}]
                set k [dict get $device k]
                set finger [dict get $device finger]
                if {$split && $decision eq "keep"} { lappend notes "split whatever the rule decides" }
                if {!$split && $decision eq "split"} { lappend notes "one gate whatever the rule decides" }
            }
            if {$split} {
                set built_w [expr {$k * $finger}]
                set built "$k x [width $finger] um"
            } elseif {$splits eq "rule"} {
                set built_w [dict get $rule built]
                set built "one gate"
            } else {
                set built_w [dict get $device w]
                set built "one gate"
            }

            if {abs($built_w - $w_opt) > $::rule::tolerance} {
                lappend notes "built [width $built_w] um against W_opt [width $w_opt] um"
            }
            if {abs($built_w - [dict get $device w]) > $::rule::tolerance} {
                error "decisions: $cell builds [dict get $names $side] at [width $built_w] um, the standard size is [width [dict get $device w]] um"
            }

            set coc_inwe [dict get $rule coc_inwe]
            set finger_rule [dict get $rule finger_width]
            lappend rows [dict create cell $cell device [dict get $names $side] type [dict get $device type] \
                w_opt_um [width $w_opt] coc_opt_per_s [format %.4g [dict get $rule coc_opt]] \
                coc_inwe_per_s [if {$coc_inwe eq ""} { string cat - } else { format %.4g $coc_inwe }] \
                rule $decision k [dict get $rule K] \
                finger_um [if {$finger_rule eq ""} { string cat - } else { width $finger_rule }] \
                built $built built_um [width $built_w] \
                ss_flips [if {[dict get $rule ss_flips]} { string cat yes } else { string cat no }] \
                notes [if {[llength $notes]} { join $notes {; } } else { string cat - }]]
        }
    }
    return $rows
}

# FILE

proc ::decisions::write {tables_dir out} {
    variable command
    variable columns
    variable pair
    variable names
    set paths [lmap corner {tt ss} { file join $tables_dir coc_$corner.csv }]
    set tt [::coc::read_table [lindex $paths 0]]
    set ss [::coc::read_table [lindex $paths 1]]
    set rows [rows $tt $ss]

    set lines {}
    lappend lines "# generated by `$command` from [join [lmap path $paths { shown $path }] { and }] at commit [git_state]"
    lappend lines "# devices by schematic instance: [dict get $names n] is the [lindex $pair 0], [dict get $names p] the [lindex $pair 1]"
    lappend lines "# widths in um, COC in 1/s at tt. The columns rule, k and finger_um are the step-5 rule's on the tt table,\
        built is the cell's own form, and ss_flips says whether the ss table gives the other decision."
    lappend lines [join $columns \t]
    foreach row $rows {
        lappend lines [join [lmap column $columns { dict get $row $column }] \t]
    }

    # Written beside the target and renamed, so a failed run leaves no half file.
    file mkdir [file dirname $out]
    set part $out.part
    set handle [open $part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $part $out
    return $out
}

proc ::decisions::main {arguments} {
    variable root
    set tables_dir [file join $root results]
    set out [file join $root results decisions.tsv]
    if {[llength $arguments] % 2} { error "decisions: usage: tclsh study/rule/decisions.tcl ?-tables DIR? ?-out PATH?" }
    foreach {option value} $arguments {
        switch -- $option {
            -tables { set tables_dir $value }
            -out    { set out $value }
            default { error "decisions: usage: tclsh study/rule/decisions.tcl ?-tables DIR? ?-out PATH?" }
        }
    }
    write $tables_dir $out
    puts "decisions: wrote [shown $out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {decisions::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
