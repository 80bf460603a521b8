# sign-off timing of a routed logic block, one report per corner and check
foreach name {STA_DESIGN STA_RESULTS STA_REPORTS STA_SDC SLOW_LIB FAST_LIB RCX_RULES} {
  if { ![info exists ::env($name)] } {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}
set reports $::env(STA_REPORTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(STA_RESULTS)/5_route.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# wire parasitics of the routed nets
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $reports/$::env(STA_DESIGN).spef
read_spef $reports/$::env(STA_DESIGN).spef

sta::redirect_file_begin $reports/units.rpt
report_units
sta::redirect_file_end
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -group_path_count 5 -digits 3 > $reports/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -group_path_count 5 -digits 3 > $reports/hold_$corner.rpt
}
exit 0
