source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# one scene at a time, since this OpenSTA takes -scenes and refuses -corner
foreach scene {slow fast} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -scenes $scene -sort_by_slack -group_path_count 1]
    if {[llength $paths] == 0} {
      error "no $check path at the $scene scene"
    }
    set worst [get_property [lindex $paths 0] slack]
    foreach path $paths {
      set slack [get_property $path slack]
      if {$slack < $worst} { set worst $slack }
    }
    puts [format "slack %s %s %.4f" $scene $check $worst]
  }
}
