package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sim sim.tcl]
source [file join $root study coc choice.tcl]
set folder [file join $root build tests coc_point]

set device nfet_01v8_lvt
set w 0.42
set l 0.15
set vdd [dict get [sim::corner tt] vdd]
set step 0.005

# DECK

# The gate rises 5 mV and falls back (t1 to t3), then the body falls 5 mV and rises back (t4 to
# t6). The gate's charge is cgg plus the overlaps cgso, cgdo and cgbo, which BSIM4 reports apart.
# The drain's and source's charge is capbd + capbs, plus about 3% from the intrinsic charges'
# dependence on the body; the channel current enters the drain and leaves the source, so it
# cancels in their sum. Each charge is taken up less down over 2 x 5 mV, so the DC current cancels.
lassign {1e-9 3e-9 5e-9 6e-9 8e-9 10e-9} t1 t2 t3 t4 t5 t6

set deck [join [list \
    [sim::header tt "coc point check: $device W=$w"] \
    "Vd d 0 $vdd" \
    "Vg g 0 PWL(0 $vdd $t1 $vdd $t2 [expr {$vdd + $step}] $t3 $vdd)" \
    "Vs s 0 0" \
    "Vb b 0 PWL(0 0 $t4 0 $t5 [expr {-$step}] $t6 0)" \
    [sim::device 1 d g s b $device $w $l] \
    ".control" \
    "set num_threads=1" \
    "op" \
    "echo \"pt_ion = \$&i(vd)\"" \
    {*}[lmap quantity {cgg cgso cgdo cgbo capbd capbs} {string cat "echo \"pt_$quantity = \$&@m.x1.msky130_fd_pr__$device\[$quantity\]\""}] \
    "tran 5p 11n 0 5p" \
    "let ig = -i(vg)" \
    "let ij = -(i(vd) + i(vs))" \
    "meas tran qg_up integ ig from=$t1 to=$t2" \
    "meas tran qg_dn integ ig from=$t2 to=$t3" \
    "meas tran qj_up integ ij from=$t4 to=$t5" \
    "meas tran qj_dn integ ij from=$t5 to=$t6" \
    ".endc" \
    ".end"] \n]

# RUN

set measures [sim::measures [sim::run $deck $folder 120] {pt_ion pt_cgg pt_cgso pt_cgdo pt_cgbo pt_capbd pt_capbs qg_up qg_dn qj_up qj_dn}]
set ion [expr {-[dict get $measures pt_ion]}]
set gate [expr {([dict get $measures qg_up] - [dict get $measures qg_dn]) / (2 * $step)}]
set junction [expr {([dict get $measures qj_up] - [dict get $measures qj_dn]) / (2 * $step)}]
set op_gate [expr {[dict get $measures pt_cgg] + [dict get $measures pt_cgso] + [dict get $measures pt_cgdo] + [dict get $measures pt_cgbo]}]
set op_junction [expr {[dict get $measures pt_capbd] + [dict get $measures pt_capbs]}]
set row [coc::row [coc::read_table [file join $root results coc_tt.csv]] $device $w]
puts [format "coc_point: I %.4g A (table %.4g); C %.4g F (table %.4g) = gate %.4g (op: cgg %.4g + overlaps %.4g)\
    + junctions %.4g (op: capbd + capbs %.4g)" \
    $ion [dict get $row ion_a] [expr {$gate + $junction}] [dict get $row c_f] $gate [dict get $measures pt_cgg] \
    [expr {$op_gate - [dict get $measures pt_cgg]}] $junction $op_junction]

proc within {x reference tolerance} { expr {abs($x - $reference) <= $tolerance * abs($reference)} }

# COMMITTED TABLE

test coc_point-1.1 {the current of a separate operating-point deck is within 25% of the table} -body {
    within $ion [dict get $row ion_a] 0.25
} -result 1

test coc_point-1.2 {the charge-measured gate and junction capacitance is within 10% of the table's C} -body {
    within [expr {$gate + $junction}] [dict get $row c_f] 0.1
} -result 1

test coc_point-1.3 {COC from the two measurements is within 10% of the table} -body {
    within [expr {$ion / ($gate + $junction)}] [dict get $row coc_per_s] 0.1
} -result 1

test coc_point-1.4 {the charges have the signs of capacitances (gate and junction both positive)} -body {
    list [expr {$gate > 0}] [expr {$junction > 0}]
} -result {1 1}

test coc_point-1.5a {the gate's charge is cgg plus the overlaps of the op point, within 5%} -body {
    within $gate $op_gate 0.05
} -result 1

test coc_point-1.5b {the junctions' charge is capbd + capbs of the op point, within 5%} -body {
    within $junction $op_junction 0.05
} -result 1

test coc_point-1.5 {a fresh netlist and the sweep's alterparam/reset path give the same current within 1%} -body {
    within $ion [dict get $row ion_a] 0.01
} -result 1

cleanupTests
