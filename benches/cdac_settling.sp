cdac_driver group settling through the pull-down and the VREF1 switch

.include cells/ref_buffer.spice

* references from the buffer and its bias, VREFIN through 1 kohm
vrefin refin_source 0 0.6
rrefin refin_source vrefin 1k
vpd pd 0 0
vpdh pdh 0 0
xbias pdh iopamp ifollow biasok vdd vdda 0 bias_gen
xref vrefin iopamp ifollow pd pdh vref1 vref2 vref3 vref4 vref2n vref3n vref4n vdd vdda 0 ref_buffer

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* switch controls with 100 ps edges from 200 ohm; group 9 falls at 10 ns and returns at 30 ns
vsw9 s90 0 pulse(0 {vdd} 10n 100p 100p 20n 60n)
rsw9 s90 sw9 200
vsw4 s40 0 pulse(0 {vdd} 10n 100p 100p 20n 60n)
rsw4 s40 sw4 200
vsw3 s30 0 pulse(0 {vdd} 10n 100p 100p 20n 60n)
rsw3 s30 sw3 200

xdrv sw9 0 0 0 0 sw4 sw3 0 0 b9 b8 b7 b6 b5 b4 b3 b2 b1 vref1 vref2 vref3 vref4 vdd vdda 0 cdac_driver
xdrvn 0 0 0 0 0 0 0 0 0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vref1 vref2 vref3 vref4 vdd vdda 0 cdac_driver
xarr topp topn b9 b8 b7 b6 b5 b4 b3 b2 b1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 0 cdac_array

* threshold replicas of the switch and pull-down of groups 9 and 4 at the turn-on bias (drain on
* VREF1, source and bulk on VSS, gate off)
xvthsw9 vref1 0 0 0 sg13_hv_nmos w=9.6u l=0.6u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xvthpd9 vref1 0 0 0 sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xvthsw4 vref1 0 0 0 sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvthpd4 vref1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sampled top plates at the common mode, floating as in a conversion
* No resistor holds them: even 100 Mohm moved a top plate by 0.028 LSB between the two readings.
.ic v(topp)=0.8 v(topn)=0.8

.control
save v(b9) v(b4) v(b3) v(sw9) v(topp) v(vref1) v(xdrv.xg9.gate) v(xdrv.xg9.pull) v(xdrv.xg4.gate) v(xdrv.xg4.pull)
op
let vth_switch9 = @n.xvthsw9.nsg13_hv_nmos[vth]
let vth_pulldown9 = @n.xvthpd9.nsg13_lv_nmos[vth]
let vth_switch4 = @n.xvthsw4.nsg13_hv_nmos[vth]
let vth_pulldown4 = @n.xvthpd4.nsg13_lv_nmos[vth]
set vth_switch9 = "$&vth_switch9"
set vth_pulldown9 = "$&vth_pulldown9"
set vth_switch4 = "$&vth_switch4"
set vth_pulldown4 = "$&vth_pulldown4"
tran 10p 50n

* rising edges from 25 ns on, after the return of SW at 30 ns
meas tran tau9_fall trig v(b9) val=0.3 fall=1 targ v(b9) val=0.11036 fall=1
meas tran tau9_rise trig v(b9) val=0.3 td=25n rise=1 targ v(b9) val=0.48964 td=25n rise=1
meas tran tau4_fall trig v(b4) val=0.3 fall=1 targ v(b4) val=0.11036 fall=1
meas tran tau4_rise trig v(b4) val=0.3 td=25n rise=1 targ v(b4) val=0.48964 td=25n rise=1
meas tran tau3_fall trig v(b3) val=0.15 fall=1 targ v(b3) val=0.05518 fall=1
meas tran tau3_rise trig v(b3) val=0.15 td=25n rise=1 targ v(b3) val=0.24482 td=25n rise=1

* The switch throws its channel charge onto the plate as its gate falls, so the plate can pass
* 0.54 V before the pull-down acts. The delay is taken at the half level and moved back along the
* pull-down's exponential to its 10 % point, ln(0.54/0.3) = 0.5878 time constants earlier.
meas tran half9 trig v(sw9) val=0.6 rise=1 targ v(b9) val=0.3 fall=1

* switch gate when the pull-down's gate crosses its threshold
meas tran gate9_at_pulldown find v(xdrv.xg9.gate) when v(xdrv.xg9.pull)=$vth_pulldown9 rise=1
meas tran gate4_at_pulldown find v(xdrv.xg4.gate) when v(xdrv.xg4.pull)=$vth_pulldown4 rise=1

meas tran top_at find v(topp) at=16.55n
meas tran top_end find v(topp) at=29n
let group_tau_ns = 1e9 * max(max(tau9_fall, tau9_rise), max(max(tau4_fall, tau4_rise), max(tau3_fall, tau3_rise)))
let switch_delay_ns = 1e9 * (half9 - 0.5878 * tau9_fall)
let residual_lsb = abs(top_at - top_end) / 0.9765625e-3
let switch9_vth_v = $vth_switch9
let switch4_vth_v = $vth_switch4
let switch9_gate_v = gate9_at_pulldown
let switch4_gate_v = gate4_at_pulldown
let break_margin_mv = 1e3 * min(switch9_vth_v - switch9_gate_v, switch4_vth_v - switch4_gate_v)
print group_tau_ns switch_delay_ns residual_lsb
print tau9_fall tau9_rise tau4_fall tau4_rise tau3_fall tau3_rise
print switch9_vth_v switch9_gate_v switch4_vth_v switch4_gate_v break_margin_mv
rusage all
.endc
.end
