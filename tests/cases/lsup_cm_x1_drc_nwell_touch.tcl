# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): the 3.3 V NWell drawn touching the 1.2 V NWell: an NW.b1.merged violation
# Damaged copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# the 3.3 V NWell drawn touching the 1.2 V NWell (LV column and strip).  The
# 3.3 V NWell is widened left to the LV column's edge, and a riser joins it
# to the column and the strip through the NW.b1 gap, NW.d1.dig clear of MN1's
# Activ.  One merged well then holds the VDD ties and the VDDH tie, the 1.2 V
# PMOS (MPI) and the 3.3 V PMOS chain: flow/drc.py's NW.b1.merged must fire;
# neither the kit deck nor NW.b1.nets sees it (one shape, no spacing).
set riser_x1 [expr {$vssl_x - $h - $RULE(Cnt.c) - $RULE(NW.d1.dig)}]
cs_box nwell $lv_nw_hi $ROW(hv_nw_lo) $hv_nw_x0 $ROW(hv_nw_hi)
cs_box nwell $lv_nw_hi $ROW(hv_nw_hi) $riser_x1 $ROW(lv_strip_lo)
