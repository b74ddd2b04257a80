# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): MN1 redrawn as an sg13_lv_nmos (EDIT(mn1) lv) or erased (none): a device LVS must report
# Damaged copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# MN1 (hv_nmos NET AN VSS, W 0.5) redrawn.  Parameter, set by the gate before
# this file:
#   EDIT(mn1)  lv:   its Activ and contacts redrawn as 1.2 V types (ndiff, ndc):
#                    no ThickGateOx is generated over it, so it is an sg13_lv_nmos
#                    (L 0.45) where the schematic has an sg13_hv_nmos;
#              none: its Activ and contacts erased: the device is missing.
# The gate poly (AN) stays; Metal1 is repainted where the contacts were, so
# the VSS and NET straps over them stay whole.
if {![info exists EDIT(mn1)] || $EDIT(mn1) ni {lv none}} {
    error "lsup_cm_x1_lvs_mn1_redraw: EDIT(mn1) must be lv or none"
}
set mn1_x0 [expr {$vssl_x - $h - $RULE(Cnt.c)}]
set mn1_x1 [expr {$px(0) + $h + $RULE(Cnt.c)}]
box [cs_um $mn1_x0] [cs_um $n_y0] [cs_um $mn1_x1] [cs_um $mn1_y1]
# hvndiff erased from the channel leaves its poly (compose hvnfet = poly + hvndiff)
erase hvndiff
erase hvndc
if {$EDIT(mn1) eq "lv"} {
    # ndiff painted over the gate poly becomes channel (compose nfet = poly + ndiff);
    # painted before the contacts, which it would otherwise replace
    cs_box ndiff $mn1_x0 $n_y0 $mn1_x1 $mn1_y1
}
foreach cx [list $vssl_x $px(0)] {
    cs_cut [expr {$EDIT(mn1) eq "lv" ? "ndc" : "metal1"}] $cx $ncy1
}
