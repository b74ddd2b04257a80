# lsup_kp_x1: current-mirror up-shifter with output feedback, mirror disable and
# keeper (reference LC.FIG7), 1.2 V (VDD) -> 3.3 V (VDDH).
# Magic Tcl, sourced by flow/layout.tcl after template/coshift_template.tcl.
# Lengths in nm.  Circuit (same as cells/lsup_kp_x1/lsup_kp_x1.sch):
#   MN2  lv_nmos AN A VSS  W0.64   MP2 lv_pmos AN A VDD W0.96     (L 0.13)
#   MN11 hv_nmos NB A VSS  W3.48 (2 fingers, each gate over two Activ pieces 1.05 + 0.69)
#   MN12 hv_nmos NM AN VSS W2.0    MN21 hv_nmos NI NM VSS W0.6   MN22 hv_nmos X NI VSS W0.6
#   MP11 hv_pmos NG NG VDDH W0.3 (diode)   MP12 hv_pmos NM NG VDDH W2.6 (5 fingers)
#   MP31 hv_pmos NB X NG W1.04 (2 fingers; body VDDH): opens the diode branch once X is high
#   MP42 hv_pmos NG NM VDDH W0.15 L1.0: mirror off while NM is low (weak: MN11 must win)
#   MP41 hv_pmos NM NI VDDH W0.15 L1.0: keeper of NM high (weak: MN12 must win)
#   MP21 hv_pmos NI NM VDDH W0.52  MP22 hv_pmos X NI VDDH W1.04 (2 fingers)   (HV L 0.45)
#
# Floorplan (x): LV column (input inverter, its NWell joins the row's LV strip) |
# NW.b1 gap with MN12 (gate AN from below, drain NM, source VSS) | 3.3 V NWell with
# one PMOS chain (Activ 0.52 high), contacts c0..c13:
#   NI g21 VDDH g22 X g22 VDDH g41 NM g12 VDDH g12 NM g12 VDDH g12 NM g12 VDDH g42 NG g31 NB g31 NG g11 VDDH
# and its hvntap | gap with MN11 (VSS | A | NB | A | VSS, gate contacts on the A
# Metal2 track) | the right neighbour's NWell.  MN21 and MN22 sit above c0..c2 and
# share the poly of g21 and the first g22 (the two output inverters).
# The chain is ordered so that nets switching in opposite directions (A, NM, X
# rise while AN, NB, NG, NI fall) do not run side by side: NI (c0, g22, g41) and
# NB/NG (c10..c12, MN11) stay local at the two ends; only A, NM and X, which
# switch together, cross the cell.
# The keepers have Activ only W high at the chain's top edge under the gate, so
# their gates leave upwards over no Activ; the diode's narrow Activ is at the bottom edge.
# Metal2 (0.42 grid; pads of every via long in x so the tracks keep M2.b):
#   0.84 VDDH | 1.27 NB (c11 -> MN11) | 1.69 A (LV column, stepping up to 2.11 in the left gap)
#   2.11 A (-> MN11) | 2.53 NM (MN12 -> g21, c4)
#   2.95 X (c2 -> g31)
# Metal1 lanes above the chain: NI 1.42-1.58 (c0 -> g22), NM and NG 1.555-1.715.
# Width: the fewest sites that keep MN11 and the 3.3 V NWell their distances from the right edge.

set L [expr {$RULE(Gat.a3)}]
set Lk 1000
set Lv $RULE(Gat.a)
set ca $RULE(Cnt.a)
set h  [expr {$ca / 2}]
set cc $RULE(Cnt.c.dig)
set c1 $RULE(M1.c1)
# contact-to-contact pitch across one HV gate; a narrowed gate (keepers, diode)
# has its narrow Activ reach ke = Gat.d (+10) past the poly before it widens
set P [expr {$ca + 2 * $RULE(Cnt.f) + $L}]
set ke [expr {$RULE(Gat.d) + 10}]

proc cs_erase {type x0 y0 x1 y1} {
    box [cs_um $x0] [cs_um $y0] [cs_um $x1] [cs_um $y1]
    erase $type
}
# a via whose Metal1/Metal2 landing is long in x (V1.c1 on x, V1.c on y)
proc via {x y} { cs_via1 $x $y x }
# Internal Metal2 tracks 10 nm above the 0.42 grid: 0.21-high via pads on
# every track then keep M2.b (0.21) from each other and from the 0.22-high VDDH track
proc m2y {k} { global ROW; return [expr {$k * $ROW(m2_pitch) + 10}] }

# ---------------------------------------------------------------- LV column
# the input inverter (template: cs_lv_inverter)
cs_lv_inverter
# A (template: the pad and pin) on to its Metal2 track 4 by a Via1
set a_m2_y [m2y 4]
cs_via1 [expr {510 - $V1E}] $a_m2_y y

# ---------------------------------------------------------------- MN12 in the left gap
# NM | AN | VSS, W 2.0; the gate contact sits below the Activ, reached by an
# AN Metal1 lane from the LV drain strap; NW.d1.dig from the LV column's NWell.
set an_y 780
set mn12_y0 [expr {$an_y + $h + $RULE(Cnt.e) + 20}]
set mn12_y1 [expr {$ROW(vdd_tie_lo) - $RULE(TGO.b) - $RULE(TGO.c)}]
set mn12_a0 [expr {$lv_nw_hi + $RULE(NW.d1.dig)}]
set mn12_d [expr {$mn12_a0 + $cc + $h}]
set mn12_g [expr {$mn12_d + $P / 2}]
set mn12_s [expr {$mn12_d + $P}]
set mn12_a1 [expr {$mn12_s + $h + $cc}]
cs_box hvndiff $mn12_a0 $mn12_y0 $mn12_a1 $mn12_y1
set mn12_cys {}
for {set cy [expr {$mn12_y0 + $RULE(Cnt.c) + $h}]} {$cy + $h + $RULE(Cnt.c) <= $mn12_y1} {incr cy [expr {$ca + $RULE(Cnt.b)}]} {
    cs_cut hvndc $mn12_d $cy; cs_cut hvndc $mn12_s $cy; lappend mn12_cys $cy
}
cs_box poly [expr {$mn12_g - $L / 2}] [expr {$an_y - $h - $RULE(Cnt.d)}] [expr {$mn12_g + $L / 2}] [expr {$mn12_y1 + $RULE(Gat.c)}]
cs_cut pc $mn12_g $an_y
# AN lane: LV drain strap -> gate contact
cs_box metal1 [expr {$xd - $h}] [expr {$an_y - $h}] [expr {$mn12_g + $h + $c1}] [expr {$an_y + $h}]
# NM drain strap (Via1 to the NM track at its top); VSS source strap rail -> VSS bus
set nm_m2_y [m2y 6]
cs_box metal1 [expr {$mn12_d - $h}] [expr {[lindex $mn12_cys 0] - $h - $c1}] [expr {$mn12_d + $h}] [expr {[lindex $mn12_cys end] + $h + $c1}]
via $mn12_d $nm_m2_y
set bus_y1 [expr {$ROW(vdd_rail_lo) - $RULE(M1.e)}]
set bus_y0 [expr {$bus_y1 - $RULE(M1.a)}]
cs_box metal1 [expr {$mn12_s - $h}] 0 [expr {$mn12_s + $h}] $bus_y1

# ---------------------------------------------------------------- 3.3 V NWell + PMOS chain
set hv_nw_x0 [expr {$lv_nw_hi + $RULE(NW.b1)}]
if {$hv_nw_x0 < $mn12_a1 + $RULE(NW.d1.dig)} { error "lsup_kp_x1: MN12 too close to the 3.3 V NWell" }
set p_a0 [expr {$hv_nw_x0 + $RULE(NW.c1.dig)}]
# Activ bottom TGO.b + TGO.c above the VSS tie (the poly bridge below needs
# Gat.b + Gat.a there), top at the NWell's NW.c1.dig
set pa_y0 [expr {$ROW(tie_hw) + $RULE(TGO.b) + $RULE(TGO.c)}]
set pa_y1 $ROW(hv_p_hi)
set pcy [expr {($pa_y0 + $pa_y1) / 2}]
# Contact x positions c(0..13); gates between.  Narrowed gates (Activ only
# `nw` high at one edge of the chain under the gate, so the pitch grows by the
# narrow Activ's Gat.d margin): g3 = MP41 and g9 = MP42 (keepers, L 1.0,
# W 0.15, top edge), g12 = MP11 (diode, W 0.3: a small diode pulls NG lower,
# more mirror gain; bottom edge, so its gate reaches the NG bridge over Activ and
# its ThickGateOx keeps the chain's TGO.b from the VSS tie).
array set narrow [list 3 [list $Lk 150 top] 9 [list $Lk 150 top] 12 [list $L 300 bottom]]
set cx(0) [expr {$p_a0 + $cc + $h}]
for {set i 1} {$i <= 13} {incr i} {
    set k [expr {$i - 1}]
    if {[info exists narrow($k)]} {
        set pitch [expr {$ca + 2 * ($ke + $cc) + [lindex $narrow($k) 0]}]
    } else {
        set pitch $P
    }
    set cx($i) [expr {$cx($k) + $pitch}]
    set gx($k) [expr {$cx($k) + $pitch / 2}]
}
set p_a1 [expr {$cx(13) + $h + $cc}]
# HV NWell tie (hvntap), Act.b from the chain, its contact Cnt.g1 from the chain's pSD
set t_a0 [expr {$p_a1 + $RULE(Act.b)}]
set tx [expr {max($t_a0 + $cc, $p_a1 + $RULE(pSD.c) + $RULE(Cnt.g1)) + $h}]
set t_a1 [expr {$tx + $h + $cc}]
set hv_nw_x1 [expr {$t_a1 + $RULE(NW.e1.dig)}]
# MN11 in the right gap, two fingers VSS | A | NB | A | VSS, NW.d1.dig from the 3.3 V NWell
set mn11_a0 [expr {$hv_nw_x1 + $RULE(NW.d1.dig)}]
set mn11_s0 [expr {$mn11_a0 + $cc + $h}]
set mn11_d [expr {$mn11_s0 + $P}]
set mn11_s1 [expr {$mn11_d + $P}]
set mn11_gs [list [expr {$mn11_s0 + $P / 2}] [expr {$mn11_d + $P / 2}]]
set mn11_a1 [expr {$mn11_s1 + $h + $cc}]
# Width: the narrowest site count that keeps MN11 hv_act_side and the 3.3 V NWell
# hv_nw_side from the right edge
set site $ROW(site)
set wmin [expr {max($mn11_a1 + $ROW(hv_act_side), $hv_nw_x1 + $ROW(hv_nw_side))}]
set W [expr {(($wmin + $site - 1) / $site) * $site}]
cs_row $W

cs_box hvpdiff $p_a0 $pa_y0 $p_a1 $pa_y1
foreach k [array names narrow] {
    lassign $narrow($k) lg nw edge
    if {$edge eq "top"} { set ey0 $pa_y0; set ey1 [expr {$pa_y1 - $nw}] } else { set ey0 [expr {$pa_y0 + $nw}]; set ey1 $pa_y1 }
    cs_erase hvpdiff [expr {$gx($k) - $lg / 2 - $ke}] $ey0 [expr {$gx($k) + $lg / 2 + $ke}] $ey1
}
for {set i 0} {$i <= 13} {incr i} { cs_cut hvpdc $cx($i) $pcy }
proc gbox {x y0 y1 {len 0}} {
    global L
    if {$len == 0} { set len $L }
    cs_box poly [expr {$x - $len / 2}] $y0 [expr {$x + $len / 2}] $y1
}
set gtop [expr {$pa_y1 + $RULE(Gat.c)}]
set gbot [expr {$pa_y0 - $RULE(Gat.c)}]
set kbot [expr {$pa_y1 - 150 - $RULE(Gat.c)}]
# NG gates g4..g8 (MP12) and g12 (MP11) joined by a poly bridge below the chain,
# Gat.b under the other gates' end caps, Gat.d above the VSS tie
set br_y0 [expr {$ROW(tie_hw) + $RULE(Gat.d)}]
set br_y1 [expr {$gbot - $RULE(Gat.b) - 30}]
cs_box poly [expr {$gx(4) - $L / 2}] $br_y0 [expr {$gx(12) + $L / 2}] $br_y1
# gate contact rows: pc_y just above the chain (Cnt.e from the Activ), lane_y
# above the NB via pad, nm_pc_y / x_pc_y higher up
set pc_y [expr {$pa_y1 + $RULE(Cnt.e) + 20 + $h}]
set nb_m2_y [m2y 3]
set lane_y0 [expr {$nb_m2_y + $V1E + $RULE(M1.b)}]
set lane_y1 [expr {$lane_y0 + $ca}]
set lane_y [expr {($lane_y0 + $lane_y1) / 2}]
set x_m2_y [m2y 7]
set nm_pc_y [expr {$pc_y + $h + $RULE(M1.b) + $h + $c1}]
set x_pc_y [m2y 5]
set join_y1 [expr {$pc_y + $h + $RULE(Cnt.d)}]
# g0 (MP21/MN21, NM) and g1 (MP22/MN22, NI) run up to the NMOS above
set n_y1 [expr {$ROW(vdd_tie_lo) - $RULE(TGO.b) - $RULE(TGO.c)}]
set n_y0 [expr {$n_y1 - 600}]
if {$n_y0 < $pa_y1 + $RULE(pSD.i1) + $RULE(pSD.j1)} { error "lsup_kp_x1: NMOS gate too close to the PMOS pSD" }
gbox $gx(0) $gbot [expr {$n_y1 + $RULE(Gat.c)}]
gbox $gx(1) $gbot [expr {$n_y1 + $RULE(Gat.c)}]
# NI: g2 (MP22) and g3 (MP41 keeper) joined to g1 by poly above the chain, contact on g1
gbox $gx(2) $gbot $gtop
gbox $gx(3) $kbot $join_y1 $Lk
cs_box poly [expr {$gx(1) - $L / 2}] $gtop [expr {$gx(3) + $Lk / 2}] $join_y1
cs_cut pc $gx(1) $pc_y
# g4..g8 (MP12, NG): bridge to end cap
foreach k {4 5 6 7 8} { gbox $gx($k) $br_y0 $gtop }
# g9 (MP42, NM): up to its contact on the NM lane
gbox $gx(9) $kbot [expr {$lane_y + $h + $RULE(Cnt.d)}] $Lk
cs_cut pc $gx(9) $lane_y
# g10, g11 (MP31, X) joined above the chain; g11 runs up to the X contact
gbox $gx(10) $gbot $gtop
gbox $gx(11) $gbot [expr {$x_pc_y + $h + $RULE(Cnt.d)}]
cs_box poly [expr {$gx(10) - $L / 2}] $gtop [expr {$gx(11) + $L / 2}] $join_y1
cs_cut pc $gx(11) $x_pc_y
# g12 (MP11 diode, NG): from the bridge over its narrow Activ, up through the notch to its contact
gbox $gx(12) $br_y0 $join_y1
cs_cut pc $gx(12) $pc_y
# g0 NM contact above the NI lane
cs_cut pc $gx(0) $nm_pc_y

cs_box hvnsd $t_a0 $pa_y0 $t_a1 $pa_y1
cs_cut hvnsc $tx $pcy
cs_box nwell $hv_nw_x0 $ROW(hv_nw_lo) $hv_nw_x1 $ROW(hv_nw_hi)
# VDDH: odd contacts up to c9, c13 and the tie down to the Metal2 track
set m1_lo [expr {$pcy - $h - $c1}]
set m1_hi [expr {$pcy + $h + $c1}]
foreach x [list $cx(1) $cx(3) $cx(5) $cx(7) $cx(9) $cx(13) $tx] {
    cs_via1 $x $ROW(vddh_y) x
    cs_box metal1 [expr {$x - $h}] [expr {$ROW(vddh_y) - $V1E}] [expr {$x + $h}] $m1_hi
}

# ---------------------------------------------------------------- MN21, MN22 above c0..c2
cs_box hvndiff [expr {$cx(0) - $h - $RULE(Cnt.c)}] $n_y0 [expr {$cx(2) + $h + $RULE(Cnt.c)}] $n_y1
set ncy [expr {($n_y0 + $n_y1) / 2}]
foreach i {0 1 2} { cs_cut hvndc $cx($i) $ncy }

# ---------------------------------------------------------------- MN11 in the right gap
# Two Activ pieces below and above the gate contacts, which sit on the A
# Metal2 track (W = 2 x (1.05 + 0.69) = 3.48).  The lower piece starts 80 above
# the chain's: its gates' ThickGateOx then keeps TGO.b from the VSS tie and,
# in a row sharing VSS with a flipped copy, TGO.e from the copy's.
set mn11_m2_y [m2y 5]
set lo_y0 [expr {$pa_y0 + 80}]
set lo_y1 [expr {$mn11_m2_y - $h - $RULE(Cnt.e)}]
set up_y0 [expr {$mn11_m2_y + $h + $RULE(Cnt.e)}]
set up_y1 $n_y1
set mn11_cys {}
foreach {y0 y1} [list $lo_y0 $lo_y1 $up_y0 $up_y1] {
    cs_box hvndiff $mn11_a0 $y0 $mn11_a1 $y1
    for {set cy [expr {$y0 + $RULE(Cnt.c) + $h}]} {$cy + $h + $RULE(Cnt.c) <= $y1} {incr cy [expr {$ca + $RULE(Cnt.b)}]} {
        foreach x [list $mn11_s0 $mn11_d $mn11_s1] { cs_cut hvndc $x $cy }
        lappend mn11_cys $cy
    }
}
foreach g $mn11_gs {
    gbox $g [expr {$lo_y0 - $RULE(Gat.c)}] [expr {$up_y1 + $RULE(Gat.c)}]
    cs_cut pc $g $mn11_m2_y
    via $g $mn11_m2_y
    # Metal1 pad over contact and via, grown to M1.d in area
    cs_box metal1 [expr {$g - $V1E1}] [expr {$mn11_m2_y - $ca}] [expr {$g + $V1E1}] [expr {$mn11_m2_y + $ca}]
}
# A leaves the LV column on track 1.69 and steps up to 2.11 in the left gap
# (left of the NM via) so that it runs a track away from NB
set jog_x1 [expr {$mn12_d - $V1E1 - $RULE(M2.b)}]
set jog_x0 [expr {$jog_x1 - $RULE(V1.a) - 2 * $RULE(V1.c)}]
cs_box metal2 [expr {510 - $V1E}] [expr {$a_m2_y - $V1E}] $jog_x1 [expr {$a_m2_y + $V1E}]
cs_box metal2 $jog_x0 [expr {$a_m2_y - $V1E}] $jog_x1 [expr {$mn11_m2_y + $V1E}]
cs_box metal2 $jog_x0 [expr {$mn11_m2_y - $V1E}] [lindex $mn11_gs end] [expr {$mn11_m2_y + $V1E}]
set mn11_top [expr {[lindex $mn11_cys end] + $h + $c1}]
cs_box metal1 [expr {$mn11_d - $h}] [expr {[lindex $mn11_cys 0] - $h - $c1}] [expr {$mn11_d + $h}] $mn11_top
foreach x [list $mn11_s0 $mn11_s1] { cs_box metal1 [expr {$x - $h}] 0 [expr {$x + $h}] $mn11_top }

# ---------------------------------------------------------------- nets
# NI: c0 strap PMOS -> MN21 drain; lane to the g1 contact (g1..g3 poly)
cs_box metal1 [expr {$cx(0) - $h}] $m1_lo [expr {$cx(0) + $h}] [expr {$ncy + $h + $c1}]
cs_box metal1 [expr {$cx(0) - $h}] [expr {$pc_y - $h}] [expr {$gx(1) + $h + $c1}] [expr {$pc_y + $h}]
# X: c2 strap PMOS -> MN22 drain -> Via1 at the X track; g11 contact stub up to it
set x_strap_hi [expr {$x_m2_y + $V1E}]
cs_box metal1 [expr {$cx(2) - $h}] $m1_lo [expr {$cx(2) + $h}] $x_strap_hi
via $cx(2) $x_m2_y
cs_box metal1 [expr {$gx(11) - $h}] [expr {$x_pc_y - $h - $c1}] [expr {$gx(11) + $h}] $x_strap_hi
via $gx(11) $x_m2_y
cs_box metal2 [expr {$cx(2) - $V1E1}] [expr {$x_m2_y - $V1E}] [expr {$gx(11) + $V1E1}] [expr {$x_m2_y + $V1E}]
set x_pin [list [expr {$cx(2) - $h}] [expr {$pc_y + $h + $RULE(M1.b)}] [expr {$cx(2) + $h}] [expr {$n_y0 - 100}]]
# NG: g12 contact -> c12; lane c10 -> c12 over the NB via
cs_box metal1 [expr {$cx(12) - $h}] [expr {$pc_y - $h}] [expr {$gx(12) + $h + $c1}] [expr {$pc_y + $h}]
foreach i {10 12} { cs_box metal1 [expr {$cx($i) - $h}] $m1_lo [expr {$cx($i) + $h}] $lane_y1 }
cs_box metal1 [expr {$cx(10) - $h}] $lane_y0 [expr {$cx(12) + $h}] $lane_y1
# NB: c11 -> Via1 -> Metal2 -> MN11 drain column
cs_box metal1 [expr {$cx(11) - $h}] $m1_lo [expr {$cx(11) + $h}] [expr {$nb_m2_y + $V1E}]
via $cx(11) $nb_m2_y
via $mn11_d $nb_m2_y
cs_box metal2 [expr {$cx(11) - $V1E1}] [expr {$nb_m2_y - $V1E}] [expr {$mn11_d + $V1E1}] [expr {$nb_m2_y + $V1E}]
# NM: lane c4, c6, c8 -> g9 contact; c4 strap -> Via1 -> Metal2 -> g0 stub, MN12 drain
set nm_m2_y [m2y 6]
foreach i {4 6 8} { cs_box metal1 [expr {$cx($i) - $h}] $m1_lo [expr {$cx($i) + $h}] $lane_y1 }
cs_box metal1 [expr {$cx(4) - $h}] $lane_y0 [expr {$gx(9) + $h + $c1}] $lane_y1
cs_box metal1 [expr {$cx(4) - $h}] $lane_y0 [expr {$cx(4) + $h}] [expr {$nm_m2_y + $V1E}]
via $cx(4) $nm_m2_y
cs_box metal1 [expr {$gx(0) - $h}] [expr {$nm_pc_y - $h - $c1}] [expr {$gx(0) + $h}] [expr {$nm_m2_y + $V1E}]
via $gx(0) $nm_m2_y
cs_box metal2 [expr {$mn12_d - $V1E1}] [expr {$nm_m2_y - $V1E}] [expr {$cx(4) + $V1E1}] [expr {$nm_m2_y + $V1E}]
# VSS: MN21/MN22 source (c1) up to the bus, bus west to MN12's source strap
cs_box metal1 [expr {$cx(1) - $h}] [expr {$ncy - $h - $c1}] [expr {$cx(1) + $h}] $bus_y1
cs_box metal1 [expr {$mn12_s - $h}] $bus_y0 [expr {$cx(1) + $h}] $bus_y1

# ---------------------------------------------------------------- pins (order: the definition's)
cs_pins [dict create A $a_pin X $x_pin]

cs_netlabel AN $xd 1400
cs_netlabel NB $cx(11) $pcy
cs_netlabel NG $cx(10) $pcy
cs_netlabel NM $cx(4) $pcy
cs_netlabel NI $cx(0) $pcy
