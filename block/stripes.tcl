# KEEP-OUT UNDER THE POWER STRIPES
# Every TopMetal1 stripe reaches the Metal1 followpins through a Via1 to TopVia1 stack, and on
# a VDD rail that stack meets the Metal2 columns that our cells run across the rail. Placement
# is kept out of each stripe's width plus the Metal2 space, because pdngen draws the stacks
# before any cell is placed and nothing later checks them against cell obstructions.
# fill.tcl removes the blockages again before filling.
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set margin [[$tech findLayer Metal2] getSpacing]
set core [$block getCoreArea]
set kept 0

foreach net [$block getNets] {
  if {[$net getSigType] ni {POWER GROUND}} {
    continue
  }
  foreach swire [$net getSWires] {
    foreach wire [$swire getWires] {
      if {[$wire isVia] || [[$wire getTechLayer] getName] ne "TopMetal1"
          || [$wire getWireShapeType] ne "STRIPE"} {
        continue
      }
      set left [expr {max([$wire xMin] - $margin, [$core xMin])}]
      set right [expr {min([$wire xMax] + $margin, [$core xMax])}]
      if {$left >= $right} {
        continue
      }
      odb::dbBlockage_create $block $left [$core yMin] $right [$core yMax]
      incr kept
    }
  }
}

utl::info FLW 902 "Placement kept out from under $kept power stripes."
