# DESIGN
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

# VIA RESISTANCE
# The flow's set_layer_rc leaves 2 Ohm a cut in the database, so the tech LEF's
# values are put back before extraction.
set lef [open $::env(FLOW_TECH_LEF)]
set text [read $lef]
close $lef
foreach {- layer body} [regexp -all -inline -line {^LAYER (\w+)\n((?:(?!^END).*\n)*?)^END \1} $text] {
  if {[regexp {TYPE\s+CUT} $body] && [regexp {\n\s*RESISTANCE\s+([\d.eE+-]+)} $body - ohms]} {
    set found [[ord::get_db_tech] findLayer $layer]
    if {$found ne "NULL"} { $found setResistance $ohms }
  }
}

# PARASITICS
# The kit's extraction rules are nominal only. Capacitance is scaled by the
# spread of the kit's other rule sets, 1.12 at the slow corner and 0.88 at the fast one.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set raw $::env(FLOW_SPEF).raw
write_spef $raw
set in [open $raw]
set spef [read $in]
close $in
if {![regsub {\*C_UNIT 1 PF} $spef "*C_UNIT $::env(FLOW_CAP_SCALE) PF" spef]} {
  error "no C_UNIT line in $raw"
}
set out [open $::env(FLOW_SPEF) w]
puts -nonewline $out $spef
close $out
file delete $raw
read_spef $::env(FLOW_SPEF)

# CONSTRAINTS
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# REPORTS
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -clock_gating_setup -clock_gating_hold -recovery -removal -violators
report_clock_skew
report_clock_latency

# FIGURES
proc figure {name value} { puts [format "FIGURE %s = %s" $name $value] }
figure setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]
figure hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]
figure registers [llength [all_registers]]
figure clocked_registers [llength [all_registers -clock clk]]
figure slew_violations [sta::max_slew_violation_count]
figure capacitance_violations [sta::max_capacitance_violation_count]
figure fanout_violations [sta::max_fanout_violation_count]
