# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): the substrate tie under the VSS rail erased: an LU.b violation
# Damaged copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# the substrate tie under the VSS rail (its P+ Activ and contacts) erased and
# the rail's Metal1 (erased with the contacts) drawn again, so alone the
# cell's NMOS are farther than LU.b (20 um) from any pSD-PWell tie: LU.b must
# fire.  flow/drc.py's batches place their copies twice that reach apart; set
# among clean copies in one batch, their ties must not hide it.
box 0um [cs_um -$ROW(tie_hw)] [cs_um $ROW(width)] [cs_um $ROW(tie_hw)]
erase psc
erase psd
cs_box metal1 0 -$ROW(rail_hw) $ROW(width) $ROW(rail_hw)
