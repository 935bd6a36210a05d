source [file join [file dirname [info script]] standard.tcl]

namespace eval ::rule {
    variable tolerance 1e-9   ;# um, a width this close to a sample or an edge is on it
}

# TABLE

# the device's sample widths in increasing order, every row checked for a usable COC
proc ::rule::widths_of {table device} {
    if {[catch {dict size $table}] || ![dict exists $table $device]} {
        error "rule: the table has no device $device"
    }
    set widths {}
    dict for {w row} [dict get $table $device] {
        if {![::coc::is_number $w]} { error "rule: $device has a width that is not a number: '$w'" }
        if {[catch {dict get $row coc_per_s} coc]} { error "rule: $device at W = $w um has no coc_per_s" }
        if {![::coc::is_number $coc] || $coc <= 0} {
            error "rule: $device at W = $w um has a COC that is not a positive number: '$coc'"
        }
        lappend widths $w
    }
    if {[llength $widths] == 0} { error "rule: the table has no rows for $device" }
    return [lsort -real $widths]
}

proc ::rule::coc_of {table device w} {
    return [dict get $table $device $w coc_per_s]
}

# COC at W as {coc extrapolated}, linear between the samples of W's own model width bin. A W
# outside the span of its bin's samples (between an edge and the bin's first sample) is
# extrapolated from the bin's two nearest samples, never interpolated across the edge.
proc ::rule::coc_at {table device w edges} {
    variable tolerance
    set widths [widths_of $table $device]
    set first [lindex $widths 0]
    set last [lindex $widths end]
    if {$w > $last + $tolerance} { error "rule: W = $w um is above the table of $device (last W $last um)" }
    if {$w < $first - $tolerance} { error "rule: W = $w um is below the table of $device (first W $first um)" }

    # on a sample
    foreach sample $widths {
        if {abs($sample - $w) <= $tolerance} { return [list [coc_of $table $device $sample] 0] }
    }

    # A width a rounding error off an edge belongs where the edge does.
    foreach edge $edges {
        if {abs($edge - $w) <= $tolerance} { set w $edge }
    }
    set bin [::coc::bin_of $w $edges]
    set own {}
    foreach sample $widths {
        if {[::coc::bin_of $sample $edges] == $bin} { lappend own $sample }
    }
    if {[llength $own] < 2} { error "rule: fewer than two samples of $device in the model width bin of W = $w um" }

    set below {}
    set above {}
    foreach sample $own {
        if {$sample < $w} { set below $sample }
        if {$sample > $w && $above eq ""} { set above $sample }
    }
    set extrapolated 0
    if {$below eq ""} {
        lassign [lrange $own 0 1] below above
        set extrapolated 1
    } elseif {$above eq ""} {
        lassign [lrange $own end-1 end] below above
        set extrapolated 1
    }
    set low [coc_of $table $device $below]
    set high [coc_of $table $device $above]
    set coc [expr {$low + ($high - $low) * ($w - $below) / ($above - $below)}]
    return [list $coc $extrapolated]
}

# The nearest model bin edge within one grid step of W, or "". The grid step is the widest gap
# between neighbouring samples from two below W to two above it, so that the samples at an edge
# +-0.005 um do not shrink it.
proc ::rule::edge_near {table device w edges} {
    variable tolerance
    set widths [widths_of $table $device]
    set index 0
    for {set i 0} {$i < [llength $widths]} {incr i} {
        if {[lindex $widths $i] <= $w + $tolerance} { set index $i }
    }
    set window [lrange $widths [expr {max(0, $index - 1)}] [expr {$index + 2}]]
    set step 0.0
    foreach low [lrange $window 0 end-1] high [lrange $window 1 end] {
        set step [expr {max($step, $high - $low)}]
    }
    set nearest ""
    foreach edge $edges {
        set distance [expr {abs($w - $edge)}]
        if {$distance > $step + $tolerance} { continue }
        if {$nearest eq "" || $distance < abs($w - $nearest)} { set nearest $edge }
    }
    return $nearest
}

# STEP 5

# Split or keep one transistor of type DEVICE and Logical Effort width W_OPT (um) on one table.
proc ::rule::decide_on {device w_opt table} {
    variable w_min
    if {![::coc::is_number $w_opt] || $w_opt <= 0} { error "rule: W_opt must be a positive width in um, not '$w_opt'" }
    widths_of $table $device
    set edges [::coc::edges_of $device ""]
    set notes {}

    set w [expr {double($w_opt)}]
    if {$w < $w_min} {
        lappend notes "raised from $w_opt um to $w_min um"
        set w $w_min
    }
    lassign [coc_at $table $device $w $edges] coc_opt extrapolated
    if {$extrapolated} { lappend notes "COC extrapolated within its model width bin" }
    set edge [edge_near $table $device $w $edges]
    if {$edge ne ""} { lappend notes "next to a bin edge ($edge um)" }

    set w_inwe [::coc::w_inwe $table $device]
    if {$w_inwe eq "none"} {
        lappend notes "W_INWE none"
        return [dict create decision keep K 1 finger_width "" built $w w_opt $w coc_opt $coc_opt \
            coc_inwe "" notes $notes]
    }
    set coc_inwe [lindex [coc_at $table $device $w_inwe $edges] 0]

    # split or keep
    # An equal COC keeps, as the letter's else branch does.
    set k [expr {max(1, round($w / $w_inwe))}]
    if {$coc_opt < $coc_inwe && $k > 1} {
        set decision split
        set built [expr {$k * $w_inwe}]
    } else {
        set decision keep
        set built $w
    }
    if {$coc_opt == $coc_inwe} { lappend notes "equal COC" }
    if {$coc_opt < $coc_inwe && $k == 1} { lappend notes "K = 1 reported as keep" }
    return [dict create decision $decision K $k finger_width $w_inwe built $built w_opt $w \
        coc_opt $coc_opt coc_inwe $coc_inwe notes $notes]
}

# The step-5 decision on the tt TABLE, as a dict: decision (split or keep), K, finger_width
# (W_INWE, "" when none), built (K x W_INWE for a split, W_opt for a keep), w_opt (after raising),
# coc_opt, coc_inwe and notes. With an ss table it also holds ss_decision and ss_flips.
proc ::rule::decide {device w_opt table args} {
    if {[llength $args] > 1} { error "rule: decide DEVICE W_OPT TABLE ?SS_TABLE?" }
    set result [decide_on $device $w_opt $table]
    if {[llength $args] == 1} {
        set ss [decide_on $device $w_opt [lindex $args 0]]
        dict set result ss_decision [dict get $ss decision]
        dict set result ss_flips [expr {[dict get $ss decision] ne [dict get $result decision]}]
    }
    return $result
}
