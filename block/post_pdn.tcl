# Via2 cuts from the VDDH Metal3 straps (block/pdn.tcl, one per row of
# shifters) down onto each shifter's VDDH Metal2 track, as VDDH special
# wiring. Fails loudly if a shifter's track is not under a strap. The VDDH
# masters and their VDDH pin come from flow/block.py (COSHIFT_VDDH_MASTERS,
# `master pin` pairs read from the cells' definitions), and so does the rule
# (COSHIFT_VDDH_VIA, COSHIFT_VDDH_CUT_PITCH_UM, COSHIFT_VDDH_CUT_MARGIN_UM),
# which flow/block.py also uses to count each instance's full set.
set vddh_pin [dict create {*}$::env(COSHIFT_VDDH_MASTERS)]
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set tech [[ord::get_db] getTech]
set vddh [$block findNet VDDH]
set via [$tech findVia $::env(COSHIFT_VDDH_VIA)]
if { $via == "NULL" } { utl::error FLW 9010 "coshift: tech via $::env(COSHIFT_VDDH_VIA) not found" }
set m3 [$tech findLayer Metal3]

# The straps: VDDH Metal3 boxes made by pdngen.
set straps {}
foreach swire [$vddh getSWires] {
  foreach sbox [$swire getWires] {
    if { ![$sbox isVia] && [$sbox getTechLayer] == $m3 } { lappend straps $sbox }
  }
}
set swire [lindex [$vddh getSWires] 0]
# Cut pitch along the track and keep-out from the cell edges (flow/block.py
# says why these values).
set pitch [expr {round($::env(COSHIFT_VDDH_CUT_PITCH_UM) * $dbu)}]
set margin [expr {round($::env(COSHIFT_VDDH_CUT_MARGIN_UM) * $dbu)}]
set n_cuts 0
foreach inst [$block getInsts] {
  set name [[$inst getMaster] getName]
  if { ![dict exists $vddh_pin $name] } { continue }
  set iterm [$inst findITerm [dict get $vddh_pin $name]]
  if { [$iterm getNet] != $vddh } {
    utl::error FLW 9011 "coshift: [$inst getName]/[dict get $vddh_pin $name] ($name) is not on net VDDH"
  }
  set pin [$iterm getBBox]
  set yc [expr {([$pin yMin] + [$pin yMax]) / 2}]
  set x0 [expr {[$pin xMin] + $margin}]
  set x1 [expr {[$pin xMax] - $margin}]
  set covered 0
  foreach s $straps {
    if { [$s xMin] <= $x0 && [$s xMax] >= $x1 && [$s yMin] <= [$pin yMin] && [$s yMax] >= [$pin yMax] } {
      set covered 1
    }
  }
  if { !$covered } {
    set found {}
    foreach s $straps { lappend found "([$s xMin] [$s yMin] [$s xMax] [$s yMax])" }
    utl::error FLW 9012 "coshift: VDDH track of [$inst getName] ([$pin xMin] [$pin yMin] [$pin xMax] [$pin yMax]) is not under the VDDH Metal3 strap (found: [join $found])"
  }
  for { set x $x0 } { $x <= $x1 } { incr x $pitch } {
    odb::dbSBox_create $swire $via $x $yc "STRIPE"
    incr n_cuts
  }
}
utl::info FLW 9013 "coshift: $n_cuts Via2 cuts from the VDDH strap onto the shifters' tracks"
