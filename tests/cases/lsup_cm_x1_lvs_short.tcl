# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): a Metal1 bridge shorting A to AN: a short LVS must report
# Damaged copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# a short between two signal nets: a Metal1 bridge, level with A's poly
# contact, from A's Metal1 (right edge x 0.51) across the M1.b gap to the AN
# drain strap of the input inverter.  LVS must report a mismatch.
cs_box metal1 500 [expr {$a_pc_y - $h}] [expr {$xd - $h + 10}] [expr {$a_pc_y + $h}]
