# coshift row template for IHP SG13G2 (Magic Tcl, sourced by flow/layout.tcl
# before cells/CELL/CELL.tcl).  All lengths are integer nanometres.
#
# One table of rule values keyed by the kit's rule names (values from the
# kit's KLayout deck, libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
# and SG13G2_os_layout_rules.pdf; areas in nm^2; ".dig" = the relaxed value inside DigiBnd,
# rule manual section 8.1).  Every other number below is derived from it or
# from the kit row (ROW table), never typed twice.

array set RULE {
    NW.b        620
    NW.b1       1800
    NW.c        310
    NW.c1.dig   310
    NW.d        310
    NW.d1.dig   310
    NW.e        240
    NW.e1.dig   240
    NW.f        240
    Act.b       210
    Gat.a       130
    Gat.a3      450
    Gat.b       180
    Gat.b1      250
    Gat.c       180
    Gat.d       70
    pSD.c       180
    pSD.i1      400
    pSD.j       300
    pSD.j1      400
    TGO.a       270
    TGO.b       270
    TGO.c       340
    TGO.e       860
    Cnt.a       160
    Cnt.b       180
    Cnt.c       70
    Cnt.c.dig   50
    Cnt.d       70
    Cnt.e       140
    Cnt.f       110
    Cnt.g1      90
    M1.a        160
    M1.b        180
    M1.c1       50
    M1.d        90000
    M1.e        220
    V1.a        190
    V1.c        10
    V1.c1       50
    M2.a        200
    M2.b        210
}

# The kit row (sg13g2_stdcell, measured on sg13g2_inv_1 with klayout.db):
# only the edges a neighbour sees when abutting, so our cells abut kit cells.
array set ROW {
    height      3780
    site        480
    rail_hw     220
    vdd_rail_lo 3560
    tie_hw      150
    vdd_tie_lo  3630
    vdd_tie_hi  3930
    tie_psd_hw  180
    nwell_lo    1750
    nwell_ovh   240
    m2_pitch    420
}

# pSD band of the kit cells' PMOS half (x -0.07 .. , y 1.76 .. 3.60: 0.03
# below the VDD tie), so our pSD meets a kit neighbour's without a notch (pSD.b)
set ROW(psd_lo) 1760
set ROW(psd_hi) [expr {$ROW(vdd_tie_lo) - 30}]
set ROW(psd_ovh) 70

# Derived row edges ----------------------------------------------------------
# LV NWell strip under VDD: encloses the VDD tie by NW.e.
set ROW(lv_strip_lo) [expr {$ROW(vdd_tie_lo) - $RULE(NW.e)}]
# 3.3 V NWell band: NW.f above the VSS substrate tie, NW.b1 below the LV strip
# (and so below the flipped row above, whose NWell reaches down to the same y).
set ROW(hv_nw_lo) [expr {$ROW(tie_hw) + $RULE(NW.f)}]
set ROW(hv_nw_hi) [expr {$ROW(lv_strip_lo) - $RULE(NW.b1)}]
# HV P+ Activ band inside it (NW.c1 inside DigiBnd) and HV N+ Activ band above
# it (NW.d1 inside DigiBnd from the HV NWell and from the LV strip).
set ROW(hv_p_lo) [expr {$ROW(hv_nw_lo) + $RULE(NW.c1.dig)}]
set ROW(hv_p_hi) [expr {$ROW(hv_nw_hi) - $RULE(NW.c1.dig)}]
set ROW(hv_n_lo) [expr {$ROW(hv_nw_hi) + $RULE(NW.d1.dig)}]
set ROW(hv_n_hi) [expr {$ROW(lv_strip_lo) - $RULE(NW.d1.dig)}]
# Horizontal keep-out of the HV NWell from a neighbour's LV NWell, which
# reaches nwell_ovh into our cell: NW.b1.
set ROW(hv_nw_side) [expr {$ROW(nwell_ovh) + $RULE(NW.b1)}]
# HV Activ keep-out from the cell's left/right edge: its ThickGateOx (TGO.a)
# plus half of TGO.e, so two HV cells abutted back to back (one mirrored)
# keep TGO.e between their ThickGateOx.  (The kit deck checks only TGO.f.)
set ROW(hv_act_side) [expr {$RULE(TGO.a) + ($RULE(TGO.e) + 1) / 2}]
# VDDH: Metal2 track on the 0.42 um M2 grid at 2 pitches, M2 tracks 1 and 3
# (0.42, 1.26) stay free for the router.
set ROW(vddh_y)  [expr {2 * $ROW(m2_pitch)}]
set ROW(vddh_hw) 110

# Via1 landing half-sizes: V1.a/2 + V1.c, V1.a/2 + V1.c1
set V1E  [expr {$RULE(V1.a) / 2 + $RULE(V1.c)}]
set V1E1 [expr {$RULE(V1.a) / 2 + $RULE(V1.c1)}]

# Drawing helpers ------------------------------------------------------------
proc cs_um {v} { return "[expr {$v / 1000.0}]um" }

# Paint `type` on the box x0,y0 - x1,y1 (nm).
proc cs_box {type x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} { error "cs_box $type: empty box $x0 $y0 $x1 $y1" }
    box [cs_um $x0] [cs_um $y0] [cs_um $x1] [cs_um $y1]
    paint $type
}

# One contact cut (Cnt.a square) of contact type `type`, centred on cx,cy.
proc cs_cut {type cx cy} {
    global RULE
    set h [expr {$RULE(Cnt.a) / 2}]
    cs_box $type [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
}

# One Via1 (V1.a square) centred on cx,cy with its Metal1 (and Metal2)
# landing: V1.c on every side, V1.c1 on the two sides named by `long` (x or y).
# Magic's via1 type is drawn V1.a plus its 5 nm cut border per side (cifout
# "squares-grid 5 190 220"), so the GDS cut is exactly V1.a.
proc cs_via1 {cx cy {long x} {m2 1}} {
    global RULE
    set h [expr {$RULE(V1.a) / 2}]
    set ex [expr {$h + ($long eq "x" ? $RULE(V1.c1) : $RULE(V1.c))}]
    set ey [expr {$h + ($long eq "y" ? $RULE(V1.c1) : $RULE(V1.c))}]
    cs_box metal1 [expr {$cx - $ex}] [expr {$cy - $ey}] [expr {$cx + $ex}] [expr {$cy + $ey}]
    if {$m2} {
        cs_box metal2 [expr {$cx - $ex}] [expr {$cy - $ey}] [expr {$cx + $ex}] [expr {$cy + $ey}]
    }
    set b [expr {$h + 5}]
    cs_box via1 [expr {$cx - $b}] [expr {$cy - $b}] [expr {$cx + $b}] [expr {$cy + $b}]
}

# Layers Magic only generates (implants): boxes recorded here, written by
# flow/layout.tcl to CELL.post and added to the GDS by flow/layout.py.
set CS_POST {}
proc cs_implant {layer datatype x0 y0 x1 y1} {
    global CS_POST
    lappend CS_POST [list $layer $datatype $x0 $y0 $x1 $y1]
}

# Label the box as a port: name, Magic layer, port index, use, direction.
proc cs_pin {name layer idx use dir x0 y0 x1 y1} {
    box [cs_um $x0] [cs_um $y0] [cs_um $x1] [cs_um $y1]
    label $name c $layer
    port make $idx
    port use $use
    port class $dir
}

# The row frame of a cell `width` nm wide (a multiple of the site):
#   VSS/VDD Metal1 rails, substrate tie under VSS and NWell tie under VDD
#   (one contact per site, on the site centre, as the kit cells tie), the LV
#   NWell strip around the VDD tie, the VDDH Metal2 track, prBoundary.
# Tap policy: every cell carries its own ties under the rails, like the kit
# cells; a cell with a 3.3 V NWell adds its own VDDH NWell tie (hvntap) in it.
proc cs_row {width} {
    global ROW RULE
    if {$width % $ROW(site)} { error "cell width $width is not a multiple of the $ROW(site) nm site" }
    set H $ROW(height)
    set rw $ROW(rail_hw)
    set tw $ROW(tie_hw)
    # Rails
    cs_box metal1 0 -$rw $width $rw
    cs_box metal1 0 $ROW(vdd_rail_lo) $width [expr {$H + $rw}]
    # Substrate tie under VSS, NWell tie under VDD
    cs_box psd 0 -$tw $width $tw
    cs_box nsd 0 $ROW(vdd_tie_lo) $width $ROW(vdd_tie_hi)
    set ycv [expr {($ROW(vdd_tie_lo) + $ROW(vdd_tie_hi)) / 2}]
    for {set x [expr {$ROW(site) / 2}]} {$x < $width} {incr x $ROW(site)} {
        cs_cut psc $x 0
        cs_cut nsc $x $ycv
    }
    # LV NWell strip: NW.e around the VDD tie, kit overhang at both sides
    set o $ROW(nwell_ovh)
    cs_box nwell -$o $ROW(lv_strip_lo) [expr {$width + $o}] [expr {$ROW(vdd_tie_hi) + $RULE(NW.e)}]
    # VDDH track, full width so abutting cells share it
    cs_box metal2 0 [expr {$ROW(vddh_y) - $ROW(vddh_hw)}] $width [expr {$ROW(vddh_y) + $ROW(vddh_hw)}]
    # DigiBnd (GDS 16/0, Magic `digisub`) over the cell box: the marker of
    # digital standard cells, inside which the kit relaxes NW.c1/d1/e1/f1 and
    # Cnt.c (rule manual 8.1).  In extraction Magic makes the p-substrate under
    # it the cell's own node, which the VSS tie joins to VSS.
    cs_box digisub 0 0 $width $H
    # Cell boundary: flow/layout.tcl sets Magic's FIXED_BBOX (written as
    # prBoundary 189/4) from this box after the cell is drawn.
    set ROW(width) $width
}

# The cell's ports, in its definition's order (cells/CELL/CELL.json; flow/layout.py
# passes its pins as COSHIFT_PORTS, "NAME:DIRECTION:SUPPLY" each): a signal pin
# on the Metal1 rectangle the cell gives in `rects` (a dict pin -> x0 y0 x1 y1),
# a power pin on the row's rail (vddl) or VDDH track (vddh) of its supply, the
# ground pin on the VSS rail.  A signal pin without a rectangle, or a rectangle
# for no pin of the definition, is an error.
proc cs_pins {rects} {
    global env ROW
    set w $ROW(width)
    set rw $ROW(rail_hw)
    set idx 0
    foreach entry $env(COSHIFT_PORTS) {
        lassign [split $entry :] name dir supply
        incr idx
        switch -- $dir {
            input - output {
                if {![dict exists $rects $name]} { error "cs_pins: no rectangle for signal pin $name" }
                cs_pin $name metal1 $idx signal $dir {*}[dict get $rects $name]
                dict unset rects $name
            }
            power {
                switch -- $supply {
                    vddl { cs_pin $name metal1 $idx power inout 0 $ROW(vdd_rail_lo) $w [expr {$ROW(height) + $rw}] }
                    vddh { cs_pin $name metal2 $idx power inout 0 [expr {$ROW(vddh_y) - $ROW(vddh_hw)}] $w [expr {$ROW(vddh_y) + $ROW(vddh_hw)}] }
                    default { error "cs_pins: power pin $name on unknown supply '$supply'" }
                }
            }
            ground { cs_pin $name metal1 $idx ground inout 0 -$rw $w $rw }
            default { error "cs_pins: pin $name has unknown direction '$dir'" }
        }
    }
    if {[dict size $rects]} { error "cs_pins: [dict keys $rects] not signal pins of the definition" }
}

# An internal net's name (a plain label, not a port) on Metal1 at x,y, for
# readable extraction and LVS reports.
proc cs_netlabel {name x y} {
    box [cs_um $x] [cs_um $y] [cs_um $x] [cs_um $y]
    label $name c metal1
}

# The 1.2 V input inverter every up-shifter starts with, in the column at the
# cell's left edge: MN (W 0.64) above the VSS tie, MP (W 0.96) in the row's LV
# NWell, one lv gate (the input) between a source and a drain contact column.
# Sources strap to the rails; the drain strap is the inverted input.  Sets in
# the caller: xs xg xd (source, gate, drain centres), lv_a0 lv_a1 (Activ x),
# mni_y0 mni_y1 mpi_y0 mpi_y1 (NMOS/PMOS Activ y), mni_cy mpi_cy (contact
# rows), lv_nw_hi (the LV NWell's right edge), vss_strap_hi (top of the
# source's VSS strap); the input's poly pad at a_pc_x a_pc_y (its poly from
# a_py0 to a_py1, running right to the gate), a_m1_y0 (bottom of its Metal1,
# which ends at 1.99 um) and a_pin (the pin rectangle).  Where the input goes
# on from there (a Via1 to a Metal2 track, or poly) is the cell's own.
proc cs_lv_inverter {} {
    global RULE ROW
    upvar 1 xs xs xg xg xd xd lv_a0 lv_a0 lv_a1 lv_a1 mni_y0 mni_y0 mni_y1 mni_y1 \
        mpi_y0 mpi_y0 mpi_y1 mpi_y1 mni_cy mni_cy mpi_cy mpi_cy lv_nw_hi lv_nw_hi vss_strap_hi vss_strap_hi \
        a_pc_x a_pc_x a_pc_y a_pc_y a_py0 a_py0 a_py1 a_py1 a_m1_y0 a_m1_y0 a_pin a_pin
    set h [expr {$RULE(Cnt.a) / 2}]
    set Lv $RULE(Gat.a)
    set c1 $RULE(M1.c1)
    set xs [expr {180 + $h}]
    set xg [expr {$xs + $h + $RULE(Cnt.f) + $Lv / 2}]
    set xd [expr {$xg + $Lv / 2 + $RULE(Cnt.f) + $h}]
    set lv_a0 [expr {$xs - $h - $RULE(Cnt.c)}]
    # Activ enclosure of the drain contact in x: Cnt.c inside DigiBnd
    set lv_a1 [expr {$xd + $h + $RULE(Cnt.c.dig)}]
    # MN: its gate keeps pSD.j from the VSS tie's pSD
    set mni_y0 [expr {$ROW(tie_psd_hw) + $RULE(pSD.j)}]
    set mni_y1 [expr {$mni_y0 + 640}]
    cs_box ndiff $lv_a0 $mni_y0 $lv_a1 $mni_y1
    # MP in the LV column NWell (NW.c)
    set lv_nw_hi [expr {$lv_a1 + $RULE(NW.c)}]
    set mpi_y0 [expr {$ROW(nwell_lo) + $RULE(NW.c) + 40}]
    set mpi_y1 [expr {$mpi_y0 + 960}]
    cs_box nwell -$ROW(nwell_ovh) $ROW(nwell_lo) $lv_nw_hi $ROW(lv_strip_lo)
    cs_box pdiff $lv_a0 $mpi_y0 $lv_a1 $mpi_y1
    # pSD band over the LV PMOS to the cell edge, as the kit cells draw it
    cs_implant 14 0 -$ROW(psd_ovh) $ROW(psd_lo) [expr {$lv_a1 + 180}] $ROW(psd_hi)
    # the input gate
    cs_box poly [expr {$xg - $Lv / 2}] [expr {$mni_y0 - $RULE(Gat.c)}] [expr {$xg + $Lv / 2}] [expr {$mpi_y1 + $RULE(Gat.c)}]
    set mni_cy [list [expr {$mni_y0 + $RULE(Cnt.c) + $h}] [expr {$mni_y1 - $RULE(Cnt.c) - $h}]]
    set mpi_cy {2330 2820}
    # one source contact (the lower): the VSS strap stays low and the input's
    # Metal1 reaches below it
    cs_cut ndc $xs [lindex $mni_cy 0]
    foreach cy $mni_cy { cs_cut ndc $xd $cy }
    foreach cy $mpi_cy { cs_cut pdc $xs $cy; cs_cut pdc $xd $cy }
    # source straps to the rails, the drain strap (the inverted input)
    set vss_strap_hi [expr {[lindex $mni_cy 0] + $h + $c1}]
    cs_box metal1 [expr {$xs - $h}] 0 [expr {$xs + $h}] $vss_strap_hi
    cs_box metal1 [expr {$xs - $h}] [expr {[lindex $mpi_cy 0] - $h - $c1}] [expr {$xs + $h}] $ROW(height)
    cs_box metal1 [expr {$xd - $h}] [expr {[lindex $mni_cy 0] - $h - $c1}] [expr {$xd + $h}] [expr {[lindex $mpi_cy 1] + $h + $c1}]
    # the input: poly pad and contact left of the gate; its Metal1 reaches from
    # M1.b above the VSS strap to 1.99 (at most 1.0 um of parallel run beside the
    # drain strap: M1.e); the pin is its plain Metal1 left of the contact (Magic
    # clips a port label at a contact)
    set a_pc_x 410
    set a_pc_y 1600
    set a_py0 [expr {$a_pc_y - $h - $RULE(Cnt.d)}]
    set a_py1 [expr {$a_pc_y + $h + $RULE(Cnt.d)}]
    cs_box poly [expr {$a_pc_x - $h - $RULE(Cnt.d)}] $a_py0 [expr {$xg + $Lv / 2}] $a_py1
    cs_cut pc $a_pc_x $a_pc_y
    set a_m1_y0 [expr {max($vss_strap_hi + $RULE(M1.b), 1990 - 1000)}]
    cs_box metal1 110 $a_m1_y0 510 1990
    set a_pin [list 110 $a_m1_y0 [expr {$a_pc_x - $h}] 1990]
}
