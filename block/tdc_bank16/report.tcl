# ------------------------------------------------------------------
# report.tcl   router pins and nets after detailed routing
# ------------------------------------------------------------------
source [file join [file dirname [info script]] .. report_access.tcl]
write_access_report $::env(RESULTS_DIR)/access.toml
