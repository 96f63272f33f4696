# Move one library cell of the routed block up by one kit row

read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set moved ""
foreach inst [$block getInsts] {
  set site [[$inst getMaster] getSite]
  if {$site ne "NULL" && [$site getName] eq "DLSite"} {
    lassign [$inst getLocation] x y
    $inst setLocation $x [expr {$y + int(3.78 * [$block getDbUnitsPerMicron])}]
    set moved [$inst getName]
    break
  }
}
if {$moved eq ""} {
  puts "shift: no cell on DLSite in the block"
  exit 1
}
puts "shift: moved $moved up by one kit row"
write_db $::env(SHIFTED_ODB)
exit 0
