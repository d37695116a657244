# delays of the routed logic with the macro's clock gating, one SDF for each corner
set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set output $::env(SDF_DIR)

define_corners slow fast
foreach corner {slow fast} library {sg13g2_stdcell_slow_1p08V_125C sg13g2_stdcell_fast_1p32V_m40C} {
  read_liberty -corner $corner $platform/lib/$library.lib
}
read_verilog $results/6_final.v
read_verilog $::env(CLOCKING_NETLIST)
link_design sar_adc_clocking
read_spef -path xlogic $results/6_final.spef

create_clock -name CLKB -period [expr 1000.0 / 60.0] [get_ports CLKB]
set_propagated_clock [get_clocks CLKB]

foreach corner {slow fast} {
  write_sdf -corner $corner -divider . $output/sar_adc_clocking_$corner.sdf
}
