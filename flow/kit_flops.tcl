# FLIP-FLOPS ON KIT CELLS
# Yosys maps every plain register onto HC_FLOP, and every kit flip-flop has a reset pin, so
# the flip-flops found on kit cells here are those with an asynchronous set or reset, and
# any that the design instantiates by name.
set kept {}
foreach inst [all_registers -edge_triggered -cells] {
  set master [get_property $inst ref_name]
  if {![string match hc_* $master]} {
    lappend kept "[get_full_name $inst] ($master)"
  }
}

set count [llength $kept]
if {$count} {
  utl::info FLW 903 "hardcells: $count flip-flops on kit cells: [join $kept {, }]"
} else {
  utl::info FLW 903 "hardcells: 0 flip-flops on kit cells"
}
