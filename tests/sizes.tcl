namespace eval ::pts::sizes {}

proc ::pts::sizes::read_file {path} {
    if {![file readable $path]} { error "sizes: cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# DOC/SLICE.MD

# "Stated numbers" rows "| NAME | VALUE um | ... |" as NAME -> VALUE
proc ::pts::sizes::doc_numbers {path {wanted {H P strap wn_max wp_max}}} {
    set inside 0
    set numbers [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^#+\s*Stated numbers\s*$} $line]} { set inside 1; continue }
        if {$inside && [regexp {^#} $line]} { break }
        if {!$inside} continue
        if {[regexp {^\|\s*([A-Za-z_]+)\s*\|\s*([^|]*?)\s*\|} $line -> name value]} {
            if {$name in {name NAME}} continue
            if {![regexp {^([0-9]+(?:\.[0-9]+)?)\s*um$} $value -> number]} {
                error "sizes: $path: '$name' is not a length in um: '$value'"
            }
            if {[dict exists $numbers $name]} { error "sizes: $path states '$name' twice" }
            dict set numbers $name $number
        }
    }
    if {!$inside} { error "sizes: $path has no 'Stated numbers' section" }
    foreach name $wanted {
        if {![dict exists $numbers $name]} { error "sizes: $path states no '$name'" }
    }
    return $numbers
}

# LAYOUT SCRIPT

# lines "set nmos {...}" and "set pmos {...}", each a dict of model K W L
proc ::pts::sizes::script_sizes {path} {
    set sizes [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^set\s+(nmos|pmos)\s+\{(.*)\}\s*$} $line -> which body]} {
            if {[catch {dict size $body}]} { error "sizes: $path: '$which' is not a dict: $body" }
            foreach key {model K W L} {
                if {![dict exists $body $key]} { error "sizes: $path: '$which' has no $key" }
            }
            foreach key {K W L} {
                if {![string is double -strict [dict get $body $key]]} { error "sizes: $path: '$which' $key is not a number" }
            }
            if {[dict exists $sizes $which]} { error "sizes: $path sets '$which' twice" }
            dict set sizes $which $body
        }
    }
    foreach which {nmos pmos} {
        if {![dict exists $sizes $which]} { error "sizes: $path sets no '$which'" }
    }
    return $sizes
}

# SCHEMATIC

# sky130_fd_pr MOS instances as dicts of name model W L nf mult
proc ::pts::sizes::schematic_devices {path} {
    set text [read_file $path]
    if {![string match "v \{xschem version=*" $text]} { error "sizes: $path is not an xschem schematic" }
    set devices {}
    set start 0
    while {[regexp -start $start -indices {(?n)^C \{sky130_fd_pr/([np]fet_[^ ]*)\.sym\} [^\{]*\{} $text all symbol]} {
        # attributes, to the first unescaped closing brace
        set open [lindex $all 1]
        set close -1
        for {set i [expr {$open + 1}]} {$i < [string length $text]} {incr i} {
            set character [string index $text $i]
            if {$character eq "\\"} { incr i; continue }
            if {$character eq "\}"} { set close $i; break }
        }
        if {$close < 0} { error "sizes: $path: an instance's attributes never close" }
        set attributes [string range $text [expr {$open + 1}] [expr {$close - 1}]]
        set values [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=("(?:[^"\\]|\\.)*"|\S+)} $attributes] {
            dict set values $key [string trim $value \"]
        }

        foreach key {name model W L nf mult} {
            if {![dict exists $values $key]} { error "sizes: $path: [string range $text {*}$symbol] instance has no $key" }
        }
        foreach key {W L nf mult} {
            if {![string is double -strict [dict get $values $key]]} {
                error "sizes: $path: [dict get $values name] $key = '[dict get $values $key]' is not a number"
            }
        }
        lappend devices [dict create name [dict get $values name] model [dict get $values model] \
            W [dict get $values W] L [dict get $values L] nf [dict get $values nf] mult [dict get $values mult]]
        set start [expr {$close + 1}]
    }
    if {[llength $devices] == 0} { error "sizes: $path has no sky130_fd_pr MOS instance" }
    return $devices
}

# COMPARISON

# A layout device (model K W L) against the schematic's instances of its model. The result is
# empty when they agree, else the first difference.
proc ::pts::sizes::compare {device devices} {
    set model [dict get $device model]
    set fingers 0
    set tolerance 1e-9
    foreach instance $devices {
        if {[dict get $instance model] ne $model} continue
        if {[dict get $instance nf] != 1} { return "[dict get $instance name] has nf = [dict get $instance nf]; fingers are devices or m, never nf" }
        if {abs([dict get $instance W] - [dict get $device W]) > $tolerance} {
            return "[dict get $instance name] ($model) W = [dict get $instance W] um, the layout's finger W = [dict get $device W] um"
        }
        if {abs([dict get $instance L] - [dict get $device L]) > $tolerance} {
            return "[dict get $instance name] ($model) L = [dict get $instance L] um, the layout's L = [dict get $device L] um"
        }
        set fingers [expr {$fingers + [dict get $instance mult]}]
    }
    if {$fingers != [dict get $device K]} {
        return "$model: the schematic has $fingers fingers, the layout K = [dict get $device K]"
    }
    return ""
}
