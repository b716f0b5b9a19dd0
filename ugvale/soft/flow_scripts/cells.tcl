read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
set units [expr double([$block getDbUnitsPerMicron])]

# CELLS
set logic 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  incr count($name)
  if {[$master getType] ne "CORE_SPACER"} {
    set logic [expr {$logic + [$master getWidth] * [$master getHeight] / $units / $units}]
  }
}
foreach name [lsort [array names count]] {
  puts "cell $name $count($name)"
}

# AREA
set core [$block getCoreArea]
set die [$block getDieArea]
puts "core_um2 [format %.2f [expr {[$core dx] * [$core dy] / $units / $units}]]"
puts "die_um2 [format %.2f [expr {[$die dx] * [$die dy] / $units / $units}]]"
puts "cell_um2 [format %.2f $logic]"
