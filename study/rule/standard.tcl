# The standard inverter's size: Logical Effort's P/N ratio from the COC sweep at tt, the absolute
# size stated in doc/slice.md (design review O4), and whole fingers on both devices so that every
# sizing keeps each device's total width exactly (the plan's second review, case 2).
package provide pts_standard 1.0
source [file join [file dirname [info script]] .. coc choice.tcl]

namespace eval ::rule {
    variable w_min 0.42   ;# um, the least gate width outside areaid.standardc (difftap.2)
}

# A split device's finger width: its W_INWE at tt, or the minimum width where the sweep finds none
# (the plan, section 3; design review O2).
proc ::rule::finger_width {table device} {
    variable w_min
    set w [::coc::w_inwe $table $device]
    if {$w eq "none"} { return $w_min }
    return $w
}

# Current per um of one finger of width W, from the table (A/um).
proc ::rule::current_per_um {table device w} {
    return [expr {[dict get [::coc::row $table $device $w] ion_a] / $w}]
}

# W_P / W_N for equal rise and fall, with the current of K fingers K times that of one.
proc ::rule::pn_ratio {table ndev pdev} {
    set in [current_per_um $table $ndev [finger_width $table $ndev]]
    set ip [current_per_um $table $pdev [finger_width $table $pdev]]
    return [expr {$in / $ip}]
}

# The standard inverter from the stated nfet finger count K_N: a dict of
# wf_n K_n W_n wf_p K_p W_p ratio wp_raw. The narrower device must split into at least 2 fingers
# at its finger width (design review O4); a size that breaks this is an error, not a silent change.
proc ::rule::standard_size {table ndev pdev k_n} {
    if {![string is integer -strict $k_n] || $k_n < 1} { error "rule: K_N must be a whole number of fingers, not '$k_n'" }
    set wf_n [finger_width $table $ndev]
    set wf_p [finger_width $table $pdev]
    set w_n [expr {$k_n * $wf_n}]
    set ratio [pn_ratio $table $ndev $pdev]
    set wp_raw [expr {$ratio * $w_n}]
    set k_p [expr {max(1, round($wp_raw / $wf_p))}]
    set w_p [expr {$k_p * $wf_p}]
    set k_narrow [expr {$w_p < $w_n ? $k_p : $k_n}]
    if {$k_narrow < 2} {
        error "rule: the narrower device has $k_narrow finger (W_N = $w_n um, W_P = $w_p um); the stated constraint needs 2 or more"
    }
    return [dict create wf_n $wf_n K_n $k_n W_n [round_um $w_n] wf_p $wf_p K_p $k_p W_p [round_um $w_p] \
        ratio $ratio wp_raw $wp_raw]
}

# A width on the 0.005 um manufacturing grid, as a plain number.
proc ::rule::round_um {w} {
    return [expr {round($w / 0.005) * 0.005}]
}
