# lsup_cm_x1: current-mirror up-shifter, 1.2 V (VDD) -> 3.3 V (VDDH).
# Magic Tcl, sourced by flow/layout.tcl after template/coshift_template.tcl.
# Lengths in nm.  Circuit (same as cells/lsup_cm_x1/lsup_cm_x1.sch):
#   MNI lv_nmos AN A VSS  W0.64   MPI lv_pmos AN A VDD W0.96   (L 0.13)
#   MN1 hv_nmos NET AN VSS W0.5   MN2 hv_nmos OUTB A VSS W1.0
#   MP1 hv_pmos NET NET VDDH W0.5 (diode)
#   MP2A/MP2B hv_pmos OUTB NET VDDH W0.5 each (mirror 1:2: OUTB rises faster)
#   MP3A/MP3B hv_pmos X OUTB VDDH W0.5 each   MN3 hv_nmos X OUTB VSS W0.6
#   (all HV L 0.45)
#
# Floorplan (x): LV column with the input inverter (its NWell joins the row's
# LV NWell, x < lv_nw_hi) | NW.b1 gap with MN1 | 3.3 V NWell with the PMOS
# chain NET-MP1-VDDH-MP3A-X-MP3B-VDDH-MP2A-OUTB-MP2B-VDDH and its hvntap |
# NW.b1 gap with MN2 | the right neighbour's NWell.  Width 22 sites: the HV
# Activ in x encloses its contacts by Cnt.c.dig, and MN2 keeps hv_act_side
# from the right edge.  MN1 and MN3 sit above the 3.3 V
# NWell.  A reaches MN2 on Metal2 (track 4 of the 0.42 grid); VSS reaches MN1/MN3
# over a Metal1 bus under the VDD rail.

set W [expr {22 * $ROW(site)}]
set L [expr {$RULE(Gat.a3)}]
set Lv $RULE(Gat.a)
set ca $RULE(Cnt.a)
set h  [expr {$ca / 2}]
# Activ enclosure of a contact in x along the width-critical path (Cnt.c inside DigiBnd)
set cc $RULE(Cnt.c.dig)
# contact-to-contact pitch across one HV gate
set P [expr {$ca + 2 * $RULE(Cnt.f) + $L}]

cs_row $W

# ---------------------------------------------------------------- LV column
# the input inverter (template: cs_lv_inverter)
cs_lv_inverter
# A (template: the pad and pin) on to its Metal2 wire: Via1 at the Metal1's
# right end to M2 track 4 of the 0.42 grid
set a_m2_y [expr {4 * $ROW(m2_pitch)}]
cs_via1 [expr {510 - $V1E}] $a_m2_y y

# ---------------------------------------------------------------- 3.3 V NWell + PMOS chain
set hv_nw_x0 [expr {$lv_nw_hi + $RULE(NW.b1)}]
set p_a0 [expr {$hv_nw_x0 + $RULE(NW.c1.dig)}]
set p0 [expr {$p_a0 + $cc + $h}]
# PMOS Activ: TGO.b from the VSS tie plus TGO.c's 0.34 as margin (the deck
# does not flag Magic's 0.27 ThickGateOx at a gate's Activ edge)
set pa_y0 [expr {$ROW(tie_hw) + $RULE(TGO.b) + $RULE(TGO.c)}]
set pa_y1 [expr {$pa_y0 + 500}]
set pcy [expr {($pa_y0 + $pa_y1) / 2}]
set p_a1 [expr {$p0 + 5 * $P + $h + $cc}]
cs_box hvpdiff $p_a0 $pa_y0 $p_a1 $pa_y1
for {set i 0} {$i < 6} {incr i} { set px($i) [expr {$p0 + $i * $P}]; cs_cut hvpdc $px($i) $pcy }
for {set i 1} {$i < 6} {incr i} { set gx($i) [expr {$px([expr {$i-1}]) + $P / 2}] }
proc gbox {x y0 y1} { global L; cs_box poly [expr {$x - $L / 2}] $y0 [expr {$x + $L / 2}] $y1 }
set gtop [expr {$pa_y1 + $RULE(Gat.c)}]
set gbot [expr {$pa_y0 - $RULE(Gat.c)}]
# NET gates g1, g4, g5 joined by a poly bridge below the chain (Gat.d above the VSS tie)
set br_y0 [expr {$ROW(tie_hw) + $RULE(Gat.d)}]
set br_y1 [expr {$gbot - $RULE(Gat.b) - 30}]
gbox $gx(1) $br_y0 $gtop
gbox $gx(4) $br_y0 $gtop
gbox $gx(5) $br_y0 $gtop
cs_box poly [expr {$gx(1) - $L / 2}] $br_y0 [expr {$gx(5) + $L / 2}] $br_y1
# OUTB gates g2, g3 joined above the chain; g3 goes on up as MN3's gate
set hvn_y0 [expr {$pa_y1 + $RULE(pSD.i1) + $RULE(pSD.j1)}]
set mn3_y1 [expr {$hvn_y0 + 600}]
gbox $gx(2) $gbot $gtop
gbox $gx(3) $gbot [expr {$mn3_y1 + $RULE(Gat.c)}]
set pc_y [expr {$pa_y1 + $RULE(Cnt.e) + 20 + $h}]
cs_box poly [expr {$gx(2) - $L / 2}] $gtop [expr {$gx(3) + $L / 2}] [expr {$pc_y + $h + $RULE(Cnt.d)}]
# gate contacts: NET on g1, OUTB on g3
foreach g {1 3} {
    cs_box poly [expr {$gx($g) - $h - $RULE(Cnt.d)}] [expr {$pc_y - $h - $RULE(Cnt.d)}] [expr {$gx($g) + $h + $RULE(Cnt.d)}] [expr {$pc_y + $h + $RULE(Cnt.d)}]
    cs_cut pc $gx($g) $pc_y
}
# HV NWell tie (hvntap), Act.b from the chain
set t_a0 [expr {$p_a1 + $RULE(Act.b)}]
# its contact keeps Cnt.g1 from the chain's pSD (pSD.c around the P+ Activ)
set tx [expr {max($t_a0 + $cc, $p_a1 + $RULE(pSD.c) + $RULE(Cnt.g1)) + $h}]
set t_a1 [expr {$tx + $h + $cc}]
cs_box hvnsd $t_a0 $pa_y0 $t_a1 $pa_y1
cs_cut hvnsc $tx $pcy
set hv_nw_x1 [expr {$t_a1 + $RULE(NW.e1.dig)}]
cs_box nwell $hv_nw_x0 $ROW(hv_nw_lo) $hv_nw_x1 $ROW(hv_nw_hi)
# VDDH: p1, p3, p5 and the tie up to the Metal2 track
foreach x [list $px(1) $px(3) $px(5) $tx] {
    # one Metal1 pad over contact and via, M1.d in area
    cs_via1 $x $ROW(vddh_y) y 0
    cs_box metal1 [expr {$x - $V1E}] [expr {$ROW(vddh_y) - $V1E1}] [expr {$x + $V1E}] [expr {$pcy + $h + $RULE(M1.c1)}]
}
# Metal1 lanes between the PMOS chain and the NMOS row
set lane_y0 [expr {$pc_y - $h}]
set lane_y1 [expr {$pc_y + $h}]
set m1_lo [expr {$pcy - $h - $RULE(M1.c1)}]

# ---------------------------------------------------------------- HV NMOS
# MN1 (left gap, ends on NET above p0) and MN3 (X at p2, gate g3, VSS at p3)
set n_y0 $hvn_y0
set mn1_y1 [expr {$n_y0 + 500}]
set ncy1 [expr {($n_y0 + $mn1_y1) / 2}]
set ncy3 [expr {($n_y0 + $mn3_y1) / 2}]
set mn1_g [expr {$px(0) - $P / 2}]
set vssl_x [expr {$px(0) - $P}]
cs_box hvndiff [expr {$vssl_x - $h - $RULE(Cnt.c)}] $n_y0 [expr {$px(0) + $h + $RULE(Cnt.c)}] $mn1_y1
cs_cut hvndc $vssl_x $ncy1
cs_cut hvndc $px(0) $ncy1
cs_box hvndiff [expr {$px(2) - $h - $RULE(Cnt.c)}] $n_y0 [expr {$px(3) + $h + $RULE(Cnt.c)}] $mn3_y1
cs_cut hvndc $px(2) $ncy3
cs_cut hvndc $px(3) $ncy3
# MN1 gate AN: down and left under the VSS strap to a contact in the gap
set an_pc_x [expr {$vssl_x - $h - $RULE(M1.b) - 2 * $h - 10}]
set an_pc_y [expr {$a_m2_y + 100}]
set an_y0 [expr {$an_pc_y - $h - $RULE(Cnt.d)}]
gbox $mn1_g $an_y0 [expr {$mn1_y1 + $RULE(Gat.c)}]
cs_box poly [expr {$an_pc_x - $h - $RULE(Cnt.d)}] $an_y0 [expr {$mn1_g + $L / 2}] [expr {$an_pc_y + $h + $RULE(Cnt.d)}]
cs_cut pc $an_pc_x $an_pc_y
cs_box metal1 [expr {$xd - $h}] [expr {$an_pc_y - $h}] [expr {$an_pc_x + $h + $RULE(M1.c1)}] [expr {$an_pc_y + $h}]

# MN2 in the right gap: OUTB | gate A | VSS, W 1.0; NW.d1.dig from the 3.3 V
# NWell, hv_act_side from the right edge
set mn2_a0 [expr {$hv_nw_x1 + $RULE(NW.d1.dig)}]
set mn2_d [expr {$mn2_a0 + $cc + $h}]
set mn2_g [expr {$mn2_d + $P / 2}]
set mn2_s [expr {$mn2_d + $P}]
set mn2_y1 [expr {$ROW(vdd_tie_lo) - $RULE(TGO.b) - $RULE(TGO.c)}]
set mn2_y0 [expr {$mn2_y1 - 1000}]
set mn2_a1 [expr {$mn2_s + $h + $cc}]
if {$mn2_a1 > $W - $ROW(hv_act_side)} { error "lsup_cm_x1: MN2 Activ ends at $mn2_a1, past W - hv_act_side" }
if {$hv_nw_x1 > $W - $ROW(hv_nw_side)} { error "lsup_cm_x1: 3.3 V NWell ends at $hv_nw_x1, past W - hv_nw_side" }
cs_box hvndiff $mn2_a0 $mn2_y0 $mn2_a1 $mn2_y1
set mn2_cys {}
for {set cy [expr {$mn2_y0 + $RULE(Cnt.c) + $h}]} {$cy + $h + $RULE(Cnt.c) <= $mn2_y1} {incr cy [expr {$ca + $RULE(Cnt.b)}]} {
    cs_cut hvndc $mn2_d $cy; cs_cut hvndc $mn2_s $cy; lappend mn2_cys $cy
}
set mn2_pc_y $a_m2_y
gbox $mn2_g [expr {$mn2_pc_y - $h - $RULE(Cnt.d)}] [expr {$mn2_y1 + $RULE(Gat.c)}]
cs_cut pc $mn2_g $mn2_pc_y
cs_via1 $mn2_g $a_m2_y x
# Metal1 pad over contact and via, grown to M1.d in area
cs_box metal1 [expr {$mn2_g - $V1E1}] [expr {$mn2_pc_y - $ca}] [expr {$mn2_g + $V1E1}] [expr {$mn2_pc_y + $ca}]
# A on Metal2
cs_box metal2 [expr {510 - $V1E}] [expr {$a_m2_y - $V1E}] $mn2_g [expr {$a_m2_y + $V1E}]

# ---------------------------------------------------------------- Metal1 nets
set top_ext [expr {$h + $RULE(M1.c1)}]
# NET: p0 strap from the PMOS contact to MN1's drain, lane to the g1 contact
cs_box metal1 [expr {$px(0) - $h}] $m1_lo [expr {$px(0) + $h}] [expr {$ncy1 + $top_ext}]
cs_box metal1 [expr {$px(0) - $h}] $lane_y0 [expr {$gx(1) + $h + $RULE(M1.c1)}] $lane_y1
# X: p2 strap from the PMOS contact to MN3's drain, widened to the left over
# the Metal2 x track 5.04, and a plate to its left above the A Metal2 wire
# (M2 x tracks 4.62 and 5.04, M1 y tracks 1.92 and 2.40) as the pin
cs_box metal1 [expr {$px(2) - $h - 50}] $m1_lo [expr {$px(2) + $h}] [expr {$ncy3 + $top_ext}]
set x_pin [list [expr {11 * $ROW(m2_pitch) - $V1E1}] [expr {$a_m2_y + $V1E + 15}] [expr {$px(2) + $h}] [expr {$ncy3 + $top_ext}]]
cs_box metal1 {*}$x_pin
# OUTB: p4 contact, lane from the g3 contact to MN2's drain strap
cs_box metal1 [expr {$px(4) - $h}] $m1_lo [expr {$px(4) + $h}] $lane_y1
cs_box metal1 [expr {$gx(3) - $h - $RULE(M1.c1)}] $lane_y0 [expr {$mn2_d + $h}] $lane_y1
cs_box metal1 [expr {$mn2_d - $h}] $lane_y0 [expr {$mn2_d + $h}] [expr {[lindex $mn2_cys end] + $top_ext}]
# VSS: left strap rail->bus through MN1's source, MN3 source up to the bus,
# MN2 source straight down to the rail
set bus_y1 [expr {$ROW(vdd_rail_lo) - $RULE(M1.e)}]
set bus_y0 [expr {$bus_y1 - $RULE(M1.a)}]
cs_box metal1 [expr {$vssl_x - $h}] 0 [expr {$vssl_x + $h}] $bus_y1
cs_box metal1 [expr {$px(3) - $h}] [expr {$ncy3 - $top_ext}] [expr {$px(3) + $h}] $bus_y1
cs_box metal1 [expr {$vssl_x - $h}] $bus_y0 [expr {$px(3) + $h}] $bus_y1
cs_box metal1 [expr {$mn2_s - $h}] 0 [expr {$mn2_s + $h}] [expr {[lindex $mn2_cys end] + $top_ext}]

# ---------------------------------------------------------------- pins (order: the definition's)
cs_pins [dict create A $a_pin X $x_pin]

# Internal net names (plain labels, not ports) for readable extraction and LVS reports
cs_netlabel AN   $xd 1400
cs_netlabel NET  $px(0) 1800
cs_netlabel OUTB $px(4) 1250
