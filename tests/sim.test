# Tests of sim/sim.tcl: the configuration's [spice] options, the corners, and the run wrapper.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sim sim.tcl]
set tmp [file join $root build tests sim]
file mkdir $tmp

proc write {name text} {
    set p [file join $::tmp $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

test sim-1.1 {the project's configuration states gmin of 1e-15 S or lower} -body {
    set o [sim::spice_options]
    regexp {gmin=([0-9.eE+-]+)} $o -> g
    expr {$g <= 1e-15}
} -result 1

test sim-1.2 {gmin just at the limit is read} -body {
    sim::spice_options [write a.toml "\[spice\]\noptions = \"gmin=1e-15 reltol=1e-4\"\n"]
} -result {gmin=1e-15 reltol=1e-4}

test sim-1.3 {gmin just above the limit fails} -body {
    sim::spice_options [write b.toml "\[spice\]\noptions = \"gmin=1.01e-15\"\n"]
} -returnCodes error -match glob -result {*above 1e-15 S*}

test sim-1.4 {a configuration without [spice] options fails} -body {
    sim::spice_options [write c.toml "name = \"x\"\n\[vars\]\noptions = \"gmin=1e-15\"\n"]
} -returnCodes error -match glob -result {*no \[spice\] options*}

test sim-1.5 {a garbled options line fails} -body {
    sim::spice_options [write d.toml "\[spice\]\noptions = gmin=1e-15\n"]
} -returnCodes error -match glob -result {*garbled*}

test sim-1.6 {options without gmin fail} -body {
    sim::spice_options [write e.toml "\[spice\]\noptions = \"reltol=1e-4\"\n"]
} -returnCodes error -match glob -result {*no gmin*}

test sim-1.7 {a missing configuration fails} -body {
    sim::spice_options [file join $tmp none.toml]
} -returnCodes error -match glob -result {*cannot read*}

test sim-2.1 {the locked corners are tt and ss at 0.3 V and 25 C} -body {
    list [dict get [sim::corner tt] process] [dict get [sim::corner tt] vdd] \
         [dict get [sim::corner ss] process] [dict get [sim::corner ss] temp]
} -result {tt 0.3 ss 25}

test sim-2.2 {a corner that is not in the specification fails} -body {
    sim::corner ff
} -returnCodes error -match glob -result {*no corner ff*}

test sim-2.3 {a corner with a garbled supply fails} -body {
    sim::corner tt [write f.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"low\"\ntemp = 25\n"]
} -returnCodes error -match glob -result {*garbled vdd*}

test sim-2.4 {a corner without a temperature fails} -body {
    sim::corner tt [write g.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.3\n"]
} -returnCodes error -match glob -result {*has no temp*}

test sim-3.1 {the header loads the combined models at the corner's process with the options} -body {
    set h [sim::header ss]
    list [regexp {combined/sky130.lib.spice ss} $h] [regexp {\.option gmin=1e-15} $h] [regexp {\.temp 25} $h]
} -result {1 1 1}

test sim-3.2 {a deck without one thread is refused} -body {
    sim::run "* x\n.end\n" [file join $tmp run0]
} -returnCodes error -match glob -result {*num_threads=1*}

test sim-3.3 {a measure that ngspice could not make fails the read} -body {
    sim::measures "tpd = 1.5e-07\nfoo = failed\n" {tpd foo}
} -returnCodes error -match glob -result {*foo missing*}

test sim-3.4 {measures are read as numbers} -body {
    dict get [sim::measures "tpd = 1.5e-07\ntr  =  2e-7 targ= 3e-7 trig= 1e-7\n" {tpd tr}] tr
} -result 2e-7

test sim-3.5 {a deck that ngspice refuses fails the run} -body {
    sim::run "* x\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nset num_threads=1\nop\n.endc\n.end\n" [file join $tmp run1]
} -returnCodes error -match glob -result {sim: ngspice*}

test sim-3.6 {a divider of 1 kohm and 3 kohm from 0.3 V reads 0.225 V (a calculation)} -body {
    set out [sim::run "* x\nv1 a 0 0.3\nr1 a b 1k\nr2 b 0 3k\n.control\nset num_threads=1\nop\necho \"vb = \$&v(b)\"\n.endc\n.end\n" [file join $tmp run2]]
    expr {abs([dict get [sim::measures $out {vb}] vb] - 0.225) < 1e-9}
} -result 1

cleanupTests
