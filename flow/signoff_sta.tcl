read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)

# CELLS
if {$::env(STA_MODE) eq "cells"} {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    puts "instance [$master getName] [$master getType] $area"
  }
  exit
}

# TIMING
# One library a session: with both corners loaded, the clock's latency mixes them.
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

if {$::env(STA_MODE) eq "setup"} {
  report_checks -path_delay max -digits 3
  puts "slack [sta::worst_slack -max]"
} else {
  report_checks -path_delay min -digits 3
  puts "slack [sta::worst_slack -min]"
}
