read_db $::env(ODB)
set block [ord::get_db_block]
set scale [expr {1000.0 / [$block getDefUnits]}]
proc nm {value} {
  global scale
  return [expr {round($value * $scale)}]
}
foreach row [$block getRows] {
  set box [$row getBBox]
  puts "row [$row getName] [nm [$box yMin]] [nm [$box xMin]] [nm [$box xMax]] [$row getOrient]"
}
foreach instance [$block getInsts] {
  set box [$instance getBBox]
  puts "instance [$instance getName] [[$instance getMaster] getName] [nm [$box xMin]] [nm [$box yMin]] [nm [$box xMax]]\
    [$instance getOrient] [$instance getPlacementStatus]"
}
