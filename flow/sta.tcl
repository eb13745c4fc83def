# Routed slack of tx_digital at one corner (openroad -exit flow/sta.tcl)
# Environment: STA_CORNER (slow or fast), STA_LIB, STA_ODB, STA_SPEF, STA_SDC, STA_REPORT

foreach name {STA_CORNER STA_LIB STA_ODB STA_SPEF STA_SDC STA_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}

# design at one corner
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

# The SDC sets the same derates. They are set again here because the slack rows are
# defined at 5%, whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# report
set report [open $::env(STA_REPORT) w]
puts $report "corner $::env(STA_CORNER)"
puts $report "derate early 0.95 late 1.05"
close $report

foreach {section delay} {setup max hold min} {
  set report [open $::env(STA_REPORT) a]
  puts $report "section $section"
  close $report
  report_checks -path_delay $delay -group_path_count 5 -endpoint_path_count 1 -fields {slew cap fanout} \
    -digits 4 >> $::env(STA_REPORT)
}

set report [open $::env(STA_REPORT) a]
puts $report "end"
close $report
