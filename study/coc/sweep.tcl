# study/coc/sweep.tcl: the COC sweep (first part) and the device choice.
# Run from the project root:  tclsh study/coc/sweep.tcl
#
# One ngspice session (build/coc/) loads each corner's circuit in turn (build/coc/tt.cir, ss.cir,
# with `source` and `remcirc`) and, for every W, changes the width with alterparam and reset and
# makes two operating points, each biasing all four candidates at once (the gate sources altered):
#   on:  |VGS| = |VDS| = VDD (0.3 V), source and body at the rail;  off: VGS = 0, |VDS| = VDD.
#   I (ion_a, ioff_a) is the current of the voltage source on the drain, C (c_f) is the gate plus
#   junction capacitance of the model's internal BSIM4 device at the on bias:
#   cgg + cgso + cgdo + cgbo + capbd + capbs. ngspice's BSIM4 cgg is the intrinsic gate capacitance
#   only; the overlap capacitances cgso, cgdo, cgbo are reported apart (at W = 0.42 um they are more
#   than half the gate's). tests/coc_point.test's charge measurement sees the sum.
#   ad = as = W * 0.29 um, pd = ps = 2 * (W + 0.29) um (the kit's xschem symbols, nf = 1).
# The same session holds a minimum inverter of every N/P pair (input at 0 and at VDD), the DC
# cross-check of the device choice, and, at tt, one point with ngspice's default gmin (O3).
# Writes results/coc_tt.csv, results/coc_ss.csv and results/coc.md.
set t_start [clock milliseconds]
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
cd $root
source [file join $root sim sim.tcl]
source [file join $here choice.tcl]

set corners {tt ss}
set command "tclsh study/coc/sweep.tcl"
set rundir [file join $root build coc]
set outdir [file join $root results]
# Everything is written here first and moved into results/ only when the whole run has succeeded,
# so that a failed run leaves the committed tables and report as they were.
set stage [file join $rundir out]
set default_gmin 1e-12
# The capacitances summed into C: the gate's (intrinsic and overlap) and the two junctions'.
set cparts {cgg cgso cgdo cgbo capbd capbs}

# --- the run's name: the commit, and whether the tree differs from it -----------------------------
proc git_state {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} { error "sweep: not a git work tree: $head" }
    set dirty [expr {[string trim [exec git -C $root status --porcelain]] ne ""}]
    return [expr {$dirty ? "$head with uncommitted changes" : $head}]
}
set run_name [git_state $root]

# --- widths: 0.02 um steps to 2 um, 0.1 um steps to 8 um, each model bin edge at +-0.005 um,
# and 3.36 um (the proposed standard W_N, eight minimum widths) -------------------------------------
proc widths {} {
    set ws {}
    for {set k 21} {$k <= 100} {incr k} { lappend ws [format %.2f [expr {$k * 0.02}]] }
    for {set k 21} {$k <= 80} {incr k} { lappend ws [format %.1f [expr {$k * 0.1}]] }
    set edges {}
    dict for {d e} $::coc::bin_edges { lappend edges {*}$e }
    foreach e [lsort -real -unique $edges] {
        lappend ws [format %.3f [expr {$e - 0.005}]] [format %.3f [expr {$e + 0.005}]]
    }
    lappend ws 3.36
    # canonical text of each number (0.40 -> 0.4, 1.00 -> 1.0 -> 1), unique, in order
    set out {}
    foreach w $ws { lappend out [expr {double($w)}] }
    set out [lsort -real -unique $out]
    return [lmap w $out { regsub {\.0$} $w {} }]
}
set ws [widths]

# --- the model bin edges, read from the kit and held against choice.tcl's -------------------------
proc kit_bin_edges {device l_um} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set text [sim::read_text $path]
    set start [string first ".subckt  sky130_fd_pr__$device " $text]
    if {$start < 0} { set start [string first ".subckt sky130_fd_pr__$device " $text] }
    if {$start < 0} { error "sweep: no subckt sky130_fd_pr__$device in $path" }
    set end [string first ".ends" $text $start]
    set body [string range $text $start $end]
    set l [expr {$l_um * 1e-6}]
    set edges {}
    foreach block [lrange [regexp -all -inline -indices {\.model\s} $body] 0 end] {
        set from [lindex $block 0]
        set next [string first ".model" $body [expr {$from + 6}]]
        if {$next < 0} { set next [string length $body] }
        set m [string range $body $from $next]
        set v [dict create]
        foreach k {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$k\\s*=\\s*(\[-+0-9.eE\]+)" $m -> x]} { error "sweep: a model of $device has no $k" }
            dict set v $k $x
        }
        if {$l >= [dict get $v lmin] * (1 - 1e-9) && $l < [dict get $v lmax] * (1 - 1e-9)} {
            lappend edges [format %.3f [expr {[dict get $v wmin] * 1e6}]]
        }
    }
    if {[llength $edges] == 0} { error "sweep: no model bin of $device holds L = $l_um um" }
    # the bins' lower W edges without the smallest one are the upper edges of the bins below them
    set edges [lsort -real -unique $edges]
    return [lmap e [lrange $edges 1 end] { expr {double($e)} }]
}
dict for {dev info} $coc::devices {
    set kit [kit_bin_edges $dev [dict get $info l]]
    set ours [lmap e [dict get $coc::bin_edges $dev] { expr {double($e)} }]
    if {$kit ne $ours} { error "sweep: the kit's W bin edges of $dev are $kit um, choice.tcl has $ours" }
}

# --- the circuits, one per corner ---------------------------------------------------------------
# One instance per device, at W = wsweep: source and body at its rail, drain at the other rail through
# a voltage source that reads its current, gate on a source shared by the devices of its type (gn, gp)
# that the control block sets to the on or the off bias. A minimum inverter of every pair, all on
# one input source (vin). Few instances keep each reset short: reset re-expands every instance.
proc geometry {w l} {
    return "L=$l W=$w nf=1 ad=\{$w*0.29\} as=\{$w*0.29\} pd=\{2*($w+0.29)\} ps=\{2*($w+0.29)\}"
}
proc circuit {corner} {
    set lines [list [sim::header $corner "coc sweep, corner $corner"] \
        ".param wsweep=$::coc::wmin" "Vdd vdd 0 \{vdd\}" \
        "* gates of the swept devices: on bias here, the control block alters them for the off bias" \
        "Vgn gn 0 \{vdd\}" "Vgp gp 0 0" "Vin in 0 0"]
    dict for {dev info} $::coc::devices {
        set g [geometry wsweep [dict get $info l]]
        if {[dict get $info type] eq "n"} {
            lappend lines "* $dev: drain at VDD, source and body at 0" \
                "Vd_$dev d_$dev 0 \{vdd\}" "X_$dev d_$dev gn 0 0 sky130_fd_pr__$dev $g"
        } else {
            lappend lines "* $dev: drain at 0, source and body at VDD" \
                "Vd_$dev d_$dev 0 0" "X_$dev d_$dev gp vdd vdd sky130_fd_pr__$dev $g"
        }
    }
    foreach n $::coc::nmos {
        foreach p $::coc::pmos {
            lappend lines "* minimum inverter $n / $p" \
                "Xin_${n}_$p o_${n}_$p in 0 0 sky130_fd_pr__$n [geometry $::coc::wmin [dict get $::coc::devices $n l]]" \
                "Xip_${n}_$p o_${n}_$p in vdd vdd sky130_fd_pr__$p [geometry $::coc::wmin [dict get $::coc::devices $p l]]"
        }
    }
    lappend lines ".end"
    return [join $lines \n]
}

# Echo lines, PREFIX.DEVICE.QUANTITY.SUFFIX = value, read back with sim::measures (an ngspice
# variable such as $wv must end its word, so the width is the suffix). WHAT: on or off.
proc echo_point {what prefix {suffix ""}} {
    set lines {}
    dict for {dev info} $::coc::devices {
        if {$what eq "off"} {
            lappend lines "echo \"$prefix.$dev.ioff$suffix = \$&i(vd_$dev)\""
            continue
        }
        lappend lines "echo \"$prefix.$dev.ion$suffix = \$&i(vd_$dev)\""
        set m "@m.x_$dev.msky130_fd_pr__$dev"
        foreach q $::cparts { lappend lines "echo \"$prefix.$dev.$q$suffix = \$&$m\[$q\]\"" }
    }
    return $lines
}

# One width: the on bias (currents and capacitances), then the off bias (currents).
proc point_lines {corner vdd suffix} {
    set lines [list "alter vgn dc = $vdd" "alter vgp dc = 0" "op"]
    lappend lines {*}[echo_point on $corner $suffix]
    lappend lines "alter vgn dc = 0" "alter vgp dc = $vdd" "op"
    lappend lines {*}[echo_point off $corner $suffix]
    return $lines
}

proc control {corners ws default_gmin} {
    set lines {"* coc sweep: one session, each corner's circuit in turn" ".control" "set num_threads=1"}
    set first 1
    foreach c $corners {
        set vdd [dict get [sim::corner $c] vdd]
        if {!$first} { lappend lines "remcirc" }
        set first 0
        # the minimum inverters' DC levels, input at 0 then at VDD (they do not depend on wsweep)
        lappend lines "source $c.cir" "alter vin dc = 0" "op"
        foreach n $::coc::nmos {
            foreach p $::coc::pmos { lappend lines "echo \"$c.inv.$n.$p.in0 = \$&v(o_${n}_$p)\"" }
        }
        lappend lines "alter vin dc = $vdd" "op"
        foreach n $::coc::nmos {
            foreach p $::coc::pmos { lappend lines "echo \"$c.inv.$n.$p.in1 = \$&v(o_${n}_$p)\"" }
        }
        # each op leaves a plot; dropping it keeps later points as fast as the first
        lappend lines "destroy all" "foreach wv $ws" "  alterparam wsweep = \$wv" "  reset"
        foreach l [point_lines $c $vdd ".w\$wv"] { lappend lines "  $l" }
        lappend lines "  destroy all" "end"
        if {$c eq "tt"} {
            # one point with ngspice's default gmin, then back to the configuration's (O3)
            lappend lines "alterparam wsweep = $::coc::wmin" "reset" "option gmin=$default_gmin"
            lappend lines {*}[point_lines $c $vdd ".gmin_default"]
            lappend lines "option [sim::spice_options]" "destroy all"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

set files [dict create]
foreach c $corners { dict set files $c.cir [circuit $c] }
set deck [control $corners $ws $default_gmin]

# glibc's malloc spends most of a second model load consolidating freed chunks; without fast bins and
# the thread cache the session's two loads take about 25 s instead of 45 s, with identical output.
set tunables_before [expr {[info exists env(GLIBC_TUNABLES)] ? $env(GLIBC_TUNABLES) : ""}]
set env(GLIBC_TUNABLES) glibc.malloc.mxfast=0:glibc.malloc.tcache_count=0
set t0 [clock milliseconds]
set rc [catch {sim::run $deck $rundir 600 $files} out]
set t_ngspice [expr {([clock milliseconds] - $t0) / 1000.0}]
if {$tunables_before eq ""} { unset env(GLIBC_TUNABLES) } else { set env(GLIBC_TUNABLES) $tunables_before }
if {$rc} { error $out }
set m [sim::measures $out]

proc get {m key} {
    if {![dict exists $m $key]} { error "sweep: ngspice gave no $key (see build/coc/ngspice.out)" }
    return [dict get $m $key]
}
# A current with the sign the bias gives it (into the nfet's drain source: negative), as a magnitude.
proc current {m key type} {
    set i [get $m $key]
    set mag [expr {$type eq "n" ? -$i : $i}]
    if {$mag <= 0} { error "sweep: $key = $i flows the wrong way" }
    return $mag
}
proc point {m corner dev suffix} {
    set type [dict get $::coc::devices $dev type]
    set k $corner.$dev
    set ion [current $m $k.ion$suffix $type]
    set ioff [current $m $k.ioff$suffix $type]
    set parts [dict create]
    foreach q $::cparts { dict set parts $q [get $m $k.$q$suffix] }
    set c [tcl::mathop::+ {*}[dict values $parts]]
    return [dict create ion $ion ioff $ioff c $c parts $parts]
}

# --- the tables ---------------------------------------------------------------------------------
file delete -force $stage
file mkdir $stage
foreach c $corners {
    set cond [sim::corner $c]
    set f [open [file join $stage coc_$c.csv] w]
    puts $f "# generated by `$command` (run named in results/coc.md); corner $c, VDD [dict get $cond vdd] V,\
        [dict get $cond temp] C; ion at |VGS| = |VDS| = VDD, ioff at VGS = 0; c = [join $cparts { + }] at the on bias"
    puts $f [join $coc::columns ,]
    dict for {dev info} $coc::devices {
        foreach w $ws {
            set p [point $m $c $dev .w$w]
            set ion [format %.6g [dict get $p ion]]
            set cf [format %.6g [dict get $p c]]
            puts $f [join [list $dev $w [dict get $info l] $ion [format %.6g [dict get $p ioff]] $cf \
                [format %.6g [expr {$ion / $cf}]]] ,]
        }
    }
    close $f
}

# Read back what was written, through the reader every later step uses.
set tables [coc::read_tables $stage $corners]
set conds [dict create]
foreach c $corners {
    set cond [sim::corner $c]
    dict set conds $c [dict create vdd [dict get $cond vdd] temp [dict get $cond temp]]
}
set vdd [dict get $conds tt vdd]

# --- the choice, the DC cross-check, W_INWE -------------------------------------------------------
set choice [coc::choose_pair $tables $conds tt]
set chosen [dict get $choice pair]
set choice_ss [coc::choose_pair $tables $conds ss]

# The minimum inverters' levels (distance from the rail) against the same 10% limit, per corner;
# every (pair, corner) where the current rule and the DC run disagree is listed.
set dc [dict create]
set disagree {}
dict for {pair info} [dict get $choice pairs] {
    lassign $pair n p
    set dc_ok 1
    foreach c $corners {
        set low [get $m $c.inv.$n.$p.in1]
        set high [expr {[dict get $conds $c vdd] - [get $m $c.inv.$n.$p.in0]}]
        set lim [expr {0.1 * [dict get $conds $c vdd]}]
        set ok [expr {$low <= $lim && $high <= $lim}]
        dict set dc $pair $c [dict create low $low high $high ok $ok]
        if {!$ok} { set dc_ok 0 }
        if {$ok != [dict get $info check $c ok]} { lappend disagree [list $pair $c] }
    }
    dict set dc $pair ok $dc_ok
}
if {![dict get $dc $chosen ok]} { error "sweep: the chosen pair $chosen fails the inverter DC cross-check" }

set inwe [dict create]
foreach c $corners {
    dict for {dev info} $coc::devices { dict set inwe $c $dev [coc::w_inwe [dict get $tables $c] $dev] }
}

# --- the report ---------------------------------------------------------------------------------
proc sig {x {d 3}} {
    if {$x == 0} { return 0 }
    set s [format %.${d}g $x]
    if {[regexp {^(-?[0-9.]+)e([-+])0*([0-9]+)$} $s -> mant sign ex]} {
        return "${mant}e[expr {$sign eq "-" ? "-" : ""}]$ex"
    }
    return $s
}
proc na {x} { sig [expr {$x * 1e9}] }
proc table_row {cells} { return "| [join $cells { | }] |" }

set md {}
lappend md "# COC sweep and device choice" ""
lappend md "Made by `$command` at commit $run_name (ngspice session [format %.1f $t_ngspice] s,\
    whole script @TOTAL@ s, one core). Tables: `results/coc_tt.csv`, `results/coc_ss.csv`\
    (columns [join $coc::columns {, }]). Deck and output: `build/coc/`." ""
lappend md "## Method" ""
lappend md "- Models: the kit's combined library (`\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`,\
    sections tt and ss), 25 °C, VDD = $vdd V, options `[sim::spice_options]` (signoff/pts.toml), one thread."
lappend md "- One ngspice session: each corner's circuit is loaded with `source` (the second after `remcirc`);\
    W is changed with `alterparam` and `reset`; at each W one `op` biases all four devices on, a second\
    (gate sources altered) off."
lappend md "- Devices: nfet_01v8, nfet_01v8_lvt, pfet_01v8 at L = 0.15 um; pfet_01v8_lvt at L = 0.35 um; nf = 1.\
    W from 0.42 to 2 um in 0.02 um steps, then to 8 um in 0.1 um steps, plus each model width-bin edge\
    at ±0.005 um and 3.36 um ([llength $ws] widths per device)."
lappend md "- Drain and source: ad = as = W × 0.29 um, pd = ps = 2 × (W + 0.29) um, the convention of the kit's\
    xschem symbols for nf = 1."
lappend md "- I: the current of the voltage source on the drain (channel plus junction and gmin currents).\
    On: |VGS| = |VDS| = 0.3 V; off: VGS = 0, |VDS| = 0.3 V; source and body at the rail."
lappend md "- C: the gate plus junction capacitance of the internal BSIM4 device at the on bias,\
    [join $cparts { + }] (e.g. `@m.x_nfet_01v8_lvt.msky130_fd_pr__nfet_01v8_lvt\[cgg\]`). COC = I / C.\
    ngspice's BSIM4 `cgg` is the intrinsic gate capacitance only: the overlap capacitances `cgso`, `cgdo`,\
    `cgbo` are reported apart, and at the minimum width they are more than half of the gate's (table\
    below). `tests/coc_point.test` checks I and C at nfet_01v8_lvt, W = 0.42 um, tt against a separate\
    deck and a charge measurement; the charge on the gate is cgg plus the overlaps."
lappend md ""
lappend md "Parts of C at tt (fF), and COC with C taken as cgg + capbd + capbs only (overlaps left out):" ""
lappend md [table_row {device {W (um)} cgg {cgso + cgdo + cgbo} {capbd + capbs} C COC {COC without overlaps}}]
lappend md [table_row {--- ---: ---: ---: ---: ---: ---: ---:}]
dict for {dev info} $coc::devices {
    foreach w [list $coc::wmin 8] {
        set p [point $m tt $dev .w$w]
        set q [dict get $p parts]
        set ov [expr {[dict get $q cgso] + [dict get $q cgdo] + [dict get $q cgbo]}]
        set cj [expr {[dict get $q capbd] + [dict get $q capbs]}]
        lappend md [table_row [list $dev $w [sig [expr {[dict get $q cgg] * 1e15}]] [sig [expr {$ov * 1e15}]] \
            [sig [expr {$cj * 1e15}]] [sig [expr {[dict get $p c] * 1e15}]] [sig [expr {[dict get $p ion] / [dict get $p c]}]] \
            [sig [expr {[dict get $p ion] / ([dict get $q cgg] + $cj)}]]]]
    }
}
lappend md ""

set show {0.42 0.48 1 2 3.36 8}
lappend md "## COC and current per um" ""
lappend md "COC in 1/s, I/W in nA/um, at the on bias. W = 1 um lies on a model bin edge (see the steps below)." ""
lappend md [table_row {device {W (um)} {tt COC} {tt I/W} {ss COC} {ss I/W}}]
lappend md [table_row {--- ---: ---: ---: ---: ---:}]
dict for {dev info} $coc::devices {
    foreach w $show {
        set cells [list $dev $w]
        foreach c $corners {
            set r [coc::row [dict get $tables $c] $dev $w]
            lappend cells [sig [dict get $r coc_per_s]] [sig [expr {[dict get $r ion_a] * 1e9 / $w}]]
        }
        lappend md [table_row $cells]
    }
}
lappend md ""

lappend md "## Steps at the model width-bin edges" ""
lappend md "COC 0.005 um below and above each edge, and the step between them. The continuous models are\
    binned in W (edges from the kit's models_fet.spice at each device's L); steps are model artefacts." ""
lappend md [table_row {device {edge (um)} {tt COC below} {tt above} {tt step} {ss COC below} {ss above} {ss step}}]
lappend md [table_row {--- ---: ---: ---: ---: ---: ---: ---:}]
set steps {}
dict for {dev info} $coc::devices {
    foreach e [dict get $coc::bin_edges $dev] {
        set cells [list $dev $e]
        foreach c $corners {
            set a [dict get [coc::row [dict get $tables $c] $dev [format %.3f [expr {$e - 0.005}]]] coc_per_s]
            set b [dict get [coc::row [dict get $tables $c] $dev [format %.3f [expr {$e + 0.005}]]] coc_per_s]
            set st [expr {100.0 * ($b - $a) / $a}]
            lappend cells [sig $a] [sig $b] "[format %+.1f $st]%"
            lappend steps [list $dev $e $c $st]
        }
        lappend md [table_row $cells]
    }
}
lappend md ""

set on_edge {}
foreach x $steps {
    lassign $x dev e c st
    if {abs($st) < 5} { continue }
    set t [dict get $tables $c]
    set a [dict get [coc::row $t $dev [format %.3f [expr {$e - 0.005}]]] coc_per_s]
    set b [dict get [coc::row $t $dev [format %.3f [expr {$e + 0.005}]]] coc_per_s]
    if {![dict exists $t $dev [expr {double($e)}]]} { continue }
    set at [dict get [coc::row $t $dev $e] coc_per_s]
    lappend on_edge "$dev at $c, W = $e um: [sig $at] against [sig $a] below and [sig $b] above\
        (bin [expr {abs($at - $a) < abs($at - $b) ? "below" : "above"}])"
}
if {[llength $on_edge]} {
    lappend md "A W exactly on an edge, where the step is over 5%: [join $on_edge {; }]." ""
}

lappend md "## On and off currents at the minimum width (W = 0.42 um)" ""
lappend md [table_row {device {tt ion (nA)} {tt ioff (nA)} {tt on/off} {ss ion (nA)} {ss ioff (nA)} {ss on/off}}]
lappend md [table_row {--- ---: ---: ---: ---: ---: ---:}]
dict for {dev info} $coc::devices {
    set cells [list $dev]
    foreach c $corners {
        set r [coc::row [dict get $tables $c] $dev $coc::wmin]
        lappend cells [na [dict get $r ion_a]] [na [dict get $r ioff_a]] \
            [sig [expr {[dict get $r ion_a] / [dict get $r ioff_a]}]]
    }
    lappend md [table_row $cells]
}
lappend md ""

set thr [coc::level_ratio $vdd [dict get $conds tt temp]]
set vt [coc::thermal_voltage [dict get $conds tt temp]]
lappend md "## Which pairs make a logic level" ""
lappend md "Threshold. In subthreshold, I = I0·exp((VGS − Vth)/(n·VT))·(1 − exp(−VDS/VT)). With the output low,\
    the on pull-down sees VDS = V (the level) and the off pull-up VDS = VDD − V; taken from the table at\
    VDS = VDD, their currents scale by (1 − e^(−V/VT)) and (1 − e^(−(VDD−V)/VT)) over (1 − e^(−VDD/VT)).\
    The level is where the two are equal. It lies within ΔV = 0.1·VDD = [expr {0.1 * $vdd}] V of its rail when"
lappend md ""
lappend md "    Ion(on device) / Ioff(off device) ≥ (1 − e^(−(VDD − ΔV)/VT)) / (1 − e^(−ΔV/VT)) = [format %.3f $thr]"
lappend md ""
lappend md "with VT = kT/q = [format %.2f [expr {$vt * 1e3}]] mV at 25 °C (the same at both corners). DIBL of either\
    device is left out; the minimum inverter's DC levels below check the prediction. The low level uses\
    Ion(N)/Ioff(P), the high level Ion(P)/Ioff(N), both at W = 0.42 um. Levels in mV from the rail:\
    \"law\" is the level the law gives with these currents, \"DC\" the minimum inverter's operating point\
    (input at VDD for the low level, at 0 for the high level)." ""
lappend md [table_row {pair corner {Ion(N)/Ioff(P)} {Ion(P)/Ioff(N)} {low: law} {low: DC} {high: law} {high: DC} {rule} {DC}}]
lappend md [table_row {--- --- ---: ---: ---: ---: ---: ---: --- ---}]
dict for {pair info} [dict get $choice pairs] {
    foreach c $corners {
        set k [dict get $info check $c]
        set d [dict get $dc $pair $c]
        lappend md [table_row [list [join $pair " / "] $c [sig [dict get $k ratio_low]] [sig [dict get $k ratio_high]] \
            [format %.1f [expr {1e3 * [dict get $k level_low]}]] [format %.1f [expr {1e3 * [dict get $d low]}]] \
            [format %.1f [expr {1e3 * [dict get $k level_high]}]] [format %.1f [expr {1e3 * [dict get $d high]}]] \
            [expr {[dict get $k ok] ? "in" : "out"}] [expr {[dict get $d ok] ? "in" : "out"}]]]
    }
}
lappend md ""
if {[llength $disagree]} {
    lappend md "The rule and the DC run disagree on: [join [lmap x $disagree {string cat [join [lindex $x 0] { / }] { at } [lindex $x 1]}] {; }]\
        (the rule keeps, the DC run does not, where the law's level is under 30 mV and the DC level over it)." ""
} else {
    lappend md "The rule and the DC run agree on every pair at both corners." ""
}
set ratios {}
dict for {pair info} [dict get $choice pairs] {
    foreach c $corners {
        set lw [dict get $info check $c level_low]
        if {$lw > 1e-3 && $lw < 0.1} { lappend ratios [expr {[dict get $dc $pair $c low] / $lw}] }
    }
}
if {[llength $ratios]} {
    lappend md "Where the low level is between 1 and 100 mV, the DC level is [format %.1f [tcl::mathfunc::min {*}$ratios]]\
        to [format %.1f [tcl::mathfunc::max {*}$ratios]] times the law's: the on device's current falls faster than\
        (1 − e^(−V/VT)) at small VDS (DIBL raises its threshold), so the law's threshold is optimistic near it." ""
}

lappend md "## Device choice" ""
lappend md "Rule (study/coc/choice.tcl, `coc::choose_pair`): a pair is out if at either corner it cannot make a\
    logic level within 10% of a rail, whatever its COC (both ratios above must reach [format %.3f $thr]).\
    Among the pairs that stay in, the one with the larger slower-side current (the smaller of its two\
    on-currents at W = 0.42 um) at tt is chosen. COC decides the finger widths later, not the pair." ""
lappend md [table_row {pair {in at tt and ss} {slower side at tt (nA)} {slower side at ss (nA)}}]
lappend md [table_row {--- --- ---: ---:}]
dict for {pair info} [dict get $choice pairs] {
    lappend md [table_row [list [join $pair " / "] [expr {[dict get $info ok] ? "in" : "out"}] \
        [na [dict get $info slow_a]] [na [dict get $choice_ss pairs $pair slow_a]]]]
}
lappend md ""
lappend md "Chosen: **[lindex $chosen 0]** with **[lindex $chosen 1]** (slower side [na [dict get $choice slow_a]] nA at tt).\
    [expr {[dict get $choice_ss pair] eq $chosen ? "Deciding at ss gives the same pair." :\
    "Deciding at ss would give [join [dict get $choice_ss pair] { / }] instead."}]" ""

lappend md "## Preliminary W_INWE" ""
lappend md "The local COC maximum nearest the minimum width within the device's first model width bin\
    (W up to the first edge; ngspice evaluates a W exactly on an edge in the bin below); \"none\" when COC\
    does not fall within that bin. A fall across a bin edge does not count. The full search with bin edges\
    and the Region boundary is the next step." ""
lappend md [table_row {device {first bin (um)} {W_INWE tt (um)} {COC_INWE tt} {W_INWE ss (um)} {COC_INWE ss}}]
lappend md [table_row {--- --- ---: ---: ---: ---:}]
dict for {dev info} $coc::devices {
    set cells [list $dev "0.42 – [lindex [dict get $coc::bin_edges $dev] 0]"]
    foreach c $corners {
        set wi [dict get $inwe $c $dev]
        if {$wi eq "none"} {
            lappend cells none –
        } else {
            lappend cells $wi [sig [dict get [coc::row [dict get $tables $c] $dev $wi] coc_per_s]]
        }
    }
    lappend md [table_row $cells]
}
lappend md ""

lappend md "Every local COC maximum with both neighbours in its own bin (W in um, bin 0 the first):" ""
foreach c $corners {
    dict for {dev info} $coc::devices {
        set mx [coc::local_maxima [dict get $tables $c] $dev]
        set txt [expr {[llength $mx] ? [join [lmap x $mx {string cat [lindex $x 0] " (bin " [lindex $x 1] ")"}] {, }] : "none"}]
        lappend md "- $c, $dev: $txt"
    }
}
lappend md ""

lappend md "## For the standard inverter's size (tt)" ""
set tt [dict get $tables tt]
set lines_lead {}
lappend lines_lead [list nfet_01v8_lvt 3.36]
set wi_p [dict get $inwe tt pfet_01v8]
if {$wi_p ne "none"} { lappend lines_lead [list pfet_01v8 $wi_p "(its W_INWE)"] }
lappend lines_lead [list pfet_01v8 0.42]
foreach x $lines_lead {
    lassign $x dev w note
    set r [coc::row $tt $dev $w]
    lappend md "- I($dev, W = $w um) = [na [dict get $r ion_a]] nA[expr {$note eq "" ? "" : " $note"}], COC [sig [dict get $r coc_per_s]] /s"
}
if {$wi_p eq "none"} { lappend md "- pfet_01v8 has no W_INWE at tt within its first bin." }
lappend md ""

lappend md "## Default against stated gmin (tt, W = 0.42 um)" ""
lappend md "The same session, one point with `option gmin=$default_gmin` (ngspice's default) against the\
    configuration's `[sim::spice_options]`." ""
lappend md [table_row [list device "ion, $default_gmin S (nA)" "ion, stated (nA)" "ioff, $default_gmin S (pA)" "ioff, stated (pA)" "ioff ratio"]]
lappend md [table_row {--- ---: ---: ---: ---: ---:}]
dict for {dev info} $coc::devices {
    set g [point $m tt $dev .gmin_default]
    set s [point $m tt $dev .w$coc::wmin]
    lappend md [table_row [list $dev [na [dict get $g ion]] [na [dict get $s ion]] \
        [sig [expr {[dict get $g ioff] * 1e12}]] [sig [expr {[dict get $s ioff] * 1e12}]] \
        [sig [expr {[dict get $g ioff] / [dict get $s ioff]}]]]]
}
lappend md ""

set total [format %.1f [expr {([clock milliseconds] - $t_start) / 1000.0}]]
set text [string map [list @TOTAL@ $total] [join $md \n]]
set f [open [file join $stage coc.md] w]
puts $f $text
close $f
file mkdir $outdir
foreach name [list {*}[lmap c $corners {string cat coc_ $c .csv}] coc.md] {
    file rename -force [file join $stage $name] [file join $outdir $name]
}

puts "coc: chosen pair [join $chosen { / }]; W_INWE tt: [dict get $inwe tt]; ss: [dict get $inwe ss]"
if {[llength $disagree]} { puts "coc: rule and DC run disagree on [join $disagree {; }] (listed in results/coc.md)" }
puts "coc: ngspice ${t_ngspice} s, whole ${total} s; wrote results/coc_tt.csv results/coc_ss.csv results/coc.md"
