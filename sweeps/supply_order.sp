sar_adc supply order, VDDA first with VDD absent, then VDD
* The gate-level logic stands in for the RTL, since its cells must see VDD absent too. PD and
* RESET follow VDD, as from a host on the core supply that holds both while it powers up.

.include build/logic/stdcells.spice
.include build/logic/sar_logic_gates.spice
.include cells/ref_buffer.spice
.include cells/sar_adc.spice

.param ramp=1u
.param vdda_start=0.1u
.param vdd_start={vdda_start + ramp + 2u}
.param stop={vdd_start + 15u}
.csparam stop_time={stop}
.csparam vdda_up={vdd_start - 0.1u}
.csparam vdd_done={stop - 1u}
.csparam vdd_begin={vdd_start}
.csparam vdd_level={vdd}
.csparam step_time={max(ramp/200, 5n)}

* supplies
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})
vdda vdda 0 pwl(0 0 {vdda_start} 0 {vdda_start + ramp} {vdda})

* clocks idle, controls on the core supply
vclkb clkb_source 0 0
rclkb clkb_source clkb 50
vclks clks_source 0 0
rclks clks_source clks 50
vpd pd_source 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})
rpd pd_source pd 1k
vreset reset_source 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})
rreset reset_source reset 1k

* reference and inputs from the column stage, already up
vrefin refin_source 0 0.6
rrefin refin_source vrefin 1k
vinp inp_source 0 0.8
rinp inp_source vinp 1k
vinn inn_source 0 0.8
rinn inn_source vinn 1k

xadc vinp vinn vrefin clks clkb pd reset d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd vdda 0 sar_adc

.option klu

.control
* VDD's ramp as 200 equal segments, whose corners are breakpoints, so the solver takes steps of
* 50 ns or less through it even when the VDDA ramp lets them grow to 5 us. With 1 us steps the
* isolated wells of the sampling switches stopped the run at 0.37 V of VDD.
let segments = 200
let points = vector(2*segments + 4)
let points[0] = 0
let points[1] = 0
let k = 0
while k <= segments
  let points[2*k + 2] = vdd_begin + k*10u/segments
  let points[2*k + 3] = vdd_level*k/segments
  let k = k + 1
end
alter @vdd[pwl] = points

* With both supplies at 0 the operating point has floating nodes (the sampling switches' isolated
* wells at ss_cold) that no solver settles, so the run starts from every node at 0 V, as after a long
* time unpowered.
tran $&step_time $&stop_time uic
meas tran pdh_vdda_up find v(xadc.pdh) at=$&vdda_up
meas tran pdh_final find v(xadc.pdh) at=$&vdd_done
meas tran gate_vdda_up find v(xadc.xref.gate) at=$&vdda_up
meas tran vref1_vdda_up find v(xadc.vref1) at=$&vdda_up
write supply_order.raw
rusage all
.endc
.end
