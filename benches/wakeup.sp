sar_adc wake-up from power-down

.include build/logic/stdcells.spice
.include build/logic/sar_logic_cosim.spice
.include cells/ref_buffer.spice
.include cells/sar_adc.spice

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* clocks with 100 ps edges from 50 ohm, CLKS rising with a falling CLKB edge
vclkb clkb_source 0 pulse(0 {vdd} 8.3333n 100p 100p 8.2333n 16.6667n)
rclkb clkb_source clkb 50
vclks clks_source 0 pulse(0 {vdd} 50n 100p 100p 99.9n 200n)
rclks clks_source clks 50
xwclkb clkb 0 cparasitic c=10f
xwclks clks 0 cparasitic c=10f

* power-down for 0.3 us, reset low throughout
vpd pd_source 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
rpd pd_source pd 1k
vreset reset_source 0 0
rreset reset_source reset 1k

* reference and +15/32 V input, 1 kohm per side
vrefin refin_source 0 0.6
rrefin refin_source vrefin 1k
vinp inp_source 0 1.034375
rinp inp_source vinp 1k
vinn inn_source 0 0.565625
rinn inn_source vinn 1k

xadc vinp vinn vrefin clks clkb pd reset d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd vdda 0 sar_adc

* output pins
xcd9 d9 0 cparasitic c=5f
xcd8 d8 0 cparasitic c=5f
xcd7 d7 0 cparasitic c=5f
xcd6 d6 0 cparasitic c=5f
xcd5 d5 0 cparasitic c=5f
xcd4 d4 0 cparasitic c=5f
xcd3 d3 0 cparasitic c=5f
xcd2 d2 0 cparasitic c=5f
xcd1 d1 0 cparasitic c=5f
xcd0 d0 0 cparasitic c=5f
xcready ready 0 cparasitic c=5f

* KLU solves the whole macro's matrix about 8% faster than the default solver
.option klu

.control
save v(pd) v(ready) v(xadc.sample) v(xadc.vref1) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 3u
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(pd) v(ready) v(xadc.sample) v(xadc.vref1) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
rusage all
.endc
.end
