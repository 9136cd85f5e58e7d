# ----------------------------------------------------------------------------
# flow_report.tcl  slack and route figures of the routed sequencer
# ----------------------------------------------------------------------------

# flow.sh sets every variable read here.
foreach name {ROUTED_ODB SDC_FILE SLOW_LIB FAST_LIB RCX_RULES SPEF_FILE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow_report: $name is not set"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Design at both corners
# ----------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

if {![design_is_routed]} {
    puts stderr "flow_report: the design has unrouted nets"
    exit 1
}

# ----------------------------------------------------------------------------
# Parasitics from the routed wires
# ----------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF_FILE)
read_spef $::env(SPEF_FILE)

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
    set corner_setup [sta::worst_slack -max -corner $corner]
    set corner_hold  [sta::worst_slack -min -corner $corner]
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $corner_setup $corner_hold]
}

report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# ----------------------------------------------------------------------------
# Antenna rule
# ----------------------------------------------------------------------------

puts "antenna violations: [check_antennas] nets"
