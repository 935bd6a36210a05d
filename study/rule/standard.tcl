source [file join [file dirname [info script]] .. coc choice.tcl]

namespace eval ::rule {
    variable w_min 0.42          ;# um, the least gate width outside areaid.standardc (difftap.2)
    # A ring of equal stages gives Logical Effort no absolute size, so it is stated here: W_N is
    # this many nfet fingers, and the narrower device splits into at least least_fingers.
    variable fingers_n 8
    variable least_fingers 2
}

# FINGERS

# a split device's finger width: its W_INWE at tt, or the least width where it has none
proc ::rule::finger_width {table device} {
    variable w_min
    set w [::coc::w_inwe $table $device]
    if {$w eq "none"} { return $w_min }
    return $w
}

# current per um of one finger of width W (A/um)
proc ::rule::current_per_um {table device w} {
    return [expr {[dict get [::coc::row $table $device $w] ion_a] / $w}]
}

# W_P / W_N for equal rise and fall; K fingers carry K times the current of one
proc ::rule::pn_ratio {table ndevice pdevice} {
    set current_n [current_per_um $table $ndevice [finger_width $table $ndevice]]
    set current_p [current_per_um $table $pdevice [finger_width $table $pdevice]]
    return [expr {$current_n / $current_p}]
}

# STANDARD SIZE

# The standard inverter from K_N nfet fingers, as a dict wf_n K_n W_n wf_p K_p W_p ratio wp_raw.
# W_P is rounded to whole pfet fingers so that every sizing keeps the device's total width. A size
# whose narrower device has fewer than least_fingers fingers is an error, never a silent change.
proc ::rule::standard_size {table ndevice pdevice {k_n ""}} {
    variable fingers_n
    variable least_fingers
    if {$k_n eq ""} { set k_n $fingers_n }
    if {![string is integer -strict $k_n] || $k_n < 1} { error "rule: K_N must be a whole number of fingers, not '$k_n'" }
    set wf_n [finger_width $table $ndevice]
    set wf_p [finger_width $table $pdevice]
    set w_n [expr {$k_n * $wf_n}]
    set ratio [pn_ratio $table $ndevice $pdevice]
    set wp_raw [expr {$ratio * $w_n}]
    set k_p [expr {max(1, round($wp_raw / $wf_p))}]
    set w_p [expr {$k_p * $wf_p}]
    set k_narrow [expr {$w_p < $w_n ? $k_p : $k_n}]
    if {$k_narrow < $least_fingers} {
        error "rule: the narrower device has $k_narrow finger (W_N = $w_n um, W_P = $w_p um); the stated constraint needs $least_fingers or more"
    }
    return [dict create wf_n $wf_n K_n $k_n W_n [round_um $w_n] wf_p $wf_p K_p $k_p W_p [round_um $w_p] \
        ratio $ratio wp_raw $wp_raw]
}

# a width on the 0.005 um manufacturing grid
proc ::rule::round_um {w} {
    return [expr {round($w / 0.005) * 0.005}]
}
