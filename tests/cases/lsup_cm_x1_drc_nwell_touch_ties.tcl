# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): the touching NWells without the 1.2 V PMOS MPI: an NW.b1.merged violation by the tie nets alone
# Damaged copy of lsup_cm_x1: the touching NWells of lsup_cm_x1_drc_nwell_touch.tcl
# without the 1.2 V PMOS (MPI's Activ and contacts erased), so the merged well
# mixes only ties (VDD and VDDH): NW.b1.merged by its tie nets alone.
source [file join [file dirname [info script]] lsup_cm_x1_drc_nwell_touch.tcl]
box [cs_um $lv_a0] [cs_um $mpi_y0] [cs_um $lv_a1] [cs_um $mpi_y1]
erase pdiff
erase pdc
erase pfet
