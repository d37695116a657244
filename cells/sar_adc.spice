* sar_adc
.subckt sar_adc VINP VINN VREFIN CLKS CLKB PD RESET D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 READY VDD VDDA VSS

* power-down at VDDA levels
xpdshift PD PDH PDHB VDD VDDA VSS level_shifter cu=6u

* bias and references
xbias PDH IOPAMP IFOLLOW BIASOK VDD VDDA VSS bias_gen
xref VREFIN IOPAMP IFOLLOW PD PDH VREF1 VREF2P VREF3P VREF4P VREF2N VREF3N VREF4N VDD VDDA VSS ref_buffer

* sampling
xsamplep VINP TOPP SAMPLE PD VDD VSS bootstrap_switch
xsamplen VINN TOPN SAMPLE PD VDD VSS bootstrap_switch

* capacitor array and bottom-plate drivers
xarray TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 VSS cdac_array
xdriverp SWP9 SWP8 SWP7 SWP6 SWP5 SWP4 SWP3 SWP2 SWP1 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1
+ VREF1 VREF2P VREF3P VREF4P VDD VDDA VSS cdac_driver
xdrivern SWN9 SWN8 SWN7 SWN6 SWN5 SWN4 SWN3 SWN2 SWN1 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1
+ VREF1 VREF2N VREF3N VREF4N VDD VDDA VSS cdac_driver

* comparator, its tail off while SAMPLE is high
* TAILEN passes 0.4 V 0.62 to 0.94 ns after SAMPLE falls through 0.6 V (ff_hot to ss_cold), and the
* sampling switch's gate is below its input plus 0.35 V 0.14 to 0.29 ns after it (a bench of one
* switch with 1.5 pF and this chain, inputs of 0.25 and 0.9 V), so the tail's charge is drawn from
* plates already held. Decision 1 follows 8 ns later. One delay cell left 0.16 ns of that margin.
xcomparator TOPP TOPN CLKC TAILEN COMPP COMPN VDD VSS comparator
xsampleinv SAMPLEB SAMPLE VDD VSS sg13g2_inv_1
xtaildly1 TAILEN TAILEN0 VDD VSS sg13g2_dlygate4sd3_1
xtaildly0 TAILEN0 SAMPLEB VDD VSS sg13g2_dlygate4sd3_1

* clock gating
* The latch-based gates pass or stop whole pulses only, so PD never leaves a runt on a gated clock.
xpdinv PDB PD VDD VSS sg13g2_inv_1
xgateb CLKBG CLKB PDB VDD VSS sg13g2_lgcp_1
xgates CLKSG CLKS PDB VDD VSS sg13g2_lgcp_1

* comparator clock: high only while CLKB is low, CONV is high and PD is low
xconvinv CONVB CONV VDD VSS sg13g2_inv_1
xclkc CLKC CLKBG CONVB PD VDD VSS sg13g2_nor3_1

* logic, behind one clock buffer for the 45 flops that the clock gate cannot drive alone
xclocktree CLKBL CLKBG VDD VSS sg13g2_buf_8
xlogic CLKBL CLKSG PD RESET BIASOK COMPP COMPN SAMPLE CONV
+ SWP9 SWP8 SWP7 SWP6 SWP5 SWP4 SWP3 SWP2 SWP1 SWN9 SWN8 SWN7 SWN6 SWN5 SWN4 SWN3 SWN2 SWN1
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 READY VDD VSS sar_logic

* wiring
xwclkbg CLKBG VSS cparasitic c=3f
xwclkbl CLKBL VSS cparasitic c=20f
xwclksg CLKSG VSS cparasitic c=5f
xwclkc CLKC VSS cparasitic c=5f
xwsample SAMPLE VSS cparasitic c=8f
xwpdh PDH VSS cparasitic c=10f
xwvref1 VREF1 VSS cparasitic c=50f
.ends sar_adc

* held in power-down: PDB by xpdinv, CLKBG and CLKSG low by the clock gates, CLKBL by xclocktree, CLKC low by xclkc,
* CONVB high by xconvinv (CONV cleared), SAMPLEB, TAILEN0 and TAILEN high from SAMPLE low (the logic's
* reset), the rest by the leaf blocks and the logic's reset
