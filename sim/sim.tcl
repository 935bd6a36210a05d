namespace eval ::sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config [file join $root signoff pts.toml]
    variable limits [file join $root signoff pts.limits.toml]
}

proc ::sim::read_text {path} {
    if {![file readable $path]} { error "sim: cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A plain finite decimal. Tcl's string is double also takes nan, inf, hexadecimal and blanks.
proc ::sim::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} { return 0 }
    return [expr {abs(double($text)) < Inf}]
}

# CONFIGURATION

# options line of the [spice] table
proc ::sim::spice_options {{path ""}} {
    variable config
    if {$path eq ""} { set path $config }
    set table ""
    set found ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> name]} { set table $name; continue }
        if {$table eq "spice" && [regexp {^options\s*=\s*(.*)$} $line -> value]} {
            if {![regexp {^"([^"]*)"\s*(#.*)?$} $value -> found]} {
                error "sim: garbled \[spice\] options line in $path: $line"
            }
        }
    }
    if {$found eq ""} { error "sim: no \[spice\] options in $path" }
    if {![regexp {(^|\s)gmin=([0-9.eE+-]+)(\s|$)} $found -> - gmin] || ![string is double -strict $gmin]} {
        error "sim: \[spice\] options in $path state no gmin: $found"
    }
    if {$gmin > 1e-15} { error "sim: gmin $gmin S in $path is above 1e-15 S" }
    return $found
}

# one corner of the locked specification: name process vdd temp
proc ::sim::corner {name {path ""}} {
    variable limits
    if {$path eq ""} { set path $limits }
    set corners {}
    set inside 0
    set current {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
            if {$inside} { lappend corners $current }
            set inside [expr {$table eq "corner"}]
            set current {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} { lappend corners $current }
    foreach entry $corners {
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            foreach key {process vdd temp} {
                if {![dict exists $entry $key]} { error "sim: corner $name in $path has no $key" }
            }
            foreach key {vdd temp} {
                if {![is_number [dict get $entry $key]]} { error "sim: corner $name: garbled $key" }
            }
            return $entry
        }
    }
    error "sim: no corner $name in $path"
}

# DECKS

# models, temperature, options and supply of a corner
proc ::sim::header {cornername {title "pts deck"}} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "sim: PDK_ROOT is not set" }
    set entry [corner $cornername]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} { error "sim: no models at $library" }
    return [join [list "* $title" \
        ".lib $library [dict get $entry process]" \
        ".temp [dict get $entry temp]" \
        ".option [spice_options]" \
        ".param vdd=[dict get $entry vdd]"] \n]
}

# A session that loads its circuits with `source` carries the header in an extra file, so every
# file is searched. A later .option line with another gmin would override the stated one, so it is
# refused as well.
proc ::sim::check_options {deck {files {}}} {
    set options [regsub -all {\s+} [spice_options] " "]
    set stated 0
    foreach {name text} [list deck.sp $deck {*}$files] {
        foreach line [split $text \n] {
            if {![regexp -nocase {^\s*\.options?\s+(.*?)\s*$} $line -> value]} continue
            set value [regsub -all {\s+} $value " "]
            if {$value eq $options} {
                set stated 1
            } elseif {[regexp -nocase {(^|\s)gmin\s*=} $value]} {
                error "sim: $name states '.option $value', not the configuration's '.option $options'"
            }
        }
    }
    if {!$stated} { error "sim: neither the deck nor its files carry '.option $options' (see sim::header)" }
}

proc ::sim::on_path {program} {
    global env
    set search [expr {[info exists env(PATH)] ? $env(PATH) : ""}]
    foreach folder [split $search :] {
        if {$folder eq ""} continue
        set path [file join $folder $program]
        if {[file isfile $path] && [file executable $path]} { return $path }
    }
    return ""
}

# RUN

# ngspice buffers stdout and not stderr, so the two are written to separate files and returned one
# after the other: in one file a warning can land inside a measure's line. The timeout only stops a
# hung process, and reaching it fails the run.
proc ::sim::run {deck dir {timeout 1200} {files {}}} {
    global env

    # checks before anything runs
    if {![regexp {set num_threads=1} $deck]} { error "sim: deck has no 'set num_threads=1'" }
    dict for {name text} $files {
        if {[file tail $name] ne $name || $name eq "deck.sp"} { error "sim: bad extra file name '$name'" }
    }
    check_options $deck $files
    foreach program {ngspice timeout} {
        if {[on_path $program] eq ""} { error "sim: no $program on PATH" }
    }

    # deck and the netlists it loads with source
    file mkdir $dir
    dict for {name text} $files {
        set handle [open [file join $dir $name] w]
        puts $handle $text
        close $handle
    }
    set handle [open [file join $dir deck.sp] w]
    puts $handle $deck
    close $handle

    # ngspice
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set code [catch {exec timeout $timeout ngspice -b deck.sp > ngspice.out 2> ngspice.err} message details]
    cd $here
    set output [read_text [file join $dir ngspice.out]]
    append output \n [read_text [file join $dir ngspice.err]]

    # verdict
    foreach line [split $output \n] {
        foreach pattern {{^Error} {error:} {could not find a valid modelname} {simulation\(s\) aborted} {Timestep too small}} {
            if {[regexp -nocase -- $pattern $line]} { error "sim: ngspice in $dir said: [string trim $line]" }
        }
    }
    if {$code} {
        set status [dict get $details -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS" && [lindex $status 2] == 124} {
            error "sim: ngspice in $dir was stopped after $timeout s"
        }
        error "sim: ngspice failed in $dir: $message"
    }
    return $output
}

# MEASUREMENTS

# "name = number" lines, and .meas lines that go on with at=, targ=, trig= or from=
proc ::sim::measures {output {want {}}} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value] && [is_number $value]} {
            dict set values $key $value
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s+(at|targ|trig|from)} $line -> key value] && [is_number $value]} {
            dict set values $key $value
        }
    }
    foreach key $want {
        if {![dict exists $values $key]} { error "sim: measure $key missing from the output" }
    }
    return $values
}

# DEVICES

# Diffusion follows the kit's xschem symbols at nf = 1: each side is 0.29 um deep. W and L are in um,
# as numbers or as parameter expressions.
proc ::sim::device {name drain gate source body model width length} {
    set extent 0.29
    foreach {what value} [list drain $drain gate $gate source $source body $body model $model] {
        if {![regexp {^[A-Za-z0-9_.]+$} $value]} { error "sim: device $name has a garbled $what '$value'" }
    }
    foreach {what value} [list W $width L $length] {
        if {[string is double -strict $value] && (![is_number $value] || $value <= 0)} { error "sim: device $name has $what $value" }
        if {$value eq ""} { error "sim: device $name has no $what" }
    }
    return "X$name $drain $gate $source $body sky130_fd_pr__$model L=$length W=$width nf=1\
ad=\{$width*$extent\} as=\{$width*$extent\} pd=\{2*($width+$extent)\} ps=\{2*($width+$extent)\}"
}

# a run's name: the commit, and whether the work tree differs from it
proc ::sim::commit_name {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} { error "sim: not a git work tree: $head" }
    # An if, not expr, because expr returns a hash such as 0818e27 as the number 8.18e+27.
    if {[string trim [exec git -C $root status --porcelain]] ne ""} { return "$head with uncommitted changes" }
    return $head
}
