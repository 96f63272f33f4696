# fbdiv row check

set site DLSite
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

proc um {value} {
  global dbu
  return [format %.2f [expr {double($value) / $dbu}]]
}

# Collect kit rows
set kit_rows [dict create]
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "CoreSite"} {
    dict set kit_rows [lindex [$row getOrigin] 1] [$row getOrient]
  }
}

# Collect Metal1 rails
set rails {}
foreach net [$block getNets] {
  if {![$net isSpecial]} {
    continue
  }
  foreach swire [$net getSWires] {
    foreach wire [$swire getWires] {
      if {[$wire isVia] || [[$wire getTechLayer] getName] ne "Metal1"} {
        continue
      }
      set y [expr {([$wire yMin] + [$wire yMax]) / 2}]
      lappend rails [list [$net getName] $y [$wire xMin] [$wire xMax]]
    }
  }
}

# Name the nets of a rail
proc rail_net {y x0 x1} {
  global rails
  set found {}
  foreach rail $rails {
    lassign $rail net ry rx0 rx1
    if {$ry == $y && $rx0 <= $x0 && $rx1 >= $x1 && [lsearch $found $net] < 0} {
      lappend found $net
    }
  }
  return [join $found /]
}

# Check each row cell
# A library cell (on DLSite) must stand on a kit row in R0 and the mirrored row
# above it, so that VSS runs along both its outer edges and VDD along its middle.
set failures 0
set count 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getSite] eq "NULL" || [[$master getSite] getName] ne $site} {
    continue
  }
  incr count
  set box [$inst getBBox]
  set x0 [$box xMin]
  set x1 [$box xMax]
  set y [$box yMin]
  set half [expr {([$box yMax] - $y) / 2}]
  set lower [expr {[dict exists $kit_rows $y] ? [dict get $kit_rows $y] : "none"}]
  set bottom [rail_net $y $x0 $x1]
  set middle [rail_net [expr {$y + $half}] $x0 $x1]
  set top [rail_net [expr {$y + 2 * $half}] $x0 $x1]
  set good [expr {$lower eq "R0" && $bottom eq "VSS" && $middle eq "VDD" && $top eq "VSS"}]
  if {!$good} {
    incr failures
  }
  puts [format "rows: %-10s %-10s x %7s y %7s %-3s lower kit row %-4s rails %s %s %s  %s" \
    [$inst getName] [$master getName] [um $x0] [um $y] [$inst getOrient] $lower \
    $bottom $middle $top [expr {$good ? "ok" : "WRONG PAIR"}]]
}

if {$count == 0} {
  puts "rows: no cell on $site in the block"
  exit 1
}
if {$failures > 0} {
  puts "rows: $failures of $count instances on $site sit on a wrong row pair"
  exit 1
}
puts "rows: all $count instances on $site sit on VSS-VDD-VSS row pairs"
exit 0
