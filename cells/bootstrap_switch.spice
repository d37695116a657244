* bootstrap_switch
.subckt bootstrap_switch VIN VOUT SAMPLE PD VDD VSS

* sample enable: on only while SAMPLE is high and PD low
xmpp pdb PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmnp pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmpa offb SAMPLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmpb offb pdb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmna offb SAMPLE mid VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmnb mid pdb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmpm mid pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ holds the stack node in power-down, when both nmos are off
xmpo on offb VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.4p ad=0.4p ps=3.1u pd=3.1u
xmno on offb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u

* gate level at VDD scale
* gs follows the gate up to VDD less a long-channel threshold, and gl is high only while the gate is low.
* xmcb waits for gl, so cbb stays on VSS until the gate has risen and stays on the input until it has fallen.
xms1 gate VDD gs VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmpl gl gs VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmnl gl gs VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* boost capacitor, 300 fF, so the gate load takes about a tenth of the boost
xcb cbt cbb cap_cmim w=14.1u l=14.1u

* main switch: minimum length, in an isolated p-well (nmosi)
* The well follows the input while tracking, which removes the body effect from Ron, and sits on VSS
* while off, so no junction of VIN or VOUT is forward biased during the hold.
* The well is tied to cbb through xrwell and held on VSS by its own xmwh rather than sitting on cbb,
* because cbb is fought over by xmin and xmcb at turn-on, floats while the boost capacitor drags it at
* turn-off and dips 30 mV below VSS at ss_cold. The well's junctions took every one of those edges.
xmsw VIN gate VOUT well sg13_lv_nmos w=8u l=0.13u as=1.36p ad=1.36p ps=16.68u pd=16.68u
xiso well VDD VSS isolbox w=6.4u l=4.9u
xrwell well cbb VSS rhigh w=0.5u l=8u $ 24 kohm: the well is within 1 mV of cbb 11 ns into the 33 ns track at ss_cold, and cbb's sub-ns edges reach it filtered
xmwh well gl VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ as xmcb: holds the well within 7 mV of VSS against full-scale input steps, where 0.3 um let it go 19 mV below

* charging phase: cbb to VSS, cbt to VDD
xmcb cbb gl VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmct cbt gate VDD cbt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* gate discharge, cascoded by xmg1
* xmg1 is three times as wide as xmg2, so it carries the discharge with little gate drive and ng
* follows the gate down. At equal widths ng fell to 0.2 V while the gate was still boosted, and xmg1
* saw 1.70 V drain to source at each turn-off.
xmg1 gate VDD ng VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 um keeps its drain to source at 1.56 V or less
xmg2 ng offb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ no narrower: a slower fall leaves the gate boosted after on has fallen, 1.8 V across xmpre's gate

* tracking phase: cbb to the input, cbt onto the gate through xmtop
* xmpre lifts the gate from VDD first, so the boost capacitor does not pull cbb below VSS at turn-on.
xmin VIN gate cbb VSS sg13_lv_nmos w=1.5u l=0.13u as=0.5p ad=0.5p ps=3.7u pd=3.7u
xmpre VDD on gate VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtop gate pg cbt cbt sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* xmtop's gate: held at cbt while off, then at the input level, so its gate-source is never more than VDD
* xmtop is kept narrow against xmpu, so that xmtop opens as soon as the gate starts to fall at turn-off.
* Until then the discharge drains the boost capacitor, which drags cbb, the input and the sample with it.
* xmpf ties pg to VIN rather than to cbb, because pg tied to cbb followed it below VSS and kept xmtop on.
xmpu pg gate cbt cbt sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmk pg on cbb VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmpf pg gate VIN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u

* top-plate clamp in power-down
xmcl VOUT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* wiring
xcwg gate VSS cparasitic c=3f
xcwt cbt VSS cparasitic c=3f
xcwb cbb VSS cparasitic c=3f
xcwwell well VSS cparasitic c=1f
xcwng ng VSS cparasitic c=0.5f
xcwpg pg VSS cparasitic c=1f
xcwon on VSS cparasitic c=1f
xcwoff offb VSS cparasitic c=1f
xcwmid mid VSS cparasitic c=0.5f
xcwpdb pdb VSS cparasitic c=1f
xcwgs gs VSS cparasitic c=0.5f
xcwgl gl VSS cparasitic c=0.5f
.ends bootstrap_switch

* held in power-down: VOUT by xmcl, gate by xmg1 and xmg2, ng by xmg2, gs by xms1, gl by xmpl,
* cbb by xmcb, well by xmwh, cbt by xmct, pg by xmpu, offb by xmpb, mid by xmpm, on by xmno, pdb by xmnp
