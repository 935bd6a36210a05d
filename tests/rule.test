package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source study/rule/rule.tcl
set scratch build/tests/rule
file delete -force $scratch
file mkdir $scratch

proc near {a b {tolerance 1e-9}} { expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))} }

# A table file of DEVICE from {W COC} pairs (C = 1 fF), read back through the COC reader. Every
# bin edge inside the span carries its samples at +-0.005 um, as the sweep's tables do.
proc table {name device points} {
    set path [file join $::scratch $name.csv]
    set handle [open $path w]
    puts $handle "device,w_um,l_um,ion_a,ioff_a,c_f,coc_per_s"
    foreach {w coc} $points {
        puts $handle "$device,$w,0.15,[format %.17g [expr {$coc * 1e-15}]],1e-13,1e-15,$coc"
    }
    close $handle
    return [coc::read_table $path]
}

# pfet_01v8 (edges 0.55, 1, 3 um in the span): W_INWE 0.5 um at COC 1.2e6 /s, COC falling to
# 0.4e6 at 3 um and rising again past the 3 um edge, crossing 1.2e6 at 3.5 um
set pfet_points {
    0.42 1.0e6    0.46 1.1e6    0.50 1.2e6    0.54 1.1e6    0.545 1.09e6  0.55 1.08e6
    0.555 1.07e6  0.6 1.0e6     0.7 0.95e6    0.8 0.9e6     0.9 0.85e6    0.995 0.8025e6 1.0 0.8e6
    1.005 0.7975e6 1.1 0.75e6   1.2 0.7e6     1.3 0.65e6    1.4 0.6e6     1.5 0.55e6
    2.0 0.5e6     2.5 0.45e6    2.995 0.402e6 3.0 0.4e6
    3.005 0.9e6   3.4 1199998.8 3.5 1.2e6     3.6 1200001.2 4.0 1.3e6
}
set pfet [table pfet pfet_01v8 $pfet_points]

# nfet_01v8_lvt with COC rising everywhere (no W_INWE), 0.1 um grid around the 1 um edge
set rising_points {}
foreach w {0.42 0.5 0.6 0.7 0.8 0.9 0.995 1.0 1.005 1.1 1.2 1.3 1.4 1.5 2.0} {
    lappend rising_points $w [expr {1e5 * (1.0 + $w)}]
}
set rising [table rising nfet_01v8_lvt $rising_points]

# nfet_01v8_lvt with its maximum at 0.9 um, so 0.42 / 0.9 rounds to 0
set late [table late nfet_01v8_lvt {
    0.42 2.0e5  0.45 2.1e5  0.5 2.2e5  0.55 2.3e5  0.6 2.4e5  0.65 2.5e5  0.7 2.6e5  0.75 2.7e5
    0.8 2.8e5   0.85 2.9e5  0.9 3.0e5  0.95 2.9e5  0.995 2.85e5 1.0 2.84e5
    1.005 2.84e5 1.5 3.5e5  2.0 4.0e5
}]

# pfet_01v8 with COC rising everywhere, and the pfet table at a quarter of its COC
set rising_pfet_points {}
foreach {w coc} $pfet_points { lappend rising_pfet_points $w [expr {2e5 * (1.0 + $w)}] }
set rising_pfet [table rising_pfet pfet_01v8 $rising_pfet_points]
set quarter_points {}
foreach {w coc} $pfet_points { lappend quarter_points $w [expr {$coc / 4.0}] }
set quarter [table quarter pfet_01v8 $quarter_points]

proc pick {result keys} { lmap key $keys { dict get $result $key } }

# BRANCHES

test rule-1.1 {Region 1: COC 0.65e6 at 1.3 um under 1.2e6 splits into round(2.6) = 3 fingers of 0.5 um} -body {
    set result [rule::decide pfet_01v8 1.3 $pfet]
    list {*}[pick $result {decision K finger_width built w_opt}] [near [dict get $result coc_opt] 0.65e6] \
        [near [dict get $result coc_inwe] 1.2e6] [dict get $result notes]
} -result {split 3 0.5 1.5 1.3 1 1 {}}

test rule-1.2 {Region 2: COC 1.25e6 at 3.8 um over 1.2e6 keeps, built at 3.8 um, not 8 x 0.5} -body {
    set result [rule::decide pfet_01v8 3.8 $pfet]
    list {*}[pick $result {decision K built}] [near [dict get $result coc_opt] [expr {(1200001.2 + 1.3e6) / 2}]]
} -result {keep 8 3.8 1}

test rule-1.3 {W_INWE none keeps a 0.62 um nfet at 0.62 um, with no finger width} -body {
    pick [rule::decide nfet_01v8_lvt 0.62 $rising] {decision K finger_width built coc_inwe notes}
} -result {keep 1 {} 0.62 {} {{W_INWE none}}}

test rule-1.4 {K = round(0.7 / 0.5) = 1 in Region 1 is reported as keep} -body {
    set result [rule::decide pfet_01v8 0.7 $pfet]
    list {*}[pick $result {decision K built notes}] [expr {[dict get $result coc_opt] < [dict get $result coc_inwe]}]
} -result {keep 1 0.7 {{K = 1 reported as keep}} 1}

test rule-1.5 {K = round(0.42 / 0.9) = 0 becomes 1 and keeps} -body {
    pick [rule::decide nfet_01v8_lvt 0.42 $late] {decision K finger_width built notes}
} -result {keep 1 0.9 0.42 {{K = 1 reported as keep}}}

test rule-1.6 {a W_opt under 0.42 um is raised to 0.42 um and reported} -body {
    pick [rule::decide nfet_01v8_lvt 0.3 $rising] {decision w_opt built notes}
} -result {keep 0.42 0.42 {{raised from 0.3 um to 0.42 um} {W_INWE none}}}

# LIMITS

test rule-2.1 {COC_opt = COC_INWE x (1 - 1e-6) splits} -body {
    pick [rule::decide pfet_01v8 3.4 $pfet] {decision K built}
} -result {split 7 3.5}

test rule-2.2 {COC_opt exactly COC_INWE keeps (the letter's else)} -body {
    pick [rule::decide pfet_01v8 3.5 $pfet] {decision K built notes}
} -result {keep 7 3.5 {{equal COC}}}

test rule-2.3 {COC_opt = COC_INWE x (1 + 1e-6) keeps} -body {
    pick [rule::decide pfet_01v8 3.6 $pfet] {decision K built notes}
} -result {keep 7 3.6 {}}

test rule-2.4 {2.49 fingers round to 2} -body {
    pick [rule::decide pfet_01v8 1.245 $pfet] {decision K built}
} -result {split 2 1.0}

test rule-2.5 {2.51 fingers round to 3} -body {
    pick [rule::decide pfet_01v8 1.255 $pfet] {decision K built}
} -result {split 3 1.5}

test rule-2.6 {1.48 fingers keep with K = 1, 1.52 fingers split into 2} -body {
    list [pick [rule::decide pfet_01v8 0.74 $pfet] {decision K}] [pick [rule::decide pfet_01v8 0.76 $pfet] {decision K}]
} -result {{keep 1} {split 2}}

test rule-2.7 {0.419 um is raised to 0.42 um} -body {
    pick [rule::decide pfet_01v8 0.419 $pfet] {w_opt notes}
} -result {0.42 {{raised from 0.419 um to 0.42 um} {K = 1 reported as keep}}}

test rule-2.8 {0.42 um and 0.421 um are not raised} -body {
    list [pick [rule::decide pfet_01v8 0.42 $pfet] {w_opt notes}] [pick [rule::decide pfet_01v8 0.421 $pfet] {w_opt notes}]
} -result {{0.42 {{K = 1 reported as keep}}} {0.421 {{K = 1 reported as keep}}}}

test rule-2.9 {the table's last W is decided, a W_opt just above it fails} -body {
    list [dict get [rule::decide pfet_01v8 4.0 $pfet] decision] [catch {rule::decide pfet_01v8 4.001 $pfet} message] $message
} -result {keep 1 {rule: W = 4.001 um is above the table of pfet_01v8 (last W 4.0 um)}}

# INTERPOLATION AND BIN EDGES

test rule-3.1 {between two samples: 1.25 um lies halfway from 0.7e6 (1.2 um) to 0.65e6 (1.3 um)} -body {
    near [dict get [rule::decide pfet_01v8 1.25 $pfet] coc_opt] 0.675e6
} -result 1

test rule-3.2 {3.0025 um lies past the 3 um edge: COC from the bin above (3.005, 3.4 um), not across it (0.65e6)} -body {
    set result [rule::decide pfet_01v8 3.0025 $pfet]
    set expected [expr {0.9e6 - 0.0025 / 0.395 * (1199998.8 - 0.9e6)}]
    list [near [dict get $result coc_opt] $expected] [dict get $result decision] [dict get $result notes]
} -result {1 split {{COC extrapolated within its model width bin} {next to a bin edge (3 um)}}}

test rule-3.3 {3 um on the edge takes the sample of the bin below, 2.998 um lies within that bin} -body {
    list [near [dict get [rule::decide pfet_01v8 3.0 $pfet] coc_opt] 0.4e6] \
         [near [dict get [rule::decide pfet_01v8 2.998 $pfet] coc_opt] [expr {0.402e6 - 0.6 * 0.002e6}]]
} -result {1 1}

test rule-3.4 {within one grid step (0.1 um) of the 1 um edge the decision is noted, just past it not} -body {
    lmap w {0.89 0.91 1.09 1.11} { expr {"next to a bin edge (1 um)" in [dict get [rule::decide nfet_01v8_lvt $w $rising] notes]} }
} -result {0 1 1 0}

# SS

test rule-4.1 {an ss table without W_INWE flips a tt split} -body {
    pick [rule::decide pfet_01v8 1.3 $pfet $rising_pfet] {decision ss_decision ss_flips}
} -result {split keep 1}

test rule-4.2 {the other order: tt keeps, ss splits} -body {
    pick [rule::decide pfet_01v8 1.3 $rising_pfet $pfet] {decision ss_decision ss_flips}
} -result {keep split 1}

test rule-4.3 {an ss table at a quarter of the COC does not flip} -body {
    pick [rule::decide pfet_01v8 1.3 $pfet $quarter] {decision ss_decision ss_flips}
} -result {split split 0}

test rule-4.4 {without an ss table there is no ss decision} -body {
    dict exists [rule::decide pfet_01v8 1.3 $pfet] ss_flips
} -result 0

# INPUTS

test rule-5.1 {a missing table fails} -body {
    coc::read_table [file join $scratch none.csv]
} -returnCodes error -match glob -result {*no table*}

test rule-5.2 {an empty table fails} -body {
    rule::decide pfet_01v8 1.3 {}
} -returnCodes error -match glob -result {*has no device pfet_01v8*}

test rule-5.3 {a garbled table file (a word for a number) fails} -body {
    set path [file join $scratch garbled.csv]
    set handle [open $path w]
    puts $handle "device,w_um,l_um,ion_a,ioff_a,c_f,coc_per_s\npfet_01v8,0.42,0.15,1e-9,1e-13,1e-15,fast"
    close $handle
    rule::decide pfet_01v8 0.42 [coc::read_table $path]
} -returnCodes error -match glob -result {*not a number*}

test rule-5.4 {a garbled COC in a table built in the test fails} -body {
    set garbled $pfet
    rule::decide pfet_01v8 0.42 [dict set garbled pfet_01v8 0.46 coc_per_s fast]
} -returnCodes error -match glob -result {*COC that is not a positive number: 'fast'*}

test rule-5.5 {a device the table lacks fails, at tt and at ss} -body {
    list [catch {rule::decide pfet_01v8_lvt 1.3 $pfet} message] $message \
         [catch {rule::decide pfet_01v8 1.3 $pfet $rising} message] $message
} -result {1 {rule: the table has no device pfet_01v8_lvt} 1 {rule: the table has no device pfet_01v8}}

test rule-5.6 {a garbled or zero W_opt fails} -body {
    list [catch {rule::decide pfet_01v8 wide $pfet}] [catch {rule::decide pfet_01v8 0 $pfet}]
} -result {1 1}

cleanupTests
