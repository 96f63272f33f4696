# fbdiv minimum period check

read_db $::env(BLOCK_ODB)
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty lib/dual_latch_slow_1p08V_125C.lib
read_sdc $::env(BLOCK_SDC)

# Report every clock pin against its Liberty min_period
puts "min_period: slow corner, constraints $::env(BLOCK_SDC)"
report_check_types -min_period -verbose

# Fail on any violation
sta::redirect_string_begin
report_check_types -min_period -violators
set violators [sta::redirect_string_end]
if {[string match "*VIOLATED*" $violators]} {
  puts "min_period: a clock pin runs faster than its min_period"
  exit 1
}
puts "min_period: no clock pin runs faster than its min_period"
