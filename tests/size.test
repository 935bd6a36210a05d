package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source study/rule/standard.tcl
source tests/sizes.tcl
set scratch build/tests/size
file delete -force $scratch
file mkdir $scratch

# stated pair and size of results/coc.md
proc report_size {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Chosen: \*\*(\w+)\*\* with \*\*(\w+)\*\*} $text -> ndevice pdevice]} { error "size: no chosen pair in $path" }
    if {![regexp -line {^\| W_N \| ([0-9.]+) um = (\d+) x ([0-9.]+) um} $text -> wn kn wfn]} { error "size: no W_N row in $path" }
    if {![regexp -line {^\| W_P \| (\d+) x ([0-9.]+) um = ([0-9.]+) um \|} $text -> kp wfp wp]} { error "size: no W_P row in $path" }
    return [dict create ndevice $ndevice pdevice $pdevice W_n $wn K_n $kn wf_n $wfn W_p $wp K_p $kp wf_p $wfp]
}

proc same {a b} { expr {abs($a - $b) < 1e-6} }

# A small table: nfet_01v8_lvt with COC rising (no W_INWE) and current per um a (nA/um) at 0.42 um;
# pfet_01v8 with its COC maximum at 0.50 um and current per um b there. The pfet carries samples at
# 0.55 +- 0.005 um, as the sweep's tables do at every bin edge, and its step there is under the
# maximum's prominence.
proc table_with {a b} {
    set rows {}
    foreach {w k} {0.42 1.00 0.44 1.01 0.46 1.02} {
        set current [expr {$a * 1e-9 * $w * $k}]
        set c [expr {1e-15 * $w}]
        lappend rows [list nfet_01v8_lvt $w 0.15 $current 1e-13 $c [expr {$current / $c}]]
    }
    foreach {w k} {0.42 0.90 0.46 0.95 0.50 1.00 0.52 0.99 0.545 0.98 0.555 0.975} {
        set current [expr {$b * 1e-9 * $w * $k}]
        set c [expr {1e-15 * $w * (1.0 + ($w - 0.50) * ($w - 0.50))}]
        lappend rows [list pfet_01v8 $w 0.15 $current 1e-12 $c [expr {$current / $c}]]
    }
    set path [file join $::scratch t[incr ::count].csv]
    set handle [open $path w]
    puts $handle "device,w_um,l_um,ion_a,ioff_a,c_f,coc_per_s"
    foreach row $rows { puts $handle [join $row ,] }
    close $handle
    return [::coc::read_table $path]
}

# STATED SIZE

test size-1.1 {the committed tt table gives the size that results/coc.md states} -body {
    set stated [report_size results/coc.md]
    set size [rule::standard_size [coc::read_table results/coc_tt.csv] [dict get $stated ndevice] [dict get $stated pdevice]]
    set bad {}
    foreach k {W_n K_n wf_n W_p K_p wf_p} {
        if {![same [dict get $size $k] [dict get $stated $k]]} { lappend bad "$k [dict get $size $k] [dict get $stated $k]" }
    }
    set bad
} -result {}

test size-1.2 {the schematic of pts_inv_std has the stated pair, one gate of W_N and one of W_P} -body {
    set stated [report_size results/coc.md]
    set devices [::pts::sizes::schematic_devices xschem/pts_inv_std.sch]
    list [llength $devices] \
        [::pts::sizes::compare [list model [dict get $stated ndevice] K 1 W [dict get $stated W_n] L 0.15] $devices] \
        [::pts::sizes::compare [list model [dict get $stated pdevice] K 1 W [dict get $stated W_p] L 0.15] $devices]
} -result {2 {} {}}

test size-1.4 {the stated split totals equal the unsplit widths exactly} -body {
    set stated [report_size results/coc.md]
    list [same [expr {[dict get $stated K_n] * [dict get $stated wf_n]}] [dict get $stated W_n]] \
         [same [expr {[dict get $stated K_p] * [dict get $stated wf_p]}] [dict get $stated W_p]]
} -result {1 1}

# SIZINGS

# rows of results/decisions.tsv as dicts keyed by cell and device
proc decision_rows {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set header {}
    set rows [dict create]
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {$header eq ""} { set header $fields; continue }
        if {[llength $fields] != [llength $header]} { error "size: $path: a row of [llength $fields] fields" }
        set row [dict create]
        foreach key $header value $fields { dict set row $key $value }
        dict set rows [dict get $row cell] [dict get $row device] $row
    }
    return $rows
}

# the form a row builds: model K W
proc built_form {row} {
    set built [dict get $row built]
    if {$built eq "one gate"} { return [list model [dict get $row type] K 1 W [dict get $row built_um] L 0.15] }
    if {![regexp {^(\d+) x ([0-9.]+) um$} $built -> fingers width]} { error "size: garbled built form '$built'" }
    return [list model [dict get $row type] K $fingers W $width L 0.15]
}

foreach cell {pts_inv_std pts_inv_ppts pts_inv_npts pts_inv_pnpts pts_inv_opt} {
    test size-4.$cell "the schematic of $cell builds its rows of results/decisions.tsv at the stated totals" -body {
        set stated [report_size results/coc.md]
        set rows [decision_rows results/decisions.tsv]
        set devices [::pts::sizes::schematic_devices xschem/$cell.sch]
        set bad {}
        foreach {device total} [list M1 [dict get $stated W_n] M2 [dict get $stated W_p]] {
            set form [built_form [dict get $rows $cell $device]]
            set difference [::pts::sizes::compare $form $devices]
            if {$difference ne ""} { lappend bad $difference }
            if {![same [expr {[dict get $form K] * [dict get $form W]}] $total]} { lappend bad "$device total [dict get $form K] x [dict get $form W] um is not $total um" }
        }
        set bad
    } -result {}
}

test size-4.6 {the OPT-PTS rows build what the rule decides} -body {
    set rows [decision_rows results/decisions.tsv]
    set bad {}
    foreach device {M1 M2} {
        set row [dict get $rows pts_inv_opt $device]
        set form [built_form $row]
        switch -- [dict get $row rule] {
            split { set want [list [dict get $row k] [dict get $row finger_um]] }
            keep { set want [list 1 [dict get $row w_opt_um]] }
            default { error "size: rule '[dict get $row rule]' is neither split nor keep" }
        }
        if {[dict get $form K] != [lindex $want 0] || ![same [dict get $form W] [lindex $want 1]]} { lappend bad "$device builds [dict get $form K] x [dict get $form W], the rule wants $want" }
    }
    set bad
} -result {}

test size-4.7 {a built form that names no fingers fails} -body {
    built_form {type pfet_01v8 built {two fingers} built_um 1.04}
} -returnCodes error -result {size: garbled built form 'two fingers'}

# RULE

# a / b that puts W_P before rounding at X pfet fingers of 0.50 um, with W_N = 8 x 0.42 = 3.36 um
proc ratio_for {x} { expr {$x * 0.50 / 3.36} }

test size-2.1 {W_P at 2.49 fingers rounds to 2} -body {
    dict get [rule::standard_size [table_with [ratio_for 2.49] 1.0] nfet_01v8_lvt pfet_01v8 8] K_p
} -result 2

test size-2.2 {W_P at 2.51 fingers rounds to 3} -body {
    dict get [rule::standard_size [table_with [ratio_for 2.51] 1.0] nfet_01v8_lvt pfet_01v8 8] K_p
} -result 3

test size-2.3 {the finger widths: 0.42 um where COC rises (no W_INWE), the maximum where there is one} -body {
    set size [rule::standard_size [table_with [ratio_for 2.0] 1.0] nfet_01v8_lvt pfet_01v8 8]
    list [dict get $size wf_n] [dict get $size wf_p] [dict get $size W_p]
} -result {0.42 0.5 1.0}

test size-2.4 {a narrower pfet at 1.51 fingers gets 2, and the constraint holds} -body {
    dict get [rule::standard_size [table_with [ratio_for 1.51] 1.0] nfet_01v8_lvt pfet_01v8 8] K_p
} -result 2

test size-2.5 {a narrower pfet at 1.49 fingers gets 1, which breaks the stated constraint} -body {
    rule::standard_size [table_with [ratio_for 1.49] 1.0] nfet_01v8_lvt pfet_01v8 8
} -returnCodes error -match glob -result {*narrower device has 1 finger*}

test size-2.6 {a narrower nfet (the pfet wider) of 1 finger breaks the constraint} -body {
    rule::standard_size [table_with 4.0 1.0] nfet_01v8_lvt pfet_01v8 1
} -returnCodes error -match glob -result {*narrower device has 1 finger*}

test size-2.7 {a narrower nfet of 2 fingers holds} -body {
    dict get [rule::standard_size [table_with 4.0 1.0] nfet_01v8_lvt pfet_01v8 2] K_n
} -result 2

test size-2.8 {without K_N the stated 8 fingers are used} -body {
    dict get [rule::standard_size [table_with [ratio_for 2.0] 1.0] nfet_01v8_lvt pfet_01v8] W_n
} -result 3.36

# INPUTS

test size-3.1 {a garbled table fails} -body {
    set path [file join $scratch garbled.csv]
    set handle [open $path w]
    puts $handle "device,w_um,l_um,ion_a,ioff_a,c_f,coc_per_s\npfet_01v8,0.42,0.15,abc,1,1,1"
    close $handle
    rule::standard_size [coc::read_table $path] nfet_01v8_lvt pfet_01v8 8
} -returnCodes error -match glob -result {*not a number*}

test size-3.2 {a missing table fails} -body {
    coc::read_table [file join $scratch none.csv]
} -returnCodes error -match glob -result {*no table*}

test size-3.4 {a K_N that is no whole number fails} -body {
    rule::standard_size [coc::read_table results/coc_tt.csv] nfet_01v8_lvt pfet_01v8 7.5
} -returnCodes error -match glob -result {*whole number*}

test size-3.5 {a table without the pfet fails} -body {
    rule::standard_size [table_with 1.0 1.0] nfet_01v8_lvt pfet_01v8_lvt 8
} -returnCodes error -match glob -result {*no device pfet_01v8_lvt*}

cleanupTests
