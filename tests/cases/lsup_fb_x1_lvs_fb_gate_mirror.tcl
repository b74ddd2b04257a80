# Damaged copy of lsup_fb_x1 (sourced after cells/lsup_fb_x1/lsup_fb_x1.tcl):
# the feedback PMOS MP31's gate is moved from the output X to the mirror node
# MIR (MP12's drain, the node the output buffer reads).  The Via1 that joins
# the MP31 gate contact's Metal1 to the X Metal2 track is erased; a Metal2
# wire on the free track between the rows joins that Metal1 to the MIR strap.
# LVS must report a mismatch.  Optional parameter, set before this file:
#   EDIT(node)  mir (default) or dio: the node the gate is moved to (dio: the
#               diode node, MP11's drain and gate).
set node [expr {[info exists EDIT(node)] ? $EDIT(node) : "mir"}]
if {$node ni {mir dio}} { error "lsup_fb_x1_lvs_fb_gate_mirror: EDIT(node) must be mir or dio" }
set to_x [expr {$node eq "mir" ? $mir_x : $dio_x}]
set b [expr {$RULE(V1.a) / 2 + 5}]
box [cs_um [expr {$fb_gate_x - $b}]] [cs_um [expr {$fb_gate_via_y - $b}]] [cs_um [expr {$fb_gate_x + $b}]] [cs_um [expr {$fb_gate_via_y + $b}]]
erase via1
cs_via1 $fb_gate_x $free_m2_y x
cs_via1 $to_x $free_m2_y x
cs_box metal2 [expr {$fb_gate_x - $V1E1}] [expr {$free_m2_y - $V1E}] [expr {$to_x + $V1E1}] [expr {$free_m2_y + $V1E}]
