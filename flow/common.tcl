# Shared by every step: read the tech and cell LEFs, the Liberty (when the step needs
# timing) and the previous step's database.  All paths come from the environment
# (platform/sa13/config.mk and blocks/<name>/config.mk, exported by mk/block.mk).
proc sa13_env {name {default ""}} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  if {$default ne ""} { return $default }
  error "sa13 flow: environment variable $name is not set"
}
set RESULTS [sa13_env RESULTS_DIR]
set DESIGN  [sa13_env DESIGN_NAME]
set THREADS [sa13_env THREADS 2]
set_thread_count $THREADS

proc sa13_read_libs {} {
  foreach lib [split [sa13_env LIB_FILES " "] " "] {
    if {$lib ne ""} { read_liberty $lib }
  }
}

proc sa13_load {odb} {
  read_lef [sa13_env TECH_LEF]
  read_lef [sa13_env RAIL_VIA_LEF]
  read_lef [sa13_env SC_LEF]
  sa13_read_libs
  read_db $::RESULTS/$odb
  if {[info exists ::env(SDC_FILE)] && [sa13_env LIB_FILES " "] ne " "} {
    read_sdc [sa13_env SDC_FILE]
  }
}

# a clocked block (BLOCK_CLOCK_PORT set) is repaired for hold at both STA corners: the step loads
# the typ and the slow Liberty as two corners
proc sa13_clocked {} {
  return [expr {[info exists ::env(BLOCK_CLOCK_PORT)] && $::env(BLOCK_CLOCK_PORT) ne ""}]
}

proc sa13_load_corners {odb} {
  read_lef [sa13_env TECH_LEF]
  read_lef [sa13_env RAIL_VIA_LEF]
  read_lef [sa13_env SC_LEF]
  define_corners typ slow
  read_liberty -corner typ [sa13_env TYP_LIB]
  read_liberty -corner slow [sa13_env SLOW_LIB]
  read_db $::RESULTS/$odb
  read_sdc [sa13_env SDC_FILE]
}

proc sa13_save {odb} {
  write_db $::RESULTS/$odb
}
