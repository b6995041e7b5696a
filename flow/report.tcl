# Timing and power of the routed havring_logic at one corner, for havring/flow_bench.py.
# openroad -exit flow/report.tcl, with HAVRING_CORNER (slow, fast or typ), HAVRING_LIB, HAVRING_ODB,
# HAVRING_SPEF and HAVRING_SDC set. It prints OpenSTA's own reports between "== section" lines.
# Power (HAVRING_POWER=1) runs at the locked operating point: ref_clk and fb at 50 MHz, div8 at 125 MHz.

foreach name {HAVRING_CORNER HAVRING_LIB HAVRING_ODB HAVRING_SPEF HAVRING_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
foreach name {HAVRING_LIB HAVRING_ODB HAVRING_SPEF HAVRING_SDC} {
  if {![file exists $::env($name)]} { error "$name: no file $::env($name)" }
}
set power [expr {[info exists ::env(HAVRING_POWER)] && $::env(HAVRING_POWER) eq "1"}]

read_liberty $::env(HAVRING_LIB)
read_db $::env(HAVRING_ODB)
read_spef $::env(HAVRING_SPEF)

# The routed tree is in place: clocks propagated, port budgets from the registers' mean arrival
set ::clock_tree_built 1
if {$power} {
  set ::havring_div8_period 8.0
  set ::havring_fb_period 20.0
}
source $::env(HAVRING_SDC)
# The SDC's loads came after the parasitics: read them again so that the loads are timed
read_spef $::env(HAVRING_SPEF)

puts "== corner $::env(HAVRING_CORNER)"

puts "== setup"
report_worst_slack -max -digits 4

puts "== hold"
report_worst_slack -min -digits 4

puts "== setup path"
report_checks -path_delay max -format full_clock_expanded -digits 4

puts "== hold path"
report_checks -path_delay min -format full_clock_expanded -digits 4

# Every path from the wrap counter (div8) into the ref_clk sampling registers, one per endpoint
puts "== wrap lag"
report_checks -from [get_clocks div8] -to [get_clocks ref_clk] -path_delay max \
  -group_path_count 1000 -endpoint_path_count 1 -format full -digits 4

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

if {$power} {
  # Switching activity: data inputs 0.1 transitions per ref_clk period, the Johnson phase two per div8
  # period, clocks two per period; registers and logic propagated by OpenSTA from these
  set_power_activity -input -activity 0.1 -clock [get_clocks ref_clk]
  set_power_activity -input_ports [get_ports {ph[*]}] -activity 2.0 -clock [get_clocks div8]
  puts "== power"
  report_power -digits 6
}

# Logic cells: LEF class CORE (logic, registers, buffers, tie cells); fill, decap and antenna cells left out
set logic 0
set other 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} { incr logic } else { incr other }
}
puts "== cells"
puts "logic cells $logic"
puts "other cells $other"
puts "== end"
