bootstrap_switch tracking near nyquist on the array

* supplies
vdd vdd 0 {vdd}

* sample clock, 33.3 ns high every 200 ns, 100 ps edges from 200 ohm
vsample sample_source 0 pulse(0 {vdd} 10n 100p 100p 33.23n 200n)
rsample sample_source sample 200
xwsample sample 0 cparasitic c=10f
vpd pd 0 0

* coherent sine, 31 cycles in 64 frames, -0.5 dBFS, 1 kohm per side
vinp inp_source 0 sin(0.8 0.2360 2.421875meg 0 0 0)
rinp inp_source vinp 1k
vinn inn_source 0 sin(0.8 -0.2360 2.421875meg 0 0 0)
rinn inn_source vinn 1k

xswitchp vinp topp sample pd vdd 0 bootstrap_switch
xswitchn vinn topn sample pd vdd 0 bootstrap_switch

* the top plates have no DC path before the first sample, so the operating point takes a level for them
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

* on-resistance with 10 mV across the switch at three input levels
xronlow ronlow_in ronlow_out sample pd vdd 0 bootstrap_switch
vronlow ronlow_in 0 0.55
vronlowout ronlow_out 0 0.54
xronmid ronmid_in ronmid_out sample pd vdd 0 bootstrap_switch
vronmid ronmid_in 0 0.80
vronmidout ronmid_out 0 0.79
xronhigh ronhigh_in ronhigh_out sample pd vdd 0 bootstrap_switch
vronhigh ronhigh_in 0 1.05
vronhighout ronhigh_out 0 1.04

.control
save v(topp) v(topn) i(vronlowout) i(vronmidout) i(vronhighout)
tran 0.5n 12.85u
meas tran ilow find i(vronlowout) at=30n
meas tran imid find i(vronmidout) at=30n
meas tran ihigh find i(vronhighout) at=30n
let ron_low = 0.01 / abs(ilow)
let ron_mid = 0.01 / abs(imid)
let ron_high = 0.01 / abs(ihigh)
let ron_max_ohm = max(ron_low, max(ron_mid, ron_high))
let ron_variation_ohm = ron_max_ohm - min(ron_low, min(ron_mid, ron_high))
print ron_low ron_mid ron_high
print ron_max_ohm ron_variation_ohm
let vdiff = v(topp) - v(topn)
set wr_singlescale
set wr_vecnames
wrdata tracking.txt vdiff
rusage all
.endc
.end
