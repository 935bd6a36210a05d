package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study coc delay.tcl]
set build [file join $root build tests delay]
file delete -force $build
file mkdir $build

set tables [coc::read_tables [file join $root results]]
lassign [delay::band] low high

# a point at the committed table's on-current
proc point {device w corner args} {
    set current [dict get [coc::row [dict get $::tables $corner] $device $w] ion_a]
    return [dict merge [dict create device $device w $w corner $corner current $current] $args]
}

proc within {x reference tolerance} { expr {abs($x - $reference) <= $tolerance * abs($reference)} }

# RUN

# Each device at its finger width and each corner, into 10 fF, into 20 fF and with the edge
# reversed: one ngspice session per corner.
set points {}
foreach corner {tt ss} {
    foreach {device w} {pfet_01v8 0.52 nfet_01v8_lvt 0.42} {
        set normal [point $device $w $corner]
        lappend points $normal [dict replace $normal cap 20e-15] [dict replace $normal edge reversed]
    }
}
set start [clock milliseconds]
set failed [catch {delay::run_all $points [file join $build run]} results]
puts "delay: [llength $points] points at tt and ss in [expr {([clock milliseconds] - $start) / 1000.0}] s"

proc picked {cap edge} {
    set out {}
    foreach result $::results {
        if {[dict get $result cap] == $cap && [dict get $result edge] eq $edge} { lappend out $result }
    }
    return $out
}

test delay-1.1 {the run of twelve points at tt and ss completes} -body {
    expr {$failed ? $results : [llength $results]}
} -result 12

test delay-1.2 {every 10 fF point of the normal edge lies within the band} -body {
    set normals [picked 10e-15 normal]
    list [llength $normals] [lmap result [delay::check $normals] { dict get $result ratio }]
} -result {4 {}}

test delay-1.3 {every 20 fF point lies above the band} -body {
    lmap result [picked 20e-15 normal] { expr {[dict get $result ratio] > $high} }
} -result {1 1 1 1}

test delay-1.4 {every reversed point lies above the band} -body {
    lmap result [picked 10e-15 reversed] { expr {[dict get $result ratio] > $high} }
} -result {1 1 1 1}

test delay-1.5 {the check returns exactly the 20 fF and reversed points} -body {
    lsort [lmap result [delay::check $results] { string cat [format %g [dict get $result cap]] / [dict get $result edge] }]
} -result {1e-14/reversed 1e-14/reversed 1e-14/reversed 1e-14/reversed 2e-14/normal 2e-14/normal 2e-14/normal 2e-14/normal}

test delay-1.6 {each normal point's bounds from its own drain C and currents lie within the band} -body {
    lmap result [picked 10e-15 normal] { expr {[dict get $result lower] >= $low && [dict get $result upper] <= $high} }
} -result {1 1 1 1}

test delay-1.7 {each 20 fF point's lower bound lies above the band} -body {
    lmap result [picked 20e-15 normal] { expr {[dict get $result lower] > $high} }
} -result {1 1 1 1}

test delay-1.8 {the ratio of every normal and 20 fF point is within 1% of its Simpson prediction} -body {
    lmap result [concat [picked 10e-15 normal] [picked 20e-15 normal]] {
        within [dict get $result ratio] [dict get $result predicted] 0.01
    }
} -result {1 1 1 1 1 1 1 1}

test delay-1.9 {the formula of a 20 fF point is the 10 fF figure of its current, 10 fF x 0.3 V / (2 I)} -body {
    lmap result $results {
        within [dict get $result formula] [expr {10e-15 * 0.3 / (2 * [dict get $result current])}] 1e-12
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test delay-1.10 {the time is the ratio times the formula and lies before the stop time} -body {
    lmap result $results {
        expr {[within [dict get $result ratio] [expr {[dict get $result time] / [dict get $result formula]}] 1e-12] &&
              [dict get $result time] > 0 && [dict get $result time] < [dict get $result stop]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test delay-1.11 {every stop time is its edge's multiple of C x VDD / (2 I) at the probe's current} -body {
    lmap result $results {
        set multiple [dict get {normal 4 reversed 400} [dict get $result edge]]
        within [dict get $result stop] [expr {$multiple * [dict get $result cap] * 0.3 / (2 * [lindex [dict get $result currents] 0])}] 1e-5
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test delay-1.12 {the results keep the order of the points} -body {
    set out {}
    foreach point $points result $results {
        dict for {key value} $point {
            if {$value ne [dict get $result $key]} { lappend out [list $key $value] }
        }
    }
    set out
} -result {}

# DECK

test delay-2.1 {the deck carries one thread setting, one control block and the configuration's options} -body {
    set deck [delay::deck nfet_01v8_lvt 0.42 tt 10e-15 normal]
    list [regexp -all {set num_threads=1} $deck] [regexp -all -line {^\.control$} $deck] [sim::check_options $deck]
} -result {1 1 {}}

test delay-2.2 {each device and edge starts at its own level and crosses VDD/2 its own way} -body {
    set out {}
    foreach {device edge} {nfet_01v8_lvt normal pfet_01v8 normal nfet_01v8_lvt reversed pfet_01v8 reversed} {
        set deck [delay::deck $device 0.42 tt 10e-15 $edge]
        regexp -line {^\.ic v\(out1\)=(\S+)$} $deck -> level
        regexp -line {^meas tran time1 when v\(out1\)=0.15 (rise|fall)=1$} $deck -> direction
        lappend out [format %g $level] $direction
    }
    set out
} -result {0.3 fall 0 rise 0 rise 0.3 fall}

test delay-2.3 {a reversed NMOS is a follower from VDD, a reversed PMOS a follower to 0} -body {
    set out {}
    foreach device {nfet_01v8_lvt pfet_01v8} {
        foreach edge {normal reversed} {
            regexp -line {^Xd1 (\S+ \S+ \S+ \S+) } [delay::deck $device 0.42 tt 10e-15 $edge] -> nodes
            lappend out $nodes
        }
    }
    set out
} -result {{out1 vdd 0 0} {vdd vdd out1 0} {out1 0 vdd vdd} {0 0 out1 vdd}}

test delay-2.4 {the capacitor is the point's own} -body {
    list [regexp -line -inline {^C1 .*$} [delay::deck pfet_01v8 0.52 ss 10e-15 normal]] \
        [regexp -line -inline {^C1 .*$} [delay::deck pfet_01v8 0.52 ss 20e-15 normal]]
} -result {{{C1 out1 0 10e-15}} {{C1 out1 0 20e-15}}}

test delay-2.5 {a deck without the gmin line is refused before ngspice runs} -body {
    set deck [delay::deck nfet_01v8_lvt 0.42 tt 10e-15 normal]
    set stripped [join [lsearch -all -inline -not -regexp [split $deck \n] {^\.option}] \n]
    sim::run $stripped [file join $build no_gmin] 60
} -returnCodes error -match glob -result {*neither the deck nor its files carry*}

test delay-2.6 {an unknown corner fails} -body {
    delay::deck nfet_01v8_lvt 0.42 nokit 10e-15 normal
} -returnCodes error -match glob -result {*no corner nokit*}

# INPUTS

test delay-3.1 {a point without a current fails before ngspice runs} -body {
    delay::run_all [list [dict remove [point nfet_01v8_lvt 0.42 tt] current]] [file join $build inputs]
} -returnCodes error -match glob -result {*has no current*}

test delay-3.2 {a W of 0 fails} -body {
    delay::run_all [list [point nfet_01v8_lvt 0.42 tt w 0]] [file join $build inputs]
} -returnCodes error -match glob -result {*has w '0', not a positive number*}

test delay-3.3 {a garbled, zero or negative current fails} -body {
    lmap current {1e-9x 0 -1e-9 {}} {
        catch {delay::run_all [list [point nfet_01v8_lvt 0.42 tt current $current]] [file join $build inputs]} message
        string match {*current '*', not a positive number*} $message
    }
} -result {1 1 1 1}

test delay-3.4 {a garbled edge, cap or device fails} -body {
    lmap change {{edge sideways} {cap 0} {cap 10f} {device nfet_01v8_hvt}} {
        expr {[catch {delay::run_all [list [point nfet_01v8_lvt 0.42 tt {*}$change]] [file join $build inputs]}]}
    }
} -result {1 1 1 1}

test delay-3.5 {no points fail} -body {
    delay::run_all {} [file join $build inputs]
} -returnCodes error -match glob -result {*no points*}

test delay-3.6 {the formula by a hand figure: 10 fF x 0.3 V / (2 x 1 nA) = 1.5 us} -body {
    within [delay::formula 1e-9 0.3] 1.5e-6 1e-12
} -result 1

test delay-3.7 {the formula refuses a zero or garbled current} -body {
    list [catch {delay::formula 0 0.3}] [catch {delay::formula {} 0.3}] [catch {delay::formula nan 0.3}]
} -result {1 1 1}

test delay-3.8 {a measure missing from the output fails, never reads as zero} -body {
    delay::measure {delay.1.stop 1e-6} delay.1.time
} -returnCodes error -match glob -result {*ngspice gave no delay.1.time*}

test delay-3.9 {a measure of nan or inf fails, naming it} -body {
    lmap value {nan inf} {
        catch {delay::measure [list delay.1.time $value] delay.1.time} message
        set message
    }
} -result {{delay: delay.1.time is 'nan', not a number} {delay: delay.1.time is 'inf', not a number}}

test delay-3.10 {a current or width of inf fails like one of nan} -body {
    lmap change {{current inf} {current nan} {w inf} {w nan}} {
        catch {delay::run_all [list [point nfet_01v8_lvt 0.42 tt {*}$change]] [file join $build inputs]} message
        string match {*not a positive number*} $message
    }
} -result {1 1 1 1}

# STOP TIME

test delay-4.1 {a stop time cut to a tenth never reaches VDD/2 and fails} -setup {
    set saved $delay::multiples
    set delay::multiples {normal 0.4 reversed 40}
} -body {
    delay::run_all [list [point nfet_01v8_lvt 0.42 tt]] [file join $build short]
} -cleanup {
    set delay::multiples $saved
} -returnCodes error -match glob -result {*measure*time1*out of interval*}

# BAND AND CHECK

proc ratios {args} { lmap ratio $args { dict create ratio $ratio } }

test delay-5.1 {the band is tighter than a factor of 2 on each side} -body {
    list [expr {$low > 0.5}] [expr {$high < 2.0}] [expr {$high < 2.0 * $low}]
} -result {1 1 1}

test delay-5.2 {ratios on and just inside each end pass, in both orders} -body {
    list [delay::check [ratios $low [expr {$low + 1e-6}] [expr {$high - 1e-6}] $high]] \
        [delay::check [ratios $high [expr {$high - 1e-6}] [expr {$low + 1e-6}] $low]]
} -result {{} {}}

test delay-5.3 {a ratio just under the low end is returned, in both orders} -body {
    set under [expr {$low - 1e-6}]
    list [delay::check [ratios $under $low]] [delay::check [ratios $low $under]]
} -result [list [ratios [expr {$low - 1e-6}]] [ratios [expr {$low - 1e-6}]]]

test delay-5.4 {a ratio just over the high end is returned, in both orders} -body {
    set over [expr {$high + 1e-6}]
    list [delay::check [ratios $over $high]] [delay::check [ratios $high $over]]
} -result [list [ratios [expr {$high + 1e-6}]] [ratios [expr {$high + 1e-6}]]]

test delay-5.5 {a result without a ratio, or with a garbled one, fails} -body {
    list [catch {delay::check [list {time 1e-6}]}] [catch {delay::check [ratios 1.2x]}] [catch {delay::check [list {ratio}]}]
} -result {1 1 1}

test delay-5.6 {a ratio of nan or inf fails instead of being listed outside the band} -body {
    lmap ratio {nan inf} {
        catch {delay::check [ratios 1.2 $ratio]} message
        set message
    }
} -result {{delay: result has ratio 'nan', not a number} {delay: result has ratio 'inf', not a number}}

# REPORT

test delay-6.1 {the report has a row for each normal point and lists the others as outside the band} -body {
    set lines [delay::report $results]
    list [llength [lsearch -all -regexp $lines {^\| (pfet_01v8 \| 0.52|nfet_01v8_lvt \| 0.42) \| (tt|ss)( \| [0-9.e-]+){4} \|$}]] \
        [llength [lsearch -all -regexp $lines {^\| .* \| outside \|$}]] \
        [llength [lsearch -all -regexp $lines {^\| .* \| inside \|$}]]
} -result {4 8 0}

test delay-6.2 {the report states the band and that it holds the points and their bounds} -body {
    set text [join [delay::report $results] \n]
    list [string match "*within $low to $high.*" $text] [string match {*so the band holds every point's bounds.*} $text] \
        [string match {*Every point above lies within the band.*} $text]
} -result {1 1 1}

test delay-6.3 {the report lists a normal point outside the band} -body {
    set changed [lmap result $results { expr {[delay::normal $result] ? [dict replace $result ratio 1.9] : $result} }]
    string match {*Points outside the band: pfet_01v8 at 0.52 um, tt (1.900)*} [join [delay::report $changed] \n]
} -result 1

# Two normal points, one with its lower bound just under the band, the other's above it.
test delay-6.5 {a lower bound just under the band is reported as not held, in both orders} -body {
    set normals [lrange [picked 10e-15 normal] 0 1]
    set under [list [dict replace [lindex $normals 0] lower [expr {$low - 0.001}]] [dict replace [lindex $normals 1] lower [expr {$low + 0.1}]]]
    lmap order [list $under [lreverse $under]] {
        set text [join [delay::report $order] \n]
        list [regexp -inline {The lower bounds of these points run from [0-9.]+} $text] \
            [string match {*which the band does not hold.*} $text] [string match {*so the band holds every point's bounds.*} $text]
    }
} -result [lrepeat 2 [list [list "The lower bounds of these points run from [format %.3f [expr {$low - 0.001}]]"] 1 0]]

test delay-6.6 {an upper bound just over the band is reported as not held, in both orders} -body {
    set normals [lrange [picked 10e-15 normal] 0 1]
    set over [list [dict replace [lindex $normals 0] upper [expr {$high + 0.001}]] [dict replace [lindex $normals 1] upper [expr {$high - 0.1}]]]
    lmap order [list $over [lreverse $over]] {
        set text [join [delay::report $order] \n]
        list [regexp -inline {the upper\s+bounds up to [0-9.]+} $text] [string match {*which the band does not hold.*} $text]
    }
} -result [lrepeat 2 [list [list "the upper bounds up to [format %.3f [expr {$high + 0.001}]]"] 1]]

test delay-6.4 {a result missing a figure fails the report} -body {
    delay::report [lreplace $results 0 0 [dict remove [lindex $results 0] upper]]
} -returnCodes error -match glob -result {*a result has no upper*}

cleanupTests
