package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char char.tcl]
set scratch [file join $root build tests waveform]
source [file join $root tests needs.tcl]
needs drawn-core build/extracted/pts_inv_std.spice
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
proc config {value} { write config.toml "\[spice\]\noptions = \"gmin=1e-15\"\n\n\[models\]\nwaveform = $value\n" }

# PWL points as numbers, when every argument of edge_pwl was one
proc evaluated {points} { lmap point $points { format %.6g [expr [string trim $point "{}"]] } }
proc rounded {points} { lmap point $points { lmap x $point { format %.4g $x } } }

# READER

test waveform-1.1 {a waveform over several lines, with comments, is read as pairs} -body {
    char::read_waveform [write lines.toml "\[models\] # edge\nwaveform = \[\[0, 0\],\n  \[1, 0.7\], # knee\n  \[3, 1\],\n\]\n\[spice\]\nwaveform = \[\[0, 1\]\]\n"]
} -result {{0 0} {1 0.7} {3 1}}

test waveform-1.2 {a missing configuration fails} -body {
    char::read_waveform [file join $scratch none.toml]
} -returnCodes error -match glob -result {*cannot read*}

test waveform-1.3 {a configuration without [models] waveform fails, even with one in another table} -body {
    char::read_waveform [write other.toml "\[spice\]\nwaveform = \[\[0, 0\], \[1, 1\]\]\n\[models\]\ndiffers = {}\n"]
} -returnCodes error -match glob -result {*no \[models\] waveform*}

test waveform-1.4 {a pair with one number fails} -body {
    char::read_waveform [config {[[0, 0], [1]]}]
} -returnCodes error -match glob -result {*garbled*}

test waveform-1.5 {a word in place of a number fails} -body {
    char::read_waveform [config {[[0, 0], [1, one]]}]
} -returnCodes error -match glob -result {*'one', which is no number*}

test waveform-1.6 {an unclosed waveform fails} -body {
    char::read_waveform [config {[[0, 0], [1, 1]}]
} -returnCodes error -match glob -result {*not closed*}

test waveform-1.7 {a share that falls back fails} -body {
    char::read_waveform [config {[[0, 0], [1, 0.6], [2, 0.59], [3, 1]]}]
} -returnCodes error -match glob -result {*falls from share 0.6 to 0.59*}

test waveform-1.8 {a time that repeats fails} -body {
    char::read_waveform [config {[[0, 0], [1, 0.5], [1, 0.7], [3, 1]]}]
} -returnCodes error -match glob -result {*time 1 after 1*}

test waveform-1.9 {a waveform starting just above share 0 fails} -body {
    char::read_waveform [config {[[0, 0.001], [1, 1]]}]
} -returnCodes error -match glob -result {*starts at share 0.001, not 0*}

test waveform-1.10 {a waveform ending just below share 1 fails} -body {
    char::read_waveform [config {[[0, 0], [1, 0.999]]}]
} -returnCodes error -match glob -result {*ends at share 0.999, not 1*}

test waveform-1.11 {a share above 1 fails} -body {
    char::read_waveform [config {[[0, 0], [1, 1.2], [2, 1]]}]
} -returnCodes error -match glob -result {*has share 1.2 outside 0 to 1*}

test waveform-1.12 {one point fails} -body {
    char::read_waveform [config {[[0, 0]]}]
} -returnCodes error -match glob -result {*fewer than two points*}

test waveform-1.14 {a time or share of nan or inf fails} -body {
    lmap value {{[[0, 0], [nan, 0.5], [3, 1]]} {[[0, 0], [1, nan], [3, 1]]} {[[0, 0], [inf, 1]]} {[[0, 0], [1, 0.5], [-inf, 1]]}} {
        catch {char::read_waveform [config $value]} message
        regsub {^.* has } $message {}
    }
} -result {{'nan', which is no number} {'nan', which is no number} {'inf', which is no number} {'-inf', which is no number}}

test waveform-1.13 {the project's waveform reads, with the generator's line above it} -body {
    set text [sim::read_text [file join $root signoff pts.toml]]
    list [regexp -line {^# written by tclsh char/waveform.tcl.*\n\s*waveform = } $text] \
        [lindex [char::read_waveform] 0] [lindex [char::read_waveform] end 1]
} -result {1 {0 0} 1}

# INPUT EDGE

test waveform-2.1 {a ramp-shaped waveform gives two points, the edge lasting the transition over 0.6} -setup {
    set saved $sim::config
    set sim::config [config {[[0, 0], [1, 1]]}]
} -body {
    list [char::edge_pwl t1 tr A_0 A_1] [evaluated [char::edge_pwl 1e-6 5e-7 0 0.3]]
} -cleanup {
    set sim::config $saved
} -result {{{t1} {A_0} {t1+(tr)*1.666666667} {A_1}} {1e-06 0 1.83333e-06 0.3}}

test waveform-2.2 {a ramp's own time scale does not matter} -setup {
    set saved $sim::config
    set sim::config [config {[[5, 0], [8, 1]]}]
} -body {
    evaluated [char::edge_pwl 1e-6 5e-7 0 0.3]
} -cleanup {
    set sim::config $saved
} -result {1e-06 0 1.83333e-06 0.3}

# 20% at 0.2857 and 80% at 1.6667 waveform units, so one unit is 2.5 us / 1.381 = 1.8103 us
test waveform-2.3 {three points at 2.5 us: 1.8103 us to 70% of the swing, 5.431 us to the end, rising and falling} -setup {
    set saved $sim::config
    set sim::config [config {[[0, 0], [1, 0.7], [3, 1]]}]
} -body {
    list [evaluated [char::edge_pwl 0 2.5e-6 0 0.3]] [evaluated [char::edge_pwl 1e-5 2.5e-6 0.3 0]] \
        [format %.5g [char::edge_length]] [format %.5g [char::edge_crossing]]
} -cleanup {
    set sim::config $saved
} -result {{0 0 1.81034e-06 0.21 5.43103e-06 0.3} {1e-05 0.3 1.18103e-05 0.09 1.5431e-05 0} 2.1724 0.51724}

test waveform-2.4 {the project's edge reaches 20% and 80% of the swing one transition apart} -body {
    set points [evaluated [char::edge_pwl 0 1e-6 0 1]]
    set shape [lmap {time share} $points { list $time $share }]
    format %.4f [expr {([char::share_time $shape 0.8] - [char::share_time $shape 0.2]) / 1e-6}]
} -result 1.0000

test waveform-2.5 {a garbled waveform fails edge_pwl instead of giving a ramp} -setup {
    set saved $sim::config
    set sim::config [config {[[0, 0], [1, x]]}]
} -body {
    char::edge_pwl t1 tr A_0 A_1
} -cleanup {
    set sim::config $saved
} -returnCodes error -match glob -result {*no number*}

# NORMALISATION

# a ramp from 0 to 0.3 V between 2 s and 7 s, sampled every 0.5 s
set ramp_times {}
set ramp_levels {}
for {set index 0} {$index <= 20} {incr index} {
    set time [expr {0.5 * $index}]
    lappend ramp_times $time
    lappend ramp_levels [expr {0.3 * min(max(($time - 2) / 5.0, 0), 1)}]
}

test waveform-3.1 {a sampled ramp normalises to a ramp lasting 1/0.6 transitions, rising or falling} -body {
    set rising [char::simplify [char::normalise $ramp_times $ramp_levels 0.3]]
    set falling [char::simplify [char::normalise $ramp_times [lmap level $ramp_levels { expr {0.3 - $level} }] 0.3]]
    list [rounded $rising] [rounded $falling]
} -result {{{0 0} {1.667 1}} {{0 0} {1.667 1}}}

# 0.3 (1 - exp(-t)) sampled every 1 ms: 20% to 80% is ln 4, the edge starts at the last sample below
# 0.5% (5 ms) and ends at the first within 0.5% of the rail (5.299 s, ln 200 rounded up)
test waveform-3.2 {an exponential edge lasts (5.299 - 0.005) / ln 4 transitions and crosses 50% at (ln 2 - 0.005) / ln 4} -body {
    set times {}
    set levels {}
    for {set index 0} {$index <= 8000} {incr index} {
        lappend times [expr {$index * 0.001}]
        lappend levels [expr {0.3 * (1 - exp(-$index * 0.001))}]
    }
    set edge [char::normalise $times $levels 0.3]
    list [format %.3f [lindex $edge end 0]] [format %.3f [char::share_time $edge 0.5]] [lindex $edge 0] [lindex $edge end 1]
} -result {3.819 0.496 {0.0 0.0} 1.0}

test waveform-3.3 {an edge that stops 0.6% short of its rail fails} -body {
    char::normalise {0 1 2 3} {0 0.1 0.2 0.2982} 0.3
} -returnCodes error -match glob -result {*does not run*}

# shares 0, 1/3, 2/3 and 0.996: 20% at 0.6 s, 80% at 2.405 s
test waveform-3.4 {an edge 0.4% short of its rail passes, its last point set to 1} -body {
    rounded [char::normalise {0 1 2 3} {0 0.1 0.2 0.2988} 0.3]
} -result {{0 0} {0.5541 0.3333} {1.108 0.6667} {1.662 1}}

test waveform-3.5 {an edge that turns back fails} -body {
    char::normalise {0 1 2 3 4} {0 0.2 0.1 0.25 0.3} 0.3
} -returnCodes error -match glob -result {*turns back*}

# centred at 50%, the two edges run from -1 and -3 to +1; their mean from -2, with 20% at -1.2 and 80% at 0.6
test waveform-3.6 {the mean of two edges, in both orders} -body {
    set first {{0 0} {1 0.5} {2 1}}
    set second {{0 0} {3 0.5} {4 1}}
    list [rounded [char::simplify [char::mean_edge $first $second]]] [rounded [char::simplify [char::mean_edge $second $first]]]
} -result {{{0 0} {1.111 0.5} {1.667 1}} {{0 0} {1.111 0.5} {1.667 1}}}

test waveform-3.7 {simplify keeps a point 0.41% of swing off the line at a limit of 0.4%, and drops one at 0.39%} -body {
    list [rounded [char::simplify {{0 0} {1 0.4941} {2 0.4961} {3 1}} 0.004]] [rounded [char::simplify {{0 0} {1 0.3372} {2 0.6667} {3 1}} 0.004]]
} -result {{{0 0} {1 0.4941} {2 0.4961} {3 1}} {{0 0} {3 1}}}

# Taking the lesser point first would keep both.
test waveform-3.8 {simplify keeps the worse of two points first and then needs no other, in both orders} -body {
    list [rounded [char::simplify {{0 0} {1 0.42} {2 0.72} {3 1}} 0.05]] [rounded [char::simplify {{0 0} {1 0.28} {2 0.58} {3 1}} 0.05]]
} -result {{{0 0} {1 0.42} {3 1}} {{0 0} {2 0.58} {3 1}}}

test waveform-3.9 {a garbled line of the bench's edge file fails} -body {
    char::bench_edges [write edge.txt "time v(b)\n1e-5 0.1\n2e-5 0.1 0.2\n"]
} -returnCodes error -match glob -result {*garbled line '2e-5 0.1 0.2'*}

test waveform-3.11 {an edge file line with a time or level of nan or inf fails} -body {
    lmap line {{2e-5 nan} {nan 0.1} {2e-5 inf} {inf 0.1}} {
        catch {char::bench_edges [write nan.txt "time v(b)\n1e-5 0.1\n$line\n"]} message
        regsub {^.*(garbled line '[^']*').*$} $message {\1}
    }
} -result {{garbled line '2e-5 nan'} {garbled line 'nan 0.1'} {garbled line '2e-5 inf'} {garbled line 'inf 0.1'}}

# SHARE AND SHAPE ERROR

test waveform-3.12 {share_at reads a point a quarter along a segment as a quarter of its rise} -body {
    list [char::share_at {{0 0} {1 1}} 0.25] [char::share_at {{0 0} {2 0.4} {4 1}} 3] \
        [char::share_at {{0 0} {1 1}} -1] [char::share_at {{0 0} {1 1}} 2]
} -result {0.25 0.7 0 1}

test waveform-3.13 {the shape error of an edge against itself is 0, and against its end points by hand} -body {
    set edge {{0 0} {0.3 0.1} {1 0.6} {2.5 1}}
    # the line from {0 0} to {4 1} reads 0.25 at time 1, where the edge has 0.6
    list [char::shape_error $edge $edge] [format %.4f [char::shape_error {{0 0} {1 0.6} {4 1}} {{0 0} {4 1}}]] \
        [format %.4f [char::shape_error {{0 0} {4 1}} {{0 0} {1 0.6} {4 1}}]]
} -result {0 0.3500 0.3500}

test waveform-3.10 {an edge file with 99 samples of the falling edge fails, one with 100 passes} -body {
    set lines {}
    for {set index 0} {$index < 100} {incr index} { lappend lines "[expr {6e-6 + $index * 1e-7}] 0.1" }
    for {set index 0} {$index < 100} {incr index} { lappend lines "[expr {70e-6 + $index * 1e-7}] 0.2" }
    set short [catch {char::bench_edges [write short.txt [join [lrange $lines 0 end-1] \n]]} message]
    list $short $message [llength [lindex [dict get [char::bench_edges [write full.txt [join $lines \n]]] fall] 0]]
} -returnCodes ok -match glob -result {1 {*too few samples*} 100}

# CONFIGURATION

test waveform-4.1 {the generator replaces its own line and the waveform, and nothing else} -body {
    set text "name = \"x\"\n\n\[models\]\n# written by tclsh char/waveform.tcl: old\nwaveform = \[\[0, 0\], \[1, 1\]\]\ndiffers = {}\n"
    char::config_with $text "written by tclsh char/waveform.tcl: new" {[[0, 0], [2, 1]]}
} -result "name = \"x\"\n\n\[models\]\n# written by tclsh char/waveform.tcl: new\nwaveform = \[\[0, 0\], \[2, 1\]\]\ndiffers = {}\n"

test waveform-4.2 {a configuration without [models] gets the table at its end} -body {
    char::config_with "name = \"x\"\n\[spice\]\nwaveform = 1\n" "written by tclsh char/waveform.tcl" {[[0, 0], [2, 1]]}
} -result "name = \"x\"\n\[spice\]\nwaveform = 1\n\n\[models\]\n# written by tclsh char/waveform.tcl\nwaveform = \[\[0, 0\], \[2, 1\]\]\n"

test waveform-4.3 {a waveform written by hand over several lines is not rewritten} -body {
    char::config_with "\[models\]\nwaveform = \[\[0, 0\],\n \[1, 1\]\]\n" "written" {[[0, 0], [2, 1]]}
} -returnCodes error -match glob -result {*spans lines*}

test waveform-4.4 {the written value reads back as the points} -body {
    char::read_waveform [config [char::waveform_value {{0 0} {0.16752 0.07} {3.7 1}}]]
} -result {{0 0} {0.1675 0.07} {3.7 1}}

# AGAINST A REAL DRIVER

# a table of one cell's timing group, at an input transition (ns) and load (fF), interpolated in both
proc table_at {library cell related kind transition load} {
    foreach child [liberty::children $library cell $cell] {
        foreach pin [liberty::children $child pin] {
            foreach timing [liberty::children $pin timing] {
                if {[liberty::attr $timing related_pin] ne $related} continue
                set table [lindex [liberty::children $timing $kind] 0]
                return [interpolate [split [liberty::attr $table index_1] ,] [split [liberty::attr $table index_2] ,] [liberty::values $table] $transition $load]
            }
        }
    }
    error "no $kind of $cell from $related"
}
proc interpolate {rows columns values x y} {
    set i [bracket $rows $x]
    set j [bracket $columns $y]
    set x0 [lindex $rows $i]
    set x1 [lindex $rows $i+1]
    set y0 [lindex $columns $j]
    set y1 [lindex $columns $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set result 0
    foreach {di dj weight} [list 0 0 [expr {(1 - $u) * (1 - $v)}] 1 0 [expr {$u * (1 - $v)}] 0 1 [expr {(1 - $u) * $v}] 1 1 [expr {$u * $v}]] {
        set result [expr {$result + $weight * [lindex $values $i+$di $j+$dj]}]
    }
    return $result
}
# index of the segment that holds x, which must lie inside the index
proc bracket {index x} {
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        if {$x >= [lindex $index $i] && $x <= [lindex $index $i+1]} { return $i }
    }
    error "$x lies outside the index [join $index ,]"
}

# The driver carries 10 fF beside the cell under test, and the cell 15 fF, a grid load, so that the
# point differs from the generator's own bench.
proc against_driver {library_path} {
    set netlist [file join $::root build extracted pts_inv_std.spice]
    set out [sim::run [char::waveform_bench tt $netlist 10e-15 15e-15 "pts_inv_std against a driving pts_inv_std at tt"] [file join $::scratch driver]]
    set figures [sim::measures $out {m_b_rise m_b_fall m_y_fall m_y_rise}]
    set library [liberty::parse [sim::read_text $library_path]]
    set result {}
    foreach {edge input kind} {fall m_b_rise cell_fall rise m_b_fall cell_rise} {
        set transition [expr {[dict get $figures $input] * 1e9}]
        set table [table_at $library pts_inv_std A $kind $transition 15]
        set simulated [expr {[dict get $figures m_y_$edge] * 1e9}]
        lappend result [dict create edge $edge transition $transition table $table simulated $simulated error [expr {$table / $simulated - 1}]]
    }
    return $result
}

test waveform-5.1 {bilinear interpolation at a grid point, between points, and outside} -body {
    list [interpolate {1 2} {10 20} {{1 2} {3 4}} 2 10] [interpolate {1 2} {10 20} {{1 2} {3 4}} 1.5 15] \
        [catch {interpolate {1 2} {10 20} {{1 2} {3 4}} 2.01 15}]
} -result {3.0 2.5 1}

test waveform-5.2 {pts_inv_std driven by pts_inv_std at tt: the committed table's delays within 5% of ngspice} -body {
    set bad {}
    foreach entry [against_driver [file join $root liberty pts_tt.lib]] {
        dict with entry {
            if {abs($error) > 0.05} { lappend bad "$edge: table [format %.1f $table] ns, ngspice [format %.1f $simulated] ns at [format %.0f $transition] ns" }
        }
    }
    set bad
} -result {}

cleanupTests
