# Timing and power of the routed logic at one library corner

# The flow times every corner in one session, where a clock's latency can mix corners. Each corner is
# timed here in its own session with its own Liberty alone.
foreach name {MOLTAP_ODB MOLTAP_SPEF MOLTAP_SDC MOLTAP_LIB MOLTAP_CORNER} {
  if {![info exists ::env($name)] || ![file exists $::env($name)] && $name ne "MOLTAP_CORNER"} {
    puts "ERROR: $name is not set or names no file"
    exit 1
  }
}

# load the routed block
read_db $::env(MOLTAP_ODB)
read_liberty $::env(MOLTAP_LIB)
read_sdc $::env(MOLTAP_SDC)
read_spef $::env(MOLTAP_SPEF)
set_propagated_clock [all_clocks]
puts "=== corner $::env(MOLTAP_CORNER) [file tail $::env(MOLTAP_LIB)]"

# check annotation and constraints
puts "=== parasitics"
report_parasitic_annotation
puts "=== checks"
check_setup -verbose

# slack
puts "=== setup"
report_worst_slack -max -digits 4
puts "=== hold"
report_worst_slack -min -digits 4
puts "=== setup path"
report_checks -path_delay max -format full_clock_expanded -digits 4
puts "=== hold path"
report_checks -path_delay min -format full_clock_expanded -digits 4

# power at 100 MHz, a tenth of the inputs toggling each cycle
set_power_activity -input -activity 0.1 -duty 0.5
puts "=== power"
report_power -digits 6
puts "=== end"
exit 0
