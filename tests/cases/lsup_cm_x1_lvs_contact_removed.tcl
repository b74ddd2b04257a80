# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): the one poly contact of net NET's gates removed: an open LVS must report
# Damaged copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# the poly contact on g1, the only contact joining the MP1/MP2A/MP2B gates (net NET)
# to Metal1, is removed; its poly and the Metal1 over it stay as drawn (Magic
# erases a contact from both planes it spans, so both are painted back), so
# only the Cont cut differs from the clean cell.  LVS must report a mismatch.
set b [expr {$RULE(Cnt.a) / 2}]
box [cs_um [expr {$gx(1) - $b}]] [cs_um [expr {$pc_y - $b}]] [cs_um [expr {$gx(1) + $b}]] [cs_um [expr {$pc_y + $b}]]
erase pc
paint poly
paint metal1
