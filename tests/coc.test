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

# PRELIMINARY W_INWE

# one device's table from {W COC} points, I = COC x 1 fF
proc coc_table {name device points} {
    set rows {}
    foreach point $points {
        lassign $point w coc
        lappend rows [list $device $w [expr {$coc * 1e-15}] 1e-15 1e-15]
    }
    return [coc::read_table [table_file $name $rows]]
}

test coc-4.1 {COC falling from the minimum width gives W_INWE = 0.42} -body {
    coc::w_inwe [coc_table w1.csv pfet_01v8 {{0.42 2e6} {0.44 1.9e6} {0.46 1.8e6}}] pfet_01v8
} -result 0.42

test coc-4.2 {a maximum inside the first bin is W_INWE} -body {
    coc::w_inwe [coc_table w2.csv pfet_01v8 {{0.42 1e6} {0.44 1.2e6} {0.46 1.3e6} {0.48 1.25e6} {0.5 1.1e6}}] pfet_01v8
} -result 0.46

test coc-4.3 {the nearest of two maxima is taken} -body {
    coc::w_inwe [coc_table w3.csv nfet_01v8_lvt {{0.42 1e6} {0.44 1.2e6} {0.46 1.1e6} {0.48 1.5e6} {0.5 1.4e6}}] nfet_01v8_lvt
} -result 0.44

test coc-4.4 {a fall across the bin edge is not W_INWE (a step at 0.55 um)} -body {
    coc::w_inwe [coc_table w4.csv pfet_01v8 {{0.42 1e6} {0.5 1.1e6} {0.54 1.2e6} {0.545 1.21e6} {0.555 0.9e6} {0.56 0.95e6}}] pfet_01v8
} -result none

test coc-4.5 {the same fall one sample inside the bin is W_INWE} -body {
    coc::w_inwe [coc_table w5.csv pfet_01v8 {{0.42 1e6} {0.5 1.1e6} {0.54 1.21e6} {0.545 1.2e6} {0.555 0.9e6}}] pfet_01v8
} -result 0.54

test coc-4.6 {COC rising through the first bin gives none} -body {
    coc::w_inwe [coc_table w6.csv nfet_01v8_lvt {{0.42 5e5} {0.6 5.2e5} {0.995 5.5e5} {1.005 5.4e5} {2 7e5}}] nfet_01v8_lvt
} -result none

test coc-4.7 {a W exactly on the edge belongs to the bin below} -body {
    list [coc::bin_of 1 {1 3 5 7}] [coc::bin_of 1.005 {1 3 5 7}] [coc::bin_of 0.42 {0.55 1}] \
        [coc::w_inwe [coc_table w7.csv nfet_01v8_lvt {{0.42 5e5} {0.98 5.5e5} {1 5.6e5} {1.005 5e5}}] nfet_01v8_lvt] \
        [coc::w_inwe [coc_table w8.csv nfet_01v8_lvt {{0.42 5e5} {0.98 5.7e5} {1 5.6e5} {1.005 5e5}}] nfet_01v8_lvt]
} -result {0 1 0 none 0.98}

test coc-4.8 {a first bin with one width cannot give W_INWE} -body {
    coc::w_inwe [coc_table w9.csv pfet_01v8 {{0.42 1e6} {0.6 1.1e6}}] pfet_01v8
} -returnCodes error -match glob -result {*fewer than two widths*}

test coc-4.9 {a device with no known bin edges fails} -body {
    coc::w_inwe [coc_table w10.csv nfet_g5v0d10v5 {{0.42 1e6} {0.44 1.1e6}}] nfet_g5v0d10v5
} -returnCodes error -match glob -result {*no bin edges known*}

test coc-4.10 {local maxima are taken within bins only} -body {
    coc::local_maxima [coc_table w11.csv pfet_01v8 {{0.42 1e6} {0.5 1.2e6} {0.54 1.1e6} {0.545 1.3e6} {0.555 1e6} {0.6 1.4e6} {0.7 1.3e6}}] pfet_01v8
} -result {{0.5 0} {0.6 1}}

test coc-4.11 {the committed tt table: nfet_01v8_lvt has no W_INWE} -body {
    coc::w_inwe [coc::read_table [file join $root results coc_tt.csv]] nfet_01v8_lvt
} -result none

cleanupTests
