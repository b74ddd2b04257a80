# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): the touching NWells without the VDDH NWell tie: an NW.b1.merged violation by the PMOS kinds alone
# Damaged copy of lsup_cm_x1: the touching NWells of lsup_cm_x1_drc_nwell_touch.tcl
# without the VDDH NWell tie (hvntap's Activ and contact erased), so the merged
# well has only VDD ties but holds both a 1.2 V and a 3.3 V PMOS: NW.b1.merged
# by its devices alone.
source [file join [file dirname [info script]] lsup_cm_x1_drc_nwell_touch.tcl]
box [cs_um $t_a0] [cs_um $pa_y0] [cs_um $t_a1] [cs_um $pa_y1]
erase hvnsd
erase hvnsc
