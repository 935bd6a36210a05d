# study/coc/choice.tcl: the COC table reader and the device choice, a package other code sources.
#
#   coc::read_table PATH            results/coc_CORNER.csv as a dict DEVICE -> W -> row (see below)
#   coc::read_tables DIR ?CORNERS?  dict CORNER -> table of DIR/coc_CORNER.csv
#   coc::row TABLE DEVICE W         one row (a dict of its columns); a W the table lacks is an error
#   coc::level_ratio VDD TEMP ?F?   the least on/off current ratio that makes a level within F*VDD of a rail
#   coc::level VDD TEMP ION IOFF    the output level (distance from the rail, V) the subthreshold law predicts
#   coc::pair_check TABLES N P ...  on/off ratios of one N/P pair at the minimum width, at every corner
#   coc::choose_pair TABLES ...     the device choice (rule below)
#   coc::w_inwe TABLE DEVICE        preliminary W_INWE: the local COC maximum nearest the minimum width
#                                   within the device's first model width bin, or "none"
#
# The rule of the device choice (the plan, section 1; results/coc.md states it with the numbers):
#  1. A pair (N from coc::nmos, P from coc::pmos) is out if at any corner it cannot make a logic level
#     within 10% of a rail: at the minimum width, the pull-down's on-current over the pull-up's
#     off-current, and the pull-up's on-current over the pull-down's off-current, must both reach
#     coc::level_ratio, whatever the pair's COC.
#  2. Among the pairs that stay in, the one whose slower side (the smaller of its two on-currents at
#     the minimum width) carries the larger current at the deciding corner (tt) is chosen. COC decides
#     the finger widths later, not the pair. An exact tie, or no pair left, is an error.
package provide pts_coc 1.0

namespace eval ::coc {
    # The table's columns; a table may carry more (the reader keeps them), never fewer.
    variable columns {device w_um l_um ion_a ioff_a c_f coc_per_s}
    # The candidates, their channel length (um) and type (the plan, section 1).
    variable devices {
        nfet_01v8     {type n l 0.15}
        nfet_01v8_lvt {type n l 0.15}
        pfet_01v8     {type p l 0.15}
        pfet_01v8_lvt {type p l 0.35}
    }
    variable nmos {nfet_01v8 nfet_01v8_lvt}
    variable pmos {pfet_01v8 pfet_01v8_lvt}
    variable wmin 0.42
    # Upper W edges (um) of the model width bins at the device's L, from the kit's
    # libs.tech/combined/continuous/models_fet.spice (wmin/wmax of the bins); study/coc/sweep.tcl
    # reads them from the kit again and fails if they differ.
    variable bin_edges {
        nfet_01v8     {0.55 1 3 5 7}
        nfet_01v8_lvt {1 3 5 7}
        pfet_01v8     {0.55 1 3 5 7}
        pfet_01v8_lvt {0.55 1 3 5 7}
    }
    # Relative tolerance of coc_per_s against ion_a / c_f (the table prints six digits).
    variable coc_tol 1e-3
}

# --- the table reader --------------------------------------------------------------------

# A plain decimal number (no NaN, Inf, hex or blanks), as the sweep writes them.
proc ::coc::is_number {v} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v
}

# A table as a dict: device -> W (as a canonical number) -> row, the row a dict of every column but
# device and w_um, W keys in increasing order. Lines starting with # and blank lines are skipped; the
# first other line is the header. Errors: a missing file, a missing column, a row of the wrong
# length, a value that is not a number (or not positive), coc_per_s that is not ion_a / c_f,
# a duplicated (device, W) row, an empty table.
proc ::coc::read_table {path} {
    variable columns
    variable coc_tol
    if {![file exists $path]} { error "coc: no table at $path" }
    if {![file readable $path]} { error "coc: cannot read $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set header {}
    set rows [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [lmap x [split $line ,] {string trim $x}]
        if {$header eq ""} {
            set header $fields
            foreach c $columns {
                if {$c ni $header} { error "coc: $path has no column $c (header: $line)" }
            }
            if {[llength [lsort -unique $header]] != [llength $header]} {
                error "coc: $path has a repeated column (header: $line)"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "coc: $path line $n has [llength $fields] fields, the header [llength $header]"
        }
        set row [dict create]
        foreach c $header v $fields { dict set row $c $v }
        set dev [dict get $row device]
        if {$dev eq ""} { error "coc: $path line $n has no device" }
        foreach c $header {
            if {$c eq "device" || $c ni $columns} { continue }
            set v [dict get $row $c]
            if {![is_number $v]} { error "coc: $path line $n: $c is not a number: '$v'" }
            if {$v <= 0} { error "coc: $path line $n: $c is not positive: $v" }
        }
        set coc [expr {[dict get $row ion_a] / [dict get $row c_f]}]
        if {abs([dict get $row coc_per_s] - $coc) > $coc_tol * $coc} {
            error "coc: $path line $n: coc_per_s [dict get $row coc_per_s] is not ion_a / c_f ($coc)"
        }
        set w [expr {double([dict get $row w_um])}]
        if {[dict exists $rows $dev $w]} { error "coc: $path line $n: duplicated row ($dev, W = $w um)" }
        dict unset row device
        dict unset row w_um
        dict set rows $dev $w $row
    }
    if {$header eq ""} { error "coc: $path has no header" }
    if {[dict size $rows] == 0} { error "coc: $path has no rows" }
    set out [dict create]
    dict for {dev byw} $rows {
        set sorted [dict create]
        foreach w [lsort -real [dict keys $byw]] { dict set sorted $w [dict get $byw $w] }
        dict set out $dev $sorted
    }
    return $out
}

# Every corner's table: DIR/coc_CORNER.csv for each corner, as a dict corner -> table.
proc ::coc::read_tables {dir {corners {tt ss}}} {
    set out [dict create]
    foreach c $corners { dict set out $c [read_table [file join $dir coc_$c.csv]] }
    return $out
}

# One row of a table; a device or a W the table does not hold is an error.
proc ::coc::row {table device w} {
    if {![dict exists $table $device]} { error "coc: the table has no device $device" }
    set w [expr {double($w)}]
    if {![dict exists $table $device $w]} { error "coc: the table has no row for $device at W = $w um" }
    return [dict get $table $device $w]
}

# --- levels from the subthreshold current law ----------------------------------------------

proc ::coc::thermal_voltage {temp_c} {
    expr {1.380649e-23 * ($temp_c + 273.15) / 1.602176634e-19}
}

# Subthreshold law: I = I0 exp((VGS - Vth)/(n VT)) (1 - exp(-VDS/VT)). With the output low, the
# on pull-down has VDS = V (the level) and the off pull-up has VDS = VDD - V; their currents, taken
# from the table at VDS = VDD, scale by (1 - e^(-V/VT)) and (1 - e^(-(VDD-V)/VT)) over
# (1 - e^(-VDD/VT)). They are equal at the level V; V <= F*VDD holds when
#     ION / IOFF >= (1 - e^(-(VDD - F*VDD)/VT)) / (1 - e^(-F*VDD/VT)),
# the ratio returned here (DIBL of either device is left out; the inverter DC run checks it).
proc ::coc::level_ratio {vdd temp_c {frac 0.1}} {
    set vt [thermal_voltage $temp_c]
    set dv [expr {$frac * $vdd}]
    expr {(1.0 - exp(-($vdd - $dv) / $vt)) / (1.0 - exp(-$dv / $vt))}
}

# The level V (distance from the rail the on device holds, in V) at which the two currents above
# are equal: ION (1 - a) = IOFF (1 - b/a) with a = e^(-V/VT), b = e^(-VDD/VT).
proc ::coc::level {vdd temp_c ion ioff} {
    if {$ion <= 0 || $ioff < 0} { error "coc: level needs ion > 0 and ioff >= 0 (got $ion, $ioff)" }
    set vt [thermal_voltage $temp_c]
    set b [expr {exp(-$vdd / $vt)}]
    set d [expr {$ion - $ioff}]
    set a [expr {($d + sqrt($d * $d + 4.0 * $ion * $ioff * $b)) / (2.0 * $ion)}]
    expr {-$vt * log($a)}
}

# --- the device choice --------------------------------------------------------------------------

# The pair's on/off figures at W (the minimum width) at each corner of TABLES (corner -> table).
# CORNERS is a dict corner -> {vdd V temp T}. Returns a dict:
#   ok 0|1, and per corner: ion_n ioff_n ion_p ioff_p ratio_low (ion_n/ioff_p, output low)
#   ratio_high (ion_p/ioff_n, output high) threshold level_low level_high ok
proc ::coc::pair_check {tables corners n p {frac 0.1} {w ""}} {
    variable wmin
    if {$w eq ""} { set w $wmin }
    set out [dict create ok 1]
    dict for {c cond} $corners {
        if {![dict exists $tables $c]} { error "coc: no table for corner $c" }
        set t [dict get $tables $c]
        set rn [row $t $n $w]
        set rp [row $t $p $w]
        set vdd [dict get $cond vdd]
        set temp [dict get $cond temp]
        set r [dict create ion_n [dict get $rn ion_a] ioff_n [dict get $rn ioff_a] \
                   ion_p [dict get $rp ion_a] ioff_p [dict get $rp ioff_a]]
        dict set r ratio_low [expr {[dict get $r ion_n] / [dict get $r ioff_p]}]
        dict set r ratio_high [expr {[dict get $r ion_p] / [dict get $r ioff_n]}]
        dict set r threshold [level_ratio $vdd $temp $frac]
        dict set r level_low [level $vdd $temp [dict get $r ion_n] [dict get $r ioff_p]]
        dict set r level_high [level $vdd $temp [dict get $r ion_p] [dict get $r ioff_n]]
        dict set r ok [expr {[dict get $r ratio_low] >= [dict get $r threshold] &&
                             [dict get $r ratio_high] >= [dict get $r threshold]}]
        if {![dict get $r ok]} { dict set out ok 0 }
        dict set out $c $r
    }
    return $out
}

# The device choice. Returns a dict: pair {N P}, slow_a (its slower-side on-current at the deciding
# corner), and pairs: a dict "N P" -> {ok 0|1 slow_a A check CHECK} for every candidate pair.
proc ::coc::choose_pair {tables corners {decide tt} {frac 0.1}} {
    variable nmos
    variable pmos
    variable wmin
    if {![dict exists $corners $decide]} { error "coc: the deciding corner $decide is not among the corners" }
    set pairs [dict create]
    set best {}
    set best_i -1
    set tie 0
    foreach n $nmos {
        foreach p $pmos {
            set chk [pair_check $tables $corners $n $p $frac]
            set d [dict get $chk $decide]
            set slow [expr {min([dict get $d ion_n], [dict get $d ion_p])}]
            dict set pairs [list $n $p] [dict create ok [dict get $chk ok] slow_a $slow check $chk]
            if {![dict get $chk ok]} { continue }
            if {$slow > $best_i} {
                set best [list $n $p]
                set best_i $slow
                set tie 0
            } elseif {$slow == $best_i} {
                set tie 1
            }
        }
    }
    if {$best eq ""} { error "coc: no N/P pair makes logic levels within [expr {100 * $frac}]% of the rails at every corner" }
    if {$tie} { error "coc: two pairs tie on the slower-side current ($best_i A at $decide); the rule cannot choose" }
    return [dict create pair $best slow_a $best_i pairs $pairs]
}

# --- preliminary W_INWE -------------------------------------------------------------------------

proc ::coc::edges_of {device edges} {
    variable bin_edges
    if {$edges ne ""} { return [lsort -real $edges] }
    if {![dict exists $bin_edges $device]} { error "coc: no bin edges known for $device" }
    return [lsort -real [dict get $bin_edges $device]]
}

# The model width bin of W: 0 for the first bin, 1 above the first edge, ... A W exactly on an edge
# belongs to the bin below it, as ngspice selects it (the sweep's W = 1 um points show it).
proc ::coc::bin_of {w edges} {
    set b 0
    foreach e $edges { if {$w > $e} { incr b } }
    return $b
}

# The local maximum of COC nearest the minimum width within the device's first model width bin:
# scanning up from the smallest W, the first point whose successor in the same bin has a lower COC.
# A fall across the bin edge does not count. "none" when COC does not fall within the first bin.
# EDGES overrides the device's bin edges (a list of upper edges in um).
proc ::coc::w_inwe {table device {edges ""}} {
    set edges [edges_of $device $edges]
    if {![dict exists $table $device]} { error "coc: the table has no device $device" }
    set ws {}
    foreach w [dict keys [dict get $table $device]] { if {[bin_of $w $edges] == 0} { lappend ws $w } }
    set ws [lsort -real $ws]
    if {[llength $ws] < 2} { error "coc: fewer than two widths of $device in its first model width bin" }
    for {set i 0} {$i < [llength $ws] - 1} {incr i} {
        set a [dict get $table $device [lindex $ws $i] coc_per_s]
        set b [dict get $table $device [lindex $ws [expr {$i + 1}]] coc_per_s]
        if {$b < $a} { return [lindex $ws $i] }
    }
    return none
}

# Every W where COC has a local maximum with both neighbours in its own bin, or at the minimum width
# with a lower successor in the first bin: a list of {W bin}.
proc ::coc::local_maxima {table device {edges ""}} {
    set edges [edges_of $device $edges]
    if {![dict exists $table $device]} { error "coc: the table has no device $device" }
    set ws [dict keys [dict get $table $device]]
    set out {}
    for {set i 0} {$i < [llength $ws] - 1} {incr i} {
        set w [lindex $ws $i]
        set b [bin_of $w $edges]
        set c [dict get $table $device $w coc_per_s]
        set wn [lindex $ws [expr {$i + 1}]]
        if {[bin_of $wn $edges] != $b || [dict get $table $device $wn coc_per_s] >= $c} { continue }
        if {$i > 0} {
            set wp [lindex $ws [expr {$i - 1}]]
            if {[bin_of $wp $edges] != $b || [dict get $table $device $wp coc_per_s] > $c} { continue }
        }
        lappend out [list $w $b]
    }
    return $out
}
