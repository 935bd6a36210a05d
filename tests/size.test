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
