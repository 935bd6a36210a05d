package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study coc sweep.tcl]
set build [file join $root build tests sweep]
file delete -force $build
file mkdir $build

set corners {tt ss}
set widths {0.42 8}
set devices {nfet_01v8 {n 0.15} nfet_01v8_lvt {n 0.15} pfet_01v8 {p 0.15} pfet_01v8_lvt {p 0.35}}
set nmos {nfet_01v8 nfet_01v8_lvt}
set pmos {pfet_01v8 pfet_01v8_lvt}
set ngspice_gmin 1e-12   ;# S, ngspice's default
regexp {gmin=([0-9.eE+-]+)} [sim::spice_options] -> stated_gmin

# SWEEP SESSION

set run [sweep::session $corners $widths [file join $build session]]
set measures [dict get $run measures]

# REFERENCE DECKS

# One deck per corner, each device alone on its own four sources. The gate rises 5 mV and falls
# back, then the body falls 5 mV and rises back. The charge of each triangle, up less down over
# 2 x 5 mV, is the gate's and the junctions' capacitance, because the DC current cancels between
# ramps of equal length.
set step 0.005
lassign {1e-9 3e-9 5e-9 6e-9 8e-9 10e-9} t1 t2 t3 t4 t5 t6

proc key {device w} { return ${device}_[string map {. p} $w] }

proc reference_deck {corner} {
    global devices widths nmos pmos step t1 t2 t3 t4 t5 t6
    set vdd [dict get [sim::corner $corner] vdd]
    set lines [list [sim::header $corner "sweep reference, corner $corner"] \
        "Vdd vdd 0 $vdd" "Vgon gon 0 $vdd" "Vgop gop 0 0" "Vin in 0 0"]
    set control [list .control "set num_threads=1" op]
    set names {}

    # devices at the on bias
    dict for {device info} $devices {
        lassign $info type length
        foreach w $widths {
            set tag [key $device $w]
            lappend names $tag
            if {$type eq "n"} { lassign [list $vdd 0 gon] drain rail gate } else { lassign [list 0 $vdd gop] drain rail gate }
            lappend lines "Vd_$tag d_$tag 0 $drain" "Vs_$tag s_$tag 0 $rail" \
                "Vg_$tag g_$tag $gate PWL(0 0 $t1 0 $t2 $step $t3 0)" \
                "Vb_$tag b_$tag 0 PWL(0 $rail $t4 $rail $t5 [expr {$rail - $step}] $t6 $rail)" \
                [sim::device $tag d_$tag g_$tag s_$tag b_$tag $device $w $length]
        }
    }

    # Minimum inverters, input at 0. The high level is taken from VDD inside ngspice, because echo
    # prints six digits and a level of a few uV would not survive them.
    foreach n $nmos {
        foreach p $pmos {
            lappend lines [sim::device n_${n}_$p o_${n}_$p in 0 0 $n 0.42 [lindex [dict get $devices $n] 1]] \
                [sim::device p_${n}_$p o_${n}_$p in vdd vdd $p 0.42 [lindex [dict get $devices $p] 1]]
            lappend control "let high_${n}_$p = $vdd - v(o_${n}_$p)" "echo \"high.$n.$p = \$&high_${n}_$p\""
        }
    }
    foreach tag $names { lappend control "echo \"ion.$tag = \$&i(vd_$tag)\"" }

    # input at VDD
    lappend control "alter vin dc = $vdd" op
    foreach n $nmos {
        foreach p $pmos { lappend control "echo \"low.$n.$p = \$&v(o_${n}_$p)\"" }
    }

    # charges
    lappend control "tran 5p 11n 0 5p"
    foreach tag $names {
        lappend control "let ig_$tag = -i(vg_$tag)" "let ij_$tag = -(i(vd_$tag) + i(vs_$tag))" \
            "meas tran qgu_$tag integ ig_$tag from=$t1 to=$t2" "meas tran qgd_$tag integ ig_$tag from=$t2 to=$t3" \
            "meas tran qju_$tag integ ij_$tag from=$t4 to=$t5" "meas tran qjd_$tag integ ij_$tag from=$t5 to=$t6"
    }

    # off bias
    lappend control "alter vgon dc = 0" "alter vgop dc = $vdd" op
    foreach tag $names { lappend control "echo \"ioff.$tag = \$&i(vd_$tag)\"" }
    lappend control .endc
    return [join [concat $lines $control .end] \n]
}

set reference [dict create]
foreach corner $corners {
    dict set reference $corner [sim::measures [sim::run [reference_deck $corner] [file join $build reference_$corner]]]
}

# the reference's figures of one device: ion ioff gate junction (A, F)
proc figures {corner device w} {
    global reference step
    set values [dict get $reference $corner]
    set tag [key $device $w]
    foreach name [list ion.$tag ioff.$tag qgu_$tag qgd_$tag qju_$tag qjd_$tag] {
        if {![dict exists $values $name]} { error "reference deck at $corner gave no $name" }
    }
    return [dict create ion [expr {abs([dict get $values ion.$tag])}] ioff [expr {abs([dict get $values ioff.$tag])}] \
        gate [expr {([dict get $values qgu_$tag] - [dict get $values qgd_$tag]) / (2 * $step)}] \
        junction [expr {([dict get $values qju_$tag] - [dict get $values qjd_$tag]) / (2 * $step)}]]
}

proc within {x target tolerance} { expr {abs($x - $target) <= $tolerance * abs($target)} }

# every {corner device W ours theirs} where the pair SCRIPT makes of the sweep's point (p) and the
# reference's figures (r) differs by more than TOLERANCE
proc misses {script tolerance} {
    global corners devices widths measures
    set out {}
    foreach corner $corners {
        foreach device [dict keys $devices] {
            foreach w $widths {
                set p [sweep::point $measures $corner $device .w$w]
                set r [figures $corner $device $w]
                lassign [apply [list {p r} $script] $p $r] ours theirs
                if {![within $ours $theirs $tolerance]} { lappend out [list $corner $device $w $ours $theirs] }
            }
        }
    }
    return $out
}

# SWEEP CODE ALONE

test sweep-1.1 {the widths: 151, from 0.42 to 8 um, each bin edge at +-0.005 um, and 3.36 um} -body {
    set all [sweep::widths]
    set out [list [llength $all] [lindex $all 0] [lindex $all end] [expr {3.36 in $all}] [expr {1.02 in $all}] [expr {2.1 in $all}]]
    foreach edge {0.55 1 3 5 7} {
        lappend out [expr {[format %g [expr {$edge - 0.005}]] in $all && [format %g [expr {$edge + 0.005}]] in $all}]
    }
    set out
} -result {151 0.42 8 1 1 1 1 1 1 1 1}

test sweep-1.2 {the kit's model bin edges are those of choice.tcl} -body {
    sweep::check_bin_edges
    list [sweep::kit_bin_edges nfet_01v8_lvt 0.15] [sweep::kit_bin_edges pfet_01v8_lvt 0.35]
} -result {{1.0 3.0 5.0 7.0} {0.55 1.0 3.0 5.0 7.0}}

test sweep-1.3 {a bin edge of choice.tcl that the kit does not have fails} -setup {
    set saved $coc::bin_edges
    dict set coc::bin_edges pfet_01v8 {0.55 1 3 5 6}
} -body {
    sweep::check_bin_edges
} -cleanup {
    set coc::bin_edges $saved
} -returnCodes error -match glob -result {*the kit's W bin edges of pfet_01v8 are 0.55 1.0 3.0 5.0 7.0 um, choice.tcl has 0.55 1.0 3.0 5.0 6.0*}

test sweep-1.4 {a device the kit does not have fails} -body {
    sweep::kit_bin_edges nfet_nokit 0.15
} -returnCodes error -match glob -result {*no subckt sky130_fd_pr__nfet_nokit*}

test sweep-1.5 {a length no model bin holds fails} -body {
    sweep::kit_bin_edges pfet_01v8_lvt 0.15
} -returnCodes error -match glob -result {*no model bin of pfet_01v8_lvt holds L = 0.15 um*}

test sweep-1.6 {a current that flows the wrong way fails, for either type} -body {
    list [catch {sweep::current {key 1e-9} key n} message_n] [string match *wrong* $message_n] \
        [catch {sweep::current {key -1e-9} key p} message_p] [string match *wrong* $message_p] \
        [sweep::current {key -1e-9} key n] [sweep::current {key 1e-9} key p]
} -result {1 1 1 1 1e-9 1e-9}

test sweep-1.7 {a point whose capacitance is missing from the output fails} -body {
    sweep::point [dict remove $measures tt.nfet_01v8.capbs.w8] tt nfet_01v8 .w8
} -returnCodes error -match glob -result {*ngspice gave no tt.nfet_01v8.capbs.w8*}

test sweep-1.8 {the session loads each corner's models once: one source per corner, one .lib per circuit} -body {
    set control [sweep::control $corners $widths]
    list [regexp -all -line {^source } $control] [regexp -all -line {^remcirc$} $control] \
        [regexp -all -line {^\.lib } [sweep::circuit tt]] [regexp -all -line {^\.lib } [sweep::circuit ss]] \
        [regexp -all -line {^\.lib } $control]
} -result {2 1 1 1 0}

test sweep-1.9 {a corner the specification does not have fails before ngspice runs} -body {
    sweep::session {nokit} $widths [file join $build nokit]
} -returnCodes error -match glob -result {*no corner nokit*}

test sweep-1.10 {the run is named by its commit, and a new or changed file is said} -setup {
    set repo [file join $build repo]
    file mkdir $repo
    exec git -C $repo init -q
    set handle [open [file join $repo a.txt] w]; puts $handle one; close $handle
    exec git -C $repo add a.txt
    exec git -C $repo -c user.name=test -c user.email=test@localhost commit -q -m one
} -body {
    set head [exec git -C $repo rev-parse --short HEAD]
    set states [list [sim::commit_name $repo]]
    set handle [open [file join $repo b.txt] w]; puts $handle new; close $handle
    lappend states [sim::commit_name $repo]
    file delete [file join $repo b.txt]
    set handle [open [file join $repo a.txt] w]; puts $handle two; close $handle
    lappend states [sim::commit_name $repo]
    string map [list $head HEAD] $states
} -result {HEAD {HEAD with uncommitted changes} {HEAD with uncommitted changes}}

test sweep-1.11 {a folder outside any git work tree fails} -setup {
    set env(GIT_CEILING_DIRECTORIES) $build
    file mkdir [file join $build plain]
} -body {
    sim::commit_name [file join $build plain]
} -cleanup {
    unset env(GIT_CEILING_DIRECTORIES)
} -returnCodes error -match glob -result {*not a git work tree*}

test sweep-1.12 {figures round to three digits with a plain exponent} -body {
    list [sweep::sig 0] [sweep::sig 1.2345e-5] [sweep::sig 123456] [sweep::sig 0.0197] [sweep::um 3.3600000000000003] [sweep::um 1.0]
} -result {0 1.23e-5 1.23e5 0.0197 3.36 1}

# SWEEP AGAINST THE REFERENCE

test sweep-2.1 {the on-current of every device, width and corner is within 0.1% of the reference deck} -body {
    misses { list [dict get $p ion] [dict get $r ion] } 1e-3
} -result {}

test sweep-2.2 {the off-current of every device, width and corner is within 0.1% of the reference deck} -body {
    misses { list [dict get $p ioff] [dict get $r ioff] } 1e-3
} -result {}

test sweep-2.3 {pfet_01v8 at ss, W = 0.42 um: the current and C agree with the ss reference deck, not with tt} -body {
    set p [sweep::point $measures ss pfet_01v8 .w0.42]
    set r [figures ss pfet_01v8 0.42]
    set t [figures tt pfet_01v8 0.42]
    list [within [dict get $p ion] [dict get $r ion] 1e-3] \
        [within [dict get $p c] [expr {[dict get $r gate] + [dict get $r junction]}] 0.1] \
        [within [dict get $p ion] [dict get $t ion] 0.1]
} -result {1 1 0}

test sweep-2.4 {C is within 10% of the charge measurement everywhere} -body {
    misses { list [dict get $p c] [expr {[dict get $r gate] + [dict get $r junction]}] } 0.1
} -result {}

test sweep-2.5 {C less its junction parts is within 2% of the gate's charge everywhere} -body {
    misses { list [expr {[dict get $p c] - [dict get $p parts capbd] - [dict get $p parts capbs]}] [dict get $r gate] } 0.02
} -result {}

test sweep-2.6 {the junction parts are within 15% of the junctions' charge everywhere} -body {
    misses { list [expr {[dict get $p parts capbd] + [dict get $p parts capbs]}] [dict get $r junction] } 0.15
} -result {}

test sweep-2.7 {every minimum inverter's low level is within 0.1% of the reference, its high level within 1 uV} -body {
    set out {}
    foreach corner $corners {
        set vdd [dict get [sim::corner $corner] vdd]
        set values [dict get $reference $corner]
        foreach n $nmos {
            foreach p $pmos {
                set low [sweep::get $measures $corner.inv.$n.$p.in1]
                set high [expr {$vdd - [sweep::get $measures $corner.inv.$n.$p.in0]}]
                if {![within $low [dict get $values low.$n.$p] 1e-3]} { lappend out [list $corner $n $p low $low] }
                if {abs($high - [dict get $values high.$n.$p]) > 1e-6} { lappend out [list $corner $n $p high $high] }
            }
        }
    }
    set out
} -result {}

test sweep-2.8 {at the default gmin every off-current grows by (1e-12 S less the stated gmin) x VDD, within 2%} -body {
    set vdd [dict get [sim::corner tt] vdd]
    set expected [expr {($ngspice_gmin - $stated_gmin) * $vdd}]
    set out {}
    foreach device [dict keys $devices] {
        set default [sweep::point $measures tt $device .gmin_default]
        set stated [sweep::point $measures tt $device .w0.42]
        set grown [expr {[dict get $default ioff] - [dict get $stated ioff]}]
        if {![within $grown $expected 0.02]} { lappend out [list $device $grown] }
    }
    set out
} -result {}

# TABLES AND REPORT

set committed [coc::read_tables [file join $root results] $corners]

test sweep-3.1 {the written tables name their generator and read back as the session's points} -body {
    sweep::write_tables $measures $corners $widths [file join $build tables]
    set tables [coc::read_tables [file join $build tables] $corners]
    set out {}
    foreach corner $corners {
        set handle [open [file join $build tables coc_$corner.csv]]
        set first [gets $handle]
        close $handle
        if {![string match "# generated by `tclsh study/coc/sweep.tcl`*corner $corner,*" $first]} { lappend out $corner header }
        foreach device [dict keys $devices] {
            foreach w $widths {
                set p [sweep::point $measures $corner $device .w$w]
                set row [coc::row [dict get $tables $corner] $device $w]
                if {![within [dict get $row ion_a] [dict get $p ion] 1e-5] || ![within [dict get $row ioff_a] [dict get $p ioff] 1e-5] ||
                    ![within [dict get $row c_f] [dict get $p c] 1e-5] || [dict get $row l_um] != [lindex [dict get $devices $device] 1]} {
                    lappend out [list $corner $device $w]
                }
            }
        }
    }
    set out
} -result {}

test sweep-3.2 {the session's rows equal the committed tables' rows at the same widths} -body {
    set tables [coc::read_tables [file join $build tables] $corners]
    set out {}
    foreach corner $corners {
        foreach device [dict keys $devices] {
            foreach w $widths {
                set ours [coc::row [dict get $tables $corner] $device $w]
                set theirs [coc::row [dict get $committed $corner] $device $w]
                foreach column {ion_a ioff_a c_f} {
                    if {![within [dict get $ours $column] [dict get $theirs $column] 1e-5]} { lappend out [list $corner $device $w $column] }
                }
            }
        }
    }
    set out
} -result {}

# The delay check's section ends the report and needs its own transients, so it is compared only
# for being there.
test sweep-3.3 {the committed report is what the sweep writes from the committed tables, the rule's decisions and this session, then the delay section} -body {
    set text [sim::read_text [file join $root results coc.md]]
    set start [string first "\n## Method\n" $text]
    if {$start < 0} { error "results/coc.md has no Method section" }
    set ours [sweep::report_body $committed $measures [sweep::widths] [sweep::rule_decisions $committed]]
    set theirs [split [string trim [string range $text $start end]] \n]
    set out {}
    foreach a $ours b [lrange $theirs 0 [llength $ours]-1] { if {$a ne $b} { lappend out "written: $a" "committed: $b"; break } }
    set rest [lrange $theirs [llength $ours] end]
    if {![string match "## *" [lindex $rest 0]]} { lappend out "no delay section after the sweep's own text" }
    set out
} -result {}

set conditions {tt {vdd 0.3 temp 25} ss {vdd 0.3 temp 25}}
set choice [coc::choose_pair $committed $conditions tt]

test sweep-3.4 {the chosen pair's levels just within 10% of VDD pass the DC cross-check} -body {
    set changed [dict replace $measures tt.inv.nfet_01v8_lvt.pfet_01v8.in1 0.0299 ss.inv.nfet_01v8_lvt.pfet_01v8.in0 0.2701]
    dict get [sweep::dc_check $changed $choice $conditions $corners] levels {nfet_01v8_lvt pfet_01v8} ok
} -result 1

test sweep-3.5 {the chosen pair's low level just past 10% of VDD fails the run} -body {
    set changed [dict replace $measures tt.inv.nfet_01v8_lvt.pfet_01v8.in1 0.0301]
    sweep::dc_check $changed $choice $conditions $corners
} -returnCodes error -match glob -result {*chosen pair nfet_01v8_lvt pfet_01v8 fails the inverter DC cross-check*}

test sweep-3.6 {the chosen pair's high level just past 10% of VDD at ss fails the run} -body {
    set changed [dict replace $measures ss.inv.nfet_01v8_lvt.pfet_01v8.in0 0.2699]
    sweep::dc_check $changed $choice $conditions $corners
} -returnCodes error -match glob -result {*fails the inverter DC cross-check*}

test sweep-3.7 {the DC cross-check lists where it and the rule disagree} -body {
    dict get [sweep::dc_check $measures $choice $conditions $corners] disagree
} -result {{{nfet_01v8_lvt pfet_01v8_lvt} ss}}

test sweep-3.8 {an inverter level missing from the output fails} -body {
    sweep::dc_check [dict remove $measures ss.inv.nfet_01v8.pfet_01v8.in1] $choice $conditions $corners
} -returnCodes error -match glob -result {*ngspice gave no ss.inv.nfet_01v8.pfet_01v8.in1*}

# W_INWE, EDGE LIST AND DELAY POINTS

set found [sweep::find $committed]

test sweep-4.1 {the search table has every device at both corners} -body {
    set lines [sweep::inwe_section $committed $found]
    list [llength [lsearch -all -regexp $lines {^\| (nfet|pfet)_01v8\S* \| (tt|ss) \|}]] \
        [lsearch -inline -exact $lines {| pfet_01v8 | tt | 0.52 | 1.35e6 | 0.42 – 0.55 | none below 8 um | – |}] \
        [lsearch -inline -exact $lines {| nfet_01v8_lvt | ss | none | – | – | none (no W_INWE) | – |}]
} -result {8 {| pfet_01v8 | tt | 0.52 | 1.35e6 | 0.42 – 0.55 | none below 8 um | – |} {| nfet_01v8_lvt | ss | none | – | – | none (no W_INWE) | – |}}

test sweep-4.2 {the edge list takes an item two grid steps from an edge, not one just past it (0.02 and 0.1 um grids)} -body {
    set extra {
        {corner tt device nfet_01v8_lvt what A w 0.96}
        {corner tt device nfet_01v8_lvt what B w 0.94}
        {corner ss device nfet_01v8_lvt what C w 2.8}
        {corner ss device nfet_01v8_lvt what D w 2.7}
        {corner ss device pfet_01v8 what E w 1 note "on it"}}
    set out {}
    foreach line [sweep::edge_list $committed $found $extra] {
        if {![string match "- *" $line]} continue
        lappend out [string range $line 0 [string first ", where" $line]-1] [regexp -inline {; .*$} $line]
    }
    set out
} -result {{- tt, pfet_01v8: W_INWE 0.52 um, 0.03 um below the edge at 0.55 um} {{; prominence 3.08e3 /s}} {- tt, nfet_01v8_lvt: A 0.96 um, 0.04 um below the edge at 1 um} {} {- ss, nfet_01v8_lvt: C 2.8 um, 0.2 um below the edge at 3 um} {} {- ss, pfet_01v8: E 1 um, on the edge at 1 um} {{; on it}}}

test sweep-4.3 {an edge-list item without a W fails} -body {
    sweep::edge_list $committed $found {{corner tt device pfet_01v8 what A}}
} -returnCodes error -match glob -result {*edge-list item has no w*}

test sweep-4.4 {an edge-list item for a device without bin edges fails} -body {
    sweep::edge_list $committed $found {{corner tt device nfet_nokit what A w 1}}
} -returnCodes error -match glob -result {*no bin edges known for nfet_nokit*}

test sweep-4.5 {delay points: every device at its finger width (0.42 um where W_INWE is none) and at 3.36 um, with the table's on-current} -body {
    set out {}
    foreach point [sweep::delay_points $committed $found] {
        set row [coc::row [dict get $committed [dict get $point corner]] [dict get $point device] [dict get $point w]]
        lappend out "[dict get $point corner] [dict get $point device] [dict get $point w] [expr {[dict get $point current] == [dict get $row ion_a]}]"
    }
    join $out \n
} -result {tt nfet_01v8 0.86 1
tt nfet_01v8 3.36 1
tt nfet_01v8_lvt 0.42 1
tt nfet_01v8_lvt 3.36 1
tt pfet_01v8 0.52 1
tt pfet_01v8 3.36 1
tt pfet_01v8_lvt 0.42 1
tt pfet_01v8_lvt 3.36 1
ss nfet_01v8 0.42 1
ss nfet_01v8 3.36 1
ss nfet_01v8_lvt 0.42 1
ss nfet_01v8_lvt 3.36 1
ss pfet_01v8 0.62 1
ss pfet_01v8 3.36 1
ss pfet_01v8_lvt 0.42 1
ss pfet_01v8_lvt 3.36 1}

test sweep-4.6 {the delay section comes last in the report} -body {
    lrange [sweep::report_body $committed $measures [sweep::widths] {} {{## Delay check} {} text}] end-3 end
} -result {{} {## Delay check} {} text}

test sweep-4.7 {the run stops before ngspice when the delay check is missing} -setup {
    set saved $sweep::delay_script
    set sweep::delay_script [file join $build nodelay.tcl]
} -body {
    sweep::main
} -cleanup {
    set sweep::delay_script $saved
    cd $root
} -returnCodes error -match glob -result {*no delay check at*nodelay.tcl*}

cleanupTests
