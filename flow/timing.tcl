# elvquad_ctrl timed at the slow and fast corners with the SDC's derate, run by benches/flow.py through
# the flow's own "make run" so that the platform's settings are in the environment

source $::env(SCRIPTS_DIR)/util.tcl
read_db $::env(RESULTS_DIR)/$::env(ELVQUAD_ODB)
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
source $::env(SET_RC_TCL)

# Parasitics extracted from the routing, estimated from placement in the short mode, and none on the
# floorplan, where the cells are not placed yet
switch $::env(ELVQUAD_WIRES) {
  extracted {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(RCX_RULES)
    write_spef $::env(ELVQUAD_TIMING_DIR)/routed.spef
    read_spef $::env(ELVQUAD_TIMING_DIR)/routed.spef
  }
  estimated {
    estimate_parasitics -placement
  }
  none {}
  default {
    error "ELVQUAD_WIRES is $::env(ELVQUAD_WIRES), not extracted, estimated or none"
  }
}

# One report a corner and check, each headed by its units
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report $::env(ELVQUAD_TIMING_DIR)/${corner}_${check}.rpt
    sta::redirect_file_begin $report
    report_units
    report_checks -path_delay $delay -corner $corner -digits 4
    sta::redirect_file_end
  }
}

# What the timing ran with, derate included
write_sdc -no_timestamp $::env(ELVQUAD_TIMING_DIR)/applied.sdc
