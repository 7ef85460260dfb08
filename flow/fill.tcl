set block [ord::get_db_block]

# DOUBLE-HEIGHT FILL
# filler_placement fills the kit rows first and so leaves no gap for hc_fill_dh. Every free
# site of an hc_dh row, with both kit rows under it empty, takes hc_fill_dh here, before the
# flow fills the single-row gaps with kit fill.
set fill [[ord::get_db] findMaster hc_fill_dh]
if {$fill eq "NULL"} {
  utl::error FLW 900 "hc_fill_dh is not in the loaded LEF"
}
set fill_height [$fill getHeight]
set placed 0

foreach row [$block getRows] {
  if {[[$row getSite] getName] ne "hc_dh"} {
    continue
  }
  lassign [$row getOrigin] row_x row_y
  set step [$row getSpacing]
  set sites [$row getSiteCount]
  set busy [lrepeat $sites 0]

  # occupied sites
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    if {[$box yMax] <= $row_y || [$box yMin] >= $row_y + $fill_height} {
      continue
    }
    set first [expr {max(0, ([$box xMin] - $row_x) / $step)}]
    set last [expr {min($sites - 1, ([$box xMax] - $row_x + $step - 1) / $step - 1)}]
    for {set site $first} {$site <= $last} {incr site} {
      lset busy $site 1
    }
  }

  # one fill cell a free site
  for {set site 0} {$site < $sites} {incr site} {
    if {[lindex $busy $site]} {
      continue
    }
    set inst [odb::dbInst_create $block $fill "HC_FILL_[$row getName]_$site"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$row_x + $site * $step}] $row_y
    $inst setPlacementStatus PLACED
    incr placed
  }
}

global_connect
utl::info FLW 901 "Placed $placed hc_fill_dh cells."
