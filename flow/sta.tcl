# Timing of the routed NOTAR logic at one corner, for the sign-off bench `flow` (flow/run.py).
# Run through the stock flow's `run` target (its environment gives RESULTS_DIR, REPORTS_DIR and
# the Liberty lists), with NOTAR_STA_CORNER = slow or fast and NOTAR_SDC = the flow's SDC.
# One corner's Liberty alone is loaded; the routed layout (6_final.odb) with the parasitics the
# flow extracted from it (6_final.spef, OpenRCX), the SDC read again, clocks propagated.
# Prints lines "notar_sta: NAME = VALUE" (times in ps, the Liberty's unit) and writes the
# constraints as STA holds them (write_sdc) to REPORTS_DIR/notar_sta_CORNER.sdc.
set corner $::env(NOTAR_STA_CORNER)
if {$corner ni {slow fast}} { error "NOTAR_STA_CORNER must be slow or fast, not $corner" }
set libs $::env([string toupper $corner]_LIB_FILES)
foreach lib $libs { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(NOTAR_SDC)
set_propagated_clock [all_clocks]
set spef $::env(RESULTS_DIR)/6_final.spef
if {![file exists $spef]} { error "no parasitics: $spef is missing" }
read_spef $spef

puts "notar_sta: corner = $corner"
puts "notar_sta: libraries = [llength $libs]"
puts "notar_sta: period_ps = [get_property [get_clocks clk] period]"
# Drivers that the parasitics leave out: only those whose net has a load count (a driver with no
# load, such as an unused adder output, a clock tree's dummy load or an unused port, has no wire).
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set loaded 0
foreach line [lrange [split $annotation "\n"] 1 end] {
  set name [string trim $line]
  if {$name eq ""} continue
  set pin [get_pins -quiet $name]
  set net [expr {$pin ne "" ? [get_nets -quiet -of_objects $pin] : [get_nets -quiet $name]}]
  if {$net eq ""} continue
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  if {[llength $loads] > 0} {
    incr loaded
    puts "notar_sta: unannotated driver with loads: $name ([llength $loads])"
  }
}
puts "notar_sta: unannotated_loaded_drivers = $loaded"
puts "notar_sta: report_worst_slack -max"
report_worst_slack -max -digits 4
puts "notar_sta: report_worst_slack -min"
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
set sdc_out $::env(REPORTS_DIR)/notar_sta_$corner.sdc
write_sdc -digits 4 $sdc_out
puts "notar_sta: sdc = $sdc_out"
puts "notar_sta: done"
