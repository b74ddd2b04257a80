# Power of coshift_block: the platform's VDD/VSS grid (ihp-sg13g2 pdn.tcl)
# plus VDDH, the 3.3 V supply of the VDDH masters (the shifters).
#
# Why this shape: OpenROAD reads a cell's second supply pin (USE POWER) but
# connects nothing to it by itself, pdngen builds per-cell grids only for
# CLASS BLOCK masters, and the router does not route power nets. So the
# shifters sit LOCKED in R0 rows, and in each row their VDDH Metal2 tracks
# (one row template: the same height in every master) lie on one line; pdngen
# lays one VDDH Metal3 strap exactly over each row's line and runs them into a
# VDDH core ring that carries the block's VDDH pin. pdngen cannot via onto a
# standard cell's pin (PDN-0112 "Cannot find shapes to connect to on Metal2"),
# so block/post_pdn.tcl drops the Via2 cuts from the straps onto each
# shifter's track.
#
# Two rows of shifters (half each), so that a VDDH open in one row cannot
# hide behind the other row's strap: the gate opens, in every row, the first
# instance of each master.

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
# the VDDH masters and their VDDH pin (`master pin` pairs) come from
# flow/block.py, which reads them from the cells' definitions
set vddh_pin [dict create {*}$::env(COSHIFT_VDDH_MASTERS)]
set shifter_rows 2

# --- place the shifters in R0 rows near the middle, each between kit logic:
# the cell driving its A on the left (every other one mirrored), the next
# shifter's driver on the right, and lo_inv (block Verilog) right of the
# last. Each row's chain is centred in its row and LOCKED; the shifters and
# lo_inv are dont_touch (block/pre_floorplan.tcl). The flops cannot be: CTS
# must reconnect their clock pins.
set shifters {}
foreach inst [$block getInsts] {
  if { [dict exists $vddh_pin [[$inst getMaster] getName]] } {
    lappend shifters $inst
  }
}
if { [llength $shifters] == 0 } {
  utl::error FLW 9001 "coshift: no instance of [dict keys $vddh_pin] in the design"
}
set shifters [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $shifters]
set end_cell [$block findInst lo_inv]
if { $end_cell == "NULL" } {
  utl::error FLW 9003 "coshift: instance lo_inv (right neighbour of the last shifter) is missing"
}

proc coshift_driver { inst } {
  set net [[$inst findITerm A] getNet]
  if { $net != "NULL" } {
    foreach it [$net getITerms] {
      if { [$it isOutputSignal] } { return [$it getInst] }
    }
  }
  utl::error FLW 9004 "coshift: no kit cell drives [$inst getName]/A"
}

set r0_rows {}
foreach row [$block getRows] {
  if { [$row getOrient] == "R0" } { lappend r0_rows $row }
}
set r0_rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} $r0_rows]
set first_row [expr {[llength $r0_rows] / 2}]
if { $first_row + $shifter_rows > [llength $r0_rows] } {
  utl::error FLW 9006 "coshift: [llength $r0_rows] R0 rows, need $shifter_rows from the middle up: enlarge CORE_AREA"
}
set per_row [expr {([llength $shifters] + $shifter_rows - 1) / $shifter_rows}]
set site_w [[[lindex $r0_rows 0] getSite] getWidth]
set row_ys {}
for { set r 0 } { $r < $shifter_rows } { incr r } {
  set row [lindex $r0_rows [expr {$first_row + $r}]]
  set row_y [lindex [$row getOrigin] 1]
  lappend row_ys $row_y
  set row_box [$row getBBox]
  set chain {}
  set i [expr {$r * $per_row}]
  foreach inst [lrange $shifters $i [expr {$i + $per_row - 1}]] {
    lappend chain [list [coshift_driver $inst] [expr {$i % 2 ? "MY" : "R0"}]] [list $inst R0]
    incr i
  }
  if { $r == $shifter_rows - 1 } { lappend chain [list $end_cell R0] }
  set chain_w 0
  foreach item $chain { incr chain_w [[[lindex $item 0] getMaster] getWidth] }
  set span [expr {[$row_box xMax] - [$row_box xMin]}]
  if { $chain_w > $span } {
    utl::error FLW 9005 "coshift: shifter chain ([expr {$chain_w / $dbu}] um) is wider than the row ([expr {$span / $dbu}] um): widen DIE_AREA/CORE_AREA"
  }
  set x [expr {[$row_box xMin] + (($span - $chain_w) / 2 / $site_w) * $site_w}]
  foreach item $chain {
    lassign $item inst orient
    # setLocation is the lower-left of the placed (oriented) box
    $inst setOrient $orient
    $inst setLocation $x $row_y
    $inst setPlacementStatus LOCKED
    incr x [[$inst getMaster] getWidth]
  }
}
# --- the VDDH track (Metal2 rectangle of the VDDH pin, in the R0 row): one
# per master, at the same height in every master placed
set track {}
foreach inst $shifters {
  set master [$inst getMaster]
  set name [$master getName]
  if { [dict exists $track $name] } { continue }
  set rects {}
  foreach mterm [$master getMTerms] {
    if { [$mterm getName] != [dict get $vddh_pin $name] } { continue }
    foreach mpin [$mterm getMPins] {
      foreach geom [$mpin getGeometry] {
        if { [[$geom getTechLayer] getName] == "Metal2" } {
          lappend rects [list [$geom yMin] [$geom yMax]]
        }
      }
    }
  }
  if { [llength $rects] != 1 } {
    utl::error FLW 9002 "coshift: $name needs exactly one Metal2 [dict get $vddh_pin $name] pin rectangle, found [llength $rects]"
  }
  dict set track $name [lindex $rects 0]
}
if { [llength [lsort -unique [dict values $track]]] != 1 } {
  utl::error FLW 9007 "coshift: the VDDH masters' Metal2 tracks lie at different heights (one strap per row needs one): $track"
}
lassign [lindex [dict values $track] 0] track_y0 track_y1

####################################
# global connections (dont_touch instances are skipped by global_connect:
# lift it on those instances for this step only)
####################################
set untouchable {}
foreach inst [$block getInsts] {
  if { [$inst isDoNotTouch] } { lappend untouchable $inst; $inst setDoNotTouch 0 }
}
if { [$block findNet VDDH] == "NULL" } {
  set vddh [odb::dbNet_create $block VDDH]
  $vddh setSpecial
  $vddh setSigType POWER
}
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
foreach pin [lsort -unique [dict values $vddh_pin]] {
  add_global_connection -net {VDDH} -pin_pattern "^${pin}\$" -power
}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
foreach inst $untouchable { $inst setDoNotTouch 1 }

####################################
# voltage domain and grid
####################################
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDH}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -nets {VDD VSS VDDH}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring -nets {VDD VSS}
# VDDH straps: Metal3 over each row's shifter tracks, same width and centre.
# pdngen places straps by their centre line from the core's lower edge, one
# pitch apart: the rows' spacing.
set core [$block getCoreArea]
set strap_w [expr {double($track_y1 - $track_y0) / $dbu}]
set strap_off [expr {double([lindex $row_ys 0] + ($track_y0 + $track_y1) / 2.0 - [$core yMin]) / $dbu}]
set strap_pitch [expr {$shifter_rows > 1 ? double([lindex $row_ys 1] - [lindex $row_ys 0]) / $dbu : 2 * $strap_off + 10}]
add_pdn_stripe -grid {grid} -layer {Metal3} -width $strap_w -pitch $strap_pitch \
  -offset $strap_off -number_of_straps $shifter_rows -extend_to_core_ring -nets {VDDH}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
add_pdn_connect -grid {grid} -layers {Metal3 TopMetal1}
