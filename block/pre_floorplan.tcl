# Keep our cells through the floorplan's buffer removal and every later
# resizer step: the level shifters are logically buffers (X = A). lo_inv is
# the kit cell right of the last shifter (block/pdn.tcl). Our masters (every
# cell of cells/ the design instantiates) come from flow/block.py
# (COSHIFT_MASTERS).
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] in $::env(COSHIFT_MASTERS) || [$inst getName] == "lo_inv" } {
    $inst setDoNotTouch 1
  }
}
