# A second simulation of one point of the COC table: nfet_01v8_lvt, W = 0.42 um, L = 0.15 um, tt,
# |VGS| = |VDS| = 0.3 V, source and body at 0. One ngspice run (about 10 s) in build/tests/coc_point.
#
# I: an operating point of a deck written here, not by the sweep: the current of the plain voltage
#    source on the drain, on a freshly parsed netlist (the sweep reaches W = 0.42 um through
#    alterparam and reset).
# C: a charge measurement, not the model's operating-point capacitances. With the device held at the
#    bias, two slow triangles of DV = 5 mV are applied in turn:
#    - the gate goes up by DV and back (drain, source, body held): the charge through the gate's
#      source is dQg/dVg, the whole gate capacitance: the intrinsic part (in subthreshold mostly the
#      gate-to-body depletion charge), which BSIM4 reports as cgg, plus the overlap and fringe charge
#      to source, drain and body, which it reports apart as cgso, cgdo, cgbo. (The brief took
#      cgg + capbd + capbs; this measurement showed cgg to be 0.148 fF of a 0.340 fF gate here, so the
#      sweep now adds the overlaps, and this test is what holds it to that.)
#    - the body goes down by DV and back (gate, drain, source held): the charge through the drain's and
#      the source's sources is that of the drain and source junctions, capbd + capbs, plus the
#      intrinsic drain and source charges' dependence on the body, -(cdb + csb), which in
#      subthreshold, with next to no inversion charge, is about 3% of it. The channel current enters
#      the drain and leaves the source, so it cancels in their sum.
#    Each charge is taken on the way up less the way down over 2 DV: the DC current, the same at the
#    same voltage on both ramps of equal length, cancels (the DC subtraction). The sum is the gate
#    plus junction capacitance of the transistor, the letter's C, and compares with the sweep's
#    cgg + cgso + cgdo + cgbo + capbd + capbs because both are the derivatives of the same model
#    charges at the same bias: the gate ramp integrates what those op values differentiate.
# Each is held within 25% of the committed results/coc_tt.csv, so a factor of 2 anywhere fails; the
# two parts are held within 5% of this deck's own op values, so that a failure names its part.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sim sim.tcl]
source [file join $root study coc choice.tcl]
set dir [file join $root build tests coc_point]

set dev nfet_01v8_lvt
set w 0.42
set l 0.15
set vdd [dict get [sim::corner tt] vdd]
set dv 0.005
# ramps of 2 ns: t1..t3 gate up and down, t4..t6 body down and up (a quasi-static model: the
# ramp rate only sets the size of the displacement current against the numerical noise)
lassign {1e-9 3e-9 5e-9 6e-9 8e-9 10e-9} t1 t2 t3 t4 t5 t6

set deck [join [list \
    [sim::header tt "coc point check: $dev W=$w"] \
    "Vd d 0 $vdd" \
    "Vg g 0 PWL(0 $vdd $t1 $vdd $t2 [expr {$vdd + $dv}] $t3 $vdd)" \
    "Vs s 0 0" \
    "Vb b 0 PWL(0 0 $t4 0 $t5 [expr {-$dv}] $t6 0)" \
    "X1 d g s b sky130_fd_pr__$dev L=$l W=$w nf=1 ad=[expr {$w * 0.29}] as=[expr {$w * 0.29}] pd=[expr {2 * ($w + 0.29)}] ps=[expr {2 * ($w + 0.29)}]" \
    ".control" \
    "set num_threads=1" \
    "op" \
    "echo \"pt_ion = \$&i(vd)\"" \
    {*}[lmap q {cgg cgso cgdo cgbo capbd capbs} {string cat "echo \"pt_$q = \$&@m.x1.msky130_fd_pr__$dev\[$q\]\""}] \
    "tran 5p 11n 0 5p" \
    "let ig = -i(vg)" \
    "let ij = -(i(vd) + i(vs))" \
    "meas tran qg_up integ ig from=$t1 to=$t2" \
    "meas tran qg_dn integ ig from=$t2 to=$t3" \
    "meas tran qj_up integ ij from=$t4 to=$t5" \
    "meas tran qj_dn integ ij from=$t5 to=$t6" \
    ".endc" \
    ".end"] \n]

set t0 [clock milliseconds]
set m [sim::measures [sim::run $deck $dir 120] {pt_ion pt_cgg pt_cgso pt_cgdo pt_cgbo pt_capbd pt_capbs qg_up qg_dn qj_up qj_dn}]
set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]

set ion [expr {-[dict get $m pt_ion]}]
set cg [expr {([dict get $m qg_up] - [dict get $m qg_dn]) / (2 * $dv)}]
set cj [expr {([dict get $m qj_up] - [dict get $m qj_dn]) / (2 * $dv)}]
set op_gate [expr {[dict get $m pt_cgg] + [dict get $m pt_cgso] + [dict get $m pt_cgdo] + [dict get $m pt_cgbo]}]
set op_junction [expr {[dict get $m pt_capbd] + [dict get $m pt_capbs]}]
set row [coc::row [coc::read_table [file join $root results coc_tt.csv]] $dev $w]
puts [format "coc_point: I %.4g A (table %.4g); C %.4g F (table %.4g) = gate %.4g (op: cgg %.4g + overlaps %.4g)\
    + junctions %.4g (op: capbd + capbs %.4g); ngspice %.1f s" \
    $ion [dict get $row ion_a] [expr {$cg + $cj}] [dict get $row c_f] $cg [dict get $m pt_cgg] \
    [expr {$op_gate - [dict get $m pt_cgg]}] $cj $op_junction $seconds]

proc within {x ref tol} { expr {abs($x - $ref) <= $tol * abs($ref)} }

test coc_point-1.1 {the current of a separate operating-point deck is within 25% of the table} -body {
    within $ion [dict get $row ion_a] 0.25
} -result 1

test coc_point-1.2 {the charge-measured gate plus junction capacitance is within 25% of the table's cgg + capbd + capbs} -body {
    within [expr {$cg + $cj}] [dict get $row c_f] 0.25
} -result 1

test coc_point-1.3 {COC from the two measurements is within 25% of the table} -body {
    within [expr {$ion / ($cg + $cj)}] [dict get $row coc_per_s] 0.25
} -result 1

test coc_point-1.4 {the charges have the signs of capacitances (gate and junction both positive)} -body {
    list [expr {$cg > 0}] [expr {$cj > 0}]
} -result {1 1}

test coc_point-1.5a {the gate's charge is cgg plus the overlaps of the op point, within 5%} -body {
    within $cg $op_gate 0.05
} -result 1

test coc_point-1.5b {the junctions' charge is capbd + capbs of the op point, within 5%} -body {
    within $cj $op_junction 0.05
} -result 1

test coc_point-1.5 {a fresh netlist and the sweep's alterparam/reset path give the same current within 1%} -body {
    within $ion [dict get $row ion_a] 0.01
} -result 1

test coc_point-1.6 {the run stays under 30 s} -body {
    expr {$seconds < 30}
} -result 1

cleanupTests
