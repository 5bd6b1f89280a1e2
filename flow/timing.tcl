# ----------------------------------------------------------------------------
# timing.tcl  setup and hold slack of the routed decimator
# ----------------------------------------------------------------------------
set corner $::env(FLOW_CORNER)
set folder $::env(FLOW_REPORT_DIR)

# ---- design at one corner --------------------------------------------------
define_corners $corner
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty -corner $corner $liberty
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef -corner $corner $::env(FLOW_SPEF)

# ---- parasitics ------------------------------------------------------------
# Dangling adder outputs and the tree's dummy loads have no wire, so only
# drivers with loads count.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![string match " *" $line]} {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins [string trim $line]]]
  if {$net in {"" NULL}} {
    continue
  }
  if {[llength [get_pins -of_objects $net]] > 1 || [llength [get_ports -quiet -of_objects $net]] > 0} {
    incr unannotated
  }
}

# ---- reports ---------------------------------------------------------------
set options {-group_path_count 5 -endpoint_path_count 1 -fields {slew cap fanout} -digits 4}
foreach {check delay} {setup max hold min} {
  set report [file join $folder timing_${corner}_${check}.rpt]
  set channel [open $report w]
  puts $channel "corner $corner"
  puts $channel "liberty $::env(FLOW_LIBERTY)"
  puts $channel "parasitics $::env(FLOW_SPEF)"
  puts $channel "unannotated_loaded_drivers $unannotated"
  close $channel
  check_setup -verbose >> $report
  report_checks -path_delay $delay {*}$options >> $report
}
