# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_fb_x1/lsup_fb_x1.tcl by flow/layout.py --edit into a copy of the cell): the user's planted fault, MP31's gate moved from X to the mirror node MIR (one Via1 moved)
# Damaged copy of lsup_fb_x1 (sourced after cells/lsup_fb_x1/lsup_fb_x1.tcl):
# the feedback PMOS MP31's gate is moved from the output X to the mirror node
# MIR (MP12's drain, the node the output buffer reads).  Only the connection
# changes: the Via1 that joins the MP31 gate's Metal1 to the X Metal2 track is
# taken out (its Metal1 and Metal2 stay as drawn), and a Metal2 wire on the
# free track between the rows, with one Via1 at each end, joins that Metal1 to
# the MIR column.  Every other shape is the clean cell's, and the copy is
# kit-DRC clean, so only LVS (and the cell's behaviour) can tell.
set b [expr {$RULE(V1.a) / 2 + 5}]
box [cs_um [expr {$fb_gate_x - $b}]] [cs_um [expr {$fb_gate_via_y - $b}]] [cs_um [expr {$fb_gate_x + $b}]] [cs_um [expr {$fb_gate_via_y + $b}]]
erase via1
# Magic erases a contact from every plane it spans: the Metal1 and Metal2
# landings it leaves holed are painted back whole (cs_via1's x-long landing)
foreach m {metal1 metal2} {
    cs_box $m [expr {$fb_gate_x - $V1E1}] [expr {$fb_gate_via_y - $V1E}] [expr {$fb_gate_x + $V1E1}] [expr {$fb_gate_via_y + $V1E}]
}
cs_via1 $fb_gate_x $free_m2_y x
cs_via1 $mir_x $free_m2_y x
cs_box metal2 [expr {$fb_gate_x - $V1E1}] [expr {$free_m2_y - $V1E}] [expr {$mir_x + $V1E1}] [expr {$free_m2_y + $V1E}]
