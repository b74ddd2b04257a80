# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): the 3.3 V NWell drawn NW.b1 + EDIT(offset) nm below the 1.2 V strip: an NW.b1 violation at offset -5, at the rule (clean) at 0
# Limit copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# NW.b1 (NWell space, different net, 1.80), caught only by flow/drc.py's
# NW.b1.nets.  The 3.3 V NWell's top edge (drawn NW.b1 below the 1.2 V strip)
# is redrawn NW.b1 + EDIT(offset) nm below the strip, over the whole well
# width.  EDIT(offset), set by the gate before this file: 0 is at the rule
# (clean), -5 is one grid step past.
if {![info exists EDIT(offset)]} { error "lsup_cm_x1_drc_limit_nwell_space: EDIT(offset) not set" }
# redraw the band above the HV P+ Activ (NW.c1.dig inside the well stays)
box [cs_um $hv_nw_x0] [cs_um $ROW(hv_p_hi)] [cs_um $hv_nw_x1] [cs_um $ROW(hv_nw_hi)]
erase nwell
cs_box nwell $hv_nw_x0 $ROW(hv_p_hi) $hv_nw_x1 [expr {$ROW(lv_strip_lo) - $RULE(NW.b1) - $EDIT(offset)}]
