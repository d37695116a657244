bootstrap_switch node levels and held values after full-scale steps of the other sign
* Each input moves while the sample before it is held, so every sample after the first starts with
* up to 0.5 V across the switch, and the second with a full-scale step of the other sign.

vdd vdd 0 {vdd}

* sample clock, 33.3 ns high every 200 ns, 100 ps edges from 200 ohm
vsample sample_source 0 pulse(0 {vdd} 10n 100p 100p 33.23n 200n)
rsample sample_source sample 200
xwsample sample 0 cparasitic c=10f
vpd pd 0 0

* inputs move while the sample before them is held, 1 kohm per side
vinp inp_source 0 pwl(0 1.05 120n 1.05 120.1n 0.55 320n 0.55 320.1n 0.925 520n 0.925 520.1n 0.675 720n 0.675 720.1n 0.8)
rinp inp_source vinp 1k
vinn inn_source 0 pwl(0 0.55 120n 0.55 120.1n 1.05 320n 1.05 320.1n 0.675 520n 0.675 520.1n 0.925 720n 0.925 720.1n 0.8)
rinn inn_source vinn 1k

xswitchp vinp topp sample pd vdd 0 bootstrap_switch
xswitchn vinn topn sample pd vdd 0 bootstrap_switch

.ic v(topp)=0.8 v(topn)=0.8

* array with its bottom plates on the references, as while sampling
vref1 ref1_source 0 0.6
rref1 ref1_source ref1 100
vref2 ref2_source 0 0.3
rref2 ref2_source ref2 4k
vref3 ref3_source 0 0.15
rref3 ref3_source ref3 4k
vref4 ref4_source 0 0.075
rref4 ref4_source ref4 4k
xarray topp topn ref1 ref1 ref1 ref1 ref1 ref1 ref2 ref3 ref4 ref1 ref1 ref1 ref1 ref1 ref1 ref2 ref3 ref4 0 cdac_array

.control
save v(vdd) v(sample) v(pd) v(vinp) v(vinn) v(topp) v(topn)
+ v(xswitchp.pdb) v(xswitchp.offb) v(xswitchp.mid) v(xswitchp.on) v(xswitchp.cbt) v(xswitchp.cbb)
+ v(xswitchp.gate) v(xswitchp.ng) v(xswitchp.pg) v(xswitchp.gs) v(xswitchp.gl) v(xswitchp.well)
+ v(xswitchn.pdb) v(xswitchn.offb) v(xswitchn.mid) v(xswitchn.on) v(xswitchn.cbt) v(xswitchn.cbb)
+ v(xswitchn.gate) v(xswitchn.ng) v(xswitchn.pg) v(xswitchn.gs) v(xswitchn.gl) v(xswitchn.well)
tran 0.1n 860n

* every node of both switches over the whole run, for the terminal voltages of each device
write bootstrap_rails.raw

* lowest internal node
let lowest_p = min(min(min(min(v(xswitchp.pdb), v(xswitchp.offb)), min(v(xswitchp.mid), v(xswitchp.on))), min(min(v(xswitchp.cbt), v(xswitchp.cbb)), min(min(v(xswitchp.gate), v(xswitchp.ng)), v(xswitchp.pg)))), min(min(v(xswitchp.gs), v(xswitchp.gl)), v(xswitchp.well)))
let lowest_n = min(min(min(min(v(xswitchn.pdb), v(xswitchn.offb)), min(v(xswitchn.mid), v(xswitchn.on))), min(min(v(xswitchn.cbt), v(xswitchn.cbb)), min(min(v(xswitchn.gate), v(xswitchn.ng)), v(xswitchn.pg)))), min(min(v(xswitchn.gs), v(xswitchn.gl)), v(xswitchn.well)))
let below_vss_mv = max(0, -1000 * min(vecmin(lowest_p), vecmin(lowest_n)))

* highest node that is never boosted
let highest_p = max(max(max(v(xswitchp.pdb), v(xswitchp.offb)), max(v(xswitchp.mid), v(xswitchp.on))), max(max(v(xswitchp.cbb), v(xswitchp.ng)), max(max(v(xswitchp.gs), v(xswitchp.gl)), v(xswitchp.well))))
let highest_n = max(max(max(v(xswitchn.pdb), v(xswitchn.offb)), max(v(xswitchn.mid), v(xswitchn.on))), max(max(v(xswitchn.cbb), v(xswitchn.ng)), max(max(v(xswitchn.gs), v(xswitchn.gl)), v(xswitchn.well))))
let above_vdd_mv = max(0, 1000 * max(vecmax(highest_p - v(vdd)), vecmax(highest_n - v(vdd))))

* held differential values 10 ns after SAMPLE falls, against their best-fit line
let held = v(topp) - v(topn)
meas tran held1 find held at=53.3n
meas tran held2 find held at=253.3n
meas tran held3 find held at=453.3n
meas tran held4 find held at=653.3n
meas tran held5 find held at=853.3n
meas tran common5 find v(topp) at=853.3n
let offset = (held1 + held2 + held3 + held4 + held5) / 5
let slope = (0.5 * held1 - 0.5 * held2 + 0.25 * held3 - 0.25 * held4) / 0.625
let lsb = 1.0 / 1024
let residual = max(max(abs(held1 - offset - 0.5 * slope), abs(held2 - offset + 0.5 * slope)), max(max(abs(held3 - offset - 0.25 * slope), abs(held4 - offset + 0.25 * slope)), abs(held5 - offset)))
let error_full_mv = 1000 * (held1 - held2 - 1.0) / 2
let error_half_mv = 1000 * (held3 - held4 - 0.5) / 2
let error_zero_mv = 1000 * held5
let held_gain_error_pct = 100 * (slope - 1)
let held_inl_lsb = residual / lsb
let held_common_mv = 1000 * (common5 - 0.8)

print error_full_mv error_half_mv error_zero_mv held_common_mv
print below_vss_mv above_vdd_mv held_gain_error_pct held_inl_lsb
rusage all
.endc
.end
