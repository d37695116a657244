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

* boost capacitor, 150 fF: several times the gate load, which takes about a fifth of the boost
xcb cbt cbb cap_cmim w=10u l=10u

* main switch: 8 um for Ron under 300 ohm at 1.05 V input at ss_cold, minimum length
xmsw VIN gate VOUT VSS sg13_lv_nmos w=8u l=0.13u as=1.36p ad=1.36p ps=16.68u pd=16.68u

* charging phase: cbb to VSS, cbt to VDD
xmcb cbb offb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmct cbt gate VDD cbt sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* gate discharge, cascoded by xmg1 so no device sees more than VDD
xmg1 gate VDD ng VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmg2 ng offb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* tracking phase: cbb to the input, cbt onto the gate through xmtop
xmin VIN gate cbb VSS sg13_lv_nmos w=1.5u l=0.13u as=0.5p ad=0.5p ps=3.7u pd=3.7u
xmtop gate pg cbt cbt sg13_lv_pmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u

* xmtop's gate: held at cbt while off, then at cbb, so its gate-source is never more than VDD
xmpu pg gate cbt cbt sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmk pg on cbb VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmpf pg gate cbb VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u

* top-plate clamp in power-down
xmcl VOUT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* wiring
xcwg gate VSS cparasitic c=3f
xcwt cbt VSS cparasitic c=2f
xcwb cbb VSS cparasitic c=2f
xcwng ng VSS cparasitic c=0.5f
xcwpg pg VSS cparasitic c=1f
xcwon on VSS cparasitic c=1f
xcwoff offb VSS cparasitic c=1f
xcwmid mid VSS cparasitic c=0.5f
xcwpdb pdb VSS cparasitic c=1f
.ends bootstrap_switch

* held in power-down: VOUT by xmcl, gate by xmg1 and xmg2, ng by xmg2, cbb by xmcb, cbt by xmct,
* pg by xmpu, offb by xmpb, mid by xmpm, on by xmno, pdb by xmnp
