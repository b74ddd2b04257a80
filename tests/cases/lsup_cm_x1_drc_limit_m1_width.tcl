# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): the VSS bus drawn M1.a + EDIT(offset) nm wide: an M1.a violation at offset -5, at the rule (clean) at 0
# Limit copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# M1.a (Metal1 width 0.16).  The VSS bus under the VDD rail (drawn M1.a wide)
# is redrawn between its MN1 and MN3 straps M1.a + EDIT(offset) nm wide, its
# top edge kept.  EDIT(offset), set by the gate before this file: 0 is at the
# rule (clean), -5 is one grid step past.
if {![info exists EDIT(offset)]} { error "lsup_cm_x1_drc_limit_m1_width: EDIT(offset) not set" }
set x0 [expr {$vssl_x + $h}]
set x1 [expr {$px(3) - $h}]
box [cs_um $x0] [cs_um $bus_y0] [cs_um $x1] [cs_um $bus_y1]
erase metal1
cs_box metal1 $x0 [expr {$bus_y1 - $RULE(M1.a) - $EDIT(offset)}] $x1 $bus_y1
