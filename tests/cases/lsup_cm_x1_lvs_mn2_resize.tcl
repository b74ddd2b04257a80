# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): MN2 EDIT(dw) nm wider and EDIT(dl) nm longer than drawn: a size LVS must report
# Just-past copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# MN2 (hv_nmos OUTB A VSS, W 1.0, the one device whose 1 % is 10 nm, on the
# kit's 5 nm grid) resized.  Parameters, set by the gate before this file:
#   EDIT(dw)  nm added to MN2's width at its lower Activ edge (negative: removed)
#   EDIT(dl)  nm added to MN2's gate length at the gate's right edge (>= 0);
#             the source side beyond it (contact column, its Metal1 strap to
#             the VSS rail, the Activ end) moves right by as much, so the
#             contacts keep Cnt.f from the gate and Cnt.c.dig inside the Activ
#             (MN2's Activ has 10 nm to spare before hv_act_side)
# Magic's compose rule (hvnfet = poly + hvndiff) keeps the gate poly whole:
# hvndiff painted over it becomes channel, hvndiff erased from the channel
# leaves the poly.
foreach p {dw dl} {
    if {![info exists EDIT($p)]} { error "lsup_cm_x1_lvs_mn2_resize: EDIT($p) not set" }
}
if {$EDIT(dw) > 0} {
    cs_box hvndiff $mn2_a0 [expr {$mn2_y0 - $EDIT(dw)}] $mn2_a1 $mn2_y0
} elseif {$EDIT(dw) < 0} {
    box [cs_um $mn2_a0] [cs_um $mn2_y0] [cs_um $mn2_a1] [cs_um [expr {$mn2_y0 - $EDIT(dw)}]]
    erase hvndiff
}
if {$EDIT(dl) > 0} {
    if {$EDIT(dw) != 0} { error "lsup_cm_x1_lvs_mn2_resize: dw and dl one at a time" }
    if {$mn2_a1 + $EDIT(dl) > $W - $ROW(hv_act_side)} { error "lsup_cm_x1_lvs_mn2_resize: dl $EDIT(dl) pushes MN2 past hv_act_side" }
    set gx1 [expr {$mn2_g + $L / 2}]
    set s1 [expr {$mn2_s + $EDIT(dl)}]
    # the source contacts and their strap (above the VSS rail) taken out ...
    box [cs_um [expr {$mn2_s - $h}]] [cs_um $mn2_y0] [cs_um [expr {$mn2_s + $h}]] [cs_um $mn2_y1]
    erase hvndc
    box [cs_um [expr {$mn2_s - $h}]] [cs_um $ROW(rail_hw)] [cs_um [expr {$mn2_s + $h}]] [cs_um [expr {[lindex $mn2_cys end] + $h + $RULE(M1.c1)}]]
    erase metal1
    # ... the gate grown, the Activ beyond it to the moved end, the column redrawn
    cs_box poly $gx1 [expr {$mn2_y0 - $RULE(Gat.c)}] [expr {$gx1 + $EDIT(dl)}] [expr {$mn2_y1 + $RULE(Gat.c)}]
    cs_box hvndiff [expr {$gx1 + $EDIT(dl)}] $mn2_y0 [expr {$mn2_a1 + $EDIT(dl)}] $mn2_y1
    foreach cy $mn2_cys { cs_cut hvndc $s1 $cy }
    cs_box metal1 [expr {$s1 - $h}] 0 [expr {$s1 + $h}] [expr {[lindex $mn2_cys end] + $h + $RULE(M1.c1)}]
} elseif {$EDIT(dl) < 0} {
    error "lsup_cm_x1_lvs_mn2_resize: EDIT(dl) < 0 would go below Gat.a3"
}
