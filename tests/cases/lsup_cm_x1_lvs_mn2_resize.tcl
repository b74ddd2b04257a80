# Just-past copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# MN2 (hv_nmos OUTB A VSS, W 1.0, the one device whose 1 % is 10 nm, on the
# kit's 5 nm grid) resized.  Parameters, set by the gate before this file:
#   EDIT(dw)  nm added to MN2's width at its lower Activ edge (negative: removed)
#   EDIT(dl)  nm added to MN2's gate length at the gate's right edge (>= 0)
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
    set gx1 [expr {$mn2_g + $L / 2}]
    cs_box poly $gx1 [expr {$mn2_y0 - $RULE(Gat.c)}] [expr {$gx1 + $EDIT(dl)}] [expr {$mn2_y1 + $RULE(Gat.c)}]
} elseif {$EDIT(dl) < 0} {
    error "lsup_cm_x1_lvs_mn2_resize: EDIT(dl) < 0 would go below Gat.a3"
}
