# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): the OUTB Metal1 lane drawn M1.b + EDIT(offset) nm from the X strap: an M1.b violation at offset -5, at the rule (clean) at 0
# Limit copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# M1.b (Metal1 space 0.18).  The OUTB Metal1 lane is extended left until it is
# M1.b + EDIT(offset) nm from the X strap (drawn: 0.205).  EDIT(offset), set by
# the gate before this file: 0 is at the rule (clean), -5 is one grid step past.
if {![info exists EDIT(offset)]} { error "lsup_cm_x1_drc_limit_m1_space: EDIT(offset) not set" }
set x0 [expr {$px(2) + $h + $RULE(M1.b) + $EDIT(offset)}]
set lane_x0 [expr {$gx(3) - $h - $RULE(M1.c1)}]
if {$x0 > $lane_x0} { error "lsup_cm_x1_drc_limit_m1_space: EDIT(offset) leaves the gap wider than drawn" }
cs_box metal1 $x0 $lane_y0 $lane_x0 $lane_y1
