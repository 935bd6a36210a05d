namespace eval ::needs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable shown 3    ;# missing files named in the message
}

# Files of the build that a suite reads, relative to the work tree. A missing or empty file, or one
# older than a source it is made from, stops the suite before its first case with the make target
# that makes it, so that a fresh tree fails plainly instead of with a Tcl error inside a case.
proc needs {target paths {sources {}}} {
    set missing {}
    set stale {}
    foreach path $paths {
        set full [file join $::needs::root $path]
        if {![file exists $full] || [file size $full] == 0} {
            lappend missing $path
            continue
        }
        foreach source $sources {
            if {[file mtime [file join $::needs::root $source]] > [file mtime $full]} {
                lappend stale "$path newer than $source"
                break
            }
        }
    }
    if {![llength $missing] && ![llength $stale]} return

    set wanted [lrange $missing 0 [expr {$::needs::shown - 1}]]
    if {[llength $missing] > $::needs::shown} { lappend wanted "[expr {[llength $missing] - $::needs::shown}] more" }
    puts stderr "[file tail $::argv0] needs [join [concat $wanted $stale] {, }]: run make $target"
    exit 1
}
