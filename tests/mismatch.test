package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches mismatch.tcl]
set scratch [file join $root build tests mismatch]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# STAND-IN KIT
# The kit's files cut down to the parts that the coefficient is read from.

set fets {
* models
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
+ delvto = {swx_vth*(0.020*8/l+0.980)+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Msky130_fd_pr__pfet_01v8  d g s b pmos_model l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,3)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8
}
set globals {
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.0e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.0e-03
}
set library {
.lib ss
.param mismatch_factor=1
.endl ss
.lib ss_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=2
.endl ss_mm
.lib tt_mm
.param MC_MM_SWITCH=1
.endl tt_mm
}
set kit [list [write fets.spice $fets] [write globals.spice $globals] [write library.spice $library]]

proc coefficient {model process {fets ""} {globals ""} {library ""}} {
    lassign $::kit kit_fets kit_globals kit_library
    foreach name {fets globals library} {
        if {[set $name] eq ""} { set $name [set kit_$name] }
    }
    return [mismatch::coefficient $model $process $fets $globals $library]
}

test mismatch-1.1 {the coefficient and the process's factor come from the kit's files} -body {
    coefficient nfet_01v8_lvt ss
} -result {5.0e-03 2}

test mismatch-1.2 {a delvto with another draw than AGAUSS(0,1.0,1) fails} -body {
    coefficient pfet_01v8 ss
} -returnCodes error -match glob -result {*the delvto of sky130_fd_pr__pfet_01v8 * does not end in +sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

test mismatch-1.3 {a model the kit's file lacks fails} -body {
    coefficient nfet_01v8 ss
} -returnCodes error -match glob -result {*no subcircuit sky130_fd_pr__nfet_01v8 in *}

test mismatch-1.4 {a coefficient given twice, garbled or missing fails} -body {
    set twice [write twice.spice "$globals+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.0e-03\n"]
    set garbled [write garbled.spice [string map {5.0e-03 5.0e-03x} $globals]]
    set missing [write missing.spice ".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.0e-03\n"]
    lmap path [list $twice $garbled $missing] {
        catch {coefficient nfet_01v8_lvt ss "" $path} message
        regexp -inline {as '[^']*', not one positive number} $message
    }
} -result {{{as '5.0e-03 5.0e-03', not one positive number}} {{as '5.0e-03x', not one positive number}} {{as '', not one positive number}}}

test mismatch-1.5 {a mismatch section without its factor, or no mismatch section, fails} -body {
    list [catch {coefficient nfet_01v8_lvt tt} one] $one [catch {coefficient nfet_01v8_lvt ff} two] $two
} -match glob -result {1 {*section tt_mm of * gives mismatch_factor as '', not one positive number} 1 {*no section ff_mm in *}}

test mismatch-1.6 {a missing kit file fails} -body {
    coefficient nfet_01v8_lvt ss [file join $scratch none.spice]
} -returnCodes error -match glob -result {*cannot read *none.spice}

# The kit's own value, against a hand calculation: 5.456e-3 / sqrt(0.42 x 0.15) = 21.74 mV, the
# sigma the plan states for a 0.42 um nfet_01v8_lvt; five such fingers give 21.74 / sqrt(5).
test mismatch-1.7 {the kit's sigma of a 0.42 um nfet_01v8_lvt is 21.74 mV, and 9.72 mV for five fingers} -body {
    list [format %.2f [expr {1e3 * [mismatch::sigma nfet_01v8_lvt ss 0.15 0.42]}]] \
         [format %.2f [expr {1e3 * [mismatch::sigma nfet_01v8_lvt tt 0.15 2.10]}]] \
         [format %.2f [expr {1e3 * [mismatch::sigma pfet_01v8 tt 0.15 1.04]}]]
} -result {21.74 9.72 14.83}

test mismatch-1.8 {a width or length that is not a positive number fails} -body {
    list [catch {mismatch::sigma nfet_01v8_lvt tt 0.15 0} one] $one [catch {mismatch::sigma nfet_01v8_lvt tt nan 0.42} two] $two
} -result {1 {mismatch: nfet_01v8_lvt has width '0'} 1 {mismatch: nfet_01v8_lvt has length 'nan'}}

# STAND-IN RING
# Hand values of 3 sigma at tt: 3 x 5.456e-3 / sqrt(0.15 x 1.34) = 36.51 mV for the tap buffer's
# nfets, 3 x 5.856e-3 / sqrt(0.15 x 0.84) = 49.49 mV for its pfet, 23.06 mV for a 3.36 um nfet and
# 31.45 mV for two 1.04 um pfets. The tap buffer has three nfet fingers of unequal width and one pfet, the clock buffer one nfet
# and two pfet fingers. The NAND2's A also has its gate on r18.

set ring {* extracted
.subckt pts_ring_x EN TAP VDD VDD_DIV VSS
X0 clkb r18 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 VSS r18 clkb VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1
+ w=0.42 l=0.15
X2 clkb r18 VDD_DIV VDD_DIV sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
X3 x0_mid r18 r0 VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
X4 clk clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
X5 clkb r18 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
X6 VDD_DIV clkb clk VDD_DIV sky130_fd_pr__pfet_01v8 w=1.04 l=0.15
X7 clk clkb VDD_DIV VDD_DIV sky130_fd_pr__pfet_01v8 w=1.04 l=0.15
X8 xd1_m clk xd1_s VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
C0 clkb VSS 1.5e-15
.ends pts_ring_x
}

proc ring_with {map} { return [string map $map $::ring] }

test mismatch-2.1 {the netlist's devices with their terminals and sizes, continuation lines joined} -body {
    set devices [mismatch::devices $ring pts_ring_x]
    list [llength $devices] [lindex $devices 1]
} -result {9 {name X1 drain VSS gate r18 source clkb body VSS model nfet_01v8_lvt w 0.42 l 0.15}}

test mismatch-2.2 {each buffer's fingers by side, widths summed, the NAND2's device left out} -body {
    set devices [mismatch::devices $ring pts_ring_x]
    list [mismatch::buffer $devices r18 clkb] [mismatch::buffer $devices clkb clk]
} -result {{n {model nfet_01v8_lvt l 0.15 names {X0 X1 X5} width 1.34} p {model pfet_01v8 l 0.15 names X2 width 0.84}} {n {model nfet_01v8_lvt l 0.15 names X4 width 3.36} p {model pfet_01v8 l 0.15 names {X6 X7} width 2.08}}}

test mismatch-2.3 {a missing subcircuit, or a device with a garbled or missing width, fails} -body {
    list [catch {mismatch::devices $ring pts_ring_y} one] $one \
         [catch {mismatch::devices [ring_with {w=0.50 w=0.5u}] pts_ring_x} two] $two \
         [catch {mismatch::devices [ring_with {"w=0.84 l=0.15" "l=0.15"}] pts_ring_x} three] $three
} -result {1 {mismatch: no subcircuit pts_ring_y in the netlist} 1 {mismatch: device X5 of pts_ring_x has w '0.5u'} 1 {mismatch: device X2 of pts_ring_x has w ''}}

test mismatch-2.4 {a buffer fed from VDD, a side with no device, or fingers of two lengths fails} -body {
    set wrong_rail [mismatch::devices [ring_with {"clkb r18 VDD_DIV VDD_DIV" "clkb r18 VDD VDD"}] pts_ring_x]
    set no_pfet [mismatch::devices [ring_with {sky130_fd_pr__pfet_01v8 sky130_fd_pr__nfet_01v8_lvt}] pts_ring_x]
    set lengths [mismatch::devices [ring_with {"w=0.50 l=0.15" "w=0.50 l=0.18"}] pts_ring_x]
    list [catch {mismatch::buffer $wrong_rail r18 clkb} one] $one [catch {mismatch::buffer $no_pfet r18 clkb} two] $two \
         [catch {mismatch::buffer $lengths r18 clkb} three] $three
} -result {1 {mismatch: device X2 from r18 to clkb runs to VDD with body VDD, not VDD_DIV} 1 {mismatch: device X2 from r18 to clkb runs to VDD_DIV with body VDD_DIV, not VSS} 1 {mismatch: the nfets from r18 to clkb differ in l}}

# CORNERS

test mismatch-3.1 {a late clk rise skews the tap buffer to a slow fall and the clock buffer to a slow rise, and the reverse} -body {
    list [mismatch::skews rise] [mismatch::skews fall] [mismatch::skews rise 3]
} -result {{fall rise} {rise fall} {rise fall rise}}

test mismatch-3.2 {an edge that is neither rise nor fall fails} -body {
    mismatch::skews up
} -returnCodes error -result {mismatch: no edge 'up'}

test mismatch-3.3 {every finger moves by 3 sigma of its side's summed width, up for a slow fall and down for a slow rise} -body {
    set devices [mismatch::devices $ring pts_ring_x]
    set shifts {}
    foreach line [split [mismatch::alters $devices tt rise] \n] {
        if {[regexp {^alter @m\.xdut\.(x\d+)\.msky130_fd_pr__\w+\[delvto\] = nominal ([+-]) (\S+)$} $line -> name sign value]} {
            lappend shifts $name $sign[format %.2f [expr {1e3 * $value}]]
        }
    }
    set shifts
} -result {x0 +36.51 x1 +36.51 x5 +36.51 x2 +49.49 x4 -23.06 x6 -31.45 x7 -31.45}

test mismatch-3.4 {the power-up state sets the extracted ring's flat flop nodes, and a node the ring lacks fails} -body {
    set nodes {}
    foreach node [concat [ring::nodes ""] {TAP}] { lappend nodes "X9$node $node $node VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1" }
    foreach flop {xd1 xd2 xd3 xd4} {
        foreach node {m mb s sb} { lappend nodes "X$flop$node ${flop}_$node VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1" }
    }
    set devices [mismatch::devices ".subckt pts_ring_x EN TAP VDD VDD_DIV VSS\n[join $nodes \n]\n.ends\n" pts_ring_x]
    set text [mismatch::initial $devices]
    list [regexp {v\(xdut\.xd3_sb\)=\{vdd\}} $text] [regexp {xd\d\.} $text] \
        [catch {mismatch::initial [lrange $devices 1 end]} message] $message
} -result {1 0 1 {mismatch: the power-up state sets r0, which no device of the ring touches}}

# OUTCOMES

set label "ring_x_mismatch clk_rise"

test mismatch-4.1 {a run's figures carry the corner's name} -body {
    mismatch::outcome $label clk_rise 0 "divide_ratio = 1.6000013e+01\nperiod_us = 4.21e+01\ntap_period_us = 6.738e+02\n"
} -result {divide_ratio_clk_rise = 1.6000013e+01
period_us_clk_rise = 4.21e+01
tap_period_us_clk_rise = 6.738e+02}

test mismatch-4.2 {a tap that stops is a finding, with no figure} -body {
    list [mismatch::outcome $label clk_rise 0 "$label: the tap did not rise while r18 fell 17 times\n"] \
         [mismatch::outcome $label clk_rise 0 "x\n$label: the tap rose 1 times in the long run\n"]
} -result {{ring_x_mismatch clk_rise: the tap did not rise while r18 fell 17 times} {ring_x_mismatch clk_rise: the tap rose 1 times in the long run}}

test mismatch-4.3 {a failed run, a missing figure or a garbled one fails} -body {
    list [catch {mismatch::outcome $label clk_rise 1 "sim: ngspice said: Error: no such vector"} one] $one \
         [catch {mismatch::outcome $label clk_rise 0 "divide_ratio = 16\nperiod_us = 42\n"} two] $two \
         [catch {mismatch::outcome $label clk_rise 0 "divide_ratio = nan\nperiod_us = 42\ntap_period_us = 673\n"} three] $three
} -result {1 {sim: ngspice said: Error: no such vector} 1 {sim: measure tap_period_us missing from the output} 1 {sim: measure divide_ratio missing from the output}}

# THE SHIFT IN A SIMULATION
# delvto added by alter must act as a threshold shift of that sign: an nfet moved up by dV at
# VGS = 0.3 V draws about what it draws unmoved at 0.3 V - dV, and a pfet moved up by dV what it
# draws at |VGS| = 0.3 V + dV. The model's mobility also depends on the threshold, so the two differ
# by 4% (nfet) and 7% (pfet) at tt. A wrong sign is about 25 times off and a factor of 2 about 5.
test mismatch-5.1 {an altered device draws what a gate moved by the shift draws} -body {
    set shift 0.0652
    set netlist [write one.spice ".subckt pts_ring_x EN TAP VDD VDD_DIV VSS\nX1 EN VDD_DIV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\nX2 TAP VDD_DIV VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends\n"]
    set lines [list "* alter against a moved gate" [sim::header tt] ".include $netlist" \
        "VDD VDD 0 0.3" "VSS VSS 0 0" "VG VDD_DIV 0 0.3" "VEN EN 0 0.3" "VTAP TAP 0 0" "xdut EN TAP VDD VDD_DIV VSS pts_ring_x" \
        ".control" "set num_threads=1" "let n_moved_gate = 0" "let n_altered = 0" "let p_moved_gate = 0" "let p_altered = 0" \
        "alter VG dc = [expr {0.3 - $shift}]" "op" "let n_moved_gate = abs(i(VEN))" \
        "alter VG dc = [expr {-$shift}]" "op" "let p_moved_gate = abs(i(VTAP))" \
        "alter VG dc = 0.3" \
        "let nominal = [mismatch::path X1 nfet_01v8_lvt]" "alter [mismatch::path X1 nfet_01v8_lvt] = nominal + $shift" \
        "op" "let n_altered = abs(i(VEN))" \
        "alter VG dc = 0" \
        "let nominal = [mismatch::path X2 pfet_01v8]" "alter [mismatch::path X2 pfet_01v8] = nominal + $shift" \
        "op" "let p_altered = abs(i(VTAP))" \
        "print n_moved_gate" "print n_altered" "print p_moved_gate" "print p_altered" ".endc" ".end"]
    set values [sim::measures [sim::run [join $lines \n] [file join $scratch shift] 120] {n_moved_gate n_altered p_moved_gate p_altered}]
    lmap {moved altered} {n_moved_gate n_altered p_moved_gate p_altered} {
        expr {abs([dict get $values $altered] / [dict get $values $moved] - 1) < 0.1}
    }
} -result {1 1}

# DIVIDE MODE
# The control of the mismatch decks on the stand-in ring of the bench tests, with a setup line that
# must run before the first transient.

source [file join $root tests standin.tcl]

proc run_divide {name args} {
    set lines [list "* divide mode on the stand-in ring" ".param vdd=0.3" "VDD VDD 0 {vdd}" "VDD_DIV VDD_DIV 0 {vdd}" "VSS VSS 0 0" \
        "VEN EN 0 {vdd}" "xdut EN TAP VDD VDD_DIV VSS standin_ring" ".option [sim::spice_options]" \
        [ring::control "ring_x_mismatch clk_rise" xdut. TAP divide "let marker = 7"] [standin {*}$args] ".end"]
    set code [catch {sim::run [join $lines \n] [file join $::scratch $name] 120} output]
    return [mismatch::outcome "ring_x_mismatch clk_rise" clk_rise $code $output]
}

test mismatch-6.1 {the divide ratio and the periods of a ring that divides by 16, and of one that divides by 8} -body {
    list [run_divide by16] [run_divide by8 divide 8]
} -match regexp -result {^\{divide_ratio_clk_rise = 1\.6000\d*e\+01
period_us_clk_rise = 1\.0000\d*e\+01
tap_period_us_clk_rise = 1\.6000\d*e\+02\} \{divide_ratio_clk_rise = 8\.0000\d*e\+00\n.*\}$}

test mismatch-6.2 {a tap that never rises, and one that rises once and stops, are findings} -body {
    list [run_divide dead low 0.3] [run_divide once divide 1000]
} -match regexp -result {^\{ring_x_mismatch clk_rise: the tap did not rise while r18 fell \d+ times\} \{ring_x_mismatch clk_rise: the tap rose 1 times in the long run\}$}

test mismatch-6.3 {the setup lines come before the first transient, and the enable never falls} -body {
    set text [ring::control label xdut. TAP divide "let marker = 7"]
    list [expr {[string first "let marker = 7" $text] < [string first "tran " $text]}] [regexp {alterparam|reset} $text]
} -result {1 0}

test mismatch-6.4 {divide mode needs a tap, and an unknown mode fails} -body {
    list [catch {ring::control label "" "" divide} one] $one [catch {ring::control label xdut. TAP fast} two] $two
} -result {1 {ring: no control mode 'divide' for tap ''} 1 {ring: no control mode 'fast' for tap 'TAP'}}
cleanupTests
