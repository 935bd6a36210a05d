package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study coc choice.tcl]
set scratch [file join $root build tests coc]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set header "device,w_um,l_um,ion_a,ioff_a,c_f,coc_per_s\n"
# one CSV line with coc_per_s = ion / c
proc line {device w ion ioff c {l 0.15}} {
    return "$device,$w,$l,$ion,$ioff,$c,[format %.6g [expr {$ion / $c}]]\n"
}

# a table file from rows {device w ion ioff c}
proc table_file {name rows} {
    set text "# test table\n$::header"
    foreach row $rows { append text [line {*}$row] }
    return [write $name $text]
}

# the four candidates at W = 0.42 um from device -> {ion ioff}, C = 1 fF
proc four {name currents} {
    set rows {}
    dict for {device pair} $currents { lappend rows [list $device 0.42 {*}$pair 1e-15] }
    return [coc::read_table [table_file $name $rows]]
}

set conditions {tt {vdd 0.3 temp 25} ss {vdd 0.3 temp 25}}
set threshold [coc::level_ratio 0.3 25]
# currents of pairs well in at both corners, changed one figure at a time
set base {nfet_01v8 {2e-11 5e-15} nfet_01v8_lvt {3e-10 2e-13} pfet_01v8 {1e-9 2e-12} pfet_01v8_lvt {2e-7 8e-10}}

# READER

test coc-1.1 {a table is read into device -> W -> row, W in increasing order, keys as numbers} -body {
    set table [coc::read_table [table_file ok.csv {
        {nfet_01v8_lvt 0.44 3.2e-10 1.8e-13 6.3e-16}
        {nfet_01v8_lvt 0.420 3.0e-10 1.7e-13 6.0e-16}
        {pfet_01v8 0.42 1e-9 2e-12 7e-16}}]]
    list [dict keys $table] [dict keys [dict get $table nfet_01v8_lvt]] [dict get [coc::row $table nfet_01v8_lvt 0.42] ion_a]
} -result {{nfet_01v8_lvt pfet_01v8} {0.42 0.44} 3.0e-10}

test coc-1.2 {a table may carry more columns than the reader needs (it can grow)} -body {
    set path [write grow.csv "device,w_um,bin,l_um,ion_a,ioff_a,c_f,coc_per_s,note\nnfet_01v8,0.42,0,0.15,2e-11,5e-15,7e-16,28571.4,first\n"]
    dict get [coc::row [coc::read_table $path] nfet_01v8 0.42] note
} -result first

test coc-1.3 {a missing table fails} -body {
    coc::read_table [file join $scratch none.csv]
} -returnCodes error -match glob -result {*no table at*}

test coc-1.4 {a table without the c_f column fails} -body {
    coc::read_table [write nocol.csv "device,w_um,l_um,ion_a,ioff_a,coc_per_s\nnfet_01v8,0.42,0.15,2e-11,5e-15,28571.4\n"]
} -returnCodes error -match glob -result {*no column c_f*}

test coc-1.5 {a table without a header fails} -body {
    coc::read_table [write nohead.csv "# only a comment\n\n"]
} -returnCodes error -match glob -result {*no header*}

test coc-1.6 {a header without rows fails} -body {
    coc::read_table [write norows.csv $header]
} -returnCodes error -match glob -result {*no rows*}

test coc-1.7 {a word where a number stands fails} -body {
    coc::read_table [write word.csv "${header}nfet_01v8,0.42,0.15,abc,5e-15,7e-16,28571.4\n"]
} -returnCodes error -match glob -result {*ion_a is not a number*}

test coc-1.8 {NaN is not a number} -body {
    coc::read_table [write nan.csv "${header}nfet_01v8,0.42,0.15,2e-11,NaN,7e-16,28571.4\n"]
} -returnCodes error -match glob -result {*ioff_a is not a number*}

test coc-1.9 {an empty field fails} -body {
    coc::read_table [write empty.csv "${header}nfet_01v8,,0.15,2e-11,5e-15,7e-16,28571.4\n"]
} -returnCodes error -match glob -result {*w_um is not a number*}

test coc-1.10 {a row with a field too few fails} -body {
    coc::read_table [write short.csv "${header}nfet_01v8,0.42,0.15,2e-11,5e-15,7e-16\n"]
} -returnCodes error -match glob -result {*6 fields, the header 7*}

test coc-1.11 {a zero capacitance fails} -body {
    coc::read_table [write zero.csv "${header}nfet_01v8,0.42,0.15,2e-11,5e-15,0,28571.4\n"]
} -returnCodes error -match glob -result {*c_f is not positive*}

test coc-1.12 {coc_per_s just outside the reader's tolerance of ion_a / c_f fails} -body {
    set coc [expr {2e-11 / 7e-16 * (1 + 1.1e-3)}]
    coc::read_table [write coc.csv "${header}nfet_01v8,0.42,0.15,2e-11,5e-15,7e-16,$coc\n"]
} -returnCodes error -match glob -result {*is not ion_a / c_f*}

test coc-1.13 {coc_per_s just within the reader's tolerance is read} -body {
    set coc [expr {2e-11 / 7e-16 * (1 + 0.9e-3)}]
    dict get [coc::row [coc::read_table [write coc2.csv "${header}nfet_01v8,0.42,0.15,2e-11,5e-15,7e-16,$coc\n"]] nfet_01v8 0.42] c_f
} -result 7e-16

test coc-1.14 {a duplicated (device, W) row fails, however W is written} -body {
    coc::read_table [table_file dup.csv {{nfet_01v8 0.42 2e-11 5e-15 7e-16} {pfet_01v8 0.42 1e-9 2e-12 7e-16} {nfet_01v8 0.420 2e-11 5e-15 7e-16}}]
} -returnCodes error -match glob -result {*duplicated row (nfet_01v8, W = 0.42 um)*}

test coc-1.15 {the same W for two devices is not a duplicate} -body {
    dict size [coc::read_table [table_file nodup.csv {{nfet_01v8 0.42 2e-11 5e-15 7e-16} {pfet_01v8 0.42 1e-9 2e-12 7e-16}}]]
} -result 2

test coc-1.16 {read_tables fails when one corner's table is missing} -body {
    file mkdir [file join $scratch only]
    file rename -force [table_file coc_tt.csv {{nfet_01v8 0.42 2e-11 5e-15 7e-16}}] [file join $scratch only coc_tt.csv]
    coc::read_tables [file join $scratch only] {tt ss}
} -returnCodes error -match glob -result {*no table at*coc_ss.csv*}

test coc-1.17 {a W the table lacks is an error, not a guess} -body {
    coc::row [coc::read_table [table_file one.csv {{nfet_01v8 0.42 2e-11 5e-15 7e-16}}]] nfet_01v8 0.44
} -returnCodes error -match glob -result {*no row for nfet_01v8 at W = 0.44*}

test coc-1.18 {the committed tables read: four devices, the same widths at both corners, 0.42 to 8 um} -body {
    set tables [coc::read_tables [file join $root results]]
    set out {}
    foreach corner {tt ss} {
        set table [dict get $tables $corner]
        set widths [dict keys [dict get $table nfet_01v8_lvt]]
        lappend out [lsort [dict keys $table]] [lindex $widths 0] [lindex $widths end]
    }
    lappend out [expr {[dict keys [dict get $tables tt pfet_01v8]] eq [dict keys [dict get $tables ss pfet_01v8]]}]
} -result {{nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} 0.42 8.0 {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} 0.42 8.0 1}

# LEVEL RULE

test coc-2.1 {the threshold ratio at 0.3 V and 25 C from the subthreshold law} -body {
    set vt [expr {1.380649e-23 * 298.15 / 1.602176634e-19}]
    format %.4f [expr {$threshold - (1 - exp(-0.27 / $vt)) / (1 - exp(-0.03 / $vt))}]
} -result 0.0000

test coc-2.2 {the threshold is about 1.45 at 0.3 V, 25 C} -body {
    format %.3f $threshold
} -result 1.452

test coc-2.3 {at the threshold ratio the predicted level is 30 mV} -body {
    format %.6f [coc::level 0.3 25 [expr {$threshold * 1e-12}] 1e-12]
} -result 0.030000

test coc-2.4 {a larger on/off ratio gives a lower level; an equal pair gives mid-rail} -body {
    list [expr {[coc::level 0.3 25 1e-9 1e-12] < [coc::level 0.3 25 1e-10 1e-12]}] \
        [format %.4f [coc::level 0.3 25 1e-12 1e-12]]
} -result {1 0.1500}

test coc-2.5 {the low-level ratio just above the threshold keeps the pair} -body {
    set currents [dict replace $base nfet_01v8_lvt [list [expr {$threshold * 1.0001 * 8e-10}] 2e-13] pfet_01v8_lvt {2e-7 8e-10}]
    set table [four lo_in.csv $currents]
    dict get [coc::pair_check [dict create tt $table ss $table] $conditions nfet_01v8_lvt pfet_01v8_lvt] ok
} -result 1

test coc-2.6 {the low-level ratio just below the threshold puts the pair out} -body {
    set currents [dict replace $base nfet_01v8_lvt [list [expr {$threshold * 0.9999 * 8e-10}] 2e-13] pfet_01v8_lvt {2e-7 8e-10}]
    set table [four lo_out.csv $currents]
    dict get [coc::pair_check [dict create tt $table ss $table] $conditions nfet_01v8_lvt pfet_01v8_lvt] ok
} -result 0

test coc-2.7 {the high-level ratio just above the threshold keeps the pair} -body {
    set currents [dict replace $base pfet_01v8 [list [expr {$threshold * 1.0001 * 5e-15}] 2e-12]]
    set table [four hi_in.csv $currents]
    dict get [coc::pair_check [dict create tt $table ss $table] $conditions nfet_01v8 pfet_01v8] ok
} -result 1

test coc-2.8 {the high-level ratio just below the threshold puts the pair out} -body {
    set currents [dict replace $base pfet_01v8 [list [expr {$threshold * 0.9999 * 5e-15}] 2e-12]]
    set table [four hi_out.csv $currents]
    dict get [coc::pair_check [dict create tt $table ss $table] $conditions nfet_01v8 pfet_01v8] ok
} -result 0

test coc-2.9 {a pair in at tt but out at ss is out} -body {
    set table [four both_tt.csv $base]
    set table_ss [four both_ss.csv [dict replace $base nfet_01v8_lvt [list [expr {$threshold * 0.99 * 2e-12}] 2e-13]]]
    set result [coc::pair_check [dict create tt $table ss $table_ss] $conditions nfet_01v8_lvt pfet_01v8]
    list [dict get $result tt ok] [dict get $result ss ok] [dict get $result ok]
} -result {1 0 0}

test coc-2.10 {a pair check without the minimum-width row fails} -body {
    set table [coc::read_table [table_file nomin.csv {{nfet_01v8_lvt 0.44 3e-10 2e-13 6e-16} {pfet_01v8 0.42 1e-9 2e-12 7e-16}}]]
    coc::pair_check [dict create tt $table] {tt {vdd 0.3 temp 25}} nfet_01v8_lvt pfet_01v8
} -returnCodes error -match glob -result {*no row for nfet_01v8_lvt at W = 0.42*}

# CHOICE

test coc-3.1 {the choice keeps out a pair whose pull-up leaks more than the pull-down drives, whatever its current} -body {
    # pfet_01v8_lvt leaks 0.8 nA, more than either nfet drives, so its pairs are out
    set table [four ch1.csv $base]
    dict get [coc::choose_pair [dict create tt $table ss $table] $conditions] pair
} -result {nfet_01v8_lvt pfet_01v8}

test coc-3.2 {the choice picks the larger slower-side current (nfet_01v8_lvt the stronger)} -body {
    set table [four ch2.csv $base]
    list [dict get [coc::choose_pair [dict create tt $table ss $table] $conditions] pair] \
         [dict get [coc::choose_pair [dict create tt $table ss $table] $conditions] slow_a]
} -result {{nfet_01v8_lvt pfet_01v8} 3e-10}

test coc-3.3 {the choice picks the larger slower-side current (nfet_01v8 the stronger)} -body {
    set table [four ch3.csv [dict replace $base nfet_01v8 {6e-10 5e-15} nfet_01v8_lvt {3e-10 2e-13}]]
    dict get [coc::choose_pair [dict create tt $table ss $table] $conditions] pair
} -result {nfet_01v8 pfet_01v8}

test coc-3.4 {the slower side is the P device when it is the weaker (both orders)} -body {
    set first [four ch4a.csv [dict replace $base pfet_01v8 {1e-10 1e-14} nfet_01v8 {5e-11 5e-15}]]
    set second [four ch4b.csv [dict replace $base pfet_01v8 {4e-11 1e-14} nfet_01v8 {5e-11 5e-15}]]
    # first: 1e-10 A on the P side of nfet_01v8_lvt / pfet_01v8 against 5e-11 A on the N side of
    # nfet_01v8 / pfet_01v8; second: 4e-11 A on the P side of both, a tie
    list [dict get [coc::choose_pair [dict create tt $first ss $first] $conditions] pair] \
         [catch {coc::choose_pair [dict create tt $second ss $second] $conditions} message] [string match *tie* $message]
} -result {{nfet_01v8_lvt pfet_01v8} 1 1}

test coc-3.5 {the choice decides at tt; a different order at ss does not change it} -body {
    set table [four ch5t.csv [dict replace $base nfet_01v8 {2e-10 5e-15}]]
    set table_ss [four ch5s.csv [dict replace $base nfet_01v8 {4e-10 5e-15}]]
    list [dict get [coc::choose_pair [dict create tt $table ss $table_ss] $conditions tt] pair] \
         [dict get [coc::choose_pair [dict create tt $table ss $table_ss] $conditions ss] pair]
} -result {{nfet_01v8_lvt pfet_01v8} {nfet_01v8 pfet_01v8}}

test coc-3.6 {no pair making levels at every corner is an error} -body {
    set table [four ch6.csv [dict replace $base pfet_01v8 {1e-9 1e-9}]]
    coc::choose_pair [dict create tt $table ss $table] $conditions
} -returnCodes error -match glob -result {*no N/P pair*}

test coc-3.7 {the committed tables choose nfet_01v8_lvt with pfet_01v8} -body {
    set tables [coc::read_tables [file join $root results]]
    dict get [coc::choose_pair $tables $conditions] pair
} -result {nfet_01v8_lvt pfet_01v8}

# W_INWE

# one device's table from {W COC} points, I = COC x 1 fF
proc coc_table {name device points} {
    set rows {}
    foreach point $points {
        lassign $point w coc
        lappend rows [list $device $w [expr {$coc * 1e-15}] 1e-15 1e-15]
    }
    return [coc::read_table [table_file $name $rows]]
}

# the parts of a search or boundary a test compares
proc found {result} {
    list [dict get $result w] [dict get $result near_edge] [dict get $result discarded]
}

test coc-4.1 {a maximum inside the first bin is W_INWE} -body {
    set result [coc::inwe_search [coc_table w1.csv pfet_01v8 {
        {0.42 1.0e6} {0.44 1.1e6} {0.46 1.2e6} {0.48 1.25e6} {0.5 1.2e6} {0.52 1.15e6} {0.54 1.1e6}
        {0.545 1.09e6} {0.555 1.08e6} {0.56 1.07e6} {0.58 1.05e6}}] pfet_01v8]
    list [dict get $result w] [dict get $result coc] [dict get $result bin] [dict get $result near_edge] [dict get $result discarded]
} -result {0.48 1.25e+06 0 0 {}}

test coc-4.2 {COC falling from the minimum width gives W_INWE = 0.42 (one side only)} -body {
    found [coc::inwe_search [coc_table w2.csv pfet_01v8_lvt {
        {0.42 2e6} {0.44 1.9e6} {0.46 1.8e6} {0.545 1.7e6} {0.555 1.69e6} {0.6 1.6e6}}] pfet_01v8_lvt]
} -result {0.42 0 {}}

test coc-4.3 {a first bin that rises gives a later bin's maximum (as pfet_01v8 at ss)} -body {
    set result [coc::inwe_search [coc_table w3.csv pfet_01v8 {
        {0.42 2.8e5} {0.5 3.8e5} {0.545 4.13e5} {0.555 4.2e5} {0.58 4.26e5} {0.6 4.29e5} {0.62 4.3e5}
        {0.64 4.28e5} {0.7 4.18e5} {0.9 3.6e5} {0.995 3.35e5} {1.005 3.34e5} {1.1 3.1e5}}] pfet_01v8]
    list {*}[found $result] [dict get $result bin] [dict get $result edge]
} -result {0.62 0 {} 1 0.55}

test coc-4.4 {a fall at a bin edge is not W_INWE, and it is listed} -body {
    found [coc::inwe_search [coc_table w4.csv pfet_01v8 {
        {0.42 1e6} {0.5 1.1e6} {0.54 1.2e6} {0.545 1.21e6} {0.555 0.9e6} {0.56 0.95e6} {0.7 1.05e6}
        {0.9 1.15e6} {0.995 1.2e6} {1.005 1.21e6} {1.1 1.3e6}}] pfet_01v8]
} -result {none 0 {{0.545 {COC falls after it only across the edge at 0.55 um}}}}

test coc-4.5 {a maximum one grid step from an edge does not count, two steps away it does (0.02 and 0.1 um grids)} -body {
    set one [coc_table w5a.csv pfet_01v8 {
        {0.42 1e6} {0.47 1.1e6} {0.49 1.15e6} {0.51 1.18e6} {0.53 1.2e6} {0.545 1.17e6} {0.555 1.165e6} {0.6 1.1e6}}]
    set two [coc_table w5b.csv pfet_01v8 {
        {0.42 1e6} {0.47 1.1e6} {0.49 1.15e6} {0.51 1.2e6} {0.53 1.18e6} {0.545 1.17e6} {0.555 1.165e6} {0.6 1.1e6}}]
    set coarse_one [coc_table w5c.csv nfet_01v8_lvt {
        {0.42 1e5} {0.995 2e5} {1.005 2.01e5} {2 3e5} {2.7 3.6e5} {2.8 3.7e5} {2.9 3.8e5} {2.995 3.7e5} {3.005 3.69e5} {3.1 3.6e5}}]
    set coarse_two [coc_table w5d.csv nfet_01v8_lvt {
        {0.42 1e5} {0.995 2e5} {1.005 2.01e5} {2 3e5} {2.7 3.7e5} {2.8 3.8e5} {2.9 3.7e5} {2.995 3.6e5} {3.005 3.59e5} {3.1 3.5e5}}]
    list [found [coc::inwe_search $one pfet_01v8]] [found [coc::inwe_search $two pfet_01v8]] \
        [found [coc::inwe_search $coarse_one nfet_01v8_lvt]] [found [coc::inwe_search $coarse_two nfet_01v8_lvt]]
} -result {{none 0 {{0.53 {within one grid step (0.02 um) of the edge at 0.55 um}}}} {0.51 1 {}} {none 0 {{2.9 {within one grid step (0.1 um) of the edge at 3 um}}}} {2.8 1 {}}}

test coc-4.6 {the nearest maximum is taken, in the first bin before a later one} -body {
    found [coc::inwe_search [coc_table w6.csv pfet_01v8 {
        {0.42 1e6} {0.44 1.1e6} {0.46 1.05e6} {0.5 1.0e6} {0.545 0.99e6} {0.555 0.985e6} {0.6 1.2e6}
        {0.8 1.5e6} {0.9 1.4e6} {0.995 1.3e6} {1.005 1.29e6} {1.1 1.2e6}}] pfet_01v8]
} -result {0.44 0 {}}

# COC step across 0.55 um: 1.01e6 - 1.00e6 = 1e4; the maximum at 0.7 um stands above the 1.01e6 at
# 0.555 um, the higher of its two sides' lows
proc step_table {name peak} {
    coc_table $name pfet_01v8 [list {0.42 0.9e6} {0.5 0.95e6} {0.545 1.0e6} {0.555 1.01e6} {0.6 1.012e6} \
        {0.65 1.015e6} [list 0.7 $peak] {0.75 1.0e6} {0.9 0.95e6} {0.995 0.9e6} {1.005 0.899e6} {1.1 0.85e6}]
}

test coc-4.7 {a maximum just under the edge's step does not count; just over or equal to it counts} -body {
    list [found [coc::inwe_search [step_table w7a.csv 1019990] pfet_01v8]] \
        [found [coc::inwe_search [step_table w7b.csv 1020010] pfet_01v8]] \
        [found [coc::inwe_search [step_table w7c.csv 1020000] pfet_01v8]]
} -result {{none 0 {{0.7 {prominence 9990 /s under the step 1e+04 /s at the edge at 0.55 um}}}} {0.7 0 {}} {0.7 0 {}}}

test coc-4.8 {of two maxima in a bin the nearer is taken, whichever is higher} -body {
    set lower_first [coc_table w8a.csv pfet_01v8 {
        {0.42 1e6} {0.44 1.1e6} {0.46 1.05e6} {0.48 1.2e6} {0.5 1.0e6} {0.545 0.99e6} {0.555 0.985e6} {0.6 0.98e6}}]
    set higher_first [coc_table w8b.csv pfet_01v8 {
        {0.42 1e6} {0.44 1.2e6} {0.46 1.05e6} {0.48 1.1e6} {0.5 1.0e6} {0.545 0.99e6} {0.555 0.985e6} {0.6 0.98e6}}]
    list [dict get [coc::inwe_search $lower_first pfet_01v8] w] [dict get [coc::inwe_search $higher_first pfet_01v8] w]
} -result {0.44 0.44}

test coc-4.9 {COC rising through every bin gives none} -body {
    found [coc::inwe_search [coc_table w9.csv nfet_01v8_lvt {
        {0.42 5e5} {0.6 5.2e5} {0.995 5.5e5} {1.005 5.6e5} {2 7e5} {2.995 7.5e5} {3.005 7.6e5} {4 8e5}}] nfet_01v8_lvt]
} -result {none 0 {}}

test coc-4.10 {a rise at an edge is not W_INWE, and a W exactly on an edge belongs to the bin below} -body {
    set rise [coc_table w10a.csv pfet_01v8 {
        {0.42 0.8e6} {0.5 0.85e6} {0.545 0.9e6} {0.555 1.0e6} {0.6 0.98e6} {0.7 0.96e6} {0.9 0.97e6}
        {0.995 0.99e6} {1.005 1.0e6} {1.1 1.05e6}}]
    set on_edge [coc_table w10b.csv nfet_01v8_lvt {{0.42 5e5} {0.98 5.5e5} {0.995 5.55e5} {1 5.6e5} {1.005 5e5} {1.1 5.1e5}}]
    list [coc::bin_of 1 {1 3 5 7}] [coc::bin_of 1.005 {1 3 5 7}] [coc::bin_of 0.42 {0.55 1}] \
        [found [coc::inwe_search $rise pfet_01v8]] [found [coc::inwe_search $on_edge nfet_01v8_lvt]]
} -result {0 1 0 {none 0 {{0.555 {COC rises to it only across the edge at 0.55 um}}}} {none 0 {{1 {COC falls after it only across the edge at 1 um}}}}}

test coc-4.11 {the step of the nearer edge is used (both orders)} -body {
    # step 5e4 at 0.55 um and 1e3 at 1 um, then the other way round; each maximum stands 1e4 high
    set near_upper [coc_table w11a.csv pfet_01v8 {
        {0.42 0.9e6} {0.545 0.95e6} {0.555 1.0e6} {0.7 1.001e6} {0.8 1.002e6} {0.9 1.02e6} {0.95 1.015e6}
        {0.995 1.01e6} {1.005 1.011e6} {1.1 1.05e6}}]
    set near_lower [coc_table w11b.csv pfet_01v8 {
        {0.42 0.9e6} {0.545 1.009e6} {0.555 1.01e6} {0.6 1.015e6} {0.65 1.02e6} {0.7 1.0e6} {0.9 0.98e6}
        {0.995 0.97e6} {1.005 1.02e6} {1.1 1.05e6}}]
    list [found [coc::inwe_search $near_upper pfet_01v8]] [found [coc::inwe_search $near_lower pfet_01v8]]
} -result {{0.9 0 {}} {0.65 0 {}}}

test coc-4.12 {a flat top gives its first sample; a flat step that rises on is no maximum} -body {
    set top [coc_table w12a.csv pfet_01v8 {
        {0.42 1e6} {0.44 1.2e6} {0.46 1.2e6} {0.48 1.1e6} {0.545 1.0e6} {0.555 0.99e6} {0.6 0.98e6}}]
    set stair [coc_table w12b.csv pfet_01v8 {
        {0.42 1e6} {0.44 1.2e6} {0.46 1.2e6} {0.48 1.3e6} {0.545 1.4e6} {0.555 1.5e6} {0.6 1.6e6}}]
    list [found [coc::inwe_search $top pfet_01v8]] [found [coc::inwe_search $stair pfet_01v8]]
} -result {{0.44 0 {}} {none 0 {}}}

test coc-4.13 {prominence: the higher of the two sides' lows (both orders), each side short of a higher sample and within the bin} -body {
    list [coc::prominence {{0.42 1 0} {0.44 5 0} {0.46 3 0} {0.48 4 0} {0.5 2 0} {0.52 6 0} {0.54 0.5 0}} 3] \
        [coc::prominence {{0.42 0.5 0} {0.44 6 0} {0.46 2 0} {0.48 4 0} {0.5 3 0} {0.52 5 0} {0.54 1 0}} 3] \
        [coc::prominence {{0.5 1 0} {0.52 3 1} {0.54 4 1} {0.56 2 1} {0.58 0 2}} 2] \
        [coc::prominence {{0.42 4 0} {0.44 3 0} {0.46 3.5 0} {0.48 5 0}} 0]
} -result {1 1 1 1}

test coc-4.14 {a device the table lacks fails} -body {
    coc::inwe_search [coc_table w14.csv pfet_01v8 {{0.42 1e6} {0.44 1.1e6}}] nfet_01v8
} -returnCodes error -match glob -result {*the table has no device nfet_01v8*}

test coc-4.15 {a missing table fails, and so does a garbled one} -body {
    list [catch {coc::inwe_search [coc::read_table [file join $scratch none.csv]] pfet_01v8} missing] \
        [string match {*no table at*} $missing] \
        [catch {coc::inwe_search [coc::read_table [write garbled.csv "${header}pfet_01v8,0.42,0.15,1e-9,1e-15,oops,1e6\n"]] pfet_01v8} garbled] \
        [string match {*c_f is not a number*} $garbled] \
        [catch {coc::inwe_search {pfet_01v8 {0.42 {coc_per_s 1e6} 0.44 {ion_a 1e-9}}} pfet_01v8} row] \
        [string match {*row of pfet_01v8 at W = 0.44 um has no COC*} $row]
} -result {1 1 1 1 1 1}

test coc-4.16 {a table without the samples either side of an edge fails, below or above it} -body {
    list [catch {coc::inwe_search [coc_table w16a.csv pfet_01v8 {{0.42 1e6} {0.5 1.1e6} {0.555 1.0e6} {0.6 0.9e6}}] pfet_01v8} below] $below \
        [catch {coc::inwe_search [coc_table w16b.csv pfet_01v8 {{0.42 1e6} {0.5 1.1e6} {0.545 1.0e6} {0.6 0.9e6}}] pfet_01v8} above] $above \
        [catch {coc::inwe_search [coc_table w16c.csv pfet_01v8 {{0.42 1e6} {0.5 1.1e6} {0.52 1.0e6}}] pfet_01v8} beyond] $beyond
} -result {1 {coc: pfet_01v8 has no sample at W = 0.545 um, below the bin edge at 0.55 um} 1 {coc: pfet_01v8 has no sample at W = 0.555 um, above the bin edge at 0.55 um} 1 {coc: pfet_01v8 has no sample at W = 0.545 um, below the bin edge at 0.55 um}}

test coc-4.17 {one width, or a device with no known bin edges, fails} -body {
    list [catch {coc::inwe_search [coc_table w17a.csv pfet_01v8 {{0.42 1e6}}] pfet_01v8} one] $one \
        [catch {coc::inwe_search [coc_table w17b.csv nfet_nokit {{0.42 1e6} {0.44 1.1e6}}] nfet_nokit} kit] $kit
} -result {1 {coc: fewer than two widths of pfet_01v8} 1 {coc: no bin edges known for nfet_nokit}}

test coc-4.18 {w_inwe gives the search's W, and EDGES overrides the device's edges} -body {
    set table [coc_table w18.csv pfet_01v8 {
        {0.42 1e6} {0.44 1.1e6} {0.46 1.2e6} {0.48 1.1e6} {0.5 1.0e6} {0.545 0.99e6} {0.555 0.985e6} {0.6 0.98e6}}]
    list [coc::w_inwe $table pfet_01v8] [catch {coc::w_inwe $table pfet_01v8 {0.47}} message] $message
} -result {0.46 1 {coc: pfet_01v8 has no sample at W = 0.465 um, below the bin edge at 0.47 um}}

# REGION BOUNDARY

# W_INWE 0.48 um (1.25e6) in the first bin, then BIN1 in the second (0.555 to 1 um) and 1.2e6 above
proc boundary_table {name bin1} {
    coc_table $name pfet_01v8 [list {0.42 1.0e6} {0.46 1.2e6} {0.48 1.25e6} {0.5 1.2e6} {0.545 1.15e6} \
        {*}$bin1 {1.005 1.2e6} {1.1 1.2e6}]
}

proc boundary {result} {
    list [dict get $result w] [dict get $result coc] [dict get $result near_edge] [dict get $result discarded] [dict get $result reason]
}

test coc-5.1 {a crossing inside a bin gives the least W above COC_INWE} -body {
    boundary [coc::region_boundary [boundary_table b1.csv {{0.555 1.1e6} {0.7 1.2e6} {0.8 1.24e6} {0.82 1.26e6} {0.9 1.3e6} {0.995 1.19e6}}] pfet_01v8]
} -result {0.82 1.26e+06 0 {} {}}

test coc-5.2 {a jump above COC_INWE only at an edge does not count and is listed} -body {
    # W_INWE 0.62 um in the second bin, nearer the small step at 0.55 um than the jump at 1 um
    set table [coc_table b2.csv pfet_01v8 {
        {0.42 0.9e6} {0.545 1.0e6} {0.555 1.001e6} {0.6 1.1e6} {0.62 1.2e6} {0.64 1.15e6} {0.9 1.1e6}
        {0.995 1.05e6} {1.005 1.3e6} {1.1 1.35e6}}]
    list [coc::w_inwe $table pfet_01v8] {*}[boundary [coc::region_boundary $table pfet_01v8]]
} -result {0.62 {none below 1.1 um} {} 0 {{1.005 {COC jumps above COC_INWE only across the edge at 1 um}}} {COC does not cross COC_INWE within a bin up to 1.1 um}}

test coc-5.3 {a crossing one grid step from an edge does not count, two steps away it does} -body {
    list [boundary [coc::region_boundary [boundary_table b3a.csv {{0.555 1.1e6} {0.96 1.2e6} {0.98 1.3e6} {0.995 1.31e6}}] pfet_01v8]] \
        [boundary [coc::region_boundary [boundary_table b3b.csv {{0.555 1.1e6} {0.94 1.2e6} {0.96 1.3e6} {0.995 1.31e6}}] pfet_01v8]]
} -result {{{none below 1.1 um} {} 0 {{0.98 {within one grid step (0.02 um) of the edge at 1 um}}} {COC does not cross COC_INWE within a bin up to 1.1 um}} {0.96 1.3e+06 1 {} {}}}

test coc-5.4 {COC at or under COC_INWE up to 8 um gives none below 8 um; equal is not above} -body {
    set points {{0.42 1.0e6} {0.46 1.2e6} {0.48 1.25e6} {0.5 1.2e6} {0.545 1.15e6} {0.555 1.15e6} {0.7 1.25e6} {0.72 1.2e6}}
    foreach edge {1 3 5 7} { lappend points [list [expr {$edge - 0.005}] 1.1e6] [list [expr {$edge + 0.005}] 1.1e6] }
    lappend points {8 1.0e6}
    boundary [coc::region_boundary [coc_table b4.csv pfet_01v8 $points] pfet_01v8]
} -result {{none below 8 um} {} 0 {} {COC does not cross COC_INWE within a bin up to 8 um}}

test coc-5.5 {no W_INWE gives no boundary} -body {
    boundary [coc::region_boundary [coc_table b5.csv nfet_01v8_lvt {{0.42 5e5} {0.6 5.2e5} {0.995 5.5e5} {1.005 5.6e5} {2 7e5}}] nfet_01v8_lvt]
} -result {none {} 0 {} {no W_INWE}}

test coc-5.6 {a boundary search on a table without edge samples fails} -body {
    coc::region_boundary [coc_table b6.csv pfet_01v8 {{0.42 1e6} {0.46 1.2e6} {0.5 1.1e6} {0.6 1.3e6}}] pfet_01v8
} -returnCodes error -match glob -result {*no sample at W = 0.545 um, below the bin edge at 0.55 um*}

# COMMITTED TABLES

set committed [coc::read_tables [file join $root results]]

test coc-6.1 {the committed tables: W_INWE of every device at tt and ss} -body {
    set out {}
    foreach corner {tt ss} {
        foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
            set result [coc::inwe_search [dict get $committed $corner] $device]
            lappend out "$corner $device [dict get $result w] [dict get $result near_edge]"
        }
    }
    join $out \n
} -result {tt nfet_01v8 0.86 0
tt nfet_01v8_lvt none 0
tt pfet_01v8 0.52 1
tt pfet_01v8_lvt 0.42 0
ss nfet_01v8 none 0
ss nfet_01v8_lvt none 0
ss pfet_01v8 0.62 0
ss pfet_01v8_lvt 0.42 0}

test coc-6.2 {the committed tables: the maxima passed over} -body {
    set out {}
    foreach corner {tt ss} {
        foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
            foreach item [dict get [coc::inwe_search [dict get $committed $corner] $device] discarded] {
                lappend out "$corner $device [lindex $item 0]: [lindex $item 1]"
            }
        }
    }
    join $out \n
} -result {ss nfet_01v8 0.64: prominence 663.2 /s under the step 3482 /s at the edge at 0.55 um
ss nfet_01v8 3: COC falls after it only across the edge at 3 um
ss nfet_01v8 5.005: COC rises to it only across the edge at 5 um
ss nfet_01v8_lvt 1: COC falls after it only across the edge at 1 um
ss nfet_01v8_lvt 3: COC falls after it only across the edge at 3 um
ss nfet_01v8_lvt 5: COC falls after it only across the edge at 5 um}

test coc-6.3 {the committed tables: the Region boundary of every device at tt and ss} -body {
    set out {}
    foreach corner {tt ss} {
        foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
            set result [coc::region_boundary [dict get $committed $corner] $device]
            lappend out "$corner $device: [dict get $result w] ([dict get $result reason]) [dict get $result discarded]"
        }
    }
    join $out \n
} -result {tt nfet_01v8: none below 8 um (COC does not cross COC_INWE within a bin up to 8 um) {1.02 {within one grid step (0.02 um) of the edge at 1 um}}
tt nfet_01v8_lvt: none (no W_INWE) 
tt pfet_01v8: none below 8 um (COC does not cross COC_INWE within a bin up to 8 um) 
tt pfet_01v8_lvt: none below 8 um (COC does not cross COC_INWE within a bin up to 8 um) 
ss nfet_01v8: none (no W_INWE) 
ss nfet_01v8_lvt: none (no W_INWE) 
ss pfet_01v8: none below 8 um (COC does not cross COC_INWE within a bin up to 8 um) 
ss pfet_01v8_lvt: none below 8 um (COC does not cross COC_INWE within a bin up to 8 um) }

test coc-6.4 {the committed tt table keeps the standard size: W_N = 8 x 0.42 um, W_P = 2 x 0.52 um} -setup {
    source [file join $root study rule standard.tcl]
} -body {
    set size [rule::standard_size [dict get $committed tt] nfet_01v8_lvt pfet_01v8]
    list [dict get $size wf_n] [dict get $size K_n] [dict get $size wf_p] [dict get $size K_p] [dict get $size W_p]
} -result {0.42 8 0.52 2 1.04}

# PLOTS

source [file join $root study coc plot.tcl]

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a corner's table of the four candidates at two widths
proc plot_tables {folder} {
    file mkdir $folder
    foreach corner {tt ss} {
        set rows {}
        foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
            lappend rows [list $device 0.42 1e-10 1e-13 1e-15] [list $device 0.44 1.1e-10 1e-13 1e-15]
        }
        file rename -force [table_file plot_$corner.csv $rows] [file join $folder coc_$corner.csv]
    }
    return $folder
}

test coc-7.1 {the plot script draws both corners from their data, every device a block} -body {
    set folder [plot_tables [file join $scratch plot_in]]
    set path [plot::write [coc::read_tables $folder] [file join $scratch plot_out] test]
    set script [text_of $path]
    set data [text_of [file join $scratch plot_out coc_ss.dat]]
    list [string match "# generated by `tclsh study/coc/plot.tcl` from test*" $script] \
        [regexp -all {set output "[^"]*/coc_(tt|ss)\.png"} $script] \
        [regexp -all {coc_tt\.dat" index [0-3] } $script] [regexp -all {coc_ss\.dat" index [0-3] } $script] \
        [regexp -all {set arrow from [0-9.]+, graph 0} $script] [regexp -all -line {^# [np]fet_01v8\S*: } $data] \
        [expr {[string first "0.44 110000" $data] >= 0}]
} -result {1 2 4 4 5 4 1}

test coc-7.2 {a missing table stops the plot} -body {
    file mkdir [file join $scratch plot_none]
    plot::main [list -tables [file join $scratch plot_none] -out [file join $scratch plot_out2]]
} -returnCodes error -match glob -result {*no table at*coc_tt.csv*}

test coc-7.3 {a missing gnuplot fails with a message} -setup {
    set saved $plot::gnuplot
    set plot::gnuplot gnuplot-not-installed
} -body {
    plot::main [list -tables [plot_tables [file join $scratch plot_in3]] -out [file join $scratch plot_out3]]
} -cleanup {
    set plot::gnuplot $saved
} -returnCodes error -result {plot: gnuplot-not-installed is not installed (Debian package gnuplot-nox)}

test coc-7.4 {an unknown option, or an option without a value, fails} -body {
    list [catch {plot::main {-corner tt}} unknown] $unknown [catch {plot::main {-tables}} bare] $bare
} -result {1 {plot: unknown option -corner; usage: tclsh study/coc/plot.tcl ?-tables DIR? ?-out DIR?} 1 {usage: tclsh study/coc/plot.tcl ?-tables DIR? ?-out DIR?}}

cleanupTests
