package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sim sim.tcl]
set scratch [file join $root build tests sim]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# CONFIGURATION

test sim-1.1 {the project's configuration states gmin of 1e-15 S or lower} -body {
    regexp {gmin=([0-9.eE+-]+)} [sim::spice_options] -> gmin
    expr {$gmin <= 1e-15}
} -result 1

test sim-1.2 {gmin just at the limit is read} -body {
    sim::spice_options [write at_limit.toml "\[spice\]\noptions = \"gmin=1e-15 reltol=1e-4\"\n"]
} -result {gmin=1e-15 reltol=1e-4}

test sim-1.3 {gmin just above the limit fails} -body {
    sim::spice_options [write above_limit.toml "\[spice\]\noptions = \"gmin=1.01e-15\"\n"]
} -returnCodes error -match glob -result {*above 1e-15 S*}

test sim-1.4 {a configuration without [spice] options fails} -body {
    sim::spice_options [write no_table.toml "name = \"x\"\n\[vars\]\noptions = \"gmin=1e-15\"\n"]
} -returnCodes error -match glob -result {*no \[spice\] options*}

test sim-1.5 {a garbled options line fails} -body {
    sim::spice_options [write garbled.toml "\[spice\]\noptions = gmin=1e-15\n"]
} -returnCodes error -match glob -result {*garbled*}

test sim-1.6 {options without gmin fail} -body {
    sim::spice_options [write no_gmin.toml "\[spice\]\noptions = \"reltol=1e-4\"\n"]
} -returnCodes error -match glob -result {*no gmin*}

test sim-1.7 {a missing configuration fails} -body {
    sim::spice_options [file join $scratch none.toml]
} -returnCodes error -match glob -result {*cannot read*}

# CORNERS

test sim-2.1 {the locked corners are tt and ss at 0.3 V and 25 C} -body {
    list [dict get [sim::corner tt] process] [dict get [sim::corner tt] vdd] \
         [dict get [sim::corner ss] process] [dict get [sim::corner ss] temp]
} -result {tt 0.3 ss 25}

test sim-2.2 {a corner that is not in the specification fails} -body {
    sim::corner ff
} -returnCodes error -match glob -result {*no corner ff*}

test sim-2.3 {a corner with a garbled supply fails} -body {
    sim::corner tt [write bad_vdd.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"low\"\ntemp = 25\n"]
} -returnCodes error -match glob -result {*garbled vdd*}

test sim-2.5 {a corner with a supply of nan or a temperature of inf fails} -body {
    list [catch {sim::corner tt [write nan_vdd.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = nan\ntemp = 25\n"]} first] $first \
        [catch {sim::corner tt [write inf_temp.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.3\ntemp = inf\n"]} second] $second
} -result {1 {sim: corner tt: garbled vdd} 1 {sim: corner tt: garbled temp}}

test sim-2.4 {a corner without a temperature fails} -body {
    sim::corner tt [write no_temp.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.3\n"]
} -returnCodes error -match glob -result {*has no temp*}

# DECKS

set control ".control\nset num_threads=1\nop\n.endc\n.end\n"
set divider "v1 a 0 0.3\nr1 a b 1k\nr2 b 0 3k\n"
set sourcing "* divider loaded with source\n.control\nset num_threads=1\nsource divider.cir\nop\necho \"vb = \$&v(b)\"\n.endc\n.end\n"
set circuit "[sim::header tt "divider"]\n$divider.end\n"

# HEADER, RUNS AND MEASUREMENTS

test sim-3.1 {the header loads the combined models at the corner's process with the options} -body {
    set header [sim::header ss]
    list [regexp {combined/sky130.lib.spice ss} $header] [regexp {\.option gmin=1e-15} $header] [regexp {\.temp 25} $header]
} -result {1 1 1}

test sim-3.2 {a deck without one thread is refused} -body {
    sim::run "[sim::header tt]\n.end\n" [file join $scratch one_thread]
} -returnCodes error -match glob -result {*num_threads=1*}

test sim-3.3 {a measure that ngspice could not make fails the read} -body {
    sim::measures "tpd = 1.5e-07\nfoo = failed\n" {tpd foo}
} -returnCodes error -match glob -result {*foo missing*}

test sim-3.4 {measures are read as numbers} -body {
    dict get [sim::measures "tpd = 1.5e-07\ntr  =  2e-7 targ= 3e-7 trig= 1e-7\n" {tpd tr}] tr
} -result 2e-7

test sim-3.9 {a figure that overflows to inf is not read as a measure} -body {
    dict keys [sim::measures "big = 1e400\nsmall = 1e-400\nplain = 2.5e-06\n"]
} -result {small plain}

test sim-3.5 {a deck that ngspice refuses fails the run with ngspice's own error} -body {
    sim::run "[sim::header tt]\nv1 a 0 0.3\nx1 a 0 nosuchcell\n$control" [file join $scratch refused]
} -returnCodes error -match glob -result {sim: ngspice in * said: Error: unknown subckt: x1 a 0 nosuchcell}

test sim-3.6 {a divider of 1 kohm and 3 kohm from 0.3 V, loaded from an extra file, reads 0.225 V (a calculation)} -body {
    set output [sim::run $sourcing [file join $scratch divider] 120 [dict create divider.cir $circuit]]
    expr {abs([dict get [sim::measures $output {vb}] vb] - 0.225) < 1e-9}
} -result 1

test sim-3.7 {without ngspice on PATH the run fails before it starts} -setup {
    set saved $env(PATH)
    set env(PATH) [join [lmap folder [split $saved :] {
        if {[file executable [file join $folder ngspice]]} continue
        set folder
    }] :]
} -body {
    sim::run "[sim::header tt]\n$divider$control" [file join $scratch no_ngspice]
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -result {sim: no ngspice on PATH}

test sim-3.8 {a run stopped by its guard time fails} -body {
    sim::run "[sim::header tt]\n$divider$control" [file join $scratch stopped] 1
} -returnCodes error -match glob -result {sim: ngspice in * was stopped after 1 s}

# OPTIONS CHECK

test sim-4.1 {the header's own output passes the options check} -body {
    sim::check_options "[sim::header tt]\n$divider" {}
} -result {}

test sim-4.2 {a deck without the options line is refused before ngspice runs} -body {
    set dir [file join $scratch no_options]
    set code [catch {sim::run "* no options\n$divider$control" $dir} message]
    list $code $message [file exists [file join $dir ngspice.out]]
} -match glob -result {1 {*neither the deck nor its files carry '.option gmin=1e-15'*} 0}

test sim-4.3 {a deck with another gmin is refused} -body {
    sim::run "* other gmin\n.option gmin=1e-12\n$divider$control" [file join $scratch other_gmin]
} -returnCodes error -match glob -result {*deck.sp states '.option gmin=1e-12'*}

test sim-4.4 {a deck that states the options and then another gmin is refused} -body {
    sim::run "[sim::header tt]\n.options gmin=1e-16\n$divider$control" [file join $scratch second_gmin]
} -returnCodes error -match glob -result {*states '.option gmin=1e-16'*}

test sim-4.5 {the options with one more setting on the line are refused} -body {
    sim::check_options "* extra\n.option gmin=1e-15 reltol=1e-3\n" {}
} -returnCodes error -match glob -result {*states '.option gmin=1e-15 reltol=1e-3'*}

test sim-4.6 {the header in an extra file passes the options check} -body {
    sim::check_options $sourcing [dict create divider.cir $circuit]
} -result {}

test sim-4.7 {an extra file with another gmin is refused, naming the file} -body {
    sim::check_options $sourcing [dict create divider.cir $circuit other.cir "* other\n.option gmin=1e-12\n"]
} -returnCodes error -match glob -result {sim: other.cir states*}

# NUMBERS

test sim-6.1 {plain decimals are numbers} -body {
    lmap text {0 -1.5 +2e-3 .5 5. 1E+6 1e-300} { sim::is_number $text }
} -result {1 1 1 1 1 1 1}

test sim-6.2 {nan, inf, hexadecimal, blanks, an overflow and a bare exponent are not} -body {
    lmap text {nan NaN -nan inf -Inf Infinity 0x10 0b11 { 1} {1 } 1e400 -1e400 1e {} .} { sim::is_number $text }
} -result {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}

test sim-6.3 {a device width or length of nan or inf fails, a parameter expression passes} -body {
    set results {}
    foreach {width length} {nan 0.15 0.42 inf -inf 0.15} {
        catch {sim::device d1 out a 0 0 nfet_01v8_lvt $width $length} message
        lappend results $message
    }
    lappend results [regexp {W=\{w\} } [sim::device d1 out a 0 0 nfet_01v8_lvt {{w}} 0.15]]
} -result {{sim: device d1 has W nan} {sim: device d1 has L inf} {sim: device d1 has W -inf} 1}

# COMMIT NAME

# a stand-in git on PATH that reports HASH for rev-parse and a clean tree
proc fake_git {hash} {
    set folder [file join $::scratch fakegit]
    file mkdir $folder
    set path [file join $folder git]
    set handle [open $path w]
    puts $handle "#!/bin/sh\ncase \"\$*\" in *rev-parse*) echo $hash ;; *status*) ;; esac"
    close $handle
    file attributes $path -permissions 0755
    return $folder
}

test sim-5.1 {a hash that reads as a number is kept as written} -body {
    set saved $::env(PATH)
    set ::env(PATH) "[fake_git 0818e27]:$saved"
    set name [sim::commit_name $root]
    set ::env(PATH) $saved
    set name
} -result 0818e27

test sim-5.2 {a plain hash is kept as written} -body {
    set saved $::env(PATH)
    set ::env(PATH) "[fake_git 1234567]:$saved"
    set name [sim::commit_name $root]
    set ::env(PATH) $saved
    set name
} -result 1234567

cleanupTests
