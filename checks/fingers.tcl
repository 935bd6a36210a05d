source [file join [file dirname [info script]] .. sim cells.tcl]

namespace eval ::fingers {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kit sky130_fd_pr__
    variable models {
        nfet_01v8 nfet_01v8_lvt nfet_03v3_nvt nfet_05v0_nvt nfet_g5v0d10v5
        pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt pfet_g5v0d10v5
    }
    # Lengths are compared in whole units of 0.1 nm, so that a difference of exactly half the
    # 0.005 um grid is not left to floating-point rounding.
    variable unit 1e-4
    variable tolerance 25   ;# half the 0.005 um grid, in units
    variable standard_cells sky130_fd_sc_hd__
}

# path relative to the project, for messages
proc ::fingers::show {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

proc ::fingers::read_text {path} {
    if {![file readable $path]} { error "cannot read [show $path]" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::fingers::number {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

# The kit's netlist is written for a scale of 1e-6, so its 650000u reads as 0.65 um.
proc ::fingers::kit_length {text} {
    if {![regexp {^(.+)[uU]$} $text -> value] || ![number $value]} { return "" }
    return [expr {$value * 1e-6}]
}

proc ::fingers::units {um} {
    variable unit
    return [expr {round($um / $unit)}]
}

proc ::fingers::same {a b} {
    variable tolerance
    return [expr {abs([units $a] - [units $b]) <= $tolerance}]
}

# READING NETLISTS

# One entry {number text} per card. Comments are dropped before continuation lines are joined,
# as ngspice does, so that a comment between a card and its '+' line cannot cut the card short.
proc ::fingers::cards_of {path} {
    set text [read_text $path]
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[string match +* $line]} {
            if {![llength $cards]} { error "[show $path] line $number: a continuation line with no card before it" }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Quoted and braced parameter values may hold spaces.
proc ::fingers::words {line} {
    return [regexp -all -inline {[^\s=]+='[^']*'|[^\s=]+=\{[^\}]*\}|\S+} $line]
}

# .subckt NAME -> {ports {...} cards {{where words} ...}}, the cards not parsed yet
proc ::fingers::read_subckts {path} {
    set subckts [dict create]
    set current ""
    foreach card [cards_of $path] {
        lassign $card number line
        set where "[show $path] line $number"
        set words [words $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                if {$current ne ""} { error "$where: .subckt inside $current" }
                set current [lindex $words 1]
                set ports [lrange $words 2 end]
                if {$current eq "" || ![llength $ports]} { error "$where: a .subckt line without a name or ports" }
                if {[dict exists $subckts $current]} { error "$where: $current is defined twice" }
                foreach port $ports {
                    if {![regexp {^[^=\s'\{\}]+$} $port]} { error "$where: '$port' is not a port name" }
                }
                dict set subckts $current [dict create ports $ports cards {}]
            }
            .ends {
                if {$current eq ""} { error "$where: .ends outside a subcircuit" }
                if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne $current)} {
                    error "$where: '$line' does not end $current"
                }
                set current ""
            }
            .end {
                if {$current ne "" || [llength $words] > 1} { error "$where: unparsed line: $line" }
            }
            x* {
                if {$current eq ""} { error "$where: a device outside a subcircuit: $line" }
                dict set subckts $current cards [linsert [dict get $subckts $current cards] end [list $where $words]]
            }
            c* {
                # wire capacitance, not a finger
                if {$current eq "" || [llength $words] != 4 || ![number [lindex $words 3]]} {
                    error "$where: unparsed line: $line"
                }
            }
            default { error "$where: unparsed line: $line" }
        }
    }
    if {$current ne ""} { error "[show $path]: $current has no .ends" }
    return $subckts
}

# the last word before the parameters, which names the model or the called subcircuit
proc ::fingers::model_of {words} {
    set model ""
    foreach word [lrange $words 1 end] {
        if {[string match *=* $word]} break
        set model $word
    }
    return $model
}

# .subckt NAME -> {ports {...} cards {...} kit 0|1} with every card parsed. Calls of the kit's
# standard cells that the file does not define are taken from KIT_NETLIST ("" for the kit's own
# under PDK_ROOT, "none" to refuse them).
proc ::fingers::read_netlist {path {kit_netlist none}} {
    set subckts [read_subckts $path]
    if {![dict size $subckts]} { error "[show $path] holds no .subckt" }
    dict for {name body} $subckts { dict set subckts $name kit 0 }
    if {$kit_netlist ne "none"} { set subckts [add_kit_cells $subckts $kit_netlist] }

    # Calls may name a subcircuit defined further down, so cards are read once all are known.
    dict for {name body} $subckts {
        set parsed {}
        foreach card [dict get $body cards] { lappend parsed [parse_card {*}$card $subckts [dict get $body kit]] }
        dict set subckts $name cards $parsed
    }
    return $subckts
}

proc ::fingers::pdk_netlist {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    return [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc ::fingers::add_kit_cells {subckts kit_netlist} {
    variable standard_cells
    set kit {}
    set loaded 0
    set queue [dict keys $subckts]
    while {[llength $queue]} {
        set queue [lassign $queue name]
        foreach card [dict get $subckts $name cards] {
            lassign $card where words
            set model [model_of $words]
            if {![string match $standard_cells* $model] || [dict exists $subckts $model]} continue

            # the kit's netlist, read once at the first standard cell called
            if {!$loaded} {
                if {[catch {
                    if {$kit_netlist eq ""} { set kit_netlist [pdk_netlist] }
                    read_subckts $kit_netlist
                } kit]} {
                    error "$where: [lindex $words 0]: '$model' is a kit standard cell, and the kit's netlist cannot be read: $kit"
                }
                set loaded 1
            }

            if {![dict exists $kit $model]} {
                error "$where: [lindex $words 0]: '$model' is neither a subcircuit of this file nor a cell of [show $kit_netlist]"
            }
            dict set subckts $model [dict merge [dict get $kit $model] {kit 1}]
            lappend queue $model
        }
    }
    return $subckts
}

# one X card: a kit MOSFET or a subcircuit call. SCALED cards come from the kit's netlist.
proc ::fingers::parse_card {where words subckts {scaled 0}} {
    variable kit
    variable models
    set name [lindex $words 0]
    set positional {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_]\w*)=(.+)$} $word -> key value]} {
            set key [string tolower $key]
            if {[dict exists $parameters $key]} { error "$where: $name gives $key twice" }
            dict set parameters $key $value
        } elseif {[regexp {^[^=\s'\{\}]+$} $word]} {
            if {[dict size $parameters]} { error "$where: $name has '$word' among its parameters" }
            lappend positional $word
        } else {
            error "$where: $name: cannot read '$word'"
        }
    }
    set model [lindex $positional end]
    set nets [lrange $positional 0 end-1]

    # subcircuit call
    if {[dict exists $subckts $model]} {
        set ports [dict get $subckts $model ports]
        if {[llength $nets] != [llength $ports]} { error "$where: $name gives [llength $nets] nets to $model, which has [llength $ports] ports" }
        if {[dict size $parameters]} { error "$where: $name passes parameters to $model, which this check cannot evaluate" }
        return [dict create kind call name $name subckt $model nets $nets]
    }

    # kit MOSFET
    if {![string match $kit* $model]} { error "$where: $name: '$model' is neither a kit device nor a subcircuit of this file" }
    set model [string range $model [string length $kit] end]
    if {$model ni $models} { error "$where: $name: unknown model $kit$model" }
    if {[llength $nets] != 4} { error "$where: $name has [llength $nets] nets, a MOSFET has 4" }
    set sizes [dict create]
    foreach key {w l} {
        if {![dict exists $parameters $key]} { error "$where: $name has no [string toupper $key]" }
        set value [dict get $parameters $key]
        if {$scaled} {
            set length [kit_length $value]
            if {$length eq "" || $length <= 0} { error "$where: $name [string toupper $key] = '$value' is not a length in the kit's form (650000u for 0.65 um)" }
        } else {
            set length $value
            if {![number $length] || $length <= 0} { error "$where: $name [string toupper $key] = '$value' is not a length in um" }
        }
        dict set sizes $key $length
    }
    if {[dict exists $parameters nf] && !([number [dict get $parameters nf]] && [dict get $parameters nf] == 1)} {
        error "$where: $name has nf = [dict get $parameters nf]; fingers are drawn as devices or with m, never nf"
    }
    set counts [dict create]
    foreach key {m mult} {
        if {![dict exists $parameters $key]} continue
        set value [dict get $parameters $key]
        if {![number $value] || $value < 1 || $value != round($value)} { error "$where: $name $key = '$value' is not a count of fingers" }
        dict set counts $key [expr {round($value)}]
    }
    if {[llength [lsort -unique [dict values $counts]]] > 1} {
        error "$where: $name has m = [dict get $counts m] and mult = [dict get $counts mult], which differ"
    }
    set count [expr {[dict size $counts] ? [lindex [dict values $counts] 0] : 1}]
    lassign $nets drain gate source body
    return [dict create kind device name $name model $model drain $drain gate $gate source $source body $body \
                w [dict get $sizes w] l [dict get $sizes l] count $count]
}

# FLATTENING

# Devices of a subcircuit with every call expanded. A called subcircuit's inner nets and devices
# take the call's name as a prefix (x0/XM1).
proc ::fingers::flatten {subckts cell} {
    if {![dict exists $subckts $cell]} { error "no .subckt $cell" }
    set calls 0
    set kit_calls 0
    set devices [expand $subckts $cell "" {} [list $cell] calls kit_calls]
    return [list $devices $calls $kit_calls]
}

proc ::fingers::expand {subckts name prefix mapping stack calls_name kit_calls_name} {
    upvar 1 $calls_name calls $kit_calls_name kit_calls
    set devices {}
    foreach card [dict get $subckts $name cards] {
        if {[dict get $card kind] eq "call"} {
            set child [dict get $card subckt]
            if {$child in $stack} { error "$child calls itself through [join $stack { -> }]" }
            incr calls
            if {[dict get $subckts $child kit]} { incr kit_calls }
            set nets [lmap net [dict get $card nets] { outer_net $net $prefix $mapping }]
            set child_mapping [dict create]
            foreach port [dict get $subckts $child ports] net $nets { dict set child_mapping $port $net }
            lappend stack $child
            lappend devices {*}[expand $subckts $child $prefix[dict get $card name]/ $child_mapping $stack calls kit_calls]
            set stack [lrange $stack 0 end-1]
            continue
        }
        foreach terminal {drain gate source body} {
            dict set card $terminal [outer_net [dict get $card $terminal] $prefix $mapping]
        }
        dict set card name $prefix[dict get $card name]
        lappend devices $card
    }
    return $devices
}

proc ::fingers::outer_net {net prefix mapping} {
    if {[dict exists $mapping $net]} { return [dict get $mapping $net] }
    return $prefix$net
}

# INNER NETS

# An inner net is matched by its signature: the set of (model, terminal, other nets) over the
# devices that touch it, with ports and nets matched so far by name and the rest as '?'. A net
# whose signature is unique in each netlist and the same in both is matched, and rounds repeat
# while they match more. Finger counts and widths stay out of the signature, because they are
# what the check compares. An inner net left unmatched is refused.
proc ::fingers::signature {net devices names} {
    set entries {}
    foreach device $devices {
        set seen [dict create]
        foreach terminal {drain gate source body} {
            set other [dict get $device $terminal]
            if {$other eq $net} {
                dict set seen $terminal self
            } elseif {[dict exists $names $other]} {
                dict set seen $terminal [dict get $names $other]
            } else {
                dict set seen $terminal ?
            }
        }
        dict with seen {
            set model [dict get $device model]
            set pair [lsort [list $drain $source]]
            if {$gate eq "self"} { lappend entries [list $model gate $pair $body] }
            if {"self" in $pair} { lappend entries [list $model diffusion $gate $pair $body] }
            if {$body eq "self"} { lappend entries [list $model body $gate $pair] }
        }
    }
    return [lsort -unique $entries]
}

proc ::fingers::inner_nets {devices ports} {
    set nets {}
    foreach device $devices {
        foreach terminal {drain gate source body} {
            set net [dict get $device $terminal]
            if {$net ni $ports && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# extracted net -> schematic net, for every inner net
proc ::fingers::match_inner {schematic extracted ports} {
    set schematic_left [inner_nets $schematic $ports]
    set extracted_left [inner_nets $extracted $ports]
    set schematic_names [dict create]
    set extracted_names [dict create]
    foreach port $ports {
        dict set schematic_names $port $port
        dict set extracted_names $port $port
    }
    set matches [dict create]

    set rounds [expr {[llength $schematic_left] + 1}]
    for {set round 0} {$round < $rounds} {incr round} {
        set schematic_by [dict create]
        set extracted_by [dict create]
        foreach net $schematic_left { dict lappend schematic_by [signature $net $schematic $schematic_names] $net }
        foreach net $extracted_left { dict lappend extracted_by [signature $net $extracted $extracted_names] $net }
        set found 0
        dict for {key nets} $schematic_by {
            if {[llength $nets] != 1 || ![dict exists $extracted_by $key] || [llength [dict get $extracted_by $key]] != 1} continue
            set net [lindex $nets 0]
            set other [lindex [dict get $extracted_by $key] 0]
            dict set schematic_names $net $net
            dict set extracted_names $other $net
            dict set matches $other $net
            set schematic_left [lsearch -all -inline -exact -not $schematic_left $net]
            set extracted_left [lsearch -all -inline -exact -not $extracted_left $other]
            incr found
        }
        if {!$found} break
    }

    set refused {}
    if {[llength $schematic_left]} { lappend refused "schematic [join $schematic_left {, }]" }
    if {[llength $extracted_left]} { lappend refused "extraction [join $extracted_left {, }]" }
    if {[llength $refused]} {
        error "inner nets that no unique signature matches: [join $refused {; }]"
    }
    return $matches
}

# GROUPS

# Nets sort as the ports do, then inner nets by name.
proc ::fingers::net_order {ports net} {
    set index [lsearch -exact $ports $net]
    if {$index < 0} { set index [llength $ports] }
    return [format %04d:%s $index $net]
}

proc ::fingers::group_key {device ports renames} {
    set nets {}
    foreach terminal {drain gate source body} {
        set net [dict get $device $terminal]
        if {[dict exists $renames $net]} { set net [dict get $renames $net] }
        lappend nets $net
    }
    lassign $nets drain gate source body
    set pair [lsort -command [list ::fingers::by_port $ports] [list $drain $source]]
    return [list [dict get $device model] $gate $pair $body]
}

proc ::fingers::by_port {ports a b} {
    return [string compare [net_order $ports $a] [net_order $ports $b]]
}

proc ::fingers::label {key} {
    lassign $key model gate pair body
    return "$model gate $gate [join $pair /] body $body"
}

# key -> list of {w l}, one a finger
proc ::fingers::groups {devices ports {renames {}}} {
    set groups [dict create]
    foreach device $devices {
        set key [group_key $device $ports $renames]
        for {set i 0} {$i < [dict get $device count]} {incr i} {
            dict lappend groups $key [list [dict get $device w] [dict get $device l]]
        }
    }
    return $groups
}

# "2 x 0.52 um", with lengths when they are part of the difference
proc ::fingers::describe {fingers {lengths 0}} {
    if {![llength $fingers]} { return none }
    set classes [dict create]
    foreach finger [lsort -real -index 0 $fingers] {
        lassign $finger width length
        set class [expr {$lengths ? "[format %g $width] um L [format %g $length]" : "[format %g $width] um"}]
        dict incr classes $class
    }
    set parts {}
    dict for {class count} $classes { lappend parts "$count x $class" }
    return [join $parts " + "]
}

# empty when both hold the same fingers, else which part differs (count, width or length)
proc ::fingers::compare_fingers {ours theirs {use_length 1}} {
    set ours [lsort -real -index 1 $ours]
    set ours [lsort -real -index 0 $ours]
    set theirs [lsort -real -index 1 $theirs]
    set theirs [lsort -real -index 0 $theirs]
    if {[llength $ours] != [llength $theirs]} { return count }
    foreach a $ours b $theirs {
        if {![same [lindex $a 0] [lindex $b 0]]} { return width }
    }
    if {$use_length} {
        foreach a $ours b $theirs {
            if {![same [lindex $a 1] [lindex $b 1]]} { return length }
        }
    }
    return ""
}

# DECISIONS

# rows of results/decisions.tsv, each with its built form as K and W
proc ::fingers::read_decisions {path} {
    set text [read_text $path]
    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        set fields [split $line \t]
        set where "[show $path] line $number"
        if {![llength $header]} {
            set header $fields
            foreach column {cell device type built built_um} {
                if {$column ni $header} { error "$where: the header has no column $column" }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} { error "$where: [llength $fields] fields, the header has [llength $header]" }
        set row [dict create where $where]
        foreach column $header field $fields { dict set row $column $field }
        set total [dict get $row built_um]
        if {![number $total] || $total <= 0} { error "$where: built_um '$total' is not a width in um" }
        set built [dict get $row built]
        if {$built eq "one gate"} {
            dict set row K 1
            dict set row W $total
        } elseif {[regexp {^([0-9]+) x (\S+) um$} $built -> count width] && $count >= 1 && [number $width]} {
            if {![same [expr {$count * $width}] $total]} { error "$where: $built is not built_um = $total um" }
            dict set row K $count
            dict set row W $width
        } else {
            error "$where: built form '$built' is neither 'one gate' nor 'K x W um'"
        }
        lappend rows $row
    }
    if {![llength $header]} { error "[show $path] has no header" }
    return $rows
}

# CHECK

proc ::fingers::fingers_of {groups key} {
    if {[dict exists $groups $key]} { return [dict get $groups $key] }
    return {}
}

# Raises an error for an input it cannot read; returns whether the cell passed and the lines to print.
# The schematic may call the kit's standard cells, read from KIT_NETLIST ("" for the one under
# PDK_ROOT). The extraction may not, because a call there would stand for layout nobody extracted.
proc ::fingers::check_cell {cell schematic_path extracted_path rows {kit_netlist ""}} {
    set sides {}
    foreach path [list $schematic_path $extracted_path] kit [list $kit_netlist none] {
        set subckts [read_netlist $path $kit]
        lassign [flatten $subckts $cell] devices calls kit_calls
        if {![llength $devices]} { error "[show $path]: $cell holds no device" }
        lappend sides [dict create ports [dict get $subckts $cell ports] devices $devices calls $calls kit_calls $kit_calls]
    }
    lassign $sides schematic_side extracted_side
    set ports [dict get $schematic_side ports]
    if {[lsort $ports] ne [lsort [dict get $extracted_side ports]]} {
        error "the schematic's ports are '$ports', the extraction's '[dict get $extracted_side ports]'"
    }
    set schematic [dict get $schematic_side devices]
    set extracted [dict get $extracted_side devices]
    set renames [match_inner $schematic $extracted $ports]

    # schematic against extraction, group by group
    set schematic_groups [groups $schematic $ports]
    set extracted_groups [groups $extracted $ports $renames]
    set keys [lsort -unique [concat [dict keys $schematic_groups] [dict keys $extracted_groups]]]
    set lines {}
    foreach key $keys {
        set ours [fingers_of $schematic_groups $key]
        set theirs [fingers_of $extracted_groups $key]
        set part [compare_fingers $ours $theirs]
        if {$part ne ""} {
            set lengths [expr {$part eq "length"}]
            lappend lines "fingers: $cell: [label $key]: schematic [describe $ours $lengths], extracted [describe $theirs $lengths]"
        }
    }

    # the cell's decisions rows, by schematic device, against the extraction
    set cell_rows {}
    foreach row $rows {
        if {[dict get $row cell] eq $cell} { lappend cell_rows $row }
    }
    if {[llength $cell_rows]} {
        set by_name [dict create]
        foreach device $schematic { dict set by_name [string toupper [dict get $device name]] $device }
        set by_key [dict create]
        set named {}
        foreach row $cell_rows {
            set name [string toupper X[dict get $row device]]
            if {![dict exists $by_name $name]} {
                lappend lines "fingers: $cell: [dict get $row device] of [dict get $row where]: no device $name in the schematic"
                continue
            }
            lappend named $name
            set device [dict get $by_name $name]
            if {[dict get $row type] ne [dict get $device model]} {
                lappend lines "fingers: $cell: [dict get $row device]: the decisions give [dict get $row type], the schematic [dict get $device model]"
                continue
            }
            dict lappend by_key [group_key $device $ports {}] $row
        }
        dict for {name device} $by_name {
            if {$name ni $named && ![string match */* $name]} {
                lappend lines "fingers: $cell: [dict get $device name] has no row in the decisions"
            }
        }
        dict for {key key_rows} $by_key {
            set wanted {}
            foreach row $key_rows {
                for {set i 0} {$i < [dict get $row K]} {incr i} { lappend wanted [list [dict get $row W] 0] }
            }
            set theirs [fingers_of $extracted_groups $key]
            if {[compare_fingers $wanted $theirs 0] ne ""} {
                set devices [join [lmap row $key_rows { dict get $row device }] +]
                lappend lines "fingers: $cell: $devices [label $key]: decisions [describe $wanted], extracted [describe $theirs]"
            }
        }
    }

    if {[llength $lines]} { return [list 0 $lines] }
    set notes {}
    set calls [dict get $schematic_side calls]
    set kit_calls [dict get $schematic_side kit_calls]
    if {$kit_calls} {
        lappend notes "$calls subcircuit calls of the schematic flattened, $kit_calls of them kit standard cells"
    } elseif {$calls} {
        lappend notes "$calls subcircuit calls of the schematic flattened"
    }
    if {[llength $cell_rows]} { lappend notes "[llength $cell_rows] decisions rows" }
    set line "fingers: $cell: [llength $keys] groups, pass"
    if {[llength $notes]} { append line " ([join $notes {, }])" }
    return [list 1 [list $line]]
}

# COMMAND LINE

proc ::fingers::main {arguments} {
    variable root
    set usage "usage: tclsh checks/fingers.tcl ?-schematic DIR? ?-extracted DIR? ?-decisions PATH? ?-cells PATH? ?-kit PATH? -all | CELL ?CELL ...?"
    set options [dict create -schematic [file join $root build schematic] -extracted [file join $root build extracted] \
                     -decisions [file join $root results decisions.tsv] -cells [file join $root cells.tsv] -kit ""]
    set all 0
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-all"} {
            set all 1
        } elseif {[dict exists $options $word]} {
            if {![llength $arguments]} { error $usage }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            error $usage
        } else {
            lappend cells $word
        }
    }
    if {$all ? [llength $cells] > 0 : [llength $cells] == 0} { error $usage }

    set skipped {}
    if {$all} {
        foreach cell [::cells::of_stage all [dict get $options -cells]] {
            if {[file exists [file join $root xschem $cell.sch]]} { lappend cells $cell } else { lappend skipped $cell }
        }
        if {![llength $cells]} { error "fingers: no cell of [show [dict get $options -cells]] has a schematic" }
    }

    # Without the decisions no cell is checked, because a cell with rows would pass unjudged.
    set passed 1
    if {[catch {read_decisions [dict get $options -decisions]} rows]} {
        foreach cell $cells { puts "fingers: $cell: $rows" }
        return 0
    }
    foreach cell $cells {
        set schematic [file join [dict get $options -schematic] $cell.spice]
        set extracted [file join [dict get $options -extracted] $cell.spice]
        if {[catch {check_cell $cell $schematic $extracted $rows [dict get $options -kit]} result]} {
            puts "fingers: $cell: $result"
            set passed 0
            continue
        }
        lassign $result ok lines
        puts [join $lines \n]
        if {!$ok} { set passed 0 }
    }
    foreach cell $skipped { puts "fingers: $cell: no xschem/$cell.sch, not checked" }
    return $passed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::fingers::main $argv} passed]} {
        puts stderr $passed
        exit 1
    }
    exit [expr {!$passed}]
}
