# sign-off timing of the routed sequencer, one report per corner and check
foreach name {SEQ_RESULTS SEQ_REPORTS SEQ_SDC SLOW_LIB FAST_LIB RCX_RULES} {
  if { ![info exists ::env($name)] } {
    puts stderr "seq_sta.tcl: $name is not set"
    exit 1
  }
}

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(SEQ_RESULTS)/5_route.odb
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# wire parasitics of the routed nets
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SEQ_REPORTS)/sequencer.spef
read_spef $::env(SEQ_REPORTS)/sequencer.spef

sta::redirect_file_begin $::env(SEQ_REPORTS)/units.rpt
report_units
sta::redirect_file_end
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -group_path_count 5 -digits 3 \
    > $::env(SEQ_REPORTS)/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -group_path_count 5 -digits 3 \
    > $::env(SEQ_REPORTS)/hold_$corner.rpt
}
exit 0
