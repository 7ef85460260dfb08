cut_rows

# ROW-END TAPS
tapcell -endcap_master hc_tap_dh -endcap_prefix HC_TAP

# tapcell mirrors the right-hand endcap about y (MY, R180). hc_tap_dh is symmetric and the
# template allows R0 and MX only, so every tap takes the orientation of its row.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ne "hc_tap_dh"} {
    continue
  }
  set status [$inst getPlacementStatus]
  set box [$inst getBBox]
  set x [$box xMin]
  set y [$box yMin]
  $inst setPlacementStatus PLACED
  switch [$inst getOrient] {
    MY   { $inst setOrient R0 }
    R180 { $inst setOrient MX }
  }
  $inst setLocation $x $y
  $inst setPlacementStatus $status
}
