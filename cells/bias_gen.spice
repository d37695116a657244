* bias_gen
.subckt bias_gen PDH IOPAMP IFOLLOW BIASOK VDD VDDA VSS

* self-biased core
xmn1 nbias nbias VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit, long for matching
xmn2 pbias nbias source VSS sg13_hv_nmos w=32u l=2u ng=8 as=10.9p ad=10.9p ps=64.7u pd=64.7u $ eight units
xrs source VSS VSS rppd w=1u l=180u $ 47 kohm sets 2.5 uA a branch
xmp1 nbias pbias VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit
xmp2 pbias pbias VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit

* outputs
xmnop IOPAMP nbias VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sinks 2.5 uA
xmpfo1 IFOLLOW pbias VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sources 2.5 uA
xmpfo2 IFOLLOW pbias VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sources 2.5 uA

* start-up
* xmweak's gate and the hold switches take pdhs, a slow copy of PDH: with the long gate on PDH itself
* the edge drove kick 0.6 V below VSS and put 4.2 V across xmstart at ff_hot.
xmweak kick pdhs VDDA VDDA sg13_hv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ long for a small static current, narrow for a small gate
xmsense kick nbias VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit overpowers xmweak
xmstart pbias kick VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ small, only opens the pmos mirror

* bias-good flag
* sense falls once xmok sinks more than xmpull, at about 40% of the final current. That is still
* inside the start-up overshoot, so settle then drains through a small copy of the core current and
* BIASOK rises only once the currents are within 5%.
xmok sense nbias VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half unit
xmpull sense VSS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 0.5 uA pull-up
xmdetp found sense VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ small inverter
xmdetn found sense VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ small inverter
xmhold settle found VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ recharges settle at once when the current goes
xmdelay settle nbias VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 1/27 of a unit, about 90 nA when settled
xcsettle settle VSS cap_cmim w=6.5u l=6.5u $ 64 fF, a few hundred ns at the settled current
xmokp BIASOK settle VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ small inverter
xmokn BIASOK settle VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ small inverter

* power-down
* The switches release from pdhs, so their channel charge drains while they still conduct instead of
* driving nbias, pbias and kick past a rail.
xrpd PDH pdhs VSS rhigh w=0.5u l=74u $ 200 kohm
xcpd pdhs VSS cap_cmim w=4u l=4u $ 25 fF, about 5 ns with xrpd
xmpdi pdhb pdhs VDDA VDDA sg13_hv_pmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ long, slow rise of pdhb
xmpdn pdhb pdhs VSS VSS sg13_hv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum for vdda
xcpdb pdhb VSS cap_cmim w=2.5u l=2.5u $ 10 fF, pdhb rises in a few ns
xmpdnb nbias pdhs VSS VSS sg13_hv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum for vdda
xmpdpb pbias pdhb VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum for vdda
xmpdk kick pdhs VSS VSS sg13_hv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum for vdda

* wiring
xcwn nbias VSS cparasitic c=5f
xcwp pbias VSS cparasitic c=5f
xcwk kick VSS cparasitic c=3f
xcwf found VSS cparasitic c=1f
.ends bias_gen

* IOPAMP is a sunk current, IFOLLOW a sourced one
* held in power-down (PDH high): pdhs through xrpd, pdhb by xmpdn, nbias by xmpdnb, pbias by xmpdpb,
* kick by xmpdk, source through xrs, sense by xmpull, found by xmdetn, settle by xmhold, BIASOK by xmokn, IOPAMP by the op-amp's pull-up,
* IFOLLOW by the follower's pull-down
