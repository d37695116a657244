* cdac_driver
.subckt cdac_driver SW9 SW8 SW7 SW6 SW5 SW4 SW3 SW2 SW1 B9 B8 B7 B6 B5 B4 B3 B2 B1
+ VREF1 VREF2 VREF3 VREF4 VDD VDDA VSS

* groups on VREF1, widths scale with the group's 32 to 1 units so every group has one time constant
* the gate discharge scales with the switch, down to a floor set by the level shifter's own load on the gate
xg9 SW9 B9 VREF1 VDD VDDA VSS cdac_driver_full wref=9.6u wpd=3.2u wdis=5u cboost=4.5u wup=0.45u
xg8 SW8 B8 VREF1 VDD VDDA VSS cdac_driver_full wref=4.8u wpd=1.6u wdis=3.5u cboost=3.8u
xg7 SW7 B7 VREF1 VDD VDDA VSS cdac_driver_full wref=2.4u wpd=0.8u wdis=2.5u cboost=3.2u
xg6 SW6 B6 VREF1 VDD VDDA VSS cdac_driver_full wref=1.2u wpd=0.4u wdis=2.5u cboost=3.2u
xg5 SW5 B5 VREF1 VDD VDDA VSS cdac_driver_full wref=0.6u wpd=0.2u wdis=2.5u cboost=3.2u
xg4 SW4 B4 VREF1 VDD VDDA VSS cdac_driver_full wref=0.3u wpd=0.15u wdis=2.5u cboost=3.2u

* one unit each on the divider taps
xg3 SW3 B3 VREF2 VDD VSS cdac_driver_tap
xg2 SW2 B2 VREF3 VDD VSS cdac_driver_tap
xg1 SW1 B1 VREF4 VDD VSS cdac_driver_tap
.ends cdac_driver

.subckt cdac_driver_full SW B VREF VDD VDDA VSS wref=0.3u wpd=0.15u wdis=2.5u cboost=3.2u wup=0.3u

* switch gate from the level shifter's fast-falling side, so SW rising opens the switch first
xls SW lsout gate VDD VDDA VSS level_shifter

* reference switch: hv because its gate must swing to VDDA for overdrive over 0.6 V at ss_cold,
* 0.3 um a unit for tau near 0.4 ns with the followers, L 0.6 um because the gate sees all of VDDA
xmref B gate VREF VSS sg13_hv_nmos w={wref} l=0.6u as={wref*0.34u} ad={wref*0.34u} ps={2*wref+0.68u} pd={2*wref+0.68u}

* extra gate pull-up, on until lsout rises after the gate has fallen
xmup gate lsout VDDA VDDA sg13_hv_pmos w={wup} l=0.5u as={wup*0.34u} ad={wup*0.34u} ps={2*wup+0.68u} pd={2*wup+0.68u} $ 0.45 um in group 9 for tau 0.39 ns at ss, 1.08 V and 85 C; wider fights the discharge for longer

* SW buffers
xmpi swb SW VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ drives the boost buffer and the detector
xmni swb SW VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmpb swd swb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u $ kicks cboost within 80 ps at ss_cold
xmnb swd swb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* boosted gate discharge
* An hv device with only VDD on its gate discharged the switch gate at 2.8 V/ns at ss_cold, so the
* break before make would have cost 0.4 ns. xmdis's gate rests at VDD and is kicked by cboost when
* SW rises (1.8 V at ss_cold), and the lv device xmen below it carries the current. xmen is on
* whenever the kick node is above VDD, and otherwise m stays an hv threshold below VDD.
xcboost kick swd cap_cmim w={cboost} l={cboost} $ sized against xmdis's gate for a kick of 0.7 V at ss_cold
xmkick kick SW VDD kick sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ recharges the kick node to VDD while SW is low, long so it barely leaks while kicked; its well follows the kick node
xmdis gate kick m VSS sg13_hv_nmos w={wdis} l=0.6u as={wdis*0.34u} ad={wdis*0.34u} ps={2*wdis+0.68u} pd={2*wdis+0.68u} $ half the switch width for 0.59 ns at ss_cold, L 0.6 um because the drain sees all of VDDA
xmen m SW VSS VSS sg13_lv_nmos w={wdis} l=0.13u as={wdis*0.34u} ad={wdis*0.34u} ps={2*wdis+0.68u} pd={2*wdis+0.68u}

* break before make: node ready rises only once the switch gate is below the hv threshold
xmdet ready gate VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.7u pd=4.7u $ 2 um against the 0.5 um xmpr, so the pull-down turns on with the switch gate at 0.06 to 0.25 V
xmpr ready swb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmnr ready swb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* pull-down drive, two inverters
xmp1 readyb ready VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.4p ad=0.4p ps=3.1u pd=3.1u
xmn1 readyb ready VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmp2 pull readyb VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.8p ad=0.8p ps=5.5u pd=5.5u
xmn2 pull readyb VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.4p ad=0.4p ps=3.1u pd=3.1u

* pull-down to VSS, 0.1 um a unit for tau 0.3 ns at 1.08 V
xmpd B pull VSS VSS sg13_lv_nmos w={wpd} l=0.13u as={wpd*0.34u} ad={wpd*0.34u} ps={2*wpd+0.68u} pd={2*wpd+0.68u}

* wiring
xcwg gate VSS cparasitic c=3f
xcwk kick VSS cparasitic c=1f
xcwd swd VSS cparasitic c=1f
xcwm m VSS cparasitic c=1f
xcwp pull VSS cparasitic c=2f
xcwr ready VSS cparasitic c=0.5f
xcwrb readyb VSS cparasitic c=0.5f
xcws swb VSS cparasitic c=0.5f
.ends cdac_driver_full

.subckt cdac_driver_tap SW B VREF VDD VSS

* non-overlapping pair of nor gates: refon and pull are never high together
xnor1 refon SW pull VDD VSS cdac_driver_nor
xnor2 pull swb refon VDD VSS cdac_driver_nor
xmpi swb SW VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmni swb SW VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* tap switch: lv nmos, 0.5 um for a few kohm at 0.3 V source and 1.08 V gate
xmref B refon VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmpd B pull VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* wiring
xcwr refon VSS cparasitic c=1f
xcwp pull VSS cparasitic c=1f
xcws swb VSS cparasitic c=0.5f
.ends cdac_driver_tap

.subckt cdac_driver_nor Y A B VDD VSS
xmpa mid A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmpb Y B mid VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmna Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmnb Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xcwm mid VSS cparasitic c=0.3f
xmkeep mid Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ keeps the stack node at VDD whenever Y is low, as in power-down with both pmos off
.ends cdac_driver_nor

* held in power-down (every SW low): in each full group gate by the shifter's xmp1 and xmup, lsout by
* its xmn2, kick by xmkick, swd by xmnb, ready by xmnr, readyb by xmp1, pull by xmn2, swb by xmpi, while
* m is a stack node between xmdis and the off xmen; in each tap group refon by xnor1's
* pull-up pair, pull by xnor2's xmna, xnor2's stack node by its xmkeep, swb by xmpi; B by xmref from a reference clamped to VSS
