# DELIBERATE TEST BUG (tests/cases, sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl by flow/layout.py --edit into a copy of the cell): the VDD and VDDH labels swapped: a port mismatch LVS must report
# Damaged copy of lsup_cm_x1 (sourced after cells/lsup_cm_x1/lsup_cm_x1.tcl):
# the two supplies swapped: the 1.2 V rail is labelled VDDH and the Metal2
# 3.3 V track VDD.  LVS must report a mismatch.
box [cs_um 0] [cs_um -$ROW(rail_hw)] [cs_um $W] [cs_um [expr {$ROW(height) + $ROW(rail_hw)}]]
erase labels
cs_pin A metal1 1 signal input {*}$a_pin
cs_pin X metal1 2 signal output {*}$x_pin
cs_pin VDDH metal1 4 power  inout 0 $ROW(vdd_rail_lo) $W [expr {$ROW(height) + $ROW(rail_hw)}]
cs_pin VSS  metal1 5 ground inout 0 -$ROW(rail_hw) $W $ROW(rail_hw)
cs_pin VDD  metal2 3 power  inout 0 [expr {$ROW(vddh_y) - $ROW(vddh_hw)}] $W [expr {$ROW(vddh_y) + $ROW(vddh_hw)}]
cs_netlabel AN   $xd 1400
cs_netlabel NET  $px(0) 1800
cs_netlabel OUTB $px(4) 1250
