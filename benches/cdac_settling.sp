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

* sampled top plates at the common mode, floating as in a conversion
* No resistor holds them: even 100 Mohm moved a top plate by 0.028 LSB between the two readings.
.ic v(topp)=0.8 v(topn)=0.8

.control
save v(b9) v(b4) v(b3) v(sw9) v(topp) v(vref1)
tran 10p 50n
meas tran tau9_fall trig v(b9) val=0.3 fall=1 targ v(b9) val=0.11036 fall=1
meas tran tau9_rise trig v(b9) val=0.3 rise=1 targ v(b9) val=0.48964 rise=1
meas tran tau4_fall trig v(b4) val=0.3 fall=1 targ v(b4) val=0.11036 fall=1
meas tran tau4_rise trig v(b4) val=0.3 rise=1 targ v(b4) val=0.48964 rise=1
meas tran tau3_fall trig v(b3) val=0.15 fall=1 targ v(b3) val=0.05518 fall=1
meas tran tau3_rise trig v(b3) val=0.15 rise=1 targ v(b3) val=0.24482 rise=1
meas tran delay9 trig v(sw9) val=0.6 rise=1 targ v(b9) val=0.54 fall=1
meas tran top_at find v(topp) at=16.55n
meas tran top_end find v(topp) at=29n
let group_tau_ns = 1e9 * max(max(tau9_fall, tau9_rise), max(max(tau4_fall, tau4_rise), max(tau3_fall, tau3_rise)))
let switch_delay_ns = 1e9 * delay9
let residual_lsb = abs(top_at - top_end) / 0.9765625e-3
print group_tau_ns switch_delay_ns residual_lsb
print tau9_fall tau9_rise tau4_fall tau4_rise tau3_fall tau3_rise
rusage all
.endc
.end
