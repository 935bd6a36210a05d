namespace eval ::coc {
    # a table may carry more columns, never fewer
    variable columns {device w_um l_um ion_a ioff_a c_f coc_per_s}
    # candidates, their type and channel length (um)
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
    # libs.tech/combined/continuous/models_fet.spice. The sweep reads them from the kit again and
    # stops when they differ.
    variable bin_edges {
        nfet_01v8     {0.55 1 3 5 7}
        nfet_01v8_lvt {1 3 5 7}
        pfet_01v8     {0.55 1 3 5 7}
        pfet_01v8_lvt {0.55 1 3 5 7}
    }
    variable coc_tolerance 1e-3   ;# coc_per_s against ion_a / c_f, printed to six digits

    # sweep grid (um)
    variable fine_step 0.02
    variable fine_limit 2.0
    variable coarse_step 0.1
    variable wmax 8.0
    variable edge_offset 0.005     ;# samples either side of every bin edge
}

# TABLE READER

# a plain decimal number, as the sweep writes them (no NaN, Inf, hex or blanks)
proc ::coc::is_number {v} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v
}

# A table as a dict device -> W -> row, W as a number in increasing order, the row a dict of every
# column but device and w_um. The first line that is neither blank nor a comment is the header.
proc ::coc::read_table {path} {
    variable columns
    variable coc_tolerance
    if {![file exists $path]} { error "coc: no table at $path" }
    if {![file readable $path]} { error "coc: cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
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
            foreach column $columns {
                if {$column ni $header} { error "coc: $path has no column $column (header: $line)" }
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
        foreach column $header value $fields { dict set row $column $value }
        set device [dict get $row device]
        if {$device eq ""} { error "coc: $path line $n has no device" }
        foreach column $header {
            if {$column eq "device" || $column ni $columns} { continue }
            set value [dict get $row $column]
            if {![is_number $value]} { error "coc: $path line $n: $column is not a number: '$value'" }
            if {$value <= 0} { error "coc: $path line $n: $column is not positive: $value" }
        }
        set coc [expr {[dict get $row ion_a] / [dict get $row c_f]}]
        if {abs([dict get $row coc_per_s] - $coc) > $coc_tolerance * $coc} {
            error "coc: $path line $n: coc_per_s [dict get $row coc_per_s] is not ion_a / c_f ($coc)"
        }
        set w [expr {double([dict get $row w_um])}]
        if {[dict exists $rows $device $w]} { error "coc: $path line $n: duplicated row ($device, W = $w um)" }
        dict unset row device
        dict unset row w_um
        dict set rows $device $w $row
    }
    if {$header eq ""} { error "coc: $path has no header" }
    if {[dict size $rows] == 0} { error "coc: $path has no rows" }
    set out [dict create]
    dict for {device by_width} $rows {
        set sorted [dict create]
        foreach w [lsort -real [dict keys $by_width]] { dict set sorted $w [dict get $by_width $w] }
        dict set out $device $sorted
    }
    return $out
}

# DIR/coc_CORNER.csv of every corner, as corner -> table
proc ::coc::read_tables {dir {corners {tt ss}}} {
    set out [dict create]
    foreach corner $corners { dict set out $corner [read_table [file join $dir coc_$corner.csv]] }
    return $out
}

# one row; a W the table lacks is an error, never a guess
proc ::coc::row {table device w} {
    if {![dict exists $table $device]} { error "coc: the table has no device $device" }
    set w [expr {double($w)}]
    if {![dict exists $table $device $w]} { error "coc: the table has no row for $device at W = $w um" }
    return [dict get $table $device $w]
}

# LOGIC LEVELS

proc ::coc::thermal_voltage {temp_c} {
    expr {1.380649e-23 * ($temp_c + 273.15) / 1.602176634e-19}
}

# In subthreshold I = I0 exp((VGS - Vth)/(n VT)) (1 - exp(-VDS/VT)). With the output low, the on
# pull-down sees VDS = V and the off pull-up VDS = VDD - V, so their currents, taken from the table
# at VDS = VDD, scale by (1 - e^(-V/VT)) and (1 - e^(-(VDD-V)/VT)) over (1 - e^(-VDD/VT)). The level
# V where they are equal stays within F*VDD of the rail when ION / IOFF reaches the ratio returned
# here. DIBL is left out; the sweep's inverter DC run checks it.
proc ::coc::level_ratio {vdd temp_c {fraction 0.1}} {
    set vt [thermal_voltage $temp_c]
    set margin [expr {$fraction * $vdd}]
    expr {(1.0 - exp(-($vdd - $margin) / $vt)) / (1.0 - exp(-$margin / $vt))}
}

# the level V (distance from the rail, V) where ION (1 - a) = IOFF (1 - b/a), a = e^(-V/VT), b = e^(-VDD/VT)
proc ::coc::level {vdd temp_c ion ioff} {
    if {$ion <= 0 || $ioff < 0} { error "coc: level needs ion > 0 and ioff >= 0 (got $ion, $ioff)" }
    set vt [thermal_voltage $temp_c]
    set b [expr {exp(-$vdd / $vt)}]
    set difference [expr {$ion - $ioff}]
    set a [expr {($difference + sqrt($difference * $difference + 4.0 * $ion * $ioff * $b)) / (2.0 * $ion)}]
    expr {-$vt * log($a)}
}

# DEVICE CHOICE

# One pair's on/off figures at W (the minimum width) at every corner of CORNERS (corner ->
# {vdd temp}), as a dict: ok, and per corner ion_n ioff_n ion_p ioff_p ratio_low (output low,
# ion_n / ioff_p) ratio_high (output high, ion_p / ioff_n) threshold level_low level_high ok.
proc ::coc::pair_check {tables corners n p {fraction 0.1} {w ""}} {
    variable wmin
    if {$w eq ""} { set w $wmin }
    set out [dict create ok 1]
    dict for {corner condition} $corners {
        if {![dict exists $tables $corner]} { error "coc: no table for corner $corner" }
        set table [dict get $tables $corner]
        set row_n [row $table $n $w]
        set row_p [row $table $p $w]
        set vdd [dict get $condition vdd]
        set temp [dict get $condition temp]
        set result [dict create ion_n [dict get $row_n ion_a] ioff_n [dict get $row_n ioff_a] \
                        ion_p [dict get $row_p ion_a] ioff_p [dict get $row_p ioff_a]]
        dict set result ratio_low [expr {[dict get $result ion_n] / [dict get $result ioff_p]}]
        dict set result ratio_high [expr {[dict get $result ion_p] / [dict get $result ioff_n]}]
        dict set result threshold [level_ratio $vdd $temp $fraction]
        dict set result level_low [level $vdd $temp [dict get $result ion_n] [dict get $result ioff_p]]
        dict set result level_high [level $vdd $temp [dict get $result ion_p] [dict get $result ioff_n]]
        dict set result ok [expr {[dict get $result ratio_low] >= [dict get $result threshold] &&
                                  [dict get $result ratio_high] >= [dict get $result threshold]}]
        if {![dict get $result ok]} { dict set out ok 0 }
        dict set out $corner $result
    }
    return $out
}

# A pair is out when at any corner it cannot hold both levels within 10% of the rails at the minimum
# width, whatever its COC. Of the rest, the pair whose slower side (the smaller on-current) is the
# stronger at the deciding corner is chosen; a tie or no pair left is an error. Returns a dict:
# pair {N P}, slow_a, and pairs ("N P" -> {ok slow_a check}) for every candidate.
proc ::coc::choose_pair {tables corners {decide tt} {fraction 0.1}} {
    variable nmos
    variable pmos
    if {![dict exists $corners $decide]} { error "coc: the deciding corner $decide is not among the corners" }
    set pairs [dict create]
    set best {}
    set best_current -1
    set tie 0
    foreach n $nmos {
        foreach p $pmos {
            set check [pair_check $tables $corners $n $p $fraction]
            set deciding [dict get $check $decide]
            set slow [expr {min([dict get $deciding ion_n], [dict get $deciding ion_p])}]
            dict set pairs [list $n $p] [dict create ok [dict get $check ok] slow_a $slow check $check]
            if {![dict get $check ok]} { continue }
            if {$slow > $best_current} {
                set best [list $n $p]
                set best_current $slow
                set tie 0
            } elseif {$slow == $best_current} {
                set tie 1
            }
        }
    }
    if {$best eq ""} { error "coc: no N/P pair makes logic levels within [expr {100 * $fraction}]% of the rails at every corner" }
    if {$tie} { error "coc: two pairs tie on the slower-side current ($best_current A at $decide); the rule cannot choose" }
    return [dict create pair $best slow_a $best_current pairs $pairs]
}

# W_INWE AND THE REGION BOUNDARY

proc ::coc::edges_of {device edges} {
    variable bin_edges
    if {$edges ne ""} { return [lsort -real $edges] }
    if {![dict exists $bin_edges $device]} { error "coc: no bin edges known for $device" }
    return [lsort -real [dict get $bin_edges $device]]
}

# The model width bin of W, 0 for the first. A W exactly on an edge belongs to the bin below it,
# because ngspice selects that one (the sweep's points at W = 1 um show it).
proc ::coc::bin_of {w edges} {
    set bin 0
    foreach edge $edges { if {$w > $edge} { incr bin } }
    return $bin
}

# a width in its shortest text (1.0 -> 1, 0.5450000001 -> 0.545)
proc ::coc::um {w} {
    regsub {\.?0+$} [format %.3f $w] {}
}

# sweep grid step at W (um); the samples at the bin edges are extra and set no step
proc ::coc::grid_step {w} {
    variable fine_step
    variable fine_limit
    variable coarse_step
    expr {$w <= $fine_limit + 1e-9 ? $fine_step : $coarse_step}
}

# COC just below and just above a bin edge, as {below above}
proc ::coc::edge_coc {table device edge} {
    variable edge_offset
    set out {}
    foreach side {below above} sign {-1 1} {
        set w [expr {double([format %.3f [expr {$edge + $sign * $edge_offset}]])}]
        if {![dict exists $table $device $w coc_per_s]} {
            error "coc: $device has no sample at W = [um $w] um, $side the bin edge at [um $edge] um"
        }
        lappend out [dict get $table $device $w coc_per_s]
    }
    return $out
}

# One device's samples in increasing W, each {w coc bin}. Every edge inside the sampled range must
# carry its samples on both sides.
proc ::coc::samples {table device edges} {
    if {![dict exists $table $device]} { error "coc: the table has no device $device" }
    set out {}
    dict for {w row} [dict get $table $device] {
        if {![is_number $w] || ![dict exists $row coc_per_s] || ![is_number [dict get $row coc_per_s]]} {
            error "coc: the row of $device at W = $w um has no COC"
        }
        lappend out [list [expr {double($w)}] [dict get $row coc_per_s] [bin_of $w $edges]]
    }
    set out [lsort -real -index 0 $out]
    if {[llength $out] < 2} { error "coc: fewer than two widths of $device" }
    foreach edge $edges {
        if {$edge > [lindex $out 0 0] && $edge < [lindex $out end 0]} { edge_coc $table $device $edge }
    }
    return $out
}

# The bin edge nearest W as {edge distance step}, step being the magnitude of the COC step across
# it; {} when the device has no edge. Of two edges at the same distance the larger step is taken.
proc ::coc::nearest_edge {table device w edges} {
    set best {}
    foreach edge $edges {
        set distance [expr {abs($w - $edge)}]
        if {$best ne "" && $distance > [lindex $best 1] + 1e-9} { continue }
        lassign [edge_coc $table $device $edge] below above
        set step [expr {abs($above - $below)}]
        if {$best eq "" || $distance < [lindex $best 1] - 1e-9 || $step > [lindex $best 2]} {
            set best [list $edge $distance $step]
        }
    }
    return $best
}

# lowest COC from sample INDEX outward in DIRECTION (-1 or 1), within its bin and short of the next
# higher sample; "" when there is none
proc ::coc::side_low {samples index direction} {
    lassign [lindex $samples $index] - peak bin
    set low ""
    for {set j [expr {$index + $direction}]} {$j >= 0 && $j < [llength $samples]} {incr j $direction} {
        lassign [lindex $samples $j] - coc other
        if {$other != $bin || $coc > $peak} { break }
        if {$low eq "" || $coc < $low} { set low $coc }
    }
    return $low
}

# COC at the maximum less the higher of the two sides' lows (one side at the first sample)
proc ::coc::prominence {samples index} {
    set lows {}
    foreach direction {-1 1} {
        set low [side_low $samples $index $direction]
        if {$low ne ""} { lappend lows $low }
    }
    expr {[lindex $samples $index 1] - [tcl::mathfunc::max {*}$lows]}
}

# Why the maximum at sample INDEX does not count, or "" when it does. NEXT is the first sample after
# it with a lower COC.
proc ::coc::maximum_verdict {table device samples index next edges} {
    lassign [lindex $samples $index] w coc bin
    if {[lindex $samples $next 2] != $bin} {
        return "COC falls after it only across the edge at [um [lindex $edges $bin]] um"
    }
    if {$index > 0 && [lindex $samples $index-1 2] != $bin} {
        return "COC rises to it only across the edge at [um [lindex $edges $bin-1]] um"
    }
    set nearest [nearest_edge $table $device $w $edges]
    if {$nearest eq ""} { return "" }
    lassign $nearest edge distance step
    set grid [grid_step $edge]
    if {$distance <= $grid + 1e-9} { return "within one grid step ([um $grid] um) of the edge at [um $edge] um" }
    set height [prominence $samples $index]
    if {$height < $step} {
        return "prominence [format %.4g $height] /s under the step [format %.4g $step] /s at the edge at [um $edge] um"
    }
    return ""
}

# Within two grid steps of the nearest edge: {near edge}
proc ::coc::edge_nearness {table device w edges} {
    set nearest [nearest_edge $table $device $w $edges]
    if {$nearest eq ""} { return {0 ""} }
    lassign $nearest edge distance
    return [list [expr {$distance <= 2 * [grid_step $edge] + 1e-9}] [um $edge]]
}

# W_INWE: the local COC maximum nearest the minimum width that counts, scanning the bins upward.
# Returns a dict: w (or none), coc (or ""), bin, near_edge, edge (the nearest), prominence, step (at
# that edge), discarded (every {w reason} passed over on the way). EDGES overrides the device's
# upper bin edges (um).
proc ::coc::inwe_search {table device {edges ""}} {
    set edges [edges_of $device $edges]
    set samples [samples $table $device $edges]
    set count [llength $samples]
    set discarded {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $samples $i] w coc bin
        if {$i > 0 && [lindex $samples $i-1 1] >= $coc} { continue }

        # past a flat top to the first lower sample
        set next [expr {$i + 1}]
        while {$next < $count && [lindex $samples $next 1] == $coc} { incr next }
        if {$next == $count || [lindex $samples $next 1] > $coc} { continue }

        set verdict [maximum_verdict $table $device $samples $i $next $edges]
        if {$verdict ne ""} {
            lappend discarded [list [um $w] $verdict]
            continue
        }
        lassign [edge_nearness $table $device $w $edges] near edge
        set step [expr {$edge eq "" ? "" : [lindex [nearest_edge $table $device $w $edges] 2]}]
        return [dict create w [um $w] coc $coc bin $bin near_edge $near edge $edge discarded $discarded \
            prominence [prominence $samples $i] step $step]
    }
    return [dict create w none coc "" bin "" near_edge 0 edge "" discarded $discarded prominence "" step ""]
}

# W_INWE alone, or none
proc ::coc::w_inwe {table device {edges ""}} {
    dict get [inwe_search $table $device $edges] w
}

# The Region 1 / Region 2 boundary: the least W above W_INWE whose COC exceeds COC_INWE, crossed
# between two samples of one bin. Returns a dict like inwe_search's (without bin) and a reason,
# "" when a boundary is found.
proc ::coc::region_boundary {table device {edges ""}} {
    set edges [edges_of $device $edges]
    set search [inwe_search $table $device $edges]
    if {[dict get $search w] eq "none"} {
        return [dict create w none coc "" near_edge 0 edge "" discarded {} reason "no W_INWE"]
    }
    set samples [samples $table $device $edges]
    set peak [dict get $search coc]
    set start [lsearch -exact -real -index 0 $samples [dict get $search w]]
    set discarded {}
    for {set i $start} {$i < [llength $samples] - 1} {incr i} {
        lassign [lindex $samples $i] - low bin
        lassign [lindex $samples $i+1] w high other
        if {$low > $peak || $high <= $peak} { continue }
        if {$other != $bin} {
            lappend discarded [list [um $w] "COC jumps above COC_INWE only across the edge at [um [lindex $edges $bin]] um"]
            continue
        }
        set nearest [nearest_edge $table $device $w $edges]
        if {$nearest ne ""} {
            lassign $nearest edge distance
            set grid [grid_step $edge]
            if {$distance <= $grid + 1e-9} {
                lappend discarded [list [um $w] "within one grid step ([um $grid] um) of the edge at [um $edge] um"]
                continue
            }
        }
        lassign [edge_nearness $table $device $w $edges] near edge
        return [dict create w [um $w] coc $high near_edge $near edge $edge discarded $discarded reason ""]
    }
    set top [um [lindex $samples end 0]]
    return [dict create w "none below $top um" coc "" near_edge 0 edge "" discarded $discarded \
        reason "COC does not cross COC_INWE within a bin up to $top um"]
}
