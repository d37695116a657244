current_design sar_logic

set clock_period [expr 1000.0 / 60.0]

# The cdac_driver takes 0.65 ns from SW rising to its bottom plate leaving
# VREF1 (cdac_settling, ss_cold), so 0.85 ns of the 1.5 ns register to
# bottom plate budget are left for CLKB to the switch controls. 0.80 ns is
# set, which keeps 50 ps for the driver at the crossings of the corners.
set switch_delay_max 0.80

create_clock -name CLKB -period $clock_period [get_ports CLKB]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks CLKB]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports CLKB]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X \
  [get_ports {CLKS PD RESET BIASOK COMPP COMPN}]
set_load 0.01 [all_outputs]

# comparator
# The hold latch output settles at most 5 ns after the falling CLKB edge
# that starts the decision and keeps it until the next falling edge.
set comparator_outputs [get_ports {COMPP COMPN}]
set_input_delay -clock CLKB -clock_fall -max 5.0 $comparator_outputs
set_input_delay -clock CLKB -clock_fall -min 0.5 $comparator_outputs

# frame clock, rising with a falling CLKB edge at the pins
set_input_delay -clock CLKB -clock_fall -max 1.0 [get_ports CLKS]
set_input_delay -clock CLKB -clock_fall -min -1.0 [get_ports CLKS]

# power-down, reset and bias flag
# These are asynchronous to CLKB. Their assertion clears the registers
# directly and their release passes two synchroniser stages, so only the
# spread of the clear across the registers is bounded.
set asynchronous_inputs [get_ports {PD RESET BIASOK}]
set_input_delay -clock CLKB 0 $asynchronous_inputs
set_max_delay 2.0 -from $asynchronous_inputs -ignore_clock_latency
set_false_path -hold -from $asynchronous_inputs

# switch controls, sampling and comparator enable
set switch_controls [get_ports {SAMPLE CONV SWP[*] SWN[*]}]
set_output_delay -clock CLKB -max [expr $clock_period - $switch_delay_max] $switch_controls
set_output_delay -clock CLKB -min 0 $switch_controls

# code and flag, read outside the macro on the next frame
set code_outputs [get_ports {D[*] READY}]
set_output_delay -clock CLKB -max [expr $clock_period / 2.0] $code_outputs
set_output_delay -clock CLKB -min 0 $code_outputs
