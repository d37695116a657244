* level_shifter
.subckt level_shifter IN OUT OUTB VDD VDDA VSS cu=2u

* input inverters on VDD
* Each pull-down gate falls through a narrow long nmos, so a pull-down lets go of its output only
* once the other side has switched and the cross-coupled pmos already pulls up. Released at once,
* the output fell 0.36 V below VSS and put 3.96 V across the pmos gate at ff_hot.
xmpi inb IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmni inb IN VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ slow fall of inb
xmpf infast IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmnf infast IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u $ fast fall, IN rising is the switch-off edge
xmpg ing infast VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.82p ad=0.82p ps=5.5u pd=5.5u $ wide, the second stage adds 0.05 ns to the switch-off at ss_cold
xmng ing infast VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ slow fall, longer slows the VREF1 switch's rise at ss_cold

* pull-downs: wide because their gate swings only to VDD (1.08 V at ss_cold, 0.3 V over the hv threshold)
xmn1 OUTB ing VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.3p ad=1.3p ps=8.7u pd=8.7u
xmn2 OUT inb VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.3p ad=1.3p ps=8.7u pd=8.7u

* cross-coupled loads: narrow and long so the pull-downs win at ss_cold
xmp1 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmp2 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* low-side lift from VDD: each output is pulled towards VDD minus a threshold as soon as its pull-down
* is told to let go, so it never floats while that pull-down's channel empties
xmlo OUT ing VDD VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lifts OUT before xmn2 lets go
xmlb OUTB inb VDD VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of xmlo, 1 um slowed the switch gate rise at ss_cold (0.495 ns group 9 time constant with the earlier driver)

* IN falls just before inb rises, so this cancels part of the kick of xmn2's gate on OUT
xcno OUT IN cap_cmim w=1.2u l=1.2u $ 2.4 fF, near the gate-to-drain overlap of xmn2

* power-up default: OUT starts high (power-down) when VDDA rises before VDD, because both pull-downs are off then
* The PD shifter takes cu=6u, since PDH also carries the 25 fF of bias_gen's slow copy through 200 kohm,
* and with 2 um PDH came up at 1.16 V with PDHB at VDDA in a 1 us VDDA ramp at ff_hot.
xcu OUT VDDA cap_cmim w={cu} l={cu}
xcd OUTB VSS cap_cmim w=2u l=2u

* wiring
xcwo OUT VSS cparasitic c=2f
xcwb OUTB VSS cparasitic c=2f
xcwi inb VSS cparasitic c=0.5f
xcwf infast VSS cparasitic c=0.5f
xcwg ing VSS cparasitic c=0.5f
.ends level_shifter

* held in power-down (IN high): OUTB by xmn1, OUT by xmp2, inb by xmni, infast by xmnf, ing by xmpg
