# sim: the one place that writes ngspice decks, runs them and reads their measurements.
# Every run is single-threaded, in its own folder, with the configuration's [spice] options
# (signoff/pts.toml) and the corners of the locked specification (signoff/pts.limits.toml).
package provide pts_sim 1.0

namespace eval ::sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config [file join $root signoff pts.toml]
    variable limits [file join $root signoff pts.limits.toml]
}

proc ::sim::read_text {path} {
    if {![file readable $path]} { error "sim: cannot read $path" }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# The options line of the [spice] table, e.g. "gmin=1e-15". A file without it is an error,
# so that no deck runs with ngspice's default gmin (design review O3).
proc ::sim::spice_options {{path ""}} {
    variable config
    if {$path eq ""} { set path $config }
    set table ""
    set found ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> t]} { set table $t; continue }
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
    if {$gmin > 1e-15} { error "sim: gmin $gmin S in $path is above 1e-15 S (design review O3)" }
    return $found
}

# One corner of the locked specification as a dict: name process vdd temp.
proc ::sim::corner {name {path ""}} {
    variable limits
    if {$path eq ""} { set path $limits }
    set corners {}
    set in 0
    set cur {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> t]} {
            if {$in} { lappend corners $cur }
            set in [expr {$t eq "corner"}]
            set cur {}
            continue
        }
        if {$in && [regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> k v]} {
            dict set cur $k $v
        }
    }
    if {$in} { lappend corners $cur }
    foreach c $corners {
        if {[dict exists $c name] && [dict get $c name] eq $name} {
            foreach k {process vdd temp} {
                if {![dict exists $c $k]} { error "sim: corner $name in $path has no $k" }
            }
            foreach k {vdd temp} {
                if {![string is double -strict [dict get $c $k]]} { error "sim: corner $name: garbled $k" }
            }
            return $c
        }
    }
    error "sim: no corner $name in $path"
}

# The lines every deck starts with: models of the corner's process, temperature, options.
proc ::sim::header {cornername {title "pts deck"}} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "sim: PDK_ROOT is not set" }
    set c [corner $cornername]
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { error "sim: no models at $lib" }
    return [join [list "* $title" \
        ".lib $lib [dict get $c process]" \
        ".temp [dict get $c temp]" \
        ".option [spice_options]" \
        ".param vdd=[dict get $c vdd]"] \n]
}

# Write deck into its own folder dir, run ngspice there with one thread, return its output:
# what it wrote to stdout (dir/ngspice.out, where echo, print and meas write), then what it wrote to
# stderr (dir/ngspice.err, warnings and errors). The two are kept apart because ngspice buffers
# stdout and not stderr: in one file a warning lands in the middle of a measure's line.
# files: a dict of further netlists (name -> text) written beside deck.sp, for a session that
# loads circuits with `source` (e.g. one circuit per corner); each must start with its title line.
proc ::sim::run {deck dir {timeout_s 1200} {files {}}} {
    global env
    file mkdir $dir
    if {![regexp {set num_threads=1} $deck]} { error "sim: deck has no 'set num_threads=1'" }
    dict for {name text} $files {
        if {[file tail $name] ne $name || $name eq "deck.sp"} { error "sim: bad extra file name '$name'" }
        set f [open [file join $dir $name] w]
        puts $f $text
        close $f
    }
    set f [open [file join $dir deck.sp] w]
    puts $f $deck
    close $f
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set rc [catch {exec timeout $timeout_s ngspice -b deck.sp > ngspice.out 2> ngspice.err} msg]
    cd $here
    set out [read_text [file join $dir ngspice.out]]
    append out \n [read_text [file join $dir ngspice.err]]
    if {$rc} { error "sim: ngspice failed in $dir: $msg" }
    foreach pat {{^Error} {error:} {could not find a valid modelname} {simulation\(s\) aborted} {Timestep too small}} {
        if {[regexp -line -nocase -- $pat $out line]} { error "sim: ngspice in $dir said: $line" }
    }
    return $out
}

# Every "name = number" line of an output as a dict (also a .meas line that goes on with at=, targ=,
# trig= or, for integ and avg, from=); a named measure that failed is an error.
proc ::sim::measures {out {want {}}} {
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v] && [string is double -strict $v]} {
            dict set d $k $v
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s+(at|targ|trig|from)} $line -> k v] && [string is double -strict $v]} {
            dict set d $k $v
        }
    }
    foreach k $want {
        if {![dict exists $d $k]} { error "sim: measure $k missing from the output" }
    }
    return $d
}

# One kit device as a subcircuit line, with the diffusion of the kit's xschem symbols at nf = 1:
# each side 0.29 um deep. W and L in um, as numbers or as parameter expressions.
proc ::sim::device {name drain gate source body model width length} {
    set extent 0.29
    foreach {what value} [list drain $drain gate $gate source $source body $body model $model] {
        if {![regexp {^[A-Za-z0-9_.]+$} $value]} { error "sim: device $name has a garbled $what '$value'" }
    }
    foreach {what value} [list W $width L $length] {
        if {[string is double -strict $value] && $value <= 0} { error "sim: device $name has $what $value" }
        if {$value eq ""} { error "sim: device $name has no $what" }
    }
    return "X$name $drain $gate $source $body sky130_fd_pr__$model L=$length W=$width nf=1\
ad=\{$width*$extent\} as=\{$width*$extent\} pd=\{2*($width+$extent)\} ps=\{2*($width+$extent)\}"
}
