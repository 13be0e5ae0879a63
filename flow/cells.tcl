# Cell count and cell area of the routed logic (6_final.odb), fill, tap and decap cells left out
read_db $::env(NSK_RESULTS)/6_final.odb
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [string match {FILLER*} [$master getName]] || [string match {TAPCELL*} [$master getName]]
       || [string match {DECAP*} [$master getName]] } {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
puts "cells = $cells"
puts [format "area_um2 = %.2f" $area]
exit 0
