# sizes.tcl: read the numbers that three sources must share: the stated slice numbers of
# doc/slice.md, the device sizes of a cell's layout script (magic/cells/CELL.tcl) and
# those of its schematic (xschem/CELL.sch). Plain Tcl; a missing or garbled input is an
# error, never an empty answer. Used by tests/slice.test.

namespace eval ::pts::sizes {}

proc ::pts::sizes::read_file {path} {
    if {![file readable $path]} { error "sizes: cannot read $path" }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# The "Stated numbers" table of doc/slice.md: rows "| NAME | VALUE um | ... |" as a dict
# NAME -> VALUE. Names wanted must all be there, each once, with a number in um.
proc ::pts::sizes::doc_numbers {path {wanted {H P strap wn_max wp_max}}} {
    set in 0
    set d [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^#+\s*Stated numbers\s*$} $line]} { set in 1; continue }
        if {$in && [regexp {^#} $line]} { break }
        if {!$in} continue
        if {[regexp {^\|\s*([A-Za-z_]+)\s*\|\s*([^|]*?)\s*\|} $line -> name value]} {
            if {$name in {name NAME}} continue
            if {![regexp {^([0-9]+(?:\.[0-9]+)?)\s*um$} $value -> num]} {
                error "sizes: $path: '$name' is not a length in um: '$value'"
            }
            if {[dict exists $d $name]} { error "sizes: $path states '$name' twice" }
            dict set d $name $num
        }
    }
    if {!$in} { error "sizes: $path has no 'Stated numbers' section" }
    foreach w $wanted {
        if {![dict exists $d $w]} { error "sizes: $path states no '$w'" }
    }
    return $d
}

# The device sizes of a layout script: its lines "set nmos {...}" and "set pmos {...}",
# each a dict with model K W L. Returns a dict nmos -> {...} pmos -> {...}.
proc ::pts::sizes::script_sizes {path} {
    set d [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^set\s+(nmos|pmos)\s+\{(.*)\}\s*$} $line -> which body]} {
            if {[catch {dict size $body}]} { error "sizes: $path: '$which' is not a dict: $body" }
            foreach k {model K W L} {
                if {![dict exists $body $k]} { error "sizes: $path: '$which' has no $k" }
            }
            foreach k {K W L} {
                if {![string is double -strict [dict get $body $k]]} { error "sizes: $path: '$which' $k is not a number" }
            }
            if {[dict exists $d $which]} { error "sizes: $path sets '$which' twice" }
            dict set d $which $body
        }
    }
    foreach w {nmos pmos} {
        if {![dict exists $d $w]} { error "sizes: $path sets no '$w'" }
    }
    return $d
}

# The MOS instances of an xschem schematic drawn with the kit's sky130_fd_pr symbols:
# a list of dicts name model W L nf mult.
proc ::pts::sizes::schematic_devices {path} {
    set text [read_file $path]
    if {![string match "v \{xschem version=*" $text]} { error "sizes: $path is not an xschem schematic" }
    set devices {}
    set start 0
    while {[regexp -start $start -indices {(?n)^C \{sky130_fd_pr/([np]fet_[^ ]*)\.sym\} [^\{]*\{} $text all sym]} {
        set open [lindex $all 1]
        # Attributes run to the first unescaped closing brace.
        set close -1
        for {set i [expr {$open + 1}]} {$i < [string length $text]} {incr i} {
            set ch [string index $text $i]
            if {$ch eq "\\"} { incr i; continue }
            if {$ch eq "\}"} { set close $i; break }
        }
        if {$close < 0} { error "sizes: $path: an instance's attributes never close" }
        set attrs [string range $text [expr {$open + 1}] [expr {$close - 1}]]
        set a [dict create]
        foreach {- k v} [regexp -all -inline {(\w+)=("(?:[^"\\]|\\.)*"|\S+)} $attrs] {
            dict set a $k [string trim $v \"]
        }
        foreach k {name model W L nf mult} {
            if {![dict exists $a $k]} { error "sizes: $path: [string range $text {*}$sym] instance has no $k" }
        }
        foreach k {W L nf mult} {
            if {![string is double -strict [dict get $a $k]]} {
                error "sizes: $path: [dict get $a name] $k = '[dict get $a $k]' is not a number"
            }
        }
        lappend devices [dict create name [dict get $a name] model [dict get $a model] \
            W [dict get $a W] L [dict get $a L] nf [dict get $a nf] mult [dict get $a mult]]
        set start [expr {$close + 1}]
    }
    if {[llength $devices] == 0} { error "sizes: $path has no sky130_fd_pr MOS instance" }
    return $devices
}

# Hold a layout script's device (dict model K W L) equal to the schematic's instances of
# that model: as many fingers (instances times mult), each W wide, all of length L, nf = 1.
# Returns "" when equal, else the first difference as text.
proc ::pts::sizes::compare {device devices} {
    set model [dict get $device model]
    set fingers 0
    set eps 1e-9
    foreach d $devices {
        if {[dict get $d model] ne $model} continue
        if {[dict get $d nf] != 1} { return "[dict get $d name] has nf = [dict get $d nf]; fingers are devices or m, never nf" }
        if {abs([dict get $d W] - [dict get $device W]) > $eps} {
            return "[dict get $d name] ($model) W = [dict get $d W] um, the layout's finger W = [dict get $device W] um"
        }
        if {abs([dict get $d L] - [dict get $device L]) > $eps} {
            return "[dict get $d name] ($model) L = [dict get $d L] um, the layout's L = [dict get $device L] um"
        }
        set fingers [expr {$fingers + [dict get $d mult]}]
    }
    if {$fingers != [dict get $device K]} {
        return "$model: the schematic has $fingers fingers, the layout K = [dict get $device K]"
    }
    return ""
}
