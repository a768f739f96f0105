# Sign-off timing of the routed power-good logic at one corner

set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
if {![dict exists $libraries $corner]} {
  error "unknown corner $corner"
}

set sta_recovery_removal_checks_enabled 1

# routed netlist and parasitics
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[dict get $libraries $corner]
read_verilog $results/6_final.v
link_design pgood
read_spef $results/6_final.spef

# The SDC places the port delays against the built tree, and its set_load comes
# after the first read of the parasitics, so they are read once more.
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3

# worst slack of each kind of check
foreach side {max min} {
  set worst [dict create]
  foreach path_end [find_timing_paths -path_delay $side -group_path_count 1000 -endpoint_path_count 1] {
    set role [$path_end check_role]
    set slack [sta::time_sta_ui [$path_end slack]]
    if {![dict exists $worst $role] || $slack < [dict get $worst $role]} {
      dict set worst $role $slack
    }
  }
  dict for {role slack} $worst {
    puts [format "worst %s %s = %.4f" $corner [string map {" " _} $role] $slack]
  }
}
