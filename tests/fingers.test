package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set check [file join $root checks fingers.tcl]
source $check
set cases [file join $root tests cases fingers]
set scratch [file join $root build tests fingers]
source [file join $root tests needs.tcl]
needs extracted [concat {*}[lmap cell [::cells::of_stage all] {
    list build/schematic/$cell.spice build/extracted/$cell.spice
}]]

# KIT names a netlist of standard cells among the cases, "" the kit's own under PDK_ROOT
proc check {cell schematic extracted {decisions ""} {kit ""}} {
    set rows {}
    if {$decisions ne ""} { set rows [::fingers::read_decisions [file join $::cases $decisions]] }
    if {$kit ne ""} { set kit [file join $::cases $kit] }
    ::fingers::check_cell $cell [file join $::cases $schematic] [file join $::cases $extracted] $rows $kit
}

# exit status and output of the command line
proc run_check {args} {
    if {[catch {exec tclsh $::check {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { set status crash }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}

# a folder pair for the command line: schematic/CELL.spice and extracted/CELL.spice
proc case_folder {name schematic extracted {cell inv}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder schematic] [file join $folder extracted]
    file copy [file join $::cases $schematic] [file join $folder schematic $cell.spice]
    file copy [file join $::cases $extracted] [file join $folder extracted $cell.spice]
    return $folder
}

# the command line on a case folder of cell hd, with PDK_ROOT set to ROOT or unset when ROOT is empty
proc run_hd {name root} {
    set saved [array get ::env PDK_ROOT]
    if {$root eq ""} { unset -nocomplain ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $root }
    set folder [case_folder $name s_hd.spice e_hd.spice hd]
    try {
        return [run_check -schematic $folder/schematic -extracted $folder/extracted -decisions $::cases/d_rows.tsv hd]
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
}

set nfet "nfet_01v8_lvt gate A Y/VSS body VSS"
set pfet "pfet_01v8 gate A Y/VDD body VDD"

# EQUAL NETLISTS

test fingers-1.1 {m = K against K devices, source and drain in both orders, passes} -body {
    check inv s_inv.spice e_inv.spice
} -result {1 {{fingers: inv: 2 groups, pass}}}

test fingers-1.2 {mult = K alone counts K fingers} -body {
    check inv s_inv_mult.spice e_inv.spice
} -result {1 {{fingers: inv: 2 groups, pass}}}

test fingers-1.3 {the same devices in another order pass} -body {
    check inv s_inv.spice e_inv_reordered.spice
} -result {1 {{fingers: inv: 2 groups, pass}}}

test fingers-1.4 {a card continued on a '+' line is read whole} -body {
    check inv s_inv.spice e_inv_continued.spice
} -result {1 {{fingers: inv: 2 groups, pass}}}

# FINGER COUNTS

test fingers-2.1 {one finger more fails} -body {
    check inv s_inv.spice e_inv_extra.spice
} -result [list 0 [list "fingers: inv: $nfet: schematic 4 x 0.42 um, extracted 5 x 0.42 um"]]

test fingers-2.2 {one finger fewer fails} -body {
    check inv s_inv.spice e_inv_fewer.spice
} -result [list 0 [list "fingers: inv: $nfet: schematic 4 x 0.42 um, extracted 3 x 0.42 um"]]

test fingers-2.3 {K fingers extracted as one device of the total W fail} -body {
    check inv s_inv.spice e_inv_merged.spice
} -result [list 0 [list "fingers: inv: $pfet: schematic 2 x 0.52 um, extracted 1 x 1.04 um"]]

test fingers-2.4 {one gate drawn, K fingers extracted, fails} -body {
    check inv s_inv_one_gate.spice e_inv.spice
} -result [list 0 [list "fingers: inv: $pfet: schematic 1 x 1.04 um, extracted 2 x 0.52 um"]]

# WIDTHS AND LENGTHS

test fingers-3.1 {a finger one grid step wider fails} -body {
    check inv s_inv.spice e_inv_wide.spice
} -result [list 0 [list "fingers: inv: $nfet: schematic 4 x 0.42 um, extracted 3 x 0.42 um + 1 x 0.425 um"]]

test fingers-3.2 {a finger one grid step narrower fails} -body {
    check inv s_inv.spice e_inv_narrow.spice
} -result [list 0 [list "fingers: inv: $nfet: schematic 4 x 0.42 um, extracted 1 x 0.415 um + 3 x 0.42 um"]]

test fingers-3.3 {a finger half a grid step wider passes} -body {
    lindex [check inv s_inv.spice e_inv_half_over.spice] 0
} -result 1

test fingers-3.4 {a finger half a grid step narrower passes} -body {
    lindex [check inv s_inv.spice e_inv_half_under.spice] 0
} -result 1

test fingers-3.5 {a finger just over half a grid step wider fails} -body {
    check inv s_inv.spice e_inv_past_half_over.spice
} -result [list 0 [list "fingers: inv: $nfet: schematic 4 x 0.42 um, extracted 3 x 0.42 um + 1 x 0.4226 um"]]

test fingers-3.6 {a finger just over half a grid step narrower fails} -body {
    check inv s_inv.spice e_inv_past_half_under.spice
} -result [list 0 [list "fingers: inv: $nfet: schematic 4 x 0.42 um, extracted 1 x 0.4174 um + 3 x 0.42 um"]]

test fingers-3.7 {a finger of another L fails and names the lengths} -body {
    check inv s_inv.spice e_inv_long.spice
} -result [list 0 [list "fingers: inv: $nfet: schematic 4 x 0.42 um L 0.15, extracted 3 x 0.42 um L 0.15 + 1 x 0.42 um L 0.16"]]

# DECISIONS

test fingers-4.1 {rows whose built forms the extraction shows pass, a kept 0.62 um nfet among them} -body {
    list [check inv s_inv.spice e_inv.spice d_rows.tsv] [check kept s_kept.spice e_kept.spice d_rows.tsv]
} -result {{1 {{fingers: inv: 2 groups, pass (2 decisions rows)}}} {1 {{fingers: kept: 2 groups, pass (2 decisions rows)}}}}

test fingers-4.2 {a row of more fingers than the extraction fails} -body {
    check inv s_inv.spice e_inv.spice d_inv_k.tsv
} -result [list 0 [list "fingers: inv: M2 $pfet: decisions 3 x 0.52 um, extracted 2 x 0.52 um"]]

test fingers-4.3 {a row of fewer fingers than the extraction fails} -body {
    check inv s_inv.spice e_inv.spice d_inv_k_fewer.tsv
} -result [list 0 [list "fingers: inv: M2 $pfet: decisions 1 x 1.04 um, extracted 2 x 0.52 um"]]

test fingers-4.4 {a kept row narrower than the extraction fails} -body {
    check kept s_kept.spice e_kept.spice d_kept_narrow.tsv
} -result [list 0 [list "fingers: kept: M1 nfet_01v8_lvt gate A Y/VSS body VSS: decisions 1 x 0.42 um, extracted 1 x 0.62 um"]]

test fingers-4.5 {a kept row wider than the extraction fails} -body {
    check kept s_kept.spice e_kept.spice d_kept_wide.tsv
} -result [list 0 [list "fingers: kept: M1 nfet_01v8_lvt gate A Y/VSS body VSS: decisions 1 x 0.82 um, extracted 1 x 0.62 um"]]

test fingers-4.6 {merged fingers fail against the schematic and against the row} -body {
    check inv s_inv.spice e_inv_merged.spice d_rows.tsv
} -result [list 0 [list "fingers: inv: $pfet: schematic 2 x 0.52 um, extracted 1 x 1.04 um" \
                       "fingers: inv: M2 $pfet: decisions 2 x 0.52 um, extracted 1 x 1.04 um"]]

test fingers-4.7 {a device without a row, in a cell that has rows, fails} -body {
    check inv s_inv.spice e_inv.spice d_inv_no_row.tsv
} -result {0 {{fingers: inv: XM2 has no row in the decisions}}}

test fingers-4.8 {a row of another model fails} -body {
    check inv s_inv.spice e_inv.spice d_inv_type.tsv
} -result {0 {{fingers: inv: M2: the decisions give pfet_01v8_lvt, the schematic pfet_01v8}}}

test fingers-4.9 {a row naming no device of the schematic fails} -body {
    lindex [check inv s_inv.spice e_inv.spice d_inv_no_device.tsv] 0
} -result 0

test fingers-4.10 {a built form that is neither one gate nor K x W is an error} -body {
    check inv s_inv.spice e_inv.spice d_garbled_form.tsv
} -returnCodes error -match glob -result "*line 3: built form 'four fingers' is neither*"

test fingers-4.11 {a built_um that is not K x W is an error} -body {
    check inv s_inv.spice e_inv.spice d_garbled_total.tsv
} -returnCodes error -match glob -result "*line 3: 4 x 0.42 um is not built_um = 1.86 um"

test fingers-4.12 {a row short of fields is an error} -body {
    check inv s_inv.spice e_inv.spice d_garbled_fields.tsv
} -returnCodes error -match glob -result "*line 3: 4 fields, the header has 13"

test fingers-4.13 {a missing decisions file is an error} -body {
    check inv s_inv.spice e_inv.spice d_none.tsv
} -returnCodes error -match glob -result "cannot read *d_none.tsv"

# MISSING AND GARBLED NETLISTS

test fingers-5.1 {a missing netlist is an error} -body {
    check inv s_inv.spice e_none.spice
} -returnCodes error -match glob -result "cannot read *e_none.spice"

test fingers-5.2 {a device without W is an error} -body {
    check inv s_inv.spice e_inv_no_w.spice
} -returnCodes error -match glob -result "*line 8: X5 has no W"

test fingers-5.3 {a word for a width is an error} -body {
    check inv s_inv.spice e_inv_word.spice
} -returnCodes error -match glob -result "*line 5: X2 W = 'wide' is not a length in um"

test fingers-5.4 {a kit device that is no known MOSFET is an error} -body {
    check inv s_inv.spice e_inv_model.spice
} -returnCodes error -match glob -result "*X6: unknown model sky130_fd_pr__res_xhigh_po_0p35"

test fingers-5.5 {a card the check does not read is an error} -body {
    check inv s_inv.spice e_inv_unparsed.spice
} -returnCodes error -match glob -result "*line 9: unparsed line: R0 Y VSS 100"

test fingers-5.6 {fingers drawn with nf are an error} -body {
    check inv s_inv_nf.spice e_inv.spice
} -returnCodes error -match glob -result "*XM2 has nf = 2; *"

test fingers-5.7 {m and mult that differ are an error} -body {
    check inv s_inv_m_mult.spice e_inv.spice
} -returnCodes error -match glob -result "*XM1 has m = 2 and mult = 4, which differ"

test fingers-5.8 {a netlist without the cell's subcircuit is an error} -body {
    check kept s_inv.spice e_kept.spice
} -returnCodes error -result "no .subckt kept"

# INNER NETS AND SUBCIRCUIT CALLS

test fingers-6.1 {an inner net is matched by its devices whatever its name} -body {
    check stack s_stack.spice e_stack.spice
} -result {1 {{fingers: stack: 4 groups, pass}}}

test fingers-6.2 {a finger on a matched inner net is compared} -body {
    check stack s_stack.spice e_stack_wide.spice
} -result {0 {{fingers: stack: nfet_01v8_lvt gate B VSS/mid body VSS: schematic 2 x 0.42 um, extracted 1 x 0.42 um + 1 x 0.84 um}}}

test fingers-6.3 {inner nets that no signature tells apart are refused} -body {
    check twin s_twin.spice e_twin.spice
} -returnCodes error -result "inner nets that no unique signature matches: schematic mid1, mid2; extraction a_1#, a_2#"

test fingers-6.4 {subcircuit calls are flattened and said so} -body {
    check pair s_pair.spice e_pair.spice
} -result {1 {{fingers: pair: 4 groups, pass (2 subcircuit calls of the schematic flattened)}}}

test fingers-6.5 {a finger missing in one called slice fails} -body {
    check pair s_pair.spice e_pair_short.spice
} -result {0 {{fingers: pair: nfet_01v8_lvt gate A1 Y1/VSS body VSS: schematic 2 x 0.42 um, extracted 1 x 0.42 um}}}

# COMMAND LINE

test fingers-7.1 {a pass exits 0} -body {
    set folder [case_folder pass s_inv.spice e_inv.spice]
    run_check -schematic $folder/schematic -extracted $folder/extracted -decisions $cases/d_rows.tsv inv
} -result {0 {fingers: inv: 2 groups, pass (2 decisions rows)}}

test fingers-7.2 {a difference exits 1} -body {
    set folder [case_folder merged s_inv.spice e_inv_merged.spice]
    lindex [run_check -schematic $folder/schematic -extracted $folder/extracted -decisions $cases/d_rows.tsv inv] 0
} -result 1

test fingers-7.3 {a missing netlist exits 1 and names it} -body {
    set folder [case_folder missing s_inv.spice e_inv.spice]
    file delete [file join $folder extracted inv.spice]
    run_check -schematic $folder/schematic -extracted $folder/extracted -decisions $cases/d_rows.tsv inv
} -match glob -result {1 {fingers: inv: cannot read */missing/extracted/inv.spice}}

test fingers-7.4 {missing decisions exit 1} -body {
    set folder [case_folder pass s_inv.spice e_inv.spice]
    run_check -schematic $folder/schematic -extracted $folder/extracted -decisions $cases/d_none.tsv inv
} -match glob -result {1 {fingers: inv: cannot read *d_none.tsv}}

test fingers-7.5 {no cell exits 1} -body {
    lindex [run_check] 0
} -result 1

test fingers-7.6 {a pass and a difference together exit 1} -body {
    set folder [case_folder mixed s_inv.spice e_inv_merged.spice]
    file copy [file join $cases s_kept.spice] [file join $folder schematic kept.spice]
    file copy [file join $cases e_kept.spice] [file join $folder extracted kept.spice]
    run_check -schematic $folder/schematic -extracted $folder/extracted -decisions $cases/d_rows.tsv kept inv
} -result [list 1 [join [list "fingers: kept: 2 groups, pass (2 decisions rows)" \
                              "fingers: inv: $pfet: schematic 2 x 0.52 um, extracted 1 x 1.04 um" \
                              "fingers: inv: M2 $pfet: decisions 2 x 0.52 um, extracted 1 x 1.04 um"] \n]]

# KIT STANDARD CELLS

set hvt "pfet_01v8_hvt gate mid Y/VDD body VDD"

test fingers-9.1 {kit cells are read at their 1e-6 scale, with the kit cells they call, and flattened} -body {
    check kit s_kit.spice e_kit.spice "" k_cells.spice
} -result {1 {{fingers: kit: 6 groups, pass (4 subcircuit calls of the schematic flattened, 4 of them kit standard cells)}}}

test fingers-9.2 {an extracted finger a factor 1e6 off the kit's size fails} -body {
    check kit s_kit.spice e_kit_unscaled.spice "" k_cells.spice
} -result [list 0 [list "fingers: kit: $hvt: schematic 1 x 1.26 um, extracted 1 x 1.26e+06 um"]]

test fingers-9.3 {a called cell missing from the kit's netlist is an error} -body {
    check kit s_kit_missing.spice e_kit.spice "" k_cells.spice
} -returnCodes error -match glob -result "*s_kit_missing.spice line 4: x2: 'sky130_fd_sc_hd__test_inv_2' is neither a subcircuit of this file nor a cell of *k_cells.spice"

test fingers-9.4 {a kit netlist that cannot be read is an error} -body {
    check kit s_kit.spice e_kit.spice "" k_none.spice
} -returnCodes error -match glob -result "*s_kit.spice line 3: x1: 'sky130_fd_sc_hd__test_buf' is a kit standard cell, and the kit's netlist cannot be read: cannot read *k_none.spice"

test fingers-9.5 {a garbled size in the kit's netlist is an error} -body {
    check kit s_kit.spice e_kit.spice "" k_garbled.spice
} -returnCodes error -match glob -result "*k_garbled.spice line 5: X0 W = '42o000u' is not a length in the kit's form (650000u for 0.65 um)"

test fingers-9.6 {a size in the kit's netlist without its scale suffix is an error} -body {
    check kit s_kit.spice e_kit.spice "" k_plain.spice
} -returnCodes error -match glob -result "*k_plain.spice line 5: X0 W = '0.42' is not a length in the kit's form (650000u for 0.65 um)"

test fingers-9.7 {an extraction that calls kit cells it does not define is an error} -body {
    check kit s_kit.spice e_kit_call.spice "" k_cells.spice
} -returnCodes error -match glob -result "*e_kit_call.spice line 3: X1: 'sky130_fd_sc_hd__test_buf' is neither a kit device nor a subcircuit of this file"

test fingers-9.8 {sky130_fd_sc_hd__inv_1 is read from the kit under PDK_ROOT} -body {
    check hd s_hd.spice e_hd.spice
} -result {1 {{fingers: hd: 4 groups, pass (2 subcircuit calls of the schematic flattened, 2 of them kit standard cells)}}}

test fingers-9.9 {-kit names the kit's netlist on the command line} -body {
    set folder [case_folder kit s_kit.spice e_kit.spice kit]
    run_check -schematic $folder/schematic -extracted $folder/extracted -decisions $cases/d_rows.tsv -kit $cases/k_cells.spice kit
} -result {0 {fingers: kit: 6 groups, pass (4 subcircuit calls of the schematic flattened, 4 of them kit standard cells)}}

test fingers-9.10 {PDK_ROOT unset exits 1 and says so} -body {
    run_hd pdk_unset ""
} -result {1 {fingers: hd: build/tests/fingers/pdk_unset/schematic/hd.spice line 3: x1: 'sky130_fd_sc_hd__inv_1' is a kit standard cell, and the kit's netlist cannot be read: PDK_ROOT is not set}}

test fingers-9.11 {PDK_ROOT without the kit exits 1 and names the file it looked for} -body {
    run_hd pdk_wrong [file join $scratch no_pdk]
} -result {1 {fingers: hd: build/tests/fingers/pdk_wrong/schematic/hd.spice line 3: x1: 'sky130_fd_sc_hd__inv_1' is a kit standard cell, and the kit's netlist cannot be read: cannot read build/tests/fingers/no_pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}}

test fingers-9.12 {PDK_ROOT set passes the same folder} -body {
    run_hd pdk_set $env(PDK_ROOT)
} -result {0 {fingers: hd: 4 groups, pass (2 subcircuit calls of the schematic flattened, 2 of them kit standard cells)}}

# THE BUILT CELLS

test fingers-8.1 {every built cell with a schematic passes against its schematic and the decisions} -body {
    lassign [run_check -all] status output
    set cells [lmap cell [::cells::of_stage all] { expr {[file exists [file join $root xschem $cell.sch]] ? $cell : [continue]} }]
    set lines [split $output \n]
    set bad [lsearch -all -inline -not -regexp $lines {^fingers: \S+: \d+ groups, pass( \(.*\))?$}]
    list $status [expr {[llength $lines] == [llength $cells]}] [expr {[llength $cells] >= 6}] $bad
} -result {0 1 1 {}}

cleanupTests
