# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): MN2's gate poly ends Cnt.d + EDIT(offset) nm below its contact: a Cnt.d violation at offset -5, at the rule (clean) at 0
# Limit copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# Cnt.d (GatPoly enclosure of Cont 0.07).  MN2's gate poly below its contact
# (drawn Cnt.d) is redrawn to end Cnt.d + EDIT(offset) nm below the contact.
# EDIT(offset), set by the gate before this file: 0 is at the rule (clean), -5
# is one grid step past.
if {![info exists EDIT(offset)]} { error "lsup_cm_x1_drc_limit_cont_poly_enc: EDIT(offset) not set" }
set cut_y0 [expr {$mn2_pc_y - $h}]
box [cs_um [expr {$mn2_g - $L / 2}]] [cs_um [expr {$cut_y0 - $RULE(Cnt.d)}]] [cs_um [expr {$mn2_g + $L / 2}]] [cs_um $cut_y0]
erase poly
cs_box poly [expr {$mn2_g - $L / 2}] [expr {$cut_y0 - $RULE(Cnt.d) - $EDIT(offset)}] [expr {$mn2_g + $L / 2}] $cut_y0
