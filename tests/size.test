# The standard inverter's size (design review O4; the plan's second review, case 2): recomputed
# from the committed COC table at tt and held equal to doc/slice.md, the schematic and the layout.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source study/rule/standard.tcl
source magic/lib/sizes.tcl
set tmp build/tests/size
file mkdir $tmp

# The stated size in doc/slice.md: rows "| W_N | 3.36 um = 8 x 0.42 um ..." and "| W_P | 2 x 0.52 um = 1.04 um |".
proc doc_size {path} {
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -line {^\| W_N \| ([0-9.]+) um = (\d+) x ([0-9.]+) um} $text -> wn kn wfn]} { error "size: no W_N row in $path" }
    if {![regexp -line {^\| W_P \| (\d+) x ([0-9.]+) um = ([0-9.]+) um \|} $text -> kp wfp wp]} { error "size: no W_P row in $path" }
    return [dict create W_n $wn K_n $kn wf_n $wfn W_p $wp K_p $kp wf_p $wfp]
}

proc same {a b} { expr {abs($a - $b) < 1e-6} }

# A small table: nfet_01v8_lvt with COC rising (no W_INWE), current per um a (nA/um) at 0.42 um;
# pfet_01v8 with its COC maximum at 0.50 um and current per um b there.
proc table_with {a b} {
    set rows {}
    foreach {w k} {0.42 1.00 0.44 1.01 0.46 1.02} {
        set i [expr {$a * 1e-9 * $w * $k}]; set c [expr {1e-15 * $w}]
        lappend rows [list nfet_01v8_lvt $w 0.15 $i 1e-13 $c [expr {$i / $c}]]
    }
    foreach {w k} {0.42 0.90 0.46 0.95 0.50 1.00 0.52 0.99} {
        set i [expr {$b * 1e-9 * $w * $k}]
        set c [expr {1e-15 * $w * (1.0 + ($w - 0.50) * ($w - 0.50))}]
        lappend rows [list pfet_01v8 $w 0.15 $i 1e-12 $c [expr {$i / $c}]]
    }
    set p [file join $::tmp t[incr ::n].csv]
    set f [open $p w]
    puts $f "device,w_um,l_um,ion_a,ioff_a,c_f,coc_per_s"
    foreach r $rows { puts $f [join $r ,] }
    close $f
    return [::coc::read_table $p]
}

test size-1.1 {the committed tt table gives the size that doc/slice.md states} -body {
    set s [rule::standard_size [coc::read_table results/coc_tt.csv] nfet_01v8_lvt pfet_01v8 8]
    set d [doc_size doc/slice.md]
    set bad {}
    foreach k {W_n K_n wf_n W_p K_p wf_p} { if {![same [dict get $s $k] [dict get $d $k]]} { lappend bad "$k [dict get $s $k] [dict get $d $k]" } }
    set bad
} -result {}

test size-1.2 {the schematic of pts_inv_std has one gate of W_N and one of W_P} -body {
    set d [doc_size doc/slice.md]
    set devs [::pts::sizes::schematic_devices xschem/pts_inv_std.sch]
    list [::pts::sizes::compare [list model nfet_01v8_lvt K 1 W [dict get $d W_n] L 0.15] $devs] \
         [::pts::sizes::compare [list model pfet_01v8 K 1 W [dict get $d W_p] L 0.15] $devs]
} -result {{} {}}

test size-1.3 {the layout script of pts_inv_std has the same sizes} -body {
    set d [doc_size doc/slice.md]
    set s [::pts::sizes::script_sizes magic/cells/pts_inv_std.tcl]
    list [same [dict get $s nmos W] [dict get $d W_n]] [same [dict get $s pmos W] [dict get $d W_p]] \
         [dict get $s nmos K] [dict get $s pmos K]
} -result {1 1 1 1}

test size-1.4 {split totals equal the unsplit widths exactly} -body {
    set d [doc_size doc/slice.md]
    list [same [expr {[dict get $d K_n] * [dict get $d wf_n]}] [dict get $d W_n]] \
         [same [expr {[dict get $d K_p] * [dict get $d wf_p]}] [dict get $d W_p]]
} -result {1 1}

# Limits: W_P raw / finger at k + 0.5 -/+ 0.01. W_N = 8 x 0.42 = 3.36 um, pfet finger 0.50 um.
proc a_for {x} { expr {$x * 0.50 / 3.36} }   ;# a / b that makes W_P raw / 0.50 um equal x

test size-2.1 {W_P raw at 2.49 fingers rounds to 2} -body {
    dict get [rule::standard_size [table_with [a_for 2.49] 1.0] nfet_01v8_lvt pfet_01v8 8] K_p
} -result 2

test size-2.2 {W_P raw at 2.51 fingers rounds to 3} -body {
    dict get [rule::standard_size [table_with [a_for 2.51] 1.0] nfet_01v8_lvt pfet_01v8 8] K_p
} -result 3

test size-2.3 {the finger widths: 0.42 um where COC rises (no W_INWE), the maximum where there is one} -body {
    set s [rule::standard_size [table_with [a_for 2.0] 1.0] nfet_01v8_lvt pfet_01v8 8]
    list [dict get $s wf_n] [dict get $s wf_p] [dict get $s W_p]
} -result {0.42 0.5 1.0}

test size-2.4 {narrower pfet at 1.51 fingers: 2 fingers, the constraint holds} -body {
    dict get [rule::standard_size [table_with [a_for 1.51] 1.0] nfet_01v8_lvt pfet_01v8 8] K_p
} -result 2

test size-2.5 {narrower pfet at 1.49 fingers: 1 finger breaks the stated constraint} -body {
    rule::standard_size [table_with [a_for 1.49] 1.0] nfet_01v8_lvt pfet_01v8 8
} -returnCodes error -match glob -result {*narrower device has 1 finger*}

test size-2.6 {narrower nfet (the pfet wider) with 1 finger breaks the constraint} -body {
    rule::standard_size [table_with 4.0 1.0] nfet_01v8_lvt pfet_01v8 1
} -returnCodes error -match glob -result {*narrower device has 1 finger*}

test size-2.7 {narrower nfet with 2 fingers holds} -body {
    dict get [rule::standard_size [table_with 4.0 1.0] nfet_01v8_lvt pfet_01v8 2] K_n
} -result 2

test size-3.1 {a garbled table fails} -body {
    set p [file join $tmp garbled.csv]
    set f [open $p w]; puts $f "device,w_um,l_um,ion_a,ioff_a,c_f,coc_per_s\npfet_01v8,0.42,0.15,abc,1,1,1"; close $f
    rule::standard_size [coc::read_table $p] nfet_01v8_lvt pfet_01v8 8
} -returnCodes error -match glob -result {*not a number*}

test size-3.2 {a missing table fails} -body {
    coc::read_table [file join $tmp none.csv]
} -returnCodes error -match glob -result {*no table*}

test size-3.3 {a doc/slice.md without the W_P row fails} -body {
    set p [file join $tmp slice.md]
    set f [open $p w]; puts $f "| W_N | 3.36 um = 8 x 0.42 um (K_N = 8) |"; close $f
    doc_size $p
} -returnCodes error -match glob -result {*no W_P row*}

test size-3.4 {a K_N that is no whole number fails} -body {
    rule::standard_size [coc::read_table results/coc_tt.csv] nfet_01v8_lvt pfet_01v8 7.5
} -returnCodes error -match glob -result {*whole number*}

cleanupTests
