# SKY130 RULES

# The slices sit outside areaid.standardc, so the periphery values apply. The deck column tells
# where a value is encoded: M in Magic's sky130A.tech (drc and cifoutput), K in KLayout's sky130A.lydrc.
namespace eval ::pts {
    # name, value in um (areas in um2), deck, meaning
    variable rules_table {
        x.1b        0.005   MK  "manufacturing grid"
        difftap.1   0.15    MK  "diff/tap width"
        difftap.2   0.42    K   "gate width (W) outside areaid.standardc"
        difftap.3   0.27    MK  "diff/tap spacing"
        difftap.8   0.18    MK  "nwell enclosure of p+ diff"
        difftap.9   0.34    MK  "n+ diff spacing to nwell"
        difftap.10  0.18    MK  "nwell enclosure of n+ tap"
        difftap.11  0.13    MK  "p+ tap spacing to nwell"
        nwell.1     0.84    MK  "nwell width"
        nwell.2a    1.27    MK  "nwell spacing (why the nwell reaches both side edges)"
        poly.1a     0.15    MK  "poly width (least gate length L)"
        poly.2      0.21    MK  "poly spacing"
        poly.4      0.075   MK  "poly on field spacing to diff"
        poly.6      0.30    K   "gate spacing to tap"
        poly.7      0.25    MK  "diff extension beyond gate (source/drain length)"
        poly.8      0.13    MK  "poly extension beyond gate (endcap)"
        licon.1     0.17    MK  "licon width and length"
        licon.2     0.17    MK  "licon spacing"
        licon.5a    0.04    MK  "diff enclosure of licon"
        licon.5c    0.06    M   "diff enclosure of licon on one of two opposite sides"
        licon.7     0.12    MK  "tap enclosure of licon on one of two opposite sides"
        licon.8     0.05    MK  "poly enclosure of licon"
        licon.8a    0.08    MK  "poly enclosure of licon on one of two opposite sides"
        licon.9     0.11    M   "poly licon spacing to psdm (M: 0.235 = licon.9 + psd.5a to p+ diff)"
        licon.11    0.055   MK  "diff licon spacing to gate"
        licon.13    0.09    K   "diff/tap licon spacing to npc"
        licon.14    0.19    MK  "poly licon spacing to diff/tap"
        licon.15    0.10    K   "npc enclosure of poly licon (M: NPC grows pc by 0.10)"
        npc.4       0.09    K   "npc spacing to gate"
        nsd.5a      0.125   MK  "nsdm/psdm enclosure of diff and tap (M: implants grow 0.125)"
        psd.5a      0.125   MK  "psdm enclosure of diff"
        nsd.2       0.38    K   "nsdm/psdm spacing, unless merged (K: n/psdm.1)"
        lvtn.2      0.38    K   "lvtn spacing"
        lvtn.3b     0.235   K   "lvtn spacing to pfet source/drain (projection)"
        lvtn.4b     0.18    MK  "lvtn enclosure of gate (M: LVTN grows nfetlvt by 0.18)"
        li.1        0.17    MK  "li1 width"
        li.3        0.17    MK  "li1 spacing"
        li.5        0.08    MK  "li1 enclosure of licon on one of two opposite sides"
        li.6        0.0561  MK  "li1 area (um2)"
        ct.1        0.17    MK  "mcon width and length"
        ct.2        0.19    MK  "mcon spacing"
        m1.1        0.14    MK  "met1 width"
        m1.2        0.14    MK  "met1 spacing"
        m1.4        0.03    MK  "met1 enclosure of mcon"
        m1.5        0.06    MK  "met1 enclosure of mcon on one of two opposite sides"
        m1.6        0.083   MK  "met1 area (um2)"
        via.1a      0.15    MK  "via1 width and length (M: cut 0.15 in a via1 area grown by via.4a)"
        via.2       0.17    MK  "via1 spacing"
        via.4a      0.055   MK  "met1 enclosure of via1"
        via.5a      0.085   MK  "met1 enclosure of via1 on one of two opposite sides"
        m2.1        0.14    MK  "met2 width"
        m2.2        0.14    MK  "met2 spacing"
        m2.4        0.055   MK  "met2 enclosure of via1"
        m2.5        0.085   MK  "met2 enclosure of via1 on one of two opposite sides"
        m2.6        0.0676  MK  "met2 area (um2)"
    }

    variable rules [dict create]
    foreach {name value deck what} $rules_table {
        dict set rules $name $value
    }
    unset name value deck what
}

# LOOKUP AND GRID

proc ::pts::rule {name} {
    variable rules
    if {![dict exists $rules $name]} { error "pts::rule: no rule named '$name' in rules.tcl" }
    return [dict get $rules $name]
}

# round up onto the grid
proc ::pts::ongrid {um} {
    set steps_per_um [expr {round(1.0 / [rule x.1b])}]
    return [expr {ceil($um * $steps_per_um - 1e-6) / double($steps_per_um)}]
}

# round to the nearest grid point
proc ::pts::snap {um} {
    set steps_per_um [expr {round(1.0 / [rule x.1b])}]
    return [expr {round($um * $steps_per_um) / double($steps_per_um)}]
}
