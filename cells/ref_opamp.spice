* ref_opamp
.subckt ref_opamp INP INN OUT IBIAS PDH VDDA VSS

* bias
xmbias IBIAS IBIAS VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit, 2.5 uA in
xmtail tail IBIAS VDDA VDDA sg13_hv_pmos w=12u l=2u ng=3 as=4.08p ad=4.08p ps=24.7u pd=24.7u $ three units

* input pair, wells on the tail
* the diode side takes INN, so OUT follows INP
xminn mirror INN tail tail sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.7u pd=80.7u $ wide for gm at 3.75 uA
xminp first INP tail tail sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.7u pd=80.7u $ wide for gm at 3.75 uA
xmmd mirror mirror VSS VSS sg13_hv_nmos w=6u l=1u ng=2 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ quarter density of xmout
xmmo first mirror VSS VSS sg13_hv_nmos w=6u l=1u ng=2 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ matches xmmd

* second stage
xmout OUT first VSS VSS sg13_hv_nmos w=24u l=1u ng=8 as=8.16p ad=8.16p ps=48.7u pd=48.7u $ same density as the mirror, no offset
xmload OUT IBIAS VDDA VDDA sg13_hv_pmos w=24u l=2u ng=6 as=8.16p ad=8.16p ps=48.7u pd=48.7u $ six units, 15 uA

* miller compensation
xrz first zero VSS rppd w=1u l=20u $ 5.2 kohm, zero in the left half plane
xcc zero OUT cap_cmim w=24.5u l=24.5u $ 0.9 pF, gbw 5 MHz at slow and hot

* slew clamp
* During wake-up the output slews 1.5 V and the mirror pulls first to VSS. xmclamp holds first
* about 0.15 V below its working level, so the second stage takes over without a large overshoot.
* xmleak puts the same leakage on the diode side to keep the offset small.
xmcb clampbias IBIAS VDDA VDDA sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.3 uA
xmca clampbias clampbias stack VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tracks xmclamp
xmcs stack stack VSS VSS sg13_hv_nmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ wide, sets the clamp level
xmclamp VDDA clampbias first VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ off in normal operation
xmleak VDDA clampbias mirror VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmclamp

* power-down
xmpdi pdhb PDH VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ minimum for vdda
xmpdn pdhb PDH VSS VSS sg13_hv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum for vdda
xmpdb IBIAS pdhb VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum for vdda
xmpdt tail PDH VSS VSS sg13_hv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum for vdda
xmpdm mirror PDH VSS VSS sg13_hv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum for vdda
xmpdf first PDH VSS VSS sg13_hv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum for vdda
xmpdc clampbias PDH VSS VSS sg13_hv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum for vdda
xmpds stack PDH VSS VSS sg13_hv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum for vdda
xmpdo OUT PDH VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharges the gate filter

* wiring
xcwt tail VSS cparasitic c=3f
xcwf first VSS cparasitic c=3f
xcwo OUT VSS cparasitic c=5f
.ends ref_opamp

* held in power-down (PDH high): pdhb by xmpdn, IBIAS by xmpdb, tail by xmpdt, mirror by xmpdm,
* first by xmpdf, zero through xrz from first, clampbias by xmpdc, stack by xmpds, OUT by xmpdo
