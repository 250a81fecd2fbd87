# Routed murline logic at one Liberty corner

foreach name {MURLINE_RESULTS MURLINE_LIBERTY MURLINE_CORNER} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts "error: $name is not set"
    exit 1
  }
}
set results $::env(MURLINE_RESULTS)
set corner $::env(MURLINE_CORNER)

# read the routed design
read_liberty $::env(MURLINE_LIBERTY)
read_verilog $results/6_final.v
link_design murline_logic
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

if { [info exists ::env(MURLINE_POWER_PERIOD)] } {
  # Redefine clk_logic at the power period, so that switching follows the nominal clock
  # rather than the 13.3 ns that the flow closes timing at.
  create_clock -name clk_logic -period $::env(MURLINE_POWER_PERIOD) [get_ports clk]
  set_propagated_clock [all_clocks]
  puts "murline: power at $corner, clock $::env(MURLINE_POWER_PERIOD) ns"
  report_power -digits 6
} else {
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  puts "murline: timing at $corner, derate 0.95 early and 1.05 late"
  report_checks -path_delay max -format full_clock -digits 4
  report_checks -path_delay min -format full_clock -digits 4
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
}
