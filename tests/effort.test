package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source study/rule/effort.tcl
source study/rule/standard.tcl

proc near {a b {tolerance 1e-9}} { expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))} }
proc all_near {as bs} {
    if {[llength $as] != [llength $bs]} { return 0 }
    foreach a $as b $bs { if {![near $a $b]} { return 0 } }
    return 1
}

# GATES

test effort-1.1 {at r = 2: g = 1, 4/3, 5/3 for the inverter, NAND2, NOR2; p = 1, 2, 2} -body {
    list [all_near [lmap kind {inverter nand2 nor2} { effort::logical_effort $kind 2 }] [list 1 [expr {4.0 / 3}] [expr {5.0 / 3}]]] \
         [lmap kind {inverter nand2 nor2} { effort::parasitic $kind }]
} -result {1 {1.0 2.0 2.0}}

test effort-1.2 {at r = 1 the NAND2 and NOR2 efforts are equal, 3/2} -body {
    list [effort::logical_effort nand2 1] [effort::logical_effort nor2 1]
} -result {1.5 1.5}

test effort-1.3 {at r = 0.284: g_nand2 = 2.284 / 1.284 = 1.7788, g_nor2 = 1.568 / 1.284 = 1.2212} -body {
    list [format %.4f [effort::logical_effort nand2 0.284]] [format %.4f [effort::logical_effort nor2 0.284]]
} -result {1.7788 1.2212}

# the "W_P / W_N for equal rise and fall | ... = R" row of results/coc.md
proc stated_ratio {} {
    set handle [open results/coc.md]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\| W_P / W_N for equal rise and fall \| .* = ([0-9.]+) \|} $text -> ratio]} {
        error "effort: no P/N ratio row in results/coc.md"
    }
    return $ratio
}

test effort-1.4 {the committed tt table's P/N ratio is the one results/coc.md states, and gives the NAND2 its effort} -body {
    set ratio [rule::pn_ratio [coc::read_table results/coc_tt.csv] nfet_01v8_lvt pfet_01v8]
    set stated [stated_ratio]
    list [expr {abs($ratio - $stated) <= 0.0005}] \
         [near [effort::logical_effort nand2 $ratio] [expr {(2.0 + $ratio) / (1.0 + $ratio)}]] \
         [expr {[effort::logical_effort nand2 $ratio] > [effort::logical_effort nor2 $ratio]}]
} -result {1 1 1}

test effort-1.5 {a stage carries the gate's effort, its branching and the parasitic in units of p_inv} -body {
    effort::stage nand2 2 1.5 0.5
} -result {1.3333333333333333 1.5 1.0}

# PATHS

test effort-2.1 {a fan-out-of-4 chain of 4 inverters: H = 256, f = 4, D = 4 x 4 + 4 p_inv, inputs 1, 4, 16, 64} -body {
    set path [effort::path [lrepeat 4 {1 1 1}] 256 256]
    list [near [dict get $path F] 256] [near [dict get $path f] 4] [near [dict get $path D] 20] \
         [all_near [dict get $path c_in] {1 4 16 64}] [all_near [dict get $path delays] {5 5 5 5}]
} -result {1 1 1 1 1}

test effort-2.2 {the same chain with p_inv = 0.5 has D = 16 + 2} -body {
    near [dict get [effort::path [lrepeat 4 {1 1 0.5}] 256 256] D] 18
} -result 1

test effort-2.3 {one NAND2 stage at r = 2 into H = 3: F = 4, D = 4 + 2, input 4/3 x 3 / 4 = 1} -body {
    set path [effort::path [list [effort::stage nand2 2]] 3 3]
    list [near [dict get $path F] 4] [near [dict get $path D] 6] [all_near [dict get $path c_in] {1}]
} -result {1 1 1}

test effort-2.4 {NAND2 then inverter into H = 12: F = 16, f = 4, D = 11, inputs 1 and 3} -body {
    set path [effort::path [list [effort::stage nand2 2] [effort::stage inverter 2]] 12 12]
    list [near [dict get $path f] 4] [near [dict get $path D] 11] [all_near [dict get $path c_in] {1 3}]
} -result {1 1 1}

test effort-2.5 {inverter then NAND2, the other order: the same D, inputs 1 and 4} -body {
    set path [effort::path [list [effort::stage inverter 2] [effort::stage nand2 2]] 12 12]
    list [near [dict get $path f] 4] [near [dict get $path D] 11] [all_near [dict get $path c_in] {1 4}]
} -result {1 1 1}

test effort-2.6 {a branch of 2 after the first of two inverters, H = 8: B = 2, f = 4, inputs 1 and 2} -body {
    set path [effort::path {{1 2 1} {1 1 1}} 8 8]
    list [near [dict get $path B] 2] [near [dict get $path f] 4] [all_near [dict get $path c_in] {1 2}]
} -result {1 1 1}

test effort-2.7 {the first input is always the load over H} -body {
    set path [effort::path [list [effort::stage nor2 0.284] [effort::stage inverter 0.284 3] [effort::stage nand2 0.284]] 7.5 30]
    near [lindex [dict get $path c_in] 0] 4
} -result 1

# REFUSALS

test effort-3.1 {a garbled effort fails} -body {
    effort::path {{1 1 1} {1 x 1}} 4
} -returnCodes error -match glob -result {*stage 2's branching effort is not a number*}

test effort-3.2 {a stage with an effort missing fails} -body {
    effort::path {{1 1 1} {1 1}} 4
} -returnCodes error -match glob -result {*stage 2 is not {g b p}*}

test effort-3.3 {a zero H fails} -body {
    effort::path {{1 1 1}} 0
} -returnCodes error -match glob -result {*H must be positive*}

test effort-3.4 {an empty path fails} -body {
    effort::path {} 4
} -returnCodes error -match glob -result {*no stages*}

test effort-3.5 {a branching effort under 1 fails} -body {
    effort::path {{1 0.5 1}} 4
} -returnCodes error -match glob -result {*branching effort must be 1 or more*}

test effort-3.6 {an unknown gate, a garbled ratio and a zero ratio fail} -body {
    list [catch {effort::logical_effort nand3 2}] [catch {effort::logical_effort nand2 two}] \
         [catch {effort::logical_effort nor2 0}] [catch {effort::parasitic xor2}]
} -result {1 1 1 1}

test effort-3.7 {NaN as an effort fails} -body {
    effort::path {{NaN 1 1}} 4
} -returnCodes error -match glob -result {*logical effort is not a number*}

cleanupTests
