package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root magic lib nand.tcl]

set ports {A EN Y VDD VSS}
set upper {pin A  nmos {model nfet_01v8_lvt K 1 W 3.36 L 0.15} pmos {model pfet_01v8 K 1 W 1.04 L 0.15}}
set lower {pin EN nmos {model nfet_01v8_lvt K 2 W 3.36 L 0.15} pmos {model pfet_01v8 K 1 W 0.42 L 0.15}}

proc with {input path value} {
    dict set input {*}$path $value
    return $input
}

# PLAN OF THE BUILT CELL

test plan-width "the slice is six pitches wide" -body {
    dict get [::pts::nand::plan $upper $lower $ports] width
} -result 2.76

test plan-pins "EN over column 0, Y over column 2, A over column 4" -body {
    dict get [::pts::nand::plan $upper $lower $ports] pins
} -result {EN 0.46 Y 1.38 A 2.3}

test plan-swapped "pins follow their devices when the inputs trade roles" -body {
    dict get [::pts::nand::plan [with $upper pin EN] [with $lower pin A] $ports] pins
} -result {A 0.46 Y 1.38 EN 2.3}

test plan-index "port indices follow the port order" -body {
    set plan [::pts::nand::plan $upper $lower $ports]
    lmap pin $ports { dict get $plan index $pin }
} -result {1 2 3 4 5}

test plan-join "the inner node's met1 keeps m1.2 from the VSS strap and covers columns 0 and 2" -body {
    set plan [::pts::nand::plan $upper $lower $ports]
    lassign [dict get $plan join] x1 y1 x2 y2
    list [expr {$y1 - $::pts::slice::strap >= [::pts::rule m1.2] - 1e-9}] \
         [expr {$x1 < [dict get $plan column0] && $x2 > [dict get $plan column2]}]
} -result {1 1}

# LIMITS

test nfet-at-limit "an nfet leg of exactly wn_max is drawn" -body {
    set width [expr {$::pts::slice::wn_max}]
    dict exists [::pts::nand::plan [with $upper {nmos W} $width] [with $lower {nmos W} $width] $ports] width
} -result 1

test nfet-past-limit "an nfet leg one grid step over wn_max is refused" -body {
    set width [expr {$::pts::slice::wn_max + 0.005}]
    ::pts::nand::plan [with $upper {nmos W} $width] [with $lower {nmos W} $width] $ports
} -returnCodes error -match glob -result "*over wn_max"

test pfet-past-room-upper "an upper pfet one grid step over the room is refused" -body {
    set width [expr {[dict get [::pts::slice::rows] wp_room] + 0.005}]
    ::pts::nand::plan [with $upper {pmos W} $width] $lower $ports
} -returnCodes error -match glob -result "*upper pfet*over the room*"

test pfet-past-room-lower "a lower pfet one grid step over the room is refused" -body {
    set width [expr {[dict get [::pts::slice::rows] wp_room] + 0.005}]
    ::pts::nand::plan $upper [with $lower {pmos W} $width] $ports
} -returnCodes error -match glob -result "*lower pfet*over the room*"

test pfet-fingers "a pfet of two fingers is refused" -body {
    ::pts::nand::plan [with $upper {pmos K} 2] $lower $ports
} -returnCodes error -match glob -result "*upper pfet has 2 fingers*"

foreach {name upper_legs lower_legs} {lower-one 1 1 lower-three 1 3 upper-two 2 2} {
    test legs-$name "a stack of $lower_legs lower legs under $upper_legs upper is refused" -body {
        ::pts::nand::plan [with $upper {nmos K} $upper_legs] [with $lower {nmos K} $lower_legs] $ports
    } -returnCodes error -match glob -result "*not $lower_legs under $upper_legs"
}

test strip-widths-upper "an upper nfet narrower than the lower is refused" -body {
    ::pts::nand::plan [with $upper {nmos W} 3.0] $lower $ports
} -returnCodes error -match glob -result "*differ in W"

test strip-widths-lower "a lower nfet narrower than the upper is refused" -body {
    ::pts::nand::plan $upper [with $lower {nmos W} 3.0] $ports
} -returnCodes error -match glob -result "*differ in W"

test strip-models "nfets of two models on one strip are refused" -body {
    ::pts::nand::plan $upper [with $lower {nmos model} nfet_01v8] $ports
} -returnCodes error -match glob -result "*differ in model"

# GARBLED INPUT

test missing-pmos "an input without a pfet is refused" -body {
    ::pts::nand::plan [dict remove $upper pmos] $lower $ports
} -returnCodes error -match glob -result "*upper input has no pmos"

test missing-width "a device without W is refused" -body {
    ::pts::nand::plan $upper [dict replace $lower nmos [dict remove [dict get $lower nmos] W]] $ports
} -returnCodes error -match glob -result "*lower nmos has no W"

test unknown-pin "a pin outside the ports is refused" -body {
    ::pts::nand::plan [with $upper pin B] $lower $ports
} -returnCodes error -match glob -result "*pin B is not among the ports*"

test same-pin "both inputs on one pin are refused" -body {
    ::pts::nand::plan $upper [with $lower pin A] $ports
} -returnCodes error -match glob -result "*both inputs are pin A"

test no-output "ports without Y are refused" -body {
    ::pts::nand::plan $upper $lower {A EN Z VDD VSS}
} -returnCodes error -match glob -result "*no port Y*"

cleanupTests
