set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
read_spef $results/6_final.spef

# switch controls, sampling and comparator enable
set switch_controls [get_ports {SAMPLE CONV SWP[*] SWN[*]}]

foreach corner {slow fast} {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  set switch_delay 0.0
  foreach path_end [find_timing_paths -to $switch_controls -path_delay max -corner $corner \
                      -group_path_count 100 -endpoint_path_count 1] {
    set arrival [expr [sta::PathEnd_data_arrival_time $path_end] * 1e9]
    if { $arrival > $switch_delay } { set switch_delay $arrival }
  }
  puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f switch_delay_ns %.4f" \
          $corner $setup $hold $switch_delay]
}
