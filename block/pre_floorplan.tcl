# Keep the named level shifters through the floorplan's buffer removal and
# every later resizer step: logically they are buffers (X = A). lo_inv is
# the kit cell right of the last shifter (block/pdn.tcl). The shifter master
# comes from flow/block.py (COSHIFT_SHIFTER).
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == $::env(COSHIFT_SHIFTER) || [$inst getName] == "lo_inv" } {
    $inst setDoNotTouch 1
  }
}
