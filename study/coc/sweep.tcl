set sweep_here [file dirname [file normalize [info script]]]
source [file join $sweep_here .. .. sim sim.tcl]
source [file join $sweep_here .. rule standard.tcl]

namespace eval ::sweep {
    variable root [file normalize [file join $::sweep_here .. ..]]
    variable corners {tt ss}
    variable command "tclsh study/coc/sweep.tcl"
    variable out [file join $root build study]
    variable default_gmin 1e-12
    # ngspice's BSIM4 cgg leaves out the overlap capacitances, which it reports as cgso, cgdo and
    # cgbo; at the minimum width they are more than half of the gate's, so C adds them back.
    variable parts {cgg cgso cgdo cgbo capbd capbs}
    variable delay_script [file join $::sweep_here delay.tcl]
}

# RUN NAME


# WIDTHS

# The grid of choice.tcl (0.02 um steps to 2 um, 0.1 um steps to 8 um), every model bin edge at
# +-0.005 um, and the standard W_N; each width in its shortest text (0.40 -> 0.4, 1.00 -> 1)
proc ::sweep::widths {} {
    set widths {}
    set fine [expr {round(($::coc::fine_limit - $::coc::wmin) / $::coc::fine_step)}]
    for {set k 0} {$k <= $fine} {incr k} {
        lappend widths [format %.3f [expr {$::coc::wmin + $k * $::coc::fine_step}]]
    }
    set coarse [expr {round(($::coc::wmax - $::coc::fine_limit) / $::coc::coarse_step)}]
    for {set k 1} {$k <= $coarse} {incr k} {
        lappend widths [format %.3f [expr {$::coc::fine_limit + $k * $::coc::coarse_step}]]
    }
    set edges {}
    dict for {device device_edges} $::coc::bin_edges { lappend edges {*}$device_edges }
    foreach edge [lsort -real -unique $edges] {
        lappend widths [format %.3f [expr {$edge - $::coc::edge_offset}]] [format %.3f [expr {$edge + $::coc::edge_offset}]]
    }
    lappend widths [format %.3f [expr {$::rule::fingers_n * $::coc::wmin}]]
    set numbers [lsort -real -unique [lmap w $widths { expr {double($w)} }]]
    return [lmap w $numbers { regsub {\.0$} $w {} }]
}

# MODEL BIN EDGES

proc ::sweep::kit_bin_edges {device length} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set text [sim::read_text $path]
    set start [string first ".subckt  sky130_fd_pr__$device " $text]
    if {$start < 0} { set start [string first ".subckt sky130_fd_pr__$device " $text] }
    if {$start < 0} { error "sweep: no subckt sky130_fd_pr__$device in $path" }
    set end [string first ".ends" $text $start]
    set body [string range $text $start $end]
    set length_m [expr {$length * 1e-6}]
    set edges {}
    foreach match [regexp -all -inline -indices {\.model\s} $body] {
        set from [lindex $match 0]
        set next [string first ".model" $body [expr {$from + 6}]]
        if {$next < 0} { set next [string length $body] }
        set model [string range $body $from $next]
        set bin [dict create]
        foreach key {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$key\\s*=\\s*(\[-+0-9.eE\]+)" $model -> value]} { error "sweep: a model of $device has no $key" }
            dict set bin $key $value
        }
        if {$length_m >= [dict get $bin lmin] * (1 - 1e-9) && $length_m < [dict get $bin lmax] * (1 - 1e-9)} {
            lappend edges [format %.3f [expr {[dict get $bin wmin] * 1e6}]]
        }
    }
    if {[llength $edges] == 0} { error "sweep: no model bin of $device holds L = $length um" }
    # every lower W edge but the least is the upper edge of the bin below
    set edges [lsort -real -unique $edges]
    return [lmap edge [lrange $edges 1 end] { expr {double($edge)} }]
}

proc ::sweep::check_bin_edges {} {
    dict for {device info} $::coc::devices {
        set kit [kit_bin_edges $device [dict get $info l]]
        set ours [lmap edge [dict get $::coc::bin_edges $device] { expr {double($edge)} }]
        if {$kit ne $ours} { error "sweep: the kit's W bin edges of $device are $kit um, choice.tcl has $ours" }
    }
}

# CIRCUITS

# One instance of each device at W = wsweep, its drain on a source that reads the current and its
# gate on the source of its type (gn, gp), plus a minimum inverter of every pair on one input (in).
# Few instances keep each reset short, because reset expands every instance again.
proc ::sweep::circuit {corner} {
    set lines [list [sim::header $corner "coc sweep, corner $corner"] \
        ".param wsweep=$::coc::wmin" "Vdd vdd 0 \{vdd\}" \
        "* on bias here, the control block alters the gates for the off bias" \
        "Vgn gn 0 \{vdd\}" "Vgp gp 0 0" "Vin in 0 0"]
    dict for {device info} $::coc::devices {
        set length [dict get $info l]
        if {[dict get $info type] eq "n"} {
            lappend lines "* $device: drain at VDD, source and body at 0" \
                "Vd_$device d_$device 0 \{vdd\}" [sim::device _$device d_$device gn 0 0 $device wsweep $length]
        } else {
            lappend lines "* $device: drain at 0, source and body at VDD" \
                "Vd_$device d_$device 0 0" [sim::device _$device d_$device gp vdd vdd $device wsweep $length]
        }
    }
    foreach n $::coc::nmos {
        foreach p $::coc::pmos {
            lappend lines "* minimum inverter $n / $p" \
                [sim::device in_${n}_$p o_${n}_$p in 0 0 $n $::coc::wmin [dict get $::coc::devices $n l]] \
                [sim::device ip_${n}_$p o_${n}_$p in vdd vdd $p $::coc::wmin [dict get $::coc::devices $p l]]
        }
    }
    lappend lines ".end"
    return [join $lines \n]
}

# CONTROL

# Echo lines PREFIX.DEVICE.QUANTITY.SUFFIX = value. The width goes last because an ngspice variable
# such as $wv must end its word.
proc ::sweep::echo_point {bias prefix {suffix ""}} {
    variable parts
    set lines {}
    dict for {device info} $::coc::devices {
        if {$bias eq "off"} {
            lappend lines "echo \"$prefix.$device.ioff$suffix = \$&i(vd_$device)\""
            continue
        }
        lappend lines "echo \"$prefix.$device.ion$suffix = \$&i(vd_$device)\""
        set instance "@m.x_$device.msky130_fd_pr__$device"
        foreach quantity $parts { lappend lines "echo \"$prefix.$device.$quantity$suffix = \$&$instance\[$quantity\]\"" }
    }
    return $lines
}

# one width: currents and capacitances on, currents off
proc ::sweep::point_lines {corner vdd suffix} {
    set lines [list "alter vgn dc = $vdd" "alter vgp dc = 0" "op"]
    lappend lines {*}[echo_point on $corner $suffix]
    lappend lines "alter vgn dc = 0" "alter vgp dc = $vdd" "op"
    lappend lines {*}[echo_point off $corner $suffix]
    return $lines
}

proc ::sweep::control {corners widths} {
    variable default_gmin
    set lines {"* coc sweep: one session, each corner's circuit in turn" ".control" "set num_threads=1"}
    set first 1
    foreach corner $corners {
        set vdd [dict get [sim::corner $corner] vdd]
        if {!$first} { lappend lines "remcirc" }
        set first 0

        # inverter levels, input at 0 then at VDD
        lappend lines "source $corner.cir" "alter vin dc = 0" "op"
        foreach n $::coc::nmos {
            foreach p $::coc::pmos { lappend lines "echo \"$corner.inv.$n.$p.in0 = \$&v(o_${n}_$p)\"" }
        }
        lappend lines "alter vin dc = $vdd" "op"
        foreach n $::coc::nmos {
            foreach p $::coc::pmos { lappend lines "echo \"$corner.inv.$n.$p.in1 = \$&v(o_${n}_$p)\"" }
        }

        # width loop; each op leaves a plot, and destroying it keeps later points as fast as the first
        lappend lines "destroy all" "foreach wv $widths" "  alterparam wsweep = \$wv" "  reset"
        foreach line [point_lines $corner $vdd ".w\$wv"] { lappend lines "  $line" }
        lappend lines "  destroy all" "end"

        # default gmin at the minimum width, then the configuration's options again
        if {$corner eq "tt"} {
            lappend lines "alterparam wsweep = $::coc::wmin" "reset" "option gmin=$default_gmin"
            lappend lines {*}[point_lines $corner $vdd ".gmin_default"]
            lappend lines "option [sim::spice_options]" "destroy all"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# SESSION

# Returns a dict: measures (every echoed value) and seconds (the ngspice run).
proc ::sweep::session {corners widths folder} {
    global env
    set files [dict create]
    foreach corner $corners { dict set files $corner.cir [circuit $corner] }
    set deck [control $corners $widths]

    # Turn off glibc's fast bins and thread cache: malloc otherwise spends most of the second model
    # load consolidating freed chunks, and the full run's two loads take about 45 s instead of 25 s.
    set before [expr {[info exists env(GLIBC_TUNABLES)] ? $env(GLIBC_TUNABLES) : ""}]
    set env(GLIBC_TUNABLES) glibc.malloc.mxfast=0:glibc.malloc.tcache_count=0
    set start [clock milliseconds]
    set failed [catch {sim::run $deck $folder 600 $files} output]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$before eq ""} { unset env(GLIBC_TUNABLES) } else { set env(GLIBC_TUNABLES) $before }
    if {$failed} { error $output }
    return [dict create measures [sim::measures $output] seconds $seconds]
}

proc ::sweep::get {measures key} {
    if {![dict exists $measures $key]} { error "sweep: ngspice gave no $key" }
    return [dict get $measures $key]
}

# a current as a magnitude; into the drain source it is negative for an nfet
proc ::sweep::current {measures key type} {
    set value [get $measures $key]
    set magnitude [expr {$type eq "n" ? -$value : $value}]
    if {$magnitude <= 0} { error "sweep: $key = $value flows the wrong way" }
    return $magnitude
}

# one device at one point: dict ion ioff c parts
proc ::sweep::point {measures corner device suffix} {
    variable parts
    set type [dict get $::coc::devices $device type]
    set key $corner.$device
    set ion [current $measures $key.ion$suffix $type]
    set ioff [current $measures $key.ioff$suffix $type]
    set values [dict create]
    foreach quantity $parts { dict set values $quantity [get $measures $key.$quantity$suffix] }
    set c [tcl::mathop::+ {*}[dict values $values]]
    return [dict create ion $ion ioff $ioff c $c parts $values]
}

# TABLES

proc ::sweep::write_tables {measures corners widths folder} {
    variable command
    variable parts
    file mkdir $folder
    foreach corner $corners {
        set condition [sim::corner $corner]
        set handle [open [file join $folder coc_$corner.csv] w]
        puts $handle "# generated by `$command` (run named in coc.md beside it); corner $corner, VDD [dict get $condition vdd] V,\
            [dict get $condition temp] C; ion at |VGS| = |VDS| = VDD, ioff at VGS = 0; c = [join $parts { + }] at the on bias"
        puts $handle [join $::coc::columns ,]
        dict for {device info} $::coc::devices {
            foreach w $widths {
                set values [point $measures $corner $device .w$w]
                set ion [format %.6g [dict get $values ion]]
                set c [format %.6g [dict get $values c]]
                puts $handle [join [list $device $w [dict get $info l] $ion [format %.6g [dict get $values ioff]] $c \
                    [format %.6g [expr {$ion / $c}]]] ,]
            }
        }
        close $handle
    }
}

# DC CROSS-CHECK

# The minimum inverters' levels (distance from the rail) against the rule's 10% of VDD. Returns a
# dict: levels (pair -> corner -> {low high ok}, pair -> ok) and disagree (every {pair corner} where
# the rule and the DC run differ). The chosen pair failing it is an error.
proc ::sweep::dc_check {measures choice conditions corners} {
    set levels [dict create]
    set disagree {}
    dict for {pair info} [dict get $choice pairs] {
        lassign $pair n p
        set pair_ok 1
        foreach corner $corners {
            set vdd [dict get $conditions $corner vdd]
            set low [get $measures $corner.inv.$n.$p.in1]
            set high [expr {$vdd - [get $measures $corner.inv.$n.$p.in0]}]
            set limit [expr {0.1 * $vdd}]
            set ok [expr {$low <= $limit && $high <= $limit}]
            dict set levels $pair $corner [dict create low $low high $high ok $ok]
            if {!$ok} { set pair_ok 0 }
            if {$ok != [dict get $info check $corner ok]} { lappend disagree [list $pair $corner] }
        }
        dict set levels $pair ok $pair_ok
    }
    if {![dict get $levels [dict get $choice pair] ok]} {
        error "sweep: the chosen pair [dict get $choice pair] fails the inverter DC cross-check"
    }
    return [dict create levels $levels disagree $disagree]
}

# REPORT

proc ::sweep::sig {x {digits 3}} {
    if {$x == 0} { return 0 }
    set text [format %.${digits}g $x]
    if {[regexp {^(-?[0-9.]+)e([-+])0*([0-9]+)$} $text -> mantissa sign exponent]} {
        return "${mantissa}e[expr {$sign eq "-" ? "-" : ""}]$exponent"
    }
    return $text
}
proc ::sweep::nanoamps {x} { sig [expr {$x * 1e9}] }
proc ::sweep::um {x} { regsub {\.?0+$} [format %.3f $x] {} }
proc ::sweep::row {cells} { return "| [join $cells { | }] |" }

# The report's text after its first paragraph: TABLES (corner -> table, as read back), MEASURES of
# the session, WIDTHS of the run, DECISIONS for the edge list (see edge_list) and TAIL, the delay
# check's section, last.
proc ::sweep::report_body {tables measures widths {decisions {}} {tail {}}} {
    variable corners
    variable parts
    variable default_gmin
    set conditions [dict create]
    foreach corner $corners {
        set condition [sim::corner $corner]
        dict set conditions $corner [dict create vdd [dict get $condition vdd] temp [dict get $condition temp]]
    }
    set vdd [dict get $conditions tt vdd]
    set choice [coc::choose_pair $tables $conditions tt]
    set chosen [dict get $choice pair]
    set choice_ss [coc::choose_pair $tables $conditions ss]
    set dc [dc_check $measures $choice $conditions $corners]
    set found [find $tables]
    set lines {}

    # method
    lappend lines "## Method" ""
    lappend lines "- Models: the kit's combined library (`\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`,\
        sections tt and ss), 25 °C, VDD = $vdd V, options `[sim::spice_options]` (signoff/pts.toml), one thread."
    lappend lines "- One ngspice session: each corner's circuit is loaded with `source` (the second after `remcirc`);\
        W is changed with `alterparam` and `reset`; at each W one `op` biases all four devices on, a second\
        (gate sources altered) off."
    lappend lines "- Devices: nfet_01v8, nfet_01v8_lvt, pfet_01v8 at L = 0.15 um; pfet_01v8_lvt at L = 0.35 um; nf = 1.\
        W from 0.42 to 2 um in 0.02 um steps, then to 8 um in 0.1 um steps, plus each model width-bin edge\
        at ±0.005 um and 3.36 um ([llength $widths] widths per device)."
    lappend lines "- Drain and source: ad = as = W × 0.29 um, pd = ps = 2 × (W + 0.29) um, the convention of the kit's\
        xschem symbols for nf = 1."
    lappend lines "- I: the current of the voltage source on the drain (channel plus junction and gmin currents).\
        On: |VGS| = |VDS| = 0.3 V; off: VGS = 0, |VDS| = 0.3 V; source and body at the rail."
    lappend lines "- C: the gate plus junction capacitance of the internal BSIM4 device at the on bias,\
        [join $parts { + }] (e.g. `@m.x_nfet_01v8_lvt.msky130_fd_pr__nfet_01v8_lvt\[cgg\]`). COC = I / C.\
        ngspice's BSIM4 `cgg` is the intrinsic gate capacitance only: the overlap capacitances `cgso`, `cgdo`,\
        `cgbo` are reported apart, and at the minimum width they are more than half of the gate's (table\
        below). `tests/coc_point.test` checks I and C at nfet_01v8_lvt, W = 0.42 um, tt against a separate\
        deck and a charge measurement; the charge on the gate is cgg plus the overlaps."
    lappend lines ""

    # parts of C
    lappend lines "Parts of C at tt (fF), and COC with C taken as cgg + capbd + capbs only (overlaps left out):" ""
    lappend lines [row {device {W (um)} cgg {cgso + cgdo + cgbo} {capbd + capbs} C COC {COC without overlaps}}]
    lappend lines [row {--- ---: ---: ---: ---: ---: ---: ---:}]
    dict for {device info} $::coc::devices {
        foreach w [list $::coc::wmin 8] {
            set values [point $measures tt $device .w$w]
            set part [dict get $values parts]
            set overlap [expr {[dict get $part cgso] + [dict get $part cgdo] + [dict get $part cgbo]}]
            set junction [expr {[dict get $part capbd] + [dict get $part capbs]}]
            lappend lines [row [list $device $w [sig [expr {[dict get $part cgg] * 1e15}]] [sig [expr {$overlap * 1e15}]] \
                [sig [expr {$junction * 1e15}]] [sig [expr {[dict get $values c] * 1e15}]] \
                [sig [expr {[dict get $values ion] / [dict get $values c]}]] \
                [sig [expr {[dict get $values ion] / ([dict get $part cgg] + $junction)}]]]]
        }
    }
    lappend lines ""

    # COC and current per um
    lappend lines "## COC and current per um" ""
    lappend lines "COC in 1/s, I/W in nA/um, at the on bias. W = 1 um lies on a model bin edge (see the steps below)." ""
    lappend lines [row {device {W (um)} {tt COC} {tt I/W} {ss COC} {ss I/W}}]
    lappend lines [row {--- ---: ---: ---: ---: ---:}]
    dict for {device info} $::coc::devices {
        foreach w {0.42 0.48 1 2 3.36 8} {
            set cells [list $device $w]
            foreach corner $corners {
                set values [coc::row [dict get $tables $corner] $device $w]
                lappend cells [sig [dict get $values coc_per_s]] [sig [expr {[dict get $values ion_a] * 1e9 / $w}]]
            }
            lappend lines [row $cells]
        }
    }
    lappend lines ""

    # steps at the bin edges
    lappend lines "## Steps at the model width-bin edges" ""
    lappend lines "COC 0.005 um below and above each edge, and the step between them. The continuous models are\
        binned in W (edges from the kit's models_fet.spice at each device's L); steps are model artefacts." ""
    lappend lines [row {device {edge (um)} {tt COC below} {tt above} {tt step} {ss COC below} {ss above} {ss step}}]
    lappend lines [row {--- ---: ---: ---: ---: ---: ---: ---:}]
    set steps {}
    dict for {device info} $::coc::devices {
        foreach edge [dict get $::coc::bin_edges $device] {
            set cells [list $device $edge]
            foreach corner $corners {
                set below [dict get [coc::row [dict get $tables $corner] $device [format %.3f [expr {$edge - 0.005}]]] coc_per_s]
                set above [dict get [coc::row [dict get $tables $corner] $device [format %.3f [expr {$edge + 0.005}]]] coc_per_s]
                set step [expr {100.0 * ($above - $below) / $below}]
                lappend cells [sig $below] [sig $above] "[format %+.1f $step]%"
                lappend steps [list $device $edge $corner $step $below $above]
            }
            lappend lines [row $cells]
        }
    }
    lappend lines ""
    set on_edge {}
    foreach step $steps {
        lassign $step device edge corner percent below above
        set table [dict get $tables $corner]
        if {abs($percent) < 5 || ![dict exists $table $device [expr {double($edge)}]]} { continue }
        set at [dict get [coc::row $table $device $edge] coc_per_s]
        lappend on_edge "$device at $corner, W = $edge um: [sig $at] against [sig $below] below and [sig $above] above\
            (bin [expr {abs($at - $below) < abs($at - $above) ? "below" : "above"}])"
    }
    if {[llength $on_edge]} {
        lappend lines "A W exactly on an edge, where the step is over 5%: [join $on_edge {; }]." ""
    }

    # minimum width
    lappend lines "## On and off currents at the minimum width (W = 0.42 um)" ""
    lappend lines [row {device {tt ion (nA)} {tt ioff (nA)} {tt on/off} {ss ion (nA)} {ss ioff (nA)} {ss on/off}}]
    lappend lines [row {--- ---: ---: ---: ---: ---: ---:}]
    dict for {device info} $::coc::devices {
        set cells [list $device]
        foreach corner $corners {
            set values [coc::row [dict get $tables $corner] $device $::coc::wmin]
            lappend cells [nanoamps [dict get $values ion_a]] [nanoamps [dict get $values ioff_a]] \
                [sig [expr {[dict get $values ion_a] / [dict get $values ioff_a]}]]
        }
        lappend lines [row $cells]
    }
    lappend lines ""

    # logic levels
    set threshold [coc::level_ratio $vdd [dict get $conditions tt temp]]
    set thermal [coc::thermal_voltage [dict get $conditions tt temp]]
    lappend lines "## Which pairs make a logic level" ""
    lappend lines "Threshold. In subthreshold, I = I0·exp((VGS − Vth)/(n·VT))·(1 − exp(−VDS/VT)). With the output low,\
        the on pull-down sees VDS = V (the level) and the off pull-up VDS = VDD − V; taken from the table at\
        VDS = VDD, their currents scale by (1 − e^(−V/VT)) and (1 − e^(−(VDD−V)/VT)) over (1 − e^(−VDD/VT)).\
        The level is where the two are equal. It lies within ΔV = 0.1·VDD = [expr {0.1 * $vdd}] V of its rail when"
    lappend lines ""
    lappend lines "    Ion(on device) / Ioff(off device) ≥ (1 − e^(−(VDD − ΔV)/VT)) / (1 − e^(−ΔV/VT)) = [format %.3f $threshold]"
    lappend lines ""
    lappend lines "with VT = kT/q = [format %.2f [expr {$thermal * 1e3}]] mV at 25 °C (the same at both corners). DIBL of either\
        device is left out; the minimum inverter's DC levels below check the prediction. The low level uses\
        Ion(N)/Ioff(P), the high level Ion(P)/Ioff(N), both at W = 0.42 um. Levels in mV from the rail:\
        \"law\" is the level the law gives with these currents, \"DC\" the minimum inverter's operating point\
        (input at VDD for the low level, at 0 for the high level)." ""
    lappend lines [row {pair corner {Ion(N)/Ioff(P)} {Ion(P)/Ioff(N)} {low: law} {low: DC} {high: law} {high: DC} {rule} {DC}}]
    lappend lines [row {--- --- ---: ---: ---: ---: ---: ---: --- ---}]
    dict for {pair info} [dict get $choice pairs] {
        foreach corner $corners {
            set check [dict get $info check $corner]
            set level [dict get $dc levels $pair $corner]
            lappend lines [row [list [join $pair " / "] $corner [sig [dict get $check ratio_low]] [sig [dict get $check ratio_high]] \
                [format %.1f [expr {1e3 * [dict get $check level_low]}]] [format %.1f [expr {1e3 * [dict get $level low]}]] \
                [format %.1f [expr {1e3 * [dict get $check level_high]}]] [format %.1f [expr {1e3 * [dict get $level high]}]] \
                [expr {[dict get $check ok] ? "in" : "out"}] [expr {[dict get $level ok] ? "in" : "out"}]]]
        }
    }
    lappend lines ""
    set disagree [dict get $dc disagree]
    if {[llength $disagree]} {
        lappend lines "The rule and the DC run disagree on: [join [lmap x $disagree {string cat [join [lindex $x 0] { / }] { at } [lindex $x 1]}] {; }]\
            (the rule keeps, the DC run does not, where the law's level is under 30 mV and the DC level over it)." ""
    } else {
        lappend lines "The rule and the DC run agree on every pair at both corners." ""
    }
    set ratios {}
    dict for {pair info} [dict get $choice pairs] {
        foreach corner $corners {
            set law [dict get $info check $corner level_low]
            if {$law > 1e-3 && $law < 0.1} { lappend ratios [expr {[dict get $dc levels $pair $corner low] / $law}] }
        }
    }
    if {[llength $ratios]} {
        lappend lines "Where the low level is between 1 and 100 mV, the DC level is [format %.1f [tcl::mathfunc::min {*}$ratios]]\
            to [format %.1f [tcl::mathfunc::max {*}$ratios]] times the law's: the on device's current falls faster than\
            (1 − e^(−V/VT)) at small VDS (DIBL raises its threshold), so the law's threshold is optimistic near it." ""
    }

    # device choice
    lappend lines "## Device choice" ""
    lappend lines "Rule (study/coc/choice.tcl, `coc::choose_pair`): a pair is out if at either corner it cannot make a\
        logic level within 10% of a rail, whatever its COC (both ratios above must reach [format %.3f $threshold]).\
        Among the pairs that stay in, the one with the larger slower-side current (the smaller of its two\
        on-currents at W = 0.42 um) at tt is chosen. COC decides the finger widths later, not the pair." ""
    lappend lines [row {pair {in at tt and ss} {slower side at tt (nA)} {slower side at ss (nA)}}]
    lappend lines [row {--- --- ---: ---:}]
    dict for {pair info} [dict get $choice pairs] {
        lappend lines [row [list [join $pair " / "] [expr {[dict get $info ok] ? "in" : "out"}] \
            [nanoamps [dict get $info slow_a]] [nanoamps [dict get $choice_ss pairs $pair slow_a]]]]
    }
    lappend lines ""
    lappend lines "Chosen: **[lindex $chosen 0]** with **[lindex $chosen 1]** (slower side [nanoamps [dict get $choice slow_a]] nA at tt).\
        [expr {[dict get $choice_ss pair] eq $chosen ? "Deciding at ss gives the same pair." :\
        "Deciding at ss would give [join [dict get $choice_ss pair] { / }] instead."}]" ""

    lappend lines {*}[inwe_section $tables $found]
    lappend lines {*}[edge_list $tables $found $decisions]
    lappend lines {*}[standard_section [dict get $tables tt] $chosen $found]

    # default gmin
    lappend lines "## Default against stated gmin (tt, W = 0.42 um)" ""
    lappend lines "The same session, one point with `option gmin=$default_gmin` (ngspice's default) against the\
        configuration's `[sim::spice_options]`." ""
    lappend lines [row [list device "ion, $default_gmin S (nA)" "ion, stated (nA)" "ioff, $default_gmin S (pA)" "ioff, stated (pA)" "ioff ratio"]]
    lappend lines [row {--- ---: ---: ---: ---: ---:}]
    dict for {device info} $::coc::devices {
        set default [point $measures tt $device .gmin_default]
        set stated [point $measures tt $device .w$::coc::wmin]
        lappend lines [row [list $device [nanoamps [dict get $default ion]] [nanoamps [dict get $stated ion]] \
            [sig [expr {[dict get $default ioff] * 1e12}]] [sig [expr {[dict get $stated ioff] * 1e12}]] \
            [sig [expr {[dict get $default ioff] / [dict get $stated ioff]}]]]]
    }
    lappend lines ""
    lappend lines {*}$tail
    return $lines
}

# Finger widths, strength ratio and the standard inverter's size, from the tt table.
proc ::sweep::standard_section {table pair found} {
    lassign $pair n p
    set size [rule::standard_size $table $n $p]
    set wf_n [dict get $size wf_n]
    set wf_p [dict get $size wf_p]
    set lines {}

    lappend lines "## Finger widths" ""
    lappend lines "A split device uses fingers of its W_INWE at tt, or of 0.42 um where it has none. Decisions use tt." ""
    lappend lines [row {device {W_INWE tt (um)} {COC there} {COC at 0.42 um} {W_INWE ss (um)} {finger width (um)}}]
    lappend lines [row {--- ---: ---: ---: ---: ---:}]
    foreach device $pair finger [list $wf_n $wf_p] {
        set w [dict get $found tt $device inwe w]
        set at_inwe –
        if {$w ne "none"} { set at_inwe [sig [dict get [coc::row $table $device $w] coc_per_s] 4] }
        lappend lines [row [list $device $w $at_inwe [sig [dict get [coc::row $table $device $::coc::wmin] coc_per_s] 4] \
            [dict get $found ss $device inwe w] [um $finger]]]
    }
    lappend lines ""

    set per_um_n [expr {[rule::current_per_um $table $n $wf_n] * 1e9}]
    set per_um_p [expr {[rule::current_per_um $table $p $wf_p] * 1e9}]
    lappend lines "## Strength ratio" ""
    lappend lines "Logical Effort's P/N ratio, from the table at tt (|VGS| = |VDS| = 0.3 V) at each device's finger\
        width, where the current of K fingers is K times that of one." ""
    lappend lines [row {quantity value}]
    lappend lines [row {--- ---}]
    lappend lines [row [list "I($n, [um $wf_n] um) / [um $wf_n] um" "[format %.3f $per_um_n] nA/um"]]
    lappend lines [row [list "I($p, [um $wf_p] um) / [um $wf_p] um" "[format %.3f $per_um_p] nA/um"]]
    lappend lines [row [list "W_P / W_N for equal rise and fall" \
        "[format %.3f $per_um_n] / [format %.3f $per_um_p] = [format %.3f [dict get $size ratio]]"]]
    lappend lines ""

    set k_n [dict get $size K_n]
    set k_p [dict get $size K_p]
    set raw [format %.3f [dict get $size wp_raw]]
    lappend lines "## Standard size" ""
    lappend lines "A ring of equal stages gives Logical Effort no absolute size, so it is stated before the rule runs\
        (study/rule/standard.tcl): W_N is $::rule::fingers_n nfet fingers, and the narrower device splits into at\
        least $::rule::least_fingers fingers at its finger width. W_P follows from the ratio and is rounded to\
        a whole number of pfet fingers, so every sizing keeps each device's total width exactly." ""
    lappend lines [row {quantity value}]
    lappend lines [row {--- ---}]
    lappend lines [row [list W_N "[um [dict get $size W_n]] um = $k_n x [um $wf_n] um (K_N = $k_n)"]]
    lappend lines [row [list "W_P from the ratio" "[format %.3f [dict get $size ratio]] x [um [dict get $size W_n]] um = $raw um"]]
    lappend lines [row [list "K_P = round($raw / [um $wf_p])" $k_p]]
    lappend lines [row [list W_P "$k_p x [um $wf_p] um = [um [dict get $size W_p]] um"]]
    lappend lines ""
    set narrow [expr {[dict get $size W_p] < [dict get $size W_n] ? [list pfet [dict get $size W_p] $k_p] : [list nfet [dict get $size W_n] $k_n]}]
    lappend lines "The narrower device is the [lindex $narrow 0], [um [lindex $narrow 1]] um in [lindex $narrow 2] fingers,\
        so the constraint holds. The standard inverter is unsplit (one gate of [um [dict get $size W_n]] um, one of\
        [um [dict get $size W_p]] um). The P-PTS sizing is $k_p fingers of [um $wf_p] um and the N-PTS sizing\
        $k_n fingers of [um $wf_n] um, with the same totals." ""
    return $lines
}

# W_INWE AND REGION BOUNDARY

# corner -> device -> {inwe SEARCH boundary BOUNDARY} for every candidate device
proc ::sweep::find {tables} {
    variable corners
    set found [dict create]
    foreach corner $corners {
        set table [dict get $tables $corner]
        dict for {device info} $::coc::devices {
            dict set found $corner $device inwe [coc::inwe_search $table $device]
            dict set found $corner $device boundary [coc::region_boundary $table $device]
        }
    }
    return $found
}

# the W range of a model bin, as text
proc ::sweep::bin_text {device bin} {
    set edges [coc::edges_of $device ""]
    set low [expr {$bin == 0 ? $::coc::wmin : [lindex $edges $bin-1]}]
    set high [expr {$bin < [llength $edges] ? [lindex $edges $bin] : $::coc::wmax}]
    return "[um $low] – [um $high]"
}

proc ::sweep::inwe_section {tables found} {
    variable corners
    set lines {}
    lappend lines "## W_INWE and the Region boundary" ""
    lappend lines "W_INWE is the local COC maximum nearest the minimum width. It is searched bin by bin upward,\
        and a maximum counts only with both neighbours in its own model width bin (at 0.42 um the right one).\
        A maximum does not count when it lies within one grid step of a bin edge (0.02 um up to 2 um,\
        0.1 um above), or when its prominence is under the COC step across the nearest edge (COC at the edge\
        + 0.005 um against the edge − 0.005 um). The prominence is the COC at the maximum less the higher of\
        the lowest COC on either side, taken within its bin and short of the next higher sample. W_INWE is\
        \"none\" when no maximum counts." ""
    lappend lines "The Region boundary is the least W above W_INWE whose COC exceeds COC_INWE. It is found between\
        two samples of one bin. A crossing within one grid step of an edge, or one that happens only at the\
        step across an edge, does not count." ""
    lappend lines [row {device corner {W_INWE (um)} {COC_INWE (1/s)} {bin (um)} {Region boundary (um)} {COC there (1/s)}}]
    lappend lines [row {--- --- ---: ---: --- ---: ---:}]
    dict for {device info} $::coc::devices {
        foreach corner $corners {
            set inwe [dict get $found $corner $device inwe]
            set boundary [dict get $found $corner $device boundary]
            if {[dict get $inwe w] eq "none"} {
                set cells [list none – –]
            } else {
                set cells [list [dict get $inwe w] [sig [dict get $inwe coc]] [bin_text $device [dict get $inwe bin]]]
            }
            if {[dict get $boundary w] eq "none"} {
                lappend cells "none ([dict get $boundary reason])" –
            } elseif {[dict get $boundary coc] eq ""} {
                lappend cells [dict get $boundary w] –
            } else {
                lappend cells [dict get $boundary w] [sig [dict get $boundary coc]]
            }
            lappend lines [row [list $device $corner {*}$cells]]
        }
    }
    lappend lines ""

    set passed {}
    foreach corner $corners {
        dict for {device info} $::coc::devices {
            foreach {key name} {inwe "maximum" boundary "crossing"} {
                foreach item [dict get $found $corner $device $key discarded] {
                    lassign $item w reason
                    lappend passed "- $corner, $device: $name at $w um, $reason"
                }
            }
        }
    }
    if {[llength $passed]} {
        lappend lines "Maxima and crossings that did not count, up to the W_INWE or boundary found:" "" {*}$passed ""
    } else {
        lappend lines "Every maximum and crossing met on the way counted." ""
    }
    return $lines
}

# EDGE LIST

# The report's list of every W_INWE, Region boundary and further decision within two grid steps of
# a bin edge of its device. EXTRA holds the further decisions, each a dict corner device what w and
# an optional note (the rule's W_opt, for example).
proc ::sweep::edge_list {tables found {extra {}}} {
    variable corners
    set items {}
    foreach corner $corners {
        dict for {device info} $::coc::devices {
            set inwe [dict get $found $corner $device inwe]
            set note [expr {[dict get $inwe prominence] eq "" ? "" : "prominence [sig [dict get $inwe prominence]] /s"}]
            lappend items [dict create corner $corner device $device what W_INWE w [dict get $inwe w] note $note]
            lappend items [dict create corner $corner device $device what "Region boundary" \
                w [dict get $found $corner $device boundary w]]
        }
    }
    lappend items {*}$extra

    set listed {}
    foreach item $items {
        foreach key {corner device what w} {
            if {![dict exists $item $key]} { error "sweep: an edge-list item has no $key: $item" }
        }
        set w [dict get $item w]
        if {![coc::is_number $w]} { continue }
        set table [dict get $tables [dict get $item corner]]
        set device [dict get $item device]
        set edges [coc::edges_of $device ""]
        lassign [coc::edge_nearness $table $device $w $edges] near edge
        if {!$near} { continue }
        lassign [coc::edge_coc $table $device $edge] below above
        set distance [expr {abs($w - $edge)}]
        set side [expr {$w > $edge ? "above" : ($w < $edge ? "below" : "on")}]
        set where [expr {$side eq "on" ? "on the edge at [um $edge] um" : "[um $distance] um $side the edge at [um $edge] um"}]
        set text "- [dict get $item corner], $device: [dict get $item what] [um $w] um, $where, where COC steps by\
            [sig [expr {$above - $below}]] /s ([format %+.2f [expr {100.0 * ($above - $below) / $below}]]%)"
        if {[dict exists $item note] && [dict get $item note] ne ""} { append text "; [dict get $item note]" }
        lappend listed $text
    }

    set lines [list "## Decisions next to a bin edge" ""]
    if {[llength $listed]} {
        lappend lines "Every W_INWE, Region boundary and decision within two grid steps of a model width-bin edge:" "" {*}$listed ""
    } else {
        lappend lines "No W_INWE, Region boundary or decision lies within two grid steps of a model width-bin edge." ""
    }
    return $lines
}

# DELAY POINTS

# {device w corner current} of every device at its finger width (W_INWE at that corner, else
# 0.42 um) and at the standard W_N, at every corner, the current being the table's on-current
proc ::sweep::delay_points {tables found} {
    variable corners
    set wide [um [expr {$::rule::fingers_n * $::coc::wmin}]]
    set points {}
    foreach corner $corners {
        set table [dict get $tables $corner]
        dict for {device info} $::coc::devices {
            set finger [dict get $found $corner $device inwe w]
            if {$finger eq "none"} { set finger [um $::coc::wmin] }
            foreach w [list $finger $wide] {
                lappend points [dict create device $device w $w corner $corner current [dict get [coc::row $table $device $w] ion_a]]
            }
        }
    }
    return $points
}

# RULE DECISIONS

# the step-5 rule on the standard size, as items for the edge list
proc ::sweep::rule_decisions {tables} {
    variable root
    if {[info procs ::rule::decide] eq ""} { uplevel #0 [list source [file join $root study rule rule.tcl]] }
    set size [rule::standard_size [dict get $tables tt] nfet_01v8_lvt pfet_01v8]
    set items {}
    foreach {device w} [list nfet_01v8_lvt [dict get $size W_n] pfet_01v8 [dict get $size W_p]] {
        set decision [rule::decide $device $w [dict get $tables tt]]
        lappend items [dict create corner tt device $device what "W_opt of pts_inv_opt ([dict get $decision decision])" w $w]
    }
    return $items
}

# MAIN

proc ::sweep::main {} {
    variable root
    variable corners
    variable command
    variable delay_script
    variable out
    set start [clock milliseconds]
    if {![file exists $delay_script]} { error "sweep: no delay check at $delay_script" }
    cd $root
    set run_name [sim::commit_name $root]
    check_bin_edges
    set widths [widths]
    set run_folder [file join $root build coc]
    # Everything is written to build/coc/out first and moved to build/study only when the whole
    # run has succeeded, so a failed run leaves the last good tables and report as they were.
    set stage [file join $run_folder out]

    set run [session $corners $widths $run_folder]
    set measures [dict get $run measures]
    file delete -force $stage
    write_tables $measures $corners $widths $stage
    set tables [coc::read_tables $stage $corners]

    # delay check
    uplevel #0 [list source $delay_script]
    set delay [delay::run_all [delay_points $tables [find $tables]] [file join $run_folder delay]]
    if {[llength [delay::check $delay]]} { error "sweep: delay check outside its band: [delay::check $delay]" }

    set body [report_body $tables $measures $widths [rule_decisions $tables] [delay::report $delay]]

    set seconds [format %.1f [dict get $run seconds]]
    set total [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    set lines [list "# COC sweep and device choice" ""]
    lappend lines "Made by `$command` at commit $run_name (ngspice session $seconds s,\
        whole script $total s, one core). Tables: `coc_tt.csv` and `coc_ss.csv` beside this report\
        (columns [join $::coc::columns {, }]). Deck and output: `build/coc/`." ""
    set handle [open [file join $stage coc.md] w]
    puts $handle [join [concat $lines $body] \n]
    close $handle
    file mkdir $out
    set names [list {*}[lmap corner $corners {string cat coc_ $corner .csv}] coc.md]
    foreach name $names {
        file rename -force [file join $stage $name] [file join $out $name]
    }
    set shown [string range $out [string length $root/] end]
    puts "coc: wrote [join [lmap name $names { file join $shown $name }]] (ngspice $seconds s, whole $total s)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sweep::main
}
