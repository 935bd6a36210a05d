# Slice conventions

Every cell of the library is a slice, a block of one height H whose devices sit on one finger pitch P. Each number below is in um, with the kit rule it comes from. Rule values are those of `magic/lib/rules.tcl`, which uses the SKY130 rule manual's names and the values encoded in `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` and `$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc`. The slices sit outside areaid.standardc, so the periphery values apply and a gate is at least 0.42 um wide (difftap.2). `magic/lib/slice.tcl` derives every edge below from those rules and stops with an error when a stated number falls short.

The device pair, the finger widths and the standard inverter's size come from the COC study and are given in its report, `results/coc.md`.

## Stated numbers

| name | value | from |
|---|---|---|
| P | 0.46 um | finger pitch, contact column to contact column; see "Finger pitch P" |
| H | 6.90 um | slice height, 15 P; see "Slice height H" |
| strap | 0.48 um | met1 VDD and VSS strap width; at least 0.38 um (ptap licon row top 0.35 um + m1.4 0.03 um) |
| wn_max | 3.36 um | widest unsplit nfet of the release (pts_inv_std, nfet_01v8_lvt) |
| wp_max | 1.50 um | widest unsplit pfet the slice must hold; it holds 1.625 um |

## Finger pitch P

P = 0.46 um is the larger of two least values:

- The contacted poly pitch for L = 0.15 um is L + 2 × licon.11 (0.055 um) + licon.1 (0.17 um) = 0.43 um. At 0.46 um a licon sits 0.07 um from each gate.
- The first contact column sits at x = P. Its diffusion reaches licon.1 / 2 + licon.5c = 0.085 + 0.06 = 0.145 um to the left, so the diffusion edge is P − 0.145 um from the side edge. Magic grows nsdm and psdm 0.125 um past it (nsd.5a), and for the implants of two abutting slices to keep nsd.2 (0.38 um) apart, each must stay 0.19 um inside its edge. P − 0.145 ≥ 0.125 + 0.19 gives P ≥ 0.46 um.

The same pitch leaves 0.29 um between li1 columns 0.17 um wide (li.3: 0.17 um), 0.31 um of poly space between gates 0.15 um long (poly.2: 0.21 um) and 0.23 um between met1 pins 0.23 um wide (m1.2: 0.14 um). The diffusion reaches 0.30 um past an outer gate (poly.7: 0.25 um). Contact columns lie on the li1 track grid x = i P.

## Slice height H

y is measured from the slice's bottom edge. Devices hang on the poly contact row, so an nfet's diffusion top is at 4.01 um and a pfet's diffusion bottom at 4.625 um, whatever their widths.

| edge | y (um) | from |
|---|---|---|
| VSS strap | 0 to 0.48 | strap |
| ptap: psd, one row of licons, li1 rail | 0.18 to 0.35 | mirror of the ntap; height licon.1 (0.17 um), tap enclosure licon.7 (0.12 um) along the row |
| nfet diffusion, W_N = 3.36 um | 0.65 to 4.01 | ptap top + poly.6 (0.30 um, gate to tap; above difftap.3, 0.27 um) + wn_max |
| poly contact row (licon on poly) | 4.22 to 4.39 | greatest of: nfet source li1 top 4.05 (licon 0.04 um inside the diffusion, li.5 0.08 um past it) + li.3 0.17 um = 4.22; diffusion + licon.14 0.19 um = 4.20; gate + licon.15 0.10 um + npc.4 0.09 um = 4.20 |
| nwell bottom | 4.445 | pfet diffusion − difftap.8 (0.18 um); 0.435 um above the nfet (difftap.9: 0.34 um) |
| pfet diffusion bottom | 4.625 | row top + licon.9 + psd.5a (0.11 + 0.125 um) |
| pfet diffusion top, at most | 6.25 | ntap bottom − poly.6 (0.30 um) |
| ntap: nsd, one row of licons, li1 rail | 6.55 to 6.72 | H − difftap.10 (0.18 um of nwell above it, inside the slice) |
| VDD strap | 6.42 to 6.90 | H − strap |

The least H that holds wn_max and wp_max is 6.775 um. H = 6.90 um = 15 P leaves 1.625 um for an unsplit pfet. The widest unsplit pair of the release, a 3.36 um nfet_01v8_lvt with a 1.04 um pfet_01v8, fits, and so does any pfet up to 1.625 um. The nwell runs from 4.445 um to H.

## Width and columns

A slice whose widest device has K fingers is (K + 2) P wide. Its contact columns i = 0 … K sit at x = (i + 1) P, with one free pitch at each side edge. pts_inv_std (K = 1) is 3 P = 1.38 um wide, so its area is 1.38 × 6.90 = 9.522 um².

## Devices

A device of K fingers (K ≥ 1) is one diffusion strip W tall with K + 1 contact columns, and gate i lies midway between columns i and i + 1. K = 1 is the unsplit device and K > 1 the split one, both drawn by `pts::paint_mos` in `magic/lib/paint.tcl`. Each column holds licons from 0.04 um (licon.5a) inside the diffusion's top to 0.04 um inside its bottom, under an li1 strip reaching 0.08 um (li.5) past them. Gates end in poly.8 endcaps (0.13 um).

- nfet_01v8_lvt is drawn as ndiff with an nmoslvt channel and pfet_01v8 as pdiff with a pmos channel. The diffusion contacts are ndc and pdc, the poly contact is pc, and the taps are psd and nsd.
- Magic writes the implants from the types. It puts nsdm and psdm 0.125 um around diffusion and tap (nsd.5a, psd.5a), lvtn 0.18 um around each nmoslvt channel (lvtn.4b) and npc 0.10 um around each poly licon (licon.15).
- Even columns are sources. An nfet's run down in li1 to the VSS rail and a pfet's up to the VDD rail. Odd columns are drains, joined by one li1 bar in the poly contact row from the first drain column to the last.
- Every gate runs in poly to one poly bar in the contact row (licon.8, 0.05 um around the licon row), which ends in the poly contact over column 0. No li1 crosses column 0 in that row.
- Magic extracts one device per finger. Schematics draw K fingers as K devices or with `m = K`, never with `nf`, because ngspice evaluates `nf` differently.

## Power and wells

- VDD and VSS are met1 straps 0.48 um wide along the top and bottom edges, from side edge to side edge, so abutting slices continue them. Each has an mcon row (ct.1 0.17 um, ct.2 0.19 um) on its tap's li1 rail, inset ct.2 / 2 = 0.095 um from each side edge so that the rows of abutting slices keep ct.2.
- Wells are tied inside each slice, by a ptap under VSS and an ntap in the nwell under VDD. Tap strips stop 0.315 um from each side edge, like the diffusions (see "Finger pitch P").
- The nwell reaches both side edges, so abutting slices merge their wells. Otherwise nwell.2a would need 1.27 um between them.

## Pins

Pins are labelled on met1 in the top cell, as Magic ports in the order A Y VDD VSS. Inner routing uses li1, met1 and met2.

| pin | layer | x (um) | shape (um) |
|---|---|---|---|
| A | met1 | P = 0.46, over the poly contact (column 0) | strip 0.23 wide (ct.1 + 2 × m1.4), 3 P = 1.38 long, y 3.615 to 4.995, one mcon in the contact row |
| Y | met1 | 2 P = 0.92, over the first drain column | as A |
| VDD | met1 | 0 to the slice width | strap, y 6.42 to 6.90 |
| VSS | met1 | 0 to the slice width | strap, y 0 to 0.48 |

## LEF

`lef write` gives MACRO CELL with CLASS BLOCK, ORIGIN 0 0 and SIZE (K + 2) P BY H from the cell's FIXED_BBOX (pts_inv_std: 1.38 BY 6.90). Its pins are A (INPUT, SIGNAL), Y (OUTPUT, SIGNAL), VDD (INOUT, POWER) and VSS (INOUT, GROUND), and li1 and met1 that no pin covers are written as OBS. `signoff` judges the LEF with `row = false`, as a block with its wells tied inside.

## Abutment array

`pts_inv_std_x2` is the listed abutment array of the plan (section 4). It places two pts_inv_std slices side by side, 2 × 1.38 = 2.76 um wide and 19.044 um² in area, and is one cell of the core stage with every view. `magic/cells/pts_inv_std_x2.tcl` places build/mag/pts_inv_std.mag twice (the GDS holds two references to it) and labels the array's ports on met1 in its top cell.

| port | from |
|---|---|
| A0, A1 | pin A of slice 0 and slice 1 |
| Y0, Y1 | pin Y of slice 0 and slice 1 (Y0 = !A0, Y1 = !A1) |
| VDD, VSS | one label each, spanning 0 to 2.76 um, since the straps run on across the shared edge |

signoff's abutment check covers row cells only. As a listed cell the array takes drc, lvs, pex, lef, original, logic, liberty, arcs and rebuilt in every run, so DRC judges the shared edge at x = 1.38 um (straps, mcon rows, nwell, taps, implants) and LVS matches the pair's 4 devices.

## Commands

From the project root:

    xschem/netlist.sh pts_inv_std        # build/schematic/pts_inv_std.spice, .subckt pts_inv_std A Y VDD VSS
    magic/build.sh pts_inv_std           # build/mag, build/gds, build/lef/pts_inv_std.*; log build/magic/pts_inv_std.log
    magic/build.sh pts_inv_std_x2        # after pts_inv_std: the abutment array's mag, gds and lef
    xschem/netlist.sh pts_inv_std_x2     # .subckt pts_inv_std_x2 A0 A1 Y0 Y1 VDD VSS, holding .subckt pts_inv_std
    signoff run signoff/pts.toml -D stage=core --only drc,lvs,pex,lef,original -v
    signoff extract signoff/pts.toml pts_inv_std    # build/extracted/pts_inv_std.spice
    tclsh tests/slice.test

`magic/build.sh CELL` runs `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/cells/CELL.tcl` from the project root.
