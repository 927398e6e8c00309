source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner $::env(CORNERS) {
  puts [format "slack %s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "slack %s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
