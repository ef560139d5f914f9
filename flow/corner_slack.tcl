# Worst slack of the routed block at one corner

foreach name {LIBERTY NETLIST SPEF SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "corner_slack: $name is unset or unreadable"
    exit 1
  }
}

# Load the corner
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design trim_sar
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Stop on an unclocked register or an unconstrained endpoint
if {![check_setup -verbose -no_clock -unconstrained_endpoints -loops]} {
  puts stderr "corner_slack: the constraints leave paths untimed"
  exit 1
}

# Report setup and hold
# OpenSTA gives an infinite slack when no path is timed, so bound it.
foreach {name check} {setup_slack -max hold_slack -min} {
  set slack [worst_slack $check]
  if {abs($slack) > 1e3} {
    puts stderr "corner_slack: no $name found"
    exit 1
  }
  puts [format "%s = %.4f" $name $slack]
}
report_checks -path_delay min_max -format full_clock_expanded
exit 0
