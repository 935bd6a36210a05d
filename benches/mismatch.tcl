source [file join [file dirname [file normalize [info script]]] ring.tcl]
source [file join $::ring::root sim sim.tcl]

namespace eval ::mismatch {
    variable sigmas 3
    variable kit sky130_fd_pr__
    variable rails {n VSS p VDD_DIV}

    # BUFFERS
    # Input and output of each inverter between r18 and the first flop's CLK, in path order.
    variable buffers {{r18 clkb} {clkb clk}}

    # Each corner delays one edge of clk. The last buffer is skewed toward a slow output edge of that
    # sense and every buffer before it toward the opposite sense of its neighbour, so that every
    # buffer slows the same edge as it travels from r18 to clk.
    variable corners {clk_rise rise clk_fall fall}
}

proc ::mismatch::opposite {edge} {
    return [dict get {rise fall fall rise} $edge]
}

# slow output edge of each buffer, in path order
proc ::mismatch::skews {edge {count ""}} {
    variable buffers
    if {$edge ni {rise fall}} { error "mismatch: no edge '$edge'" }
    if {$count eq ""} { set count [llength $buffers] }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set result [linsert $result 0 $edge]
        set edge [opposite $edge]
    }
    return $result
}

# THE KIT'S EXPRESSION

proc ::mismatch::kit_file {args} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "mismatch: PDK_ROOT is not set" }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined {*}$args]
}

# Lines of a SPICE file with continuation lines joined, from the first line that opens matches to
# the next line that closes matches, both left out.
proc ::mismatch::section {text opens closes what} {
    set inside 0
    set result {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {!$inside} {
            set inside [regexp -- $opens $line]
        } elseif {[regexp -- $closes $line]} {
            return $result
        } else {
            lappend result $line
        }
    }
    error "mismatch: no $what"
}

# The threshold term of the kit's delvto for model, less the random draw, as
# {coefficient factor}: sigma = coefficient * factor / sqrt(l w mult), in V with l and w in um.
# The subcircuit's delvto must end in exactly the kit's form, so that the shift here is the sigma
# that its mismatch models draw.
proc ::mismatch::coefficient {model process {fets ""} {globals ""} {library ""}} {
    variable kit
    if {$fets eq ""} { set fets [kit_file continuous models_fet.spice] }
    if {$globals eq ""} { set globals [kit_file continuous models_global.spice] }
    if {$library eq ""} { set library [kit_file sky130.lib.spice] }
    set name $kit$model

    set body [section [sim::read_text $fets] "^\\.subckt\\s+${name}(\\s|\$)" {^\.ends} "subcircuit $name in $fets"]
    set expressions [regexp -all -inline {delvto\s*=\s*\{[^\}]*\}} [join $body \n]]
    if {[llength $expressions] != 1} { error "mismatch: $name in $fets has [llength $expressions] delvto expressions, not one" }
    set expression [regsub -all {\s+} [lindex $expressions 0] ""]
    set term "+sw_mm_vth0_$name*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)\}"
    if {[string range $expression end-[expr {[string length $term] - 1}] end] ne $term} {
        error "mismatch: the delvto of $name in $fets does not end in [string range $term 0 end-1]"
    }

    set found {}
    foreach {- value} [regexp -all -inline -line "^\\+?\\s*sw_mm_vth0_$name\\s*=\\s*(\\S+)" [sim::read_text $globals]] { lappend found $value }
    if {[llength $found] != 1 || ![sim::is_number [lindex $found 0]] || [lindex $found 0] <= 0} {
        error "mismatch: $globals gives sw_mm_vth0_$name as '$found', not one positive number"
    }

    set lines [section [sim::read_text $library] "^\\.lib\\s+${process}_mm\\s*\$" "^\\.endl" "section ${process}_mm in $library"]
    set factors {}
    foreach line $lines {
        if {[regexp {^\.param\s+mismatch_factor\s*=\s*(\S+)\s*$} $line -> value]} { lappend factors $value }
    }
    if {[llength $factors] != 1 || ![sim::is_number [lindex $factors 0]] || [lindex $factors 0] <= 0} {
        error "mismatch: section ${process}_mm of $library gives mismatch_factor as '$factors', not one positive number"
    }
    return [list [lindex $found 0] [lindex $factors 0]]
}

# One sigma of the threshold of a transistor drawn as fingers of one length: the kit's expression
# with the fingers' summed width, as a schematic's mult = K gives it.
proc ::mismatch::sigma {model process length width} {
    lassign [coefficient $model $process] coefficient factor
    foreach {what value} [list length $length width $width] {
        if {![sim::is_number $value] || $value <= 0} { error "mismatch: $model has $what '$value'" }
    }
    return [expr {$coefficient * $factor / sqrt($length * $width)}]
}

# NETLIST

# Devices of a subcircuit as dicts: name drain gate source body model w l (um)
proc ::mismatch::devices {text cell} {
    variable kit
    set result {}
    foreach line [section $text "^\\.subckt\\s+${cell}(\\s|\$)" {^\.ends} "subcircuit $cell in the netlist"] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        lassign $words name drain gate source body model
        if {![string match $kit* $model]} continue
        set device [dict create name $name drain $drain gate $gate source $source body $body model [string range $model [string length $kit] end]]
        foreach key {w l} {
            set values {}
            foreach word [lrange $words 6 end] {
                if {[regexp -nocase "^$key=(.*)$" $word -> value]} { lappend values $value }
            }
            if {[llength $values] != 1 || ![sim::is_number [lindex $values 0]] || [lindex $values 0] <= 0} {
                error "mismatch: device $name of $cell has $key '$values'"
            }
            dict set device $key [lindex $values 0]
        }
        lappend result $device
    }
    return $result
}

# The inverter from input to output: {n {names} p {names}} with each side's model, length and
# summed width. Every device with its gate on input and a channel end on output must be one of the
# two, between output and its rail.
proc ::mismatch::buffer {devices input output} {
    variable rails
    set sides [dict create]
    foreach device $devices {
        if {[dict get $device gate] ne $input} continue
        set ends [list [dict get $device drain] [dict get $device source]]
        if {$output ni $ends} continue
        set polarity [string index [dict get $device model] 0]
        set name [dict get $device name]
        if {$polarity ni {n p}} { error "mismatch: device $name from $input to $output is a [dict get $device model]" }
        set rail [dict get $rails $polarity]
        if {[lsort $ends] ne [lsort [list $output $rail]] || [dict get $device body] ne $rail} {
            error "mismatch: device $name from $input to $output runs to [lsearch -inline -not -exact $ends $output] with body [dict get $device body], not $rail"
        }
        foreach key {model l} {
            if {[dict exists $sides $polarity $key] && [dict get $sides $polarity $key] ne [dict get $device $key]} {
                error "mismatch: the ${polarity}fets from $input to $output differ in $key"
            }
            dict set sides $polarity $key [dict get $device $key]
        }
        set names [expr {[dict exists $sides $polarity names] ? [dict get $sides $polarity names] : {}}]
        set width [expr {[dict exists $sides $polarity width] ? [dict get $sides $polarity width] : 0}]
        dict set sides $polarity names [linsert $names end $name]
        dict set sides $polarity width [expr {round(1e6 * ($width + [dict get $device w])) / 1e6}]
    }
    foreach polarity {n p} {
        if {![dict exists $sides $polarity]} { error "mismatch: no ${polarity}fet drives $output from $input" }
    }
    return $sides
}

# DECK

# ngspice's name of an extracted device inside instance xdut
proc ::mismatch::path {name model} {
    variable kit
    return [string tolower "@m.xdut.$name.m$kit$model\[delvto\]"]
}

# Control lines that move every device of the buffers by sigmas toward the given slow edges. delvto
# adds to vth0, which is negative for a pfet, so one sign weakens the nfet and strengthens the pfet:
# both slow the output's fall.
proc ::mismatch::alters {devices process edge} {
    variable buffers
    variable sigmas
    set lines {}
    foreach stage $buffers skew [skews $edge] {
        lassign $stage input output
        set sides [buffer $devices $input $output]
        set sign [expr {$skew eq "fall" ? 1 : -1}]
        foreach polarity {n p} {
            set model [dict get $sides $polarity model]
            set shift [expr {$sign * $sigmas * [sigma $model $process [dict get $sides $polarity l] [dict get $sides $polarity width]]}]
            foreach name [dict get $sides $polarity names] {
                set target [path $name $model]
                lappend lines "let nominal = $target" "alter $target = nominal [expr {$shift < 0 ? "-" : "+"}] [format %.6f [expr {abs($shift)}]]"
            }
        }
    }
    return [join $lines \n]
}

# The ring decks' power-up state on the extracted ring, whose flop nodes are flat (xd1_m for xd1.m).
# Every node it sets must be a node of the ring.
proc ::mismatch::initial {devices} {
    set nodes {}
    foreach device $devices {
        foreach key {drain gate source body} { dict set nodes [dict get $device $key] 1 }
    }
    set text [regsub -all {(xdut\.xd[0-9]+)\.} [ring::initial xdut. {xd1 xd2 xd3 xd4}] {\1_}]
    foreach {- node} [regexp -all -inline {v\(xdut\.([^)]+)\)} $text] {
        if {![dict exists $nodes $node]} { error "mismatch: the power-up state sets $node, which no device of the ring touches" }
    }
    return $text
}

proc ::mismatch::deck {variant corner header netlist devices alters} {
    set cell pts_ring_$variant
    set label "ring_${variant}_mismatch $corner"
    return [join [list \
        "* ring_${variant}_mismatch: $cell with its tap path at the $corner corner, written by tclsh benches/mismatch.tcl" \
        ".include \"$header\"" \
        ".option [sim::spice_options]" \
        ".include \"$netlist\"" \
        "" \
        "* SUPPLIES AND ENABLE" \
        "VDD VDD 0 {vdd}" \
        "VDD_DIV VDD_DIV 0 {vdd}" \
        "VSS VSS 0 0" \
        "VEN EN 0 {vdd}" \
        "xdut EN TAP VDD VDD_DIV VSS $cell" \
        "" \
        "* POWER-UP" \
        [initial $devices] \
        "" \
        [ring::control $label xdut. TAP divide "* TAP PATH AT $::mismatch::sigmas SIGMA\n$alters"] \
        ".end"] \n]
}

# RUN

# Figures of one corner from its run: "name = value" lines, or the finding that the tap stopped.
# code and output are those of catching sim::run.
proc ::mismatch::outcome {label corner code output} {
    if {$code} { error $output }
    set pattern "^$label: the tap (did not rise while r18 fell|rose) \[0-9\]+ times( in the long run)?\$"
    if {[regexp -line $pattern $output finding]} { return $finding }
    set values [sim::measures $output {divide_ratio period_us tap_period_us}]
    return [join [lmap name {divide_ratio period_us tap_period_us} { string cat "${name}_$corner = " [dict get $values $name] }] \n]
}

proc ::mismatch::run_corner {variant corner edge netlist header process folder} {
    set devices [devices [sim::read_text $netlist] pts_ring_$variant]
    set deck [deck $variant $corner $header $netlist $devices [alters $devices $process $edge]]
    set code [catch {sim::run $deck [file join $folder $corner]} output]
    return [outcome "ring_${variant}_mismatch $corner" $corner $code $output]
}

proc ::mismatch::main {arguments} {
    global env
    variable corners
    if {[llength $arguments] != 1} { error "usage: tclsh benches/mismatch.tcl VARIANT, under signoff" }
    set variant [lindex $arguments 0]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_PROCESS} {
        if {![info exists env($name)] || $env($name) eq ""} { error "mismatch: $name is not set" }
    }
    foreach {corner edge} $corners {
        puts [run_corner $variant $corner $edge $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER) $env(SIGNOFF_PROCESS) $env(SIGNOFF_DIR)]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::mismatch::main $argv} message]} { puts stderr $message; exit 1 }
}
