# lsup_fb_x1: current-mirror up-shifter with a feedback PMOS, 1.2 V (VDD) ->
# 3.3 V (VDDH), reference document LC.FIG5.  Magic Tcl, sourced by
# flow/layout.tcl after template/coshift_template.tcl.  Lengths in nm.
# Circuit (same as cells/lsup_fb_x1/lsup_fb_x1.sch):
#   MP2  lv_pmos AN A VDD W0.96   MN2 lv_nmos AN A VSS W0.64  (L 0.13)
#   MN11 hv_nmos FB A VSS W0.9    MP31 hv_pmos FB X DIO W0.5   (feedback: cuts
#        the diode branch once X is high; no static mirror current at the kit's
#        tt, ss, ff and sf sections, but with A high a static path at fs and in
#        some tt mismatch samples: reports/lsup_fb_x1.md, Held input)
#   MP11 hv_pmos DIO DIO VDDH W0.3 L0.8 (weak diode: DIO sits lower, MP12 mirrors
#        more, and with MP31 off it still leaves MP12 enough leakage to hold MIR)
#   MP12 hv_pmos MIR DIO VDDH W0.5      MN12 hv_nmos MIR AN VSS W0.4
#   MP21 hv_pmos XB MIR VDDH W0.3       MN21 hv_nmos XB MIR VSS W0.45
#   MP22 hv_pmos X XB VDDH W0.5         MN22 hv_nmos X XB VSS W0.45
#   (HV L 0.45 unless given)
#
# Floorplan (x): LV column with the input inverter (its NWell joins the row's
# LV NWell) | NW.b1 gap with MN11 (drain FB over the first PMOS contact) |
# 3.3 V NWell with chain 1  FB-MP31-DIO-MP11-VDDH-MP12-MIR  and chain 2
# XB-MP21-VDDH-MP22-X, then the hvntap | NW.b1 keep-out to the right edge.
# Above chain 1 MN12 (VSS-AN-MIR), above chain 2 MN21/MN22 sharing the
# gate poly of MP21/MP22 (an inverter pair each).  MP11 and MP21 are narrower
# than the 0.5 um PMOS band: their Activ is notched (Gat.d from the poly),
# with every PMOS contact low in the band so none sits at a notch.
# Wiring: A is poly from the input gate to MN11; the lower M1 lane (between
# the PMOS and NMOS rows) carries DIO and XB to their gate contacts; the upper
# lane (above the NMOS row) carries MIR to the MP21/MN21 gate and holds the AN
# contact of MN12; X reaches the MP31 gate on Metal2 (track 5), AN reaches MN12
# on Metal2 (track 6); VSS bus under the VDD rail.

set W_sites 24
set W [expr {$W_sites * $ROW(site)}]
set L  $RULE(Gat.a3)
set Lv $RULE(Gat.a)
set L11 800
set ca $RULE(Cnt.a)
set h  [expr {$ca / 2}]
# Activ enclosure of a contact in x along the width-critical path (Cnt.c inside DigiBnd)
set cc $RULE(Cnt.c.dig)
# contact-to-contact pitch across one HV gate of length l
proc pitch {l} { global RULE; return [expr {$RULE(Cnt.a) + 2 * $RULE(Cnt.f) + $l}] }
set P [pitch $L]

cs_row $W

# ---------------------------------------------------------------- LV column
# the input inverter (template: cs_lv_inverter)
cs_lv_inverter
# A (template: the pad and pin); the pad's poly runs on to the right as MN11's gate.

# ---------------------------------------------------------------- 3.3 V NWell + PMOS chains
set hv_nw_x0 [expr {$lv_nw_hi + $RULE(NW.b1)}]
set p_a0 [expr {$hv_nw_x0 + $RULE(NW.c1.dig)}]
# PMOS Activ: TGO.b from the VSS tie plus TGO.c's 0.34 as margin (the deck
# does not flag Magic's 0.27 ThickGateOx at a gate's Activ edge), 0.5 high;
# the 0.3 um devices use its lower part.  Every contact sits as low as Cnt.c
# allows, inside the narrow part too.
set pa_y0 [expr {$ROW(tie_hw) + $RULE(TGO.b) + $RULE(TGO.c)}]
set pa_y1 [expr {$pa_y0 + 500}]
set pcy [expr {$pa_y0 + $RULE(Cnt.c) + $h}]
set gtop [expr {$pa_y1 + $RULE(Gat.c)}]
set gbot [expr {$pa_y0 - $RULE(Gat.c)}]
proc gbox {x l y0 y1} { cs_box poly [expr {$x - $l / 2}] $y0 [expr {$x + $l / 2}] $y1 }

# One PMOS chain: contacts from x0 (centre of the first), gates of lengths
# `ls` and widths `ws` between them.  Returns the contact and gate centres.
# A gate narrower than the band gets Activ only up to its width, widened to
# the band again Gat.d beyond the poly (the notch), so W is the gate's own.
proc pchain {x0 ls ws} {
    global RULE pa_y0 pa_y1 pcy h cc gtop gbot
    set cx [list $x0]
    set gx {}
    foreach l $ls { lappend gx [expr {[lindex $cx end] + [pitch $l] / 2}]; lappend cx [expr {[lindex $cx end] + [pitch $l]}] }
    set a0 [expr {$x0 - $h - $cc}]
    set a1 [expr {[lindex $cx end] + $h + $cc}]
    # full-band Activ except over the narrow gates, then the narrow parts
    set x $a0
    foreach g $gx l $ls w $ws {
        if {$w < $pa_y1 - $pa_y0} {
            set n0 [expr {$g - $l / 2 - $RULE(Gat.d)}]
            set n1 [expr {$g + $l / 2 + $RULE(Gat.d)}]
            if {$n0 > $x} { cs_box hvpdiff $x $pa_y0 $n0 $pa_y1 }
            cs_box hvpdiff $n0 $pa_y0 $n1 [expr {$pa_y0 + $w}]
            set x $n1
        }
    }
    cs_box hvpdiff $x $pa_y0 $a1 $pa_y1
    foreach x $cx { cs_cut hvpdc $x $pcy }
    return [list $cx $gx $a1]
}
set p0 [expr {$p_a0 + $cc + $h}]
lassign [pchain $p0 [list $L $L11 $L] {500 300 500}] pc1 pg1 chain1_a1
lassign $pc1 p_fb p_dio p_vh1 p_mir
lassign $pg1 g31 g11 g12
# chain 2 Act.b after chain 1
set c0 [expr {$chain1_a1 + $RULE(Act.b) + $cc + $h}]
lassign [pchain $c0 [list $L $L] {300 500}] pc2 pg2 p_a1
lassign $pc2 c_xb c_vh2 c_x
lassign $pg2 g21 g22

# Lower lane (gate contacts between the PMOS and NMOS rows), NMOS row
set pc_y [expr {$pa_y1 + $RULE(Cnt.e) + 20 + $h}]
set lane_y0 [expr {$pc_y - $h}]
set lane_y1 [expr {$pc_y + $h}]
set n_y0 [expr {$pa_y1 + $RULE(pSD.i1) + $RULE(pSD.j1)}]
set n2_y1 [expr {$n_y0 + 450}]
set n12_y1 [expr {$n_y0 + 400}]
set n11_y1 [expr {$n_y0 + 900}]
# Upper lane: gate contacts above the NMOS row (Cnt.e from its Activ)
set up_y [expr {$n2_y1 + $RULE(Cnt.e) + $h}]
set top_ext [expr {$h + $RULE(M1.c1)}]
set m1_lo [expr {$pcy - $top_ext}]

# chain 1 gates: MP31 (X) with its contact in the lower lane; MP11 and MP12
# (DIO) joined by a poly bridge in the lower lane, contact on MP11
set gtop_c [expr {$pc_y + $h + $RULE(Cnt.d)}]
gbox $g31 $L $gbot $gtop_c
gbox $g11 $L11 $gbot $gtop_c
gbox $g12 $L $gbot $gtop
cs_box poly [expr {$g11 - $L11 / 2}] $gtop [expr {$g12 + $L / 2}] $gtop_c
cs_cut pc $g31 $pc_y
cs_cut pc $g11 $pc_y
# chain 2 gates run on up as MN21 (MIR, contact in the upper lane) and MN22
# (XB, contact in the lower lane)
gbox $g21 $L $gbot [expr {$up_y + $h + $RULE(Cnt.d)}]
gbox $g22 $L $gbot [expr {$n2_y1 + $RULE(Gat.c)}]
cs_cut pc $g21 $up_y
cs_cut pc $g22 $pc_y

# HV NWell tie (hvntap), Act.b from chain 2
set t_a0 [expr {$p_a1 + $RULE(Act.b)}]
# its contact keeps Cnt.g1 from the chain's pSD (pSD.c around the P+ Activ)
set tx [expr {max($t_a0 + $cc, $p_a1 + $RULE(pSD.c) + $RULE(Cnt.g1)) + $h}]
set t_a1 [expr {$tx + $h + $cc}]
set tcy [expr {($pa_y0 + $pa_y1) / 2}]
cs_box hvnsd $t_a0 $pa_y0 $t_a1 $pa_y1
cs_cut hvnsc $tx $tcy
set hv_nw_x1 [expr {$t_a1 + $RULE(NW.e1.dig)}]
cs_box nwell $hv_nw_x0 $ROW(hv_nw_lo) $hv_nw_x1 $ROW(hv_nw_hi)
if {$hv_nw_x1 > $W - $ROW(hv_nw_side)} { error "lsup_fb_x1: 3.3 V NWell ends at $hv_nw_x1, past W - hv_nw_side" }
# VDDH: the two chain sources and the tie down to the Metal2 track, one
# Metal1 pad over contact and via, M1.d in area
set vh_pad_hx [expr {($RULE(M1.d) / ($pcy + $top_ext - $ROW(vddh_y) + $V1E1) + 1) / 2 + 5}]
foreach {x cy} [list $p_vh1 $pcy $c_vh2 $pcy $tx $tcy] {
    cs_via1 $x $ROW(vddh_y) y 0
    cs_box metal1 [expr {$x - max($V1E, $vh_pad_hx)}] [expr {$ROW(vddh_y) - $V1E1}] [expr {$x + max($V1E, $vh_pad_hx)}] [expr {$cy + $top_ext}]
}

# ---------------------------------------------------------------- HV NMOS
# one NMOS: Activ x0..x1, y0..y1, contact columns `cols`, contact rows `rows`
proc nmos {x0 x1 y0 y1 cols rows} {
    cs_box hvndiff $x0 $y0 $x1 $y1
    foreach x $cols { foreach y $rows { cs_cut hvndc $x $y } }
}
# Activ beyond a contact: Cnt.c in y, Cnt.c.dig in x (MN12 and MN21 keep Act.b)
set ne [expr {$h + $RULE(Cnt.c)}]
set nex [expr {$h + $cc}]
# MN11 in the left gap: VSS | A | FB, drain on the FB column
set vssl_x [expr {$p_fb - $P}]
set g_n11 [expr {$p_fb - $P / 2}]
set n11_rows [list [expr {$n_y0 + $ne}] [expr {$n11_y1 - $ne}]]
nmos [expr {$vssl_x - $nex}] [expr {$p_fb + $nex}] $n_y0 $n11_y1 [list $vssl_x $p_fb] $n11_rows
# its gate A: down to the poly of the input gate's contact pad, which runs right to it
gbox $g_n11 $L $a_py0 [expr {$n11_y1 + $RULE(Gat.c)}]
cs_box poly [expr {$xg + $Lv / 2}] $a_py0 [expr {$g_n11}] $a_py1
# MN12 above chain 1: VSS (over the chain's VDDH column) | AN | MIR
set n12_cy [expr {($n_y0 + $n12_y1) / 2}]
nmos [expr {$p_vh1 - $nex}] [expr {$p_mir + $nex}] $n_y0 $n12_y1 [list $p_vh1 $p_mir] [list $n12_cy]
set g_n12 [expr {$p_vh1 + $P / 2}]
gbox $g_n12 $L [expr {$n_y0 - $RULE(Gat.c)}] [expr {$up_y + $h + $RULE(Cnt.d)}]
cs_cut pc $g_n12 $up_y
# MN21 / MN22 above chain 2 on its gate polys: XB | MIR | VSS | XB | X
set n2_cy [expr {($n_y0 + $n2_y1) / 2}]
nmos [expr {$c_xb - $nex}] [expr {$c_x + $nex}] $n_y0 $n2_y1 [list $c_xb $c_vh2 $c_x] [list $n2_cy]

# ---------------------------------------------------------------- Metal2 tracks
set x_m2_y  [expr {5 * $ROW(m2_pitch)}]
set an_m2_y [expr {6 * $ROW(m2_pitch)}]

# ---------------------------------------------------------------- Metal1 nets
# FB: PMOS contact up to MN11's drain
cs_box metal1 [expr {$p_fb - $h}] $m1_lo [expr {$p_fb + $h}] [expr {[lindex $n11_rows end] + $top_ext}]
# DIO: PMOS contact up into the lower lane and over to the MP11 gate contact
cs_box metal1 [expr {$p_dio - $h}] $m1_lo [expr {$p_dio + $h}] $lane_y1
cs_box metal1 [expr {$p_dio - $h}] $lane_y0 [expr {$g11 + $h + $RULE(M1.c1)}] $lane_y1
# X at the MP31 gate: from its contact up to Via1 on the X Metal2 track
cs_box metal1 [expr {$g31 - $h}] [expr {$pc_y - $top_ext}] [expr {$g31 + $h}] $x_m2_y
cs_via1 $g31 $x_m2_y x
# MIR: PMOS contact up past MN12's drain into the upper lane, over to the
# MP21/MN21 gate contact
set up_m1_y0 [expr {$up_y - $h}]
set up_m1_y1 [expr {$up_y + $h}]
cs_box metal1 [expr {$p_mir - $h}] $m1_lo [expr {$p_mir + $h}] $up_m1_y1
cs_box metal1 [expr {$p_mir - $h}] $up_m1_y0 [expr {$g21 + $h + $RULE(M1.c1)}] $up_m1_y1
# AN at MN12: contact and Via1 from the AN Metal2 track, one Metal1 pad
cs_via1 $g_n12 $an_m2_y x
cs_box metal1 [expr {$g_n12 - $V1E1}] [expr {$an_m2_y - $V1E}] [expr {$g_n12 + $V1E1}] [expr {$up_y + $top_ext}]
cs_via1 $xd $an_m2_y x
cs_box metal2 [expr {$xd - $V1E1}] [expr {$an_m2_y - $V1E}] [expr {$g_n12 + $V1E1}] [expr {$an_m2_y + $V1E}]
# XB: PMOS contact up to MN21's drain; lower lane over to the MP22/MN22 gate contact
cs_box metal1 [expr {$c_xb - $h}] $m1_lo [expr {$c_xb + $h}] [expr {$n2_cy + $top_ext}]
cs_box metal1 [expr {$c_xb - $h}] $lane_y0 [expr {$g22 + $h + $RULE(M1.c1)}] $lane_y1
# X: PMOS contact up to MN22's drain (the pin), Via1 to the X Metal2 track
set x_pin [list [expr {$c_x - $h}] $m1_lo [expr {$c_x + $h}] [expr {$n2_cy + $top_ext}]]
cs_box metal1 {*}$x_pin
cs_via1 $c_x $x_m2_y x
cs_box metal2 [expr {$g31 - $V1E1}] [expr {$x_m2_y - $V1E}] [expr {$c_x + $V1E1}] [expr {$x_m2_y + $V1E}]
# VSS: left strap rail->bus through MN11's source; MN12's and MN21/MN22's
# sources up to the bus under the VDD rail
set bus_y1 [expr {$ROW(vdd_rail_lo) - $RULE(M1.e)}]
set bus_y0 [expr {$bus_y1 - $RULE(M1.a)}]
cs_box metal1 [expr {$vssl_x - $h}] 0 [expr {$vssl_x + $h}] $bus_y1
cs_box metal1 [expr {$p_vh1 - $h}] [expr {$n12_cy - $top_ext}] [expr {$p_vh1 + $h}] $bus_y1
cs_box metal1 [expr {$c_vh2 - $h}] [expr {$n2_cy - $top_ext}] [expr {$c_vh2 + $h}] $bus_y1
cs_box metal1 [expr {$vssl_x - $h}] $bus_y0 [expr {$c_vh2 + $h}] $bus_y1

# ---------------------------------------------------------------- pins (order: the definition's)
cs_pins [dict create A $a_pin X $x_pin]

# Internal net names (plain labels, not ports) for readable extraction and LVS reports
cs_netlabel AN  $xd 1400
cs_netlabel FB  $p_fb 1800
cs_netlabel DIO $p_dio $pcy
cs_netlabel MIR $p_mir 1800
cs_netlabel XB  $c_xb 1800

# Coordinates an edit (tests/cases/lsup_fb_x1_*.tcl) needs to re-wire the
# MP31 gate: its contact, the Via1 that joins it to the X Metal2 track, a free
# Metal2 track between the rows (4: 1.68 um, clear of tracks 2 and 5), and
# the column where MIR runs up through that height.
set fb_gate_x   $g31
set fb_gate_y   $pc_y
set fb_gate_via_y $x_m2_y
set free_m2_y   [expr {4 * $ROW(m2_pitch)}]
set mir_x       $p_mir
