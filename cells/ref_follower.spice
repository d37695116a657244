* ref_follower
.subckt ref_follower GATE FB VREF1 IBIAS PD PDH VDD VSS

* replica
* The replica sits ahead of the gate filter, so the filter stays out of the loop and a kick
* from VREF1 into the filtered gate does not disturb the op-amp.
xmrep VDD GATE FB VSS sg13_hv_nmos w=13u l=0.6u as=4.42p ad=4.42p ps=27u pd=27u $ one finger of xmfa
xmsr FB sink VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one sixth of xmsa
xrr1 FB r1 VSS rppd w=2u l=129.9u $ each one divider, heads folded into the length
xrr2 r1 r2 VSS rppd w=2u l=129.9u $ each one divider
xrr3 r2 r3 VSS rppd w=2u l=129.9u $ each one divider
xrr4 r3 r4 VSS rppd w=2u l=129.9u $ each one divider
xrr5 r4 r5 VSS rppd w=2u l=129.9u $ each one divider
xrr6 r5 VSS VSS rppd w=2u l=129.9u $ each one divider

* gate filter
xrf GATE filtered VSS rppd w=1u l=38u $ 10 kohm, 20 ns with xcf
xcf filtered VSS cap_cmim w=37u l=37u $ 2 pF holds the gates against array kicks

* output followers joined on VREF1
xmfa VDD filtered VREF1 VSS sg13_hv_nmos w=78u l=0.6u ng=6 as=26.5p ad=26.5p ps=157u pd=157u $ 1/(gm+gmb) 600 ohm at 100 uA
xmfb VDD filtered VREF1 VSS sg13_hv_nmos w=78u l=0.6u ng=6 as=26.5p ad=26.5p ps=157u pd=157u $ 1/(gm+gmb) 600 ohm at 100 uA
xmsa VREF1 sink VSS VSS sg13_lv_nmos w=12u l=2u ng=12 as=4.08p ad=4.08p ps=24.7u pd=24.7u $ 60 uA, the divider adds 36 uA
xmsb VREF1 sink VSS VSS sg13_lv_nmos w=12u l=2u ng=12 as=4.08p ad=4.08p ps=24.7u pd=24.7u $ 60 uA, the divider adds 36 uA

* decoupling
* The comparator's residual common-mode kick returns through VREF1 onto the side whose groups are
* still on it. 2 pF halves that dip, and more would let the followers restore the MSB's charge too
* slowly (2.5 pF missed ref_recovery at ss_cold).
xcdec VREF1 VSS cap_cmim w=36.5u l=36.5u $ 2 pF

* sink bias
xmsd IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, 5 uA in
xrsink IBIAS sink VSS rppd w=1u l=40u $ 10 kohm, filters the sink bias
xcsink sink VSS cap_cmim w=10u l=10u $ 150 fF

* power-down
xmpdg filtered PDH VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hv, the gate sits above VDD
xmpdfb FB PDH VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hv on PDH
xmpdr VREF1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, adds little load
xmpdb IBIAS PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small

* wiring
xcwg filtered VSS cparasitic c=20f
xcwf FB VSS cparasitic c=10f
xcwr VREF1 VSS cparasitic c=50f
.ends ref_follower

* held in power-down (PD and PDH high): filtered by xmpdg, GATE by the op-amp's pull-down,
* FB by xmpdfb, r1 to r5 through the replica load, VREF1 by xmpdr, IBIAS by xmpdb, sink through xrsink
